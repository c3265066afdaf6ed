Design review
=============

The plan was reviewed before design work by reading and calculation, and a
second set of cases was read from the plan and the specification later. Each
row below gives the failing case, its severity, the fix, and the test or run
that covers it. "Open" in the last column means that the covering run is not
built yet and stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The alarm rule written as ``baseline2 - (2 sumK) >> SEL`` parses as a
       shift of the difference, and unsigned arithmetic wraps a one-code
       rise/fall split at K = 1 into an alarm every other quiet cycle.
     - High
     - The rule is computed in signed 14-bit arithmetic without a shift of the
       difference (see C1).
     - Logic bench cases ``polarity_split``, ``fall_1_code`` and
       ``fall_2_codes`` at K = 1, 2, 4 and 8 against a cycle reference.
   * - R2
     - Coarse range without margin: the fast die reads 53 at code 7 with a
       150 ps tap, the slow die 44 at code 0 with 160 ps.
     - High
     - Tap 145 to 150 ps, coarse step about 0.85 ns, 8 codes.
     - ``step.trim_reading`` at every corner; block ratios in doc/blocks.md.
   * - R3
     - The fast corner reads near the end of the line, and an encoder that
       returns 63 for "no edge" passes the range row falsely.
     - High
     - Trim to the reading nearest 47; a word with no edge reads 64.
     - ``step.code`` at every corner (both polarities); logic bench case
       ``overflow``.
   * - R4
     - Benches that tie the coarse code to the typical die read off the end
       of the line at fast.
     - High
     - Every whole-macro bench trims its own die in the same ngspice run
       (codes stepped once per cycle at 1.8 V and 27 C) before the measured
       transient.
     - ``coarse_code`` and ``trim_reading`` printed by detect, step and wake.
   * - R5
     - Sign-off CPU time: about 1,100 simulated cycles of the whole macro.
     - Medium
     - Short trim, faults aimed at short rows, cost measured before bench
       lengths are fixed.
     - Seconds per simulated cycle and CI wall time in doc/blocks.md.
   * - R6
     - 40 pF of clean-rail decoupling dips 56 mV at the sampling edge.
     - Medium
     - At least 100 pF of MOS decoupling on VCLN.
     - ``power.vcln_dip_mv``.
   * - R7
     - A fast header ramp dips the guarded grid by 110 to 170 mV at wake.
     - High
     - Weak long-channel precharge of each rail, then the main switch.
     - ``wake.grid_dip_mv`` and ``wake.vdd_inrush_ma`` at every corner.
   * - R8
     - A droop that stalls the line reads as the baseline or as 63, so no
       alarm is raised.
     - High
     - Decode against the launch polarity PH: a stalled tap 0 reads 0 and
       alarms, a line that the edge has left reads 64.
     - Logic bench cases ``stalled_line`` and ``overflow``; the model's map
       (open).
   * - R9
     - The claim that no part of the cycle is blind was false: nothing is
       measured from the sampling edge until the next edge enters tap 0.
     - Low
     - The gap is stated per die in the datasheet.
     - The model's map over duration and onset phase (open).
   * - R10
     - The model held the launch delay fixed, so it misses by up to 2.4 codes
       at the supply ends.
     - Medium
     - The model fits the launch and sampler-clock delays against supply and
       temperature.
     - ``agreement`` row (open).
   * - C1
     - The baseline is rounded but the K-reading average was truncated: with
       K = 8, six readings of 47 and two of 48 give a baseline of 95 half
       codes and a running value of 94, so TH = 1 alarms on unchanged
       readings.
     - High
     - The rule compares without dividing:
       ``(baseline2 << SEL) - 2 sumK >= (TH << SEL)``. The cycle reference
       averages exactly.
     - Logic bench case ``boundary_baseline`` (K = 8, TH = 1).
   * - C2
     - After EN falls, the sampler outputs follow the collapsing clean rail
       to mid-supply and drive powered logic, which can draw tens of
       microamps against 5 uA for the whole macro.
     - High
     - Every sampler output and PH passes an isolation NAND2 (nt_isogate) on
       the always-on supply before the logic. The logic holds its enable
       (``sample_en``) low in reset and through the first four wake cycles.
     - ``leak.off_ua`` with both gated rails started at mid-supply; Icarus
       reset test with the sampler inputs unknown.

Review of the first cut
-----------------------

The first cut was read at a design review (netlists, benches, logic, the
sign-off configuration and its clean-clone report), and the revised plan was
given to one more reviewer who had no part in it. The rows F1 to F6 and F9
below are the circuit findings, F7 the model's and F8 the logic's timing. The figures named in the last column are recorded in
doc/blocks.md with the commands that printed them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The whole sign-off took 330 to 370 CPU-minutes on the schematic, with
       whole-macro cycles at 15 to 19 s each, and the extracted reruns add
       more. Detect ran 18 to 20 minutes.
     - High
     - The trim reads the isolated sampler outputs and PHI straight from the
       transient, probes code 3 and then reads only the predicted code and
       its neighbours, all inside one ngspice run (the transient is paused,
       the coarse-delay sources altered and the run resumed). Step runs 22
       cycles, wake 33, detect 63 and the 100 mV stretch run 33. Simulator
       settings were compared side by side on the step bench.
     - Levers and CPU-minutes in doc/blocks.md (Simulation cost): 224.6
       CPU-minutes and 2,049 s in the last clean-clone run with the
       extracted core, the longest run (detect at typical) 15.1 minutes.
       With the model bench, the flow and two more planted faults added,
       the clean-clone run of commit d02cad4 took 374.8 CPU-minutes and
       4,418 s, and its longest runs were the model bench at typical (23.9
       minutes) and detect at typical and fast (22.6 and 21.7); that of
       commit 172f537 took 372.8 CPU-minutes and 4,224 s, its longest run
       detect at fast (23.4 minutes). Both parts of the budget are missed
       again, recorded as unmet there and in doc/failures.md.
   * - F2
     - The detect onset sat mid-flight, the best phase (1.33 cycles). An
       onset just after a sampling edge is seen only by the next launch.
     - High
     - Onset swept across one cycle at typical outside CI; the sign-off
       bench puts its onset at the worst phase found.
     - ``detect.latency_cycles`` at the worst phase; the sweep in
       doc/blocks.md (Onset phase).
   * - F3
     - The slow corner read 33 against a floor of 30, because the reading
       is referenced to the clock period, which does not slow with the die.
     - Medium
     - The RC-timed coarse delay of F9 holds the gap still, so the reading
       follows the tap alone.
     - Project row ``range_margin`` (33 to 60 at the three corners).
   * - F4
     - At K = 1 a die whose rising and falling readings differ by 3 codes
       alarms every other quiet cycle, and the detect bench runs no
       mismatch.
     - High
     - The step bench prints ``parity_codes`` for every yield sample. The
       first drawing failed it (sample 8 of 20 at fast read 57 and 55). MID
       now carries a twin of OUT's route, so both carry 6.1 fF of wiring,
       and the tap is four equal devices of 1.26 um by 0.17 um, which cut
       the mismatch of the rise and fall split by three (doc/failures.md).
     - Project row ``parity`` (1 code or less, 20 samples at fast): 0 or 1
       in all 20 samples in ``signoff sim signoff/nervetap.toml step
       --corner fast --samples 20``.
   * - F5
     - The grid dip at wake sat on its 20 mV budget at fast (20.0 mV).
     - Low
     - Not fixed. Most of the dip is the running line's own dip at every
       clock edge, not the wake's inrush; the wider tap that closed F4 made
       it 32.0 mV at fast (18.2 mV of it the line's own dip) in the clean-clone
       sign-off of 2,049 s. The bench now prints that dip
       (``ripple_mv``). The budget is the plan's, not a row, and its miss
       is recorded in doc/blocks.md (Wake).
     - ``wake.grid_dip_mv`` and ``wake.ripple_mv`` at every corner;
       doc/blocks.md (Wake).
   * - F6
     - Once nt_core is drawn, the whole-macro decks would define it twice
       (extracted, then schematic), and ngspice could run the schematic
       while the row is labelled extracted.
     - High
     - The decks take nt_core only from the sign-off netlist and include
       only nt_top above it. The deck writer drops exact repeats and fails
       on a subcircuit defined twice with different contents. Step saves one
       net of nt_core that only the extracted netlist has and prints
       ``extracted_core``.
     - Unit tests of the deck writer and the net probe; project row
       ``extracted`` on ``step.extracted_core``.
   * - F7
     - The model cannot see the drawn tap load. A tap slows about 14 ps per
       fF on MID and OUT, and 0.5 fF more than the schematic's 3 fF estimate
       moves the reading by 2 to 3 codes against a model fitted on the
       schematic tap.
     - High
     - The model bench fits the tap delay (rising and falling, sampler clock
       high and low) from nt_launch driving the extracted core itself at 1.4,
       1.6, 1.8 and 2.0 V, so the drawn spine loads the sampler clock too,
       and the aperture of the samplers from the words that this run reads.
     - Row ``agreement`` (``model.max_error_codes``, 2 codes at most at
       typical): 1 code in ``signoff sim signoff/nervetap.toml model
       --corner typical --samples 0``; doc/blocks.md (Model).
   * - F8
     - PH changes about 0.2 ns after the CLK pin at fast, and the logic must
       capture its previous value, so a clock tree of 0.2 to 0.3 ns can miss
       it. Constrained like the sampler word, its hold slack is overstated,
       and the co-simulated logic has no clock tree.
     - High
     - The flow constrains PH with its own measured input delays (0.220 ns
       min at fast, 0.509 ns max at slow) and the sampler word with its own
       (1.164 and 4.298 ns). ``make detect-routed`` reruns detect at fast
       with the routed clock insertion delay on the co-simulated logic
       clock and the routed shortest paths on PH and the sampler word.
     - Row ``flow_hold``; the detect rerun in doc/blocks.md (Logic timing).
   * - F9
     - One die spanned about 33 of the 34 codes of the window across the
       crossings (64 at ff, 1.98 V, -20 C; 31 at ff, 1.62 V, 85 C), because
       the CMOS coarse delay on the clean rail slows with the supply like
       the line.
     - High
     - The coarse delay is timed by a poly resistor and MIM capacitors, so
       the gap between launch and sampling edge holds still against supply
       and temperature. The launch stays static CMOS on the clean rail and
       the trim one 3-bit code at 1.8 V and 27 C.
     - Project rows ``range_slow_hot``, ``range_slow_high``,
       ``range_fast_cold`` and ``range_fast_low``; the passives crossings in
       doc/blocks.md.

Review of the RC-timed coarse delay
-----------------------------------

Before the design work, the proposal for F9 (a coarse delay timed by the
kit's high-resistance poly resistor, 325 ohm per square, and MIM capacitors
of 2 fF/um2) was
read by a reviewer who had no part in it, working by reading and calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F9-a
     - With ff transistors and low passives only code 7 lands in the trim
       window (reading 51), so the code range has no margin there.
     - High
     - Size the code-7 gap to about 5.8 ns at typical (about 0.77 ns a
       step), and run the passives-against-transistors crossings.
     - ``launch.gap7_ns``; ``step.trim_reading`` at fast and at the
       passives crossings.
   * - F9-b
     - Two separate RC elements for the two launch polarities would differ
       by their receivers' threshold mismatch, about 104 ps sigma at
       minimum size, which breaks the 1-code parity.
     - High
     - One shared timing element for both polarities, with a receiver of
       16 times minimum area or more.
     - Project row ``parity``; ``launch.launch_skew_ps`` under mismatch.
   * - F9-c
     - The charging PMOS's on-resistance adds a transistor term to the RC
       time: about +12% over -20 to 85 C at ff.
     - Low
     - Keep the PMOS resistance small against the poly resistor.
     - The crossings of the launch bench.
   * - F9-d
     - The one-shot and its receiver add about 0.1 to 0.2 mW.
     - Low
     - Launch budget raised to 0.3 mW; the total stays under 2.5 mW.
     - ``power.enabled_mw``.

The reviewer found sound: readings of 36 to 57 after the trim at every die
type and crossing, the reset of the timing node between cycles, the overlap
of the set-reset latch, and the noise of the poly resistor against a tap.

Review of the finished specification and of the plan beyond it
---------------------------------------------------------------

The signed-off macro was read as at a design review (the netlists of every
block, the whole-macro decks, the clean-clone sign-off and its run folders,
the detect waveform), and one reviewer who had no part in the plan read the
specification and the plan's later work. A second reviewer read the built
netlists, benches and results for faults that no bench would catch (G8 to
G10). G8 is covered in part below; G9 and G10 belong to the tracking mode
and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In a tracking mode with a symmetric rate, a weak laser walks the
       baseline down to its floor without an alarm, and after it stops the
       baseline needs thousands of cycles to climb back, so a 200 mV strike
       in that time is missed.
     - High
     - Only downward moves are rate-limited and follow the mean of a whole
       interval; upward, the baseline follows the mean of the last eight
       readings by a half code a cycle.
     - Not built: the tracking mode is later work. Its logic bench case
       (ramp to floor 15, release, an 8-code strike ten cycles later) and
       the same case in the map are part of it.
   * - G2
     - The sign-off cost 373 CPU-minutes against 200, and the listed
       levers leave about 290.
     - Medium
     - Budget of 240 CPU-minutes, no run over 18 minutes. The step bench
       reads nt_sense without the logic and the isolation gates, the trim
       reads fewer codes, step measures on in the trim's transient at
       typical, and coarse_bit_slip is caught by the launch bench.
       ``bypass`` was tried and dropped because it moved the power figure.
     - doc/blocks.md (Simulation cost, Cost of the sign-off): the
       clean-clone run of commit 24f5b68 took 368.6 CPU-minutes and 3,630 s
       (that of commit 0c5c468 413.8 and 4,115 s), its longest run 25.0
       minutes (detect at typical), with the run table by bench. The budget is missed: the three attempts and what each
       saved are recorded there, and the README gives the figure.
   * - G3
     - Continuing the trim's transient would make detect a 62-cycle
       transient and start wake with its rails charged.
     - Medium
     - Only step and the model's supply sweep continue the trim's
       transient, at typical only. Detect and wake start from power-up with
       EN low.
     - ``detect.run_cycles`` (49.0); the unit test that only those two
       benches continue, and only at the trim's supply and temperature.
   * - G4
     - A mean-step row passes a swapped capacitor unit: coarse_bit_slip
       leaves code 0, code 7 and the mean step unchanged.
     - High
     - The launch bench prints each of the seven code steps, and project
       row ``code_steps`` holds each to 0.45 to 1.15 ns at every corner.
       The first code step measured 1.161 ns at slow, so the comparator
       was made faster (doc/failures.md).
     - Row ``code_steps``, now in signoff/nt_launch.toml on the extracted
       launch; fault ``coarse_bit_slip``, which moves a unit switch's gate
       in the schematic and so in the drawing, fails it.
   * - G5
     - Straight straps from 65 isolation gates on the 6.9 um pitch cannot
       reach a square logic block with freely placed pins.
     - Medium
     - The flow gets a die as long as the core with q and ph on the slice
       pitch when the macro is assembled.
     - Not built: the assembled top level is later work.
   * - G6
     - Readings depend on the time step: trtol above 1, chgtol and reltol
       moved them by 1 to 5 codes.
     - Medium
     - Every whole-macro deck runs at trtol 1 and the default reltol. The
       step bench was run at slow and fast with trtol 0.5 and with reltol
       1e-4. On commit 0c5c468 both printed exactly the sign-off's figures;
       on the launch before its faster comparator they moved figures by one
       code and changed no verdict.
     - doc/blocks.md (Time step).
   * - G7
     - The model was trusted only at typical: it read up to 2 and 3 codes
       low at slow and fast, showed false alarms at slow that no transistor
       run shows, and took temperature only through the corners.
     - Medium
     - See doc/detection_map.md for the agreement at each corner and the
       cause of the slow false alarms.
     - ``make map``, which prints the agreement at each corner; row
       ``agreement`` at typical in CI.
   * - G8
     - A fast step of VDD moves the launch by about a tap: the threshold
       divider is not compensated for the junction at vr, and no bench
       steps VDD.
     - Medium
     - XCra grown to about 90 fF and XCrb removed, so the divider takes its
       share of a step at once. The launch bench's VDD-step case
       (benches/launch_vdd.sp) prints the largest shift in the ten cycles
       after the step, in all and from the settled gap.
     - In part. The divider's own shift is 0.02 and 0.56 half taps at
       typical and fast on the schematic (doc/blocks.md, Threshold divider
       and a step of VDD). The deck runs slow at code 4. Row
       ``vdd_step_shift`` holds the whole shift to half a tap and is open:
       on the drawn launch it reads 2.83, 2.06 and 0.98 half taps at
       typical, slow and fast in the clean-clone sign-off of commit
       6af8782, after three recorded attempts (signoff/pending,
       doc/failures.md). The whole-macro bench ``vddstep`` (run by hand)
       counted one alarm at slow on the schematic launch with the
       long-channel SCLK stage and none with the RC stage. On the drawn
       launch it counted none at fast and one at slow, in the cycle of the
       step up (doc/blocks.md, Threshold divider and a step of VDD).
   * - D1
     - Documents claimed more than the circuit does: a slowing droop's
       baseline, the word's arrival at slow, the blind gap.
     - Low
     - README, datasheet and doc/blocks.md corrected.
     - Not covered: no logic bench case has a droop that only slows
       the line.
