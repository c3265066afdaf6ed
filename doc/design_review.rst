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
