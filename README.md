# nervetap

Nervetap is a hard macro for a SKY130 fingerprint-sensor chip that raises an alarm when a laser fault injection droops the supply grid of the crypto core beside it. Once per 100 MHz clock cycle it measures how far a clock edge travels along a 64-tap buffer line that is powered from the guarded grid. A droop slows the line, the reading falls, and the logic raises ALARM when the reading drops below a held baseline by the threshold. The line is the only part on the guarded grid. The launch path and the samplers run on a separate clean rail, so the reading moves with the grid alone.

The circuits are hand-written SPICE on the SKY130 1.8 V devices (sky130A). The logic is synthesisable SystemVerilog, and it runs inside ngspice through d_cosim and Verilator in the whole-macro testbenches whose figures come from it (detect and wake).

```
 VMON (grid) --[nt_header_line]-- VLINE ---------------------------+
 VDD --------[nt_header_clean]-- VCLN --+---------+                |
                                        |         |                |
 CLK --> nt_launch -- LAUNCH --> tap0 > tap1 > ... > tap63   nt_core
 CD[2:0] -> (toggle, coarse delay)  |    |MID,OUT|               |
             PH <--+                +-- SCLK --> 64 x nt_saff --> Q[63:0]
             |                                                    |
             +--> 65 x nt_isogate (VDD) <---- SEN ----+     <-----+
                          | PHI, QI[63:0]             |
 EN, SEL[1:0], TH[3:0] -> nt_logic (SystemVerilog) ---+--> ALARM, VALID, CODE[6:0]
```

## Blocks

| block | supply | contents | file |
|---|---|---|---|
| nt_header_line | VMON | weak low-Vt precharge PMOS, then a 500 um high-Vt PMOS switch with a ramped gate; drivers on VMON; no capacitor on VLINE | spice/nt_header_line.sp |
| nt_header_clean | VDD | precharge PMOS, 3,200 um high-Vt PMOS switch, drivers, 101 pF of PMOS decoupling on VCLN | spice/nt_header_clean.sp |
| nt_launch | VCLN | clock receiver, sampler clock driver, toggle flip-flop with PH out, coarse delay timed by a poly resistor and a row of seven 118 fF MIM units, each with its own switch, with a fast comparator that keeps each code step within 0.45 to 1.15 ns, its threshold divider compensated so that a fast step of VCLN reaches the threshold at once, launch flip-flop and driver; drawn by `layout/nt_launch.py` | spice/nt_launch.sp, layout/nt_launch.py |
| nt_tap | VLINE | two equal inverters (W = 1.26 um, L = 0.17 um, equal drawn loads on MID and OUT), 149.2 ps at tt in the extracted core (doc/blocks.md) | spice/nt_tap.sp |
| nt_saff | VCLN | StrongARM latch with NMOS input pair and four reset devices, NAND set-reset latch | spice/nt_saff.sp |
| nt_isogate | VDD | NAND2 that holds a sampler output (or PH) off the logic until SEN rises, drawn on the core's 6.9 um pitch by `layout/nt_isogate.py` | spice/nt_isogate.sp, layout/nt_isogate.py |
| nt_core | | 64 taps and samplers between two dummy slices, drawn by `layout/nt_core.py` | spice/nt_core.sp (generated), layout/nt_core.py |
| nt_top | | both headers, nt_launch, nt_core, 65 isolation gates | spice/nt_top.sp (generated) |
| nt_sense | | nt_top without the isolation gates, its sampler outputs and PH as ports; the step bench and the model's supply sweep read it | spice/nt_sense.sp (generated) |
| nt_logic | VDD | decoder, running sum, baseline, alarm | rtl/nt_logic.sv |

The levels nt_core, nt_top and nt_sense are written by `scripts/make_levels.py`. Each sampler output and PH pass an isolation NAND2 on the always-on supply, so a sampler output left at mid-rail by the powered-down clean rail draws no current in the logic.

## Logic

| port | dir | meaning |
|---|---|---|
| clk | in | macro clock, 100 MHz |
| en | in | enable; low holds the logic in reset and turns both headers off |
| sel[1:0] | in | K = 2^SEL readings in the running average, read while en is low |
| th[3:0] | in | alarm threshold in half codes (3 = 1.5 codes), read while en is low |
| ph | in | launch polarity of the word being read (isolated PH) |
| q[63:0] | in | isolated sampler outputs |
| code[6:0] | out | latest reading, 0 to 64 (0 = stalled line, 64 = overflow) |
| valid | out | baseline held and the window full; the alarm is a valid decision |
| alarm | out | registered decision of the current cycle |
| sample_en | out | drives SEN, the enable of the isolation gates |

After en rises the logic waits five cycles while the rails settle (SEN rises after the fourth), then takes eight readings in a row and holds the baseline in half codes, baseline2 = (sum8 + 2) >> 2. The logic counts and sums each reading one edge after it was taken, folds the baseline and TH into a register at the edge after the eighth reading, and decides from the edge after that. During the baseline a reading of 0 (stalled line) or 64 (overflow) starts the count over, so a droop that stalls the line cannot lower the baseline, and valid stays low until eight readings from 1 to 63 have come in a row. A droop that only slows the line gives readings from 1 to 63, which are averaged into the baseline and lower it, so until the next enable the alarm needs a larger fall. The alarm rule compares K readings without dividing, so the K-reading average is never truncated:

    alarm = valid && ((baseline2 << SEL) - 2 sumK >= (TH << SEL))

The logic evaluates it in the equivalent form reading <= bound - (the last K - 1 readings), with bound = ((baseline2 - TH) << SEL) >>> 1, and keeps bound less the older readings as a register, so that the sampler word reaches the alarm register through a tap mask and an OR tree, not through the decoder and an adder. In the detect and step runs of the clean-clone sign-off of commit 1e138e0 the word arrived up to 4.3 ns after the clock edge at the slow corner (doc/blocks.md, Logic timing). The sampler at the reading's edge can resolve later, so that one bit can arrive later still. A reading is the index of the first tap whose sample differs from PH, scanning from the input end, so a line stalled by a deep droop reads 0 and alarms. The first valid decision comes 16 clock edges after en is sampled high.

If en goes low during the wait or the baseline, the logic is back in reset at the next edge, and the next enable starts the wait and the baseline over. SEL and TH are taken on the last edge with en low, so a change while enabled takes effect at the next enable. When the clock stops, the outputs hold whatever the inputs do, and on restart the logic carries on where it stopped. The logic testbench checks each of these sequences against its cycle reference.

## Results

Every figure here was printed by the whole sign-off, `.ci/run` in a clean clone on an 8-core machine, on commit 6af8782: it ended `SIGNOFF OPEN` for signoff/nervetap.toml, whose one failing row, `vdd_step_shift`, is on the pending list, and `SIGNOFF PASS` for signoff/nt_core.toml, signoff/nt_isogate.toml and signoff/nt_launch.toml (doc/blocks.md, Cost of the sign-off). step, range, yield, wake, detect, leak, power, launch_vdd and the model's macro run ran on the extracted netlists of the drawn core and launch block, and all but step and launch_vdd (whose levels have no isolation gates) also on the extracted isolation gates, with the schematics of the headers. The sign-off labels these rows "met on the schematic" because the headers have no layout; the `extracted` and `extracted_launch` rows show that step read a net that only the extracted core has and one that only the extracted launch has. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, passives high) and fast (ff, 1.98 V, 85 C, passives low). The datasheet (doc/datasheet.md) gives the same rows as a user guide.

| row | figure | limit | typical | slow | fast |
|---|---|---|---|---|---|
| detection latency, onset just after a sampling edge | detect.latency_cycles | 3 cycles at most | 1.91 | 1.90 | 1.92 |
| quiet cycles (30 decisions) | detect.false_alarms | 0 | 0 | 0 | 0 |
| transient length | detect.run_cycles | 50 at most | 49.0 | 49.0 | 49.0 |
| droop depth at the grid node | detect.droop_mv | 200 requested | 198.9 | 197.1 | 196.9 |
| 100 mV droop (stretch, printed only) | detect.latency_cycles | 3 | 1.91 | 1.90 | 1.92 |
| coarse code chosen by the trim | step.coarse_code | | 3 | 1 | 7 |
| trim window | step.trim_reading | 44 to 52 | 48 | 47 | 47 |
| range | step.code (rising, falling) | 30 to 63 | 48, 48 | 36, 35 | 54, 54 |
| range margin (project row) | step.code | 33 to 60 | 48 | 35 | 54 |
| step | step.fall (rising, falling) | 2 codes at least | 11, 11 | 13, 12 | 8, 8 |
| yield, 20 mismatch samples | step.fall_ok | 0.95 at least | | | 1.00 (falls 7 to 8) |
| parity, 20 mismatch samples (project row) | step.parity_codes | 1 at most | 0 | 1 | 0 to 1 (0 in 16, 1 in 4) |
| each of the seven coarse-delay steps (row of signoff/nt_launch.toml) | launch.code_step_ns | 0.45 to 1.15 ns | 0.734 to 0.785 | 1.015 to 1.127 | 0.498 to 0.526 |
| launch gap after a 200 mV step of VDD (project row, open) | launch_vdd.vdd_step_shift_half_taps | 1 half tap at most | 2.83 | 2.06 | 0.98 |
| wake | wake.cycles | 20 at most | 15.5 | 15.5 | 15.5 |
| grid dip at wake | wake.grid_dip_mv | 20 (budget) | 25.4 (open) | 14.0 | 31.0 (open) |
| the line's own dip every cycle | wake.ripple_mv | | 13.0 | 10.1 | 18.1 |
| VDD inrush at wake | wake.vdd_inrush_ma | 10 (budget) | 8.2 | 5.2 | 9.8 |
| leakage, both headers off | leak.off_ua | 5 uA at fast | | | 1.34 |
| power when enabled | power.enabled_mw | 2.5 mW at typical | 2.07 | | |
| clean-rail dip | power.vcln_dip_mv | 30 (budget) | 9.8 | | |
| model against the macro | model.max_error_codes | 2 codes at typical | 1 | | |
| logic bench | logic.failures | 0 | 0 | | |
| reset test | logic.unknown_outputs | 0 | 0 | | |
| setup slack of the routed logic, 5% derate | flow.setup_slack_ns | 0 at least | | 0.190 | 4.220 |
| hold slack of the routed logic, 5% derate | flow.hold_slack_ns | 0 at least | | 0.654 | 0.241 |
| routing and antenna violations | flow.route_violations | 0 | 0 | | |

At the crossings of supply and temperature, kept as the project's rows, the readings were 38 and 39 (ss, 1.62 V, 85 C), 56 and 57 (ss, 1.98 V, -20 C), 55 (ff, 1.98 V, -20 C) and 40 (ff, 1.62 V, 85 C). The power is about twice the first cut's, mostly the drawn SCLK spine (0.93 pF with its samplers) and the line's drawn wiring; the samplers and their clock take 59% of it, and the drawn launch block 0.40 mW against 0.23 on its schematic (doc/datasheet.md, Power by part).

The drawn core alone (`signoff run signoff/nt_core.toml`) is clean in KLayout's DRC deck and Magic's full rules, matches its schematic, and its reading falls by 6, 7 and 5 codes at typical, slow and fast with its line rail 200 mV low (doc/blocks.md, Drawn core). Its SCLK spine skew is 2.9 ps at slow, and MID and OUT carry 6.12 and 6.11 fF of wiring, the same in every slice (`make budgets`).

Every row of the specification is built and met. `signoff/pending` lists one project row, `vdd_step_shift` (design review G8): after a 200 mV step of VDD the drawn launch's gap moves by up to 2.83 half taps against one, after three recorded attempts, and a whole-macro run at slow alarmed once in the cycle of such a step (doc/blocks.md, Threshold divider and a step of VDD). Three wake budgets of the plan, which are not rows, are missed: the grid dip at wake (table above), the VDD inrush and the clean rail's settling at the crossings (doc/blocks.md, Crossings and Wake). The datasheet (doc/datasheet.md) gives every row at each corner with its source and run, the model's agreement, the detection map and the logic's timing.

The sign-off's cost misses the design plan's budget. The whole clean-clone `.ci/run` of commit 6af8782, timed with `/usr/bin/time` on an 8-core machine with nothing else heavy running, took **4,257 s of wall time and 427.6 CPU-minutes** of user time against 240 (that of commit 24f5b68, before the drawn launch and the VDD-step row, took 3,630 s and 368.6 CPU-minutes), and its longest ngspice runs, detect at typical (24.0 minutes), fast (23.9) and slow (20.6), are over the 18 minutes allowed a run. doc/blocks.md (Cost of the sign-off) gives the cost by bench and the three attempts to meet the budget, what each saved and why the two that moved a figure were dropped.

![detect at typical](doc/detect_typical.png)

The plot, made by `scripts/plot_detect.py` from the `run.txt` of the detect run at typical in the clean-clone sign-off of commit 6af8782, shows the 200 mV, 20 ns droop at the grid node and on VLINE, the launch and sampler clock, three taps slowing down, and ALARM rising 1.91 cycles after an onset 0.4 ns after a sampling edge.

## Using it

Set up once (Python packages for the measurement code, the layout script and the tests):

    python3 -m pip install numpy pytest matplotlib klayout

Run the detection testbench at the typical corner, which builds the logic for d_cosim and prints the figures:

    make detect

Draw the core and the isolation gate and plot them (the GDS goes to build/layout/, never into the repository):

    make layout
    make layout-plot

Take the logic through the OpenROAD flow, and rerun detect at fast with the routed clock insertion delay and input paths applied to the co-simulated logic:

    make flow
    make detect-routed

Map detection over droop depth, width, grid R and C and SEL from the model at each corner (it runs the model bench at the three corners and at typical at -20 and 85 C, about 36 minutes, prints the model's agreement with the macro at each, and writes doc/detection_map.md, doc/detection_map.png and doc/reading_supply.png):

    make map

Run the tests (measurement tests, logic testbenches, the drawn core's budgets, and `signoff run` on every configuration in signoff/):

    make check

The sign-off command `signoff` is a tool that this project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which CI prints. The rows of the specification are in `signoff/nervetap.limits.toml` and `signoff/nt_core.limits.toml`, which are copied unchanged from the locked limits. `signoff/nervetap.toml` lists the blocks, testbenches and the project's own rows (range margin, rise and fall parity, the crossings of supply and temperature, and the extracted core), `signoff/nt_core.toml` judges the drawn core alone (DRC, LVS and its reading's fall), `signoff/nt_launch.toml` the drawn launch block alone (DRC, LVS and each of its seven code steps at every corner, with two planted faults), and `signoff/nt_isogate.toml` the drawn isolation gate alone (DRC, LVS and its delay into its logic load at every corner).

## Testbenches

| bench | kind | what it runs |
|---|---|---|
| tap, saff, headers | deck | one block with its real next stage as the load |
| launch | deck (signoff/nt_launch.toml) | the extracted launch with the samplers on a spine estimate and real taps as its load; prints t_sclk, the gap at each code and each of the seven code-to-code steps |
| launch_vdd | deck | the extracted launch at code 7 (code 4 at slow) fed through the real clean header, with a 200 mV, 1 ns step of VDD down and back up; prints the largest shift of the launch-to-sampling gap in the ten cycles after each step, in all and from its settled value, against the corner's tap delay; row `vdd_step_shift` holds it to half a tap and is open (signoff/pending) |
| vddstep | command, d_cosim, run by hand | trim, then the whole macro with VDD stepped 200 mV and back (down at fast and typical, up at slow) and VMON held; counts the alarms before, between and after the steps and prints the largest rise and fall of the reading |
| isogate | deck (signoff/nt_isogate.toml) | the extracted isolation gate driven by a sampler-like edge into 5 fF and one logic input; prints the worse delay |
| detect | command, d_cosim | trim, then enable, baseline, 30 quiet cycles and a 200 mV, 20 ns laser droop with its onset 0.4 ns after a sampling edge, the worst phase (K = 1, 1.5-code threshold); the 100 mV stretch run leaves out the quiet cycles |
| step | command | trim, then the reading at the corner supply and with the monitored rail 200 mV lower, both polarities, read from the sampler outputs of nt_sense, with neither the logic nor the isolation gates; at typical it measures on in the trim's transient; it also reads one net that only the extracted core has and one that only the extracted launch has |
| wake | command, d_cosim | trim, then enable with K = 8; cycles to the first valid decision, grid dip, VDD inrush |
| leak | deck | both headers off, gated rails started at mid-supply, current from a transient |
| power | deck | enabled, supply power over four steady cycles, logic excluded, and the power of each part (line, samplers, sampler clock, launch, headers, isolation gates) from its own supply pin |
| model | command | block runs at the corner (nt_launch driving the extracted core at 1.4 to 2.0 V, a mismatch draw of the core, .noise of one stage, the line header), the fitted numpy model, then the whole macro stepped through 1.62 to 1.98 V after its trim; prints the largest error in codes |
| logic | command | Verilator testbench against a cycle reference, every pin sequence included, and the Icarus reset test |
| flow | command | rtl/nt_logic.sv through the kit's stock OpenROAD flow for sky130hd at its slow and fast corners with a 5% derate; prints slack, violations and derate |

Every whole-macro bench first trims its own die in the same ngspice run, at 1.8 V and 27 C, and takes the code whose reading is nearest 47 among those inside the window of 44 to 52. It reads code 3, then the code that this reading predicts (a probe of 64 only bounds its reading from below, so the prediction rounds up), then a neighbour toward 47 while one could read nearer. A reading of 46 to 49 ends the search at once: adjacent codes read at least 4 apart, so no unread code can read nearer 47. The trim transient pauses after each read, `nervetap/macro.py plan` picks the next code, and the run resumes. The bench then alters its sources to the corner and runs the measured transient without a reset, so the mismatch draw is kept. At typical, whose supply and temperature are the trim's, step and the model's supply sweep measure on in the trim's transient instead. Detect and wake always start their measured transient from power-up with EN low, because their figures include the wake. The whole-macro benches simulate the extracted netlists of the drawn core, launch block and isolation gates, which the sign-off gives them, and include only nt_top or nt_sense above it; the deck writer fails if a subcircuit is defined twice with different contents. The grid is a source through 50 ohm with 10 pF at the monitored node, and the laser is a photocurrent I = (aV + b) alpha pulse S drawn from that node, with a = 0.25/V, b = 0.55 and S = 1 (Matsuda et al., Japanese Journal of Applied Physics 59, Section 3, Equation (1)). The droop depth is measured at the node.

## Documents

| file | contents |
|---|---|
| doc/datasheet.md | the user guide: pins, operating conditions, trim, alarm settings, every row at each corner, the main curves |
| doc/detection_map.md | detection rate and latency over the attack's parameters at each corner, from the model (`make map`) |
| doc/blocks.md | block figures at each corner, the launch's compensated divider, the VDD step and its drawing, the drawn core and its budgets, the drawn isolation gate, the crossings, the onset-phase sweep, the model, the planted faults, logic timing, simulation cost and its levers |
| doc/design_review.rst | the failing cases found by reviewing the plan, the first cut and the RC-timed coarse delay, with their fixes and covering runs |
| doc/failures.md | design failures met, with cause and fix |
