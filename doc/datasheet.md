# Nervetap droop sensor, datasheet

Nervetap watches the supply grid of a crypto core and raises ALARM when a laser fault injection pulls the grid down. Once per 100 MHz clock cycle it launches a clock edge into a line of 64 buffer taps that runs on the watched grid, and 64 StrongARM samplers on a clean rail record how far the edge has travelled when the next sampling edge comes. A droop slows the taps, so the reading falls, and the logic compares the reading with a baseline that it takes at wake-up. A 200 mV, 20 ns droop raises the alarm within three clock cycles of its onset at every corner.

The macro is built on the SKY130 1.8 V devices (sky130A). The line and the samplers are drawn as one core (doc/blocks.md, Drawn core), and the launch block and the isolation gate are drawn too; the headers are hand-written SPICE; the logic is SystemVerilog, taken through the kit's OpenROAD flow for sky130hd.

![Reading against supply](reading_supply.png)

## Pins

| pin | dir | domain | meaning |
|---|---|---|---|
| VMON | supply | watched grid | supply of the delay line, through its own header; connect it to the grid that you want to guard, next to the guarded logic |
| VDD | supply | clean | supply of the launch block, the samplers (through their header), the isolation gates and the logic |
| VSS | supply | | ground |
| CLK | in | VDD | 100 MHz clock, 50% duty |
| EN | in | VDD | enable; low turns both headers off and holds the logic in reset |
| CD[2:0] | in | VDD | coarse-delay code, set once per die at test (see Trim) |
| SEL[1:0] | in | VDD | K = 2^SEL readings averaged, taken while EN is low |
| TH[3:0] | in | VDD | alarm threshold in half codes, taken while EN is low |
| ALARM | out | VDD | registered alarm of the current cycle |
| VALID | out | VDD | baseline held; ALARM is a valid decision |
| CODE[6:0] | out | VDD | latest reading, 0 to 64 (0 = line stalled, 64 = edge left the line) |

The analog part (nt_top) and the logic (nt_logic) are joined inside the macro by PHI, QI[63:0] and SEN (README.md, Logic).

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VMON, VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| CLK frequency | | 100 | | MHz |
| grid seen at VMON (characterised) | | 50 ohm, 10 pF | | |

VMON and VDD need not be equal. The reading follows VMON, and VDD sets the launch and sampling instants, which are timed by a resistor and capacitors so that they hold still against supply.

## Using the macro

### Wake-up

Raise EN with SEL and TH already set. The headers ramp both rails up, the logic waits five cycles, opens the sampler isolation (SEN) after the fourth, then takes eight readings in a row and holds their average, rounded to a half code, as the baseline. A reading of 0 or 64 during the baseline starts the count over, so a droop that stalls the line cannot lower the baseline. A droop that only slows the line is averaged into the baseline and lowers it, so until the next enable the alarm needs a larger fall. VALID rises 16 clock edges after EN is sampled high. Drop EN to stop the macro. It then draws leakage only, and the next EN starts the wake-up over.

### Trim at test

The reading at 1.8 V and 27 C must lie between 44 and 52, and the coarse delay moves it by about 5 codes a code. At test, with VMON and VDD at 1.8 V and the die at 27 C, enable the macro and read CODE at each coarse code (each code holds from the clock edge after it is set), and keep the code whose reading is nearest 47 inside the window (or nearest 47 if none is inside). Fuse or strap that code on CD[2:0]. The whole-macro testbenches choose the same code on each die before they measure, with fewer reads: code 3, then the code that its reading predicts, then a neighbour toward 47 while one could read nearer, stopping at once on a reading of 46 to 49, which no unread code can beat since adjacent codes read at least 4 apart. A test program may do the same.

### Alarm rule and settings

With the baseline held in half codes, ALARM is raised at the clock edge that captures a reading when

    (baseline2 << SEL) - 2 sumK >= TH << SEL

where sumK is the sum of the last K readings. With K = 1 and TH = 3 (1.5 codes) the macro alarms on the first reading that falls 1.5 codes below the baseline, which is the setting of every latency figure below. Larger K averages the readings and trades latency for a smaller threshold; the detection map shows the trade. A line stalled by a deep droop reads 0 and always alarms. Rising and falling launches alternate, and the two readings of one die agree within one code (project row `parity`), so a threshold of 1.5 codes at K = 1 gives no false alarms.

### Blind gap

The line measures nothing from a sampling edge until the next launched edge enters tap 0. This blind gap is the launch delay less the sampling delay at the die's code. A droop shorter than the gap that falls wholly inside it is not seen. From the model at each corner's die and trim code:

| corner | code | blind gap (model) |
|---|---|---|
| typical | 3 | 2.72 ns |
| slow | 1 | 1.60 ns |
| fast | 7 | 3.92 ns |

The drawn launch block's gap is longer than the model's, most at slow. The launch bench on the extracted block (doc/blocks.md, Drawn launch; `signoff run signoff/nt_launch.toml` on commit d9e977b) gives gap0 plus the first code step, 1.88 to 1.99 ns, at slow, gap0 plus three code steps, 2.88 to 3.03 ns, at typical, and gap7, 4.15 ns, at fast; a range stands where that record holds the code steps only as a range. So a droop as long as the drawn block's gap can also be missed, and the detection map's miss rates for droops of a few ns are optimistic, most at slow.

A 20 ns droop always covers a whole cycle. In the model, a 2 ns droop of 200 mV is missed in 30%, 4% and 30% of onset phases and mismatch draws at typical, slow and fast (detection map below).

## Characteristics

Every row of the specification at each corner. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Source: "extracted core and launch" means the extracted netlists of the drawn core and launch block with the schematics of the headers, "extracted core, launch and isolation gates" adds the extracted netlist of the drawn isolation gate, "model" the numpy model. The headers are simulated from their schematics. The trim and step rows come from the step bench, whose level has no isolation gates.

Every figure below was printed by the clean-clone sign-off of commit 6af8782 (`.ci/run`, doc/blocks.md, Cost of the sign-off), except where a row names another run.

| row | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| main function at typical: 200 mV, 20 ns droop to alarm (K = 1, TH = 1.5 codes, onset at the worst phase) | 3 cycles at most | 1.91 | | | extracted core, launch and isolation gates |
| detection latency, same droop | 3 cycles at most | 1.91 | 1.90 | 1.92 | extracted core, launch and isolation gates |
| alarms in the 30 decisions after the baseline | 0 | 0 | 0 | 0 | extracted core, launch and isolation gates |
| length of the detection transient | 50 cycles at most | 49.0 | 49.0 | 49.0 | extracted core, launch and isolation gates |
| droop depth at the grid node | 200 mV requested | 198.9 | 196.9 | 196.8 | extracted core, launch and isolation gates |
| 100 mV, 20 ns droop to alarm (stretch, printed only) | 3 cycles | 1.91 | 1.90 | 1.92 | extracted core, launch and isolation gates |
| coarse code chosen by the trim | | 3 | 1 | 7 | extracted core and launch |
| reading at 1.8 V and 27 C at that code | 44 to 52 | 48 | 47 | 47 | extracted core and launch |
| reading at the corner supply (rising, falling) | 30 to 63 | 48, 48 | 36, 35 | 54, 54 | extracted core and launch |
| fall with VMON 200 mV lower (rising, falling) | 2 codes at least | 11, 11 | 13, 12 | 8, 8 | extracted core and launch |
| yield: share of 20 mismatch samples with a fall of 2 codes or more | 0.95 at least | | | 1.00 (falls 7 to 8) | extracted core and launch |
| enable to the first valid decision, K = 8 | 20 cycles at most | 15.5 | 15.5 | 15.5 | extracted core, launch and isolation gates |
| supply current, both headers off | 5 uA at most | | | 1.34 | extracted core, launch and isolation gates |
| power when enabled, logic excluded | 2.5 mW at most | 2.07 | | | extracted core, launch and isolation gates |
| model against the macro, 1.62 to 1.98 V | 2 codes at most | 1 | | | model against the extracted core, launch and isolation gates |
| logic testbench mismatches (10,206 checks) | 0 | 0 | | | RTL |
| unknown outputs after reset (Icarus) | 0 | 0 | | | RTL |
| worst setup slack, 5% derate | 0 ns at least | | 0.190 | 4.220 | routed logic |
| worst hold slack, 5% derate | 0 ns at least | | 0.654 | 0.241 | routed logic |
| routing and antenna violations | 0 | 0 | | | routed logic |

The project's own rows, printed by the same run: the reading stays within 33 to 60 at the three corners (37 to 55), the rising and falling readings of each of the 20 mismatch samples at fast differ by 1 code at most (0 in 14, 1 in 6), each of the seven steps of the coarse delay lies within 0.45 to 1.15 ns (0.759 to 0.783 ns at typical, 1.075 to 1.113 at slow, 0.519 to 0.528 at fast), and at the crossings of supply and temperature the die reads 39 and 40 (ss, 1.62 V, 85 C), 57 (ss, 1.98 V, -20 C), 56 and 57 (ff, 1.98 V, -20 C) and 42 (ff, 1.62 V, 85 C). The drawn core alone (signoff/nt_core.toml) falls by 6, 7 and 5 codes with its line 200 mV low.

Three budgets of the design plan, which are not rows of the specification, are missed: the grid dip at wake is 24.0, 10.6 and 32.2 mV at typical, slow and fast against 20 mV (of which 12.9, 10.2 and 18.2 mV is the line's own dip at every clock edge), and the VDD inrush and the clean rail's settling miss theirs at some crossings (doc/blocks.md, Wake and Crossings).

## Power by part

The power bench measures each part from the current in its own supply pin over four steady cycles at typical, 1.8 V and 27 C, enabled, with the logic excluded. The parts add up to the enabled power. These figures were printed by the power bench of the clean-clone sign-off of commit 6af8782, the run above, with the extracted core, launch and isolation gates.

| part | mW |
|---|---|
| delay line (VLINE) | 0.292 |
| samplers (their VCLN pins) | 0.880 |
| sampler clock (SCLK spine and the sampler clock inputs, from nt_launch) | 0.345 |
| launch block less its sampler clock | 0.398 |
| headers (drivers, switch drop, decoupling) | 0.084 |
| isolation gates | 0.074 |
| the bench's 10 pF grid node | 0.0002 |
| enabled power | 2.074 |

The samplers and their clock take 59% of the power. The drawn launch block takes 0.40 mW against 0.23 mW on its schematic, for its larger units and upsized drivers. The launch block's comparator runs 60 to 150 uA only while its timing node charges.

## Model and jitter

The numpy model in model/ reads a die from its block figures (doc/blocks.md, Model), with supply and temperature as inputs. Against the whole macro from 1.62 to 1.98 V it agrees within 1 code at typical, slow and fast, and at typical process at -20 and 85 C, in the runs of `make map` on commit 91ac903 (doc/detection_map.md). The plot at the top of this page gives the model's reading and the macro's against supply at the three temperatures. Its sampler jitter is an estimate from .noise on one stage, the stage's output noise over the slope of its crossing: about 0.3 ps a stage and 2 ps at a reading of 49 at typical. ngspice has no periodic noise analysis and its devices are silent in transient, so no transient figure here contains noise.

## Detection map

![Detection map](detection_map.png)

The map (doc/detection_map.md, made by `make map` on commit 91ac903) gives the share of 10 onset phases times 20 mismatch draws that alarm within three cycles, over droop depth (50 to 300 mV) and width (2 to 40 ns), grid resistance (25 to 100 ohm) and capacitance (5 to 20 pF), and SEL, at each corner, from the model. A 200 mV droop of 5 ns or more alarms within three cycles at typical and slow, and of 10 ns or more at fast, where 5 ns is caught in 99% of the cases. A 50 mV, 20 ns droop is caught at typical and slow and in 96% of the cases at fast. No scenario raised a false alarm. At slow and 1.62 V the model is trusted to a code between the polarities, because a sampler whose tap crosses just after the sampling edge keeps the state of the word before; an earlier fit raised 9 false alarms there, and doc/detection_map.md gives their cause. Treat the map as a guide to the trade-offs, not as a guarantee.

## Detection waveform

![Detect at typical](detect_typical.png)

The plot, made by `scripts/plot_detect.py` from the `run.txt` of the detect run at typical of the clean-clone sign-off of commit 6af8782, the run above, shows the 200 mV, 20 ns droop at the grid node and on VLINE, the launch and sampler clock, three taps slowing down, and ALARM rising after the onset.

## Layout

![nt_core layout](nt_core_layout.png)

The drawn core is 455.4 um by 31.0 um (14,127 um2): 64 slices of a tap above its sampler between two dummy slices, with the sampler clock spine fed at its centre (2.9 ps of skew at slow) and 6.1 fF of wiring on every MID and OUT. It is clean in KLayout's DRC deck and Magic's full rules and matches its schematic.

![nt_launch layout](nt_launch_layout.png)

The launch block is 102.65 um by 73.31 um (7,525 um2). Its seven 118 fF MIM units lie in one row between two dummies, with the units of each bit spread along the row and a switch beside each unit, over the folded timing resistor, the divider's two arms side by side and the tail resistor. The comparator pair and its mirror are split A B B A, and SCLK leaves at the top edge, which faces the core's spine feed. It is clean in both DRC decks and matches its schematic, and on its extracted netlist each of the seven code steps lies within 0.498 to 1.127 ns over the three corners in the clean-clone sign-off of commit 6af8782 (doc/blocks.md, Drawn launch).

![nt_isogate layout](nt_isogate_layout.png)

The isolation gate is 6.90 um by 4.48 um (30.9 um2), drawn to step on the core's pitch, with A entering at its top edge and QI leaving at its bottom edge in the core's Q column, so the row of 65 is 448.5 um by 4.48 um. It is clean in both DRC decks and matches its schematic, and into 5 fF and one logic input its output follows a sampler-like edge within 0.37 ns at slow (doc/blocks.md, Drawn isolation gate). The headers are not drawn yet. The routed logic is 1,454 cells in 13,140 um2 of core (doc/blocks.md, Logic timing).
