# Nervetap droop sensor, datasheet

Nervetap watches the supply grid of a crypto core and raises ALARM when a laser fault injection pulls the grid down. Once per 100 MHz clock cycle it launches a clock edge into a line of 64 buffer taps that runs on the watched grid, and 64 StrongARM samplers on a clean rail record how far the edge has travelled when the next sampling edge comes. A droop slows the taps, so the reading falls, and the logic compares the reading with a baseline that it takes at wake-up. A 200 mV, 20 ns droop raises the alarm within three clock cycles of its onset at every corner.

The macro is built on the SKY130 1.8 V devices (sky130A). The line and the samplers are drawn as one core (doc/blocks.md, Drawn core); the headers, the launch block and the isolation gates are hand-written SPICE; the logic is SystemVerilog, taken through the kit's OpenROAD flow for sky130hd.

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

Raise EN with SEL and TH already set. The headers ramp both rails up, the logic waits five cycles, opens the sampler isolation (SEN) after the fourth, then takes eight readings in a row and holds their average, rounded to a half code, as the baseline. A reading of 0 or 64 during the baseline starts the count over, so a droop during wake-up cannot lower the baseline. VALID rises 16 clock edges after EN is sampled high. Drop EN to stop the macro. It then draws leakage only, and the next EN starts the wake-up over.

### Trim at test

The reading at 1.8 V and 27 C must lie between 44 and 52, and the coarse delay moves it by about 5 codes a code. At test, with VMON and VDD at 1.8 V and the die at 27 C, enable the macro and read CODE at each coarse code (each code holds from the clock edge after it is set), and keep the code whose reading is nearest 47 inside the window (or nearest 47 if none is inside). Fuse or strap that code on CD[2:0]. The whole-macro testbenches run exactly this rule on each die before they measure.

### Alarm rule and settings

With the baseline held in half codes, ALARM is raised at the clock edge that captures a reading when

    (baseline2 << SEL) - 2 sumK >= TH << SEL

where sumK is the sum of the last K readings. With K = 1 and TH = 3 (1.5 codes) the macro alarms on the first reading that falls 1.5 codes below the baseline, which is the setting of every latency figure below. Larger K averages the readings and trades latency for a smaller threshold; the detection map shows the trade. A line stalled by a deep droop reads 0 and always alarms. Rising and falling launches alternate, and the two readings of one die agree within one code (project row `parity`), so a threshold of 1.5 codes at K = 1 gives no false alarms.

### Blind gap

The line measures nothing from a sampling edge until the next launched edge enters tap 0. This blind gap is the launch delay less the sampling delay at the die's code. A droop shorter than the gap that falls wholly inside it is not seen. The gap of each corner's die is given in doc/detection_map.md, and 20 ns droops always cover a whole cycle.

## Characteristics

Every row of the specification at each corner. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Source: "extracted" means the extracted netlist of the drawn core with the schematics of the other blocks, "schematic" the schematics with estimated wire loads, "model" the numpy model.

RESULTS_TABLE

## Model and jitter

The numpy model in model/ reads a die from its block figures (doc/blocks.md, Model). Against the whole macro at typical it agreed within 1 code from 1.62 to 1.98 V in the model bench run of doc/blocks.md (Model), the figure above. Its sampler jitter is an estimate from .noise on one stage, the stage's output noise over the slope of its crossing: about 0.3 ps a stage and 2 ps at a reading of 49 at typical. ngspice has no periodic noise analysis and its devices are silent in transient, so no transient figure here contains noise.

## Detection map

![Detection map](detection_map.png)

The map (doc/detection_map.md, made by `make map`) gives the share of onset phases and mismatch draws that alarm within three cycles, over droop depth and width, grid resistance and capacitance, and SEL, at each corner, from the model.

## Detection waveform

![Detect at typical](detect_typical.png)

The plot, made by `scripts/plot_detect.py` from the detect run at typical of the clean-clone sign-off named below, shows the 200 mV, 20 ns droop at the grid node and on VLINE, the launch and sampler clock, three taps slowing down, and ALARM rising after the onset.

## Layout

![nt_core layout](nt_core_layout.png)

The drawn core is 455.4 um by 31.0 um (14,127 um2): 64 slices of a tap above its sampler between two dummy slices, with the sampler clock spine fed at its centre (2.9 ps of skew at slow) and 6.1 fF of wiring on every MID and OUT. It is clean in KLayout's DRC deck and Magic's full rules and matches its schematic. The routed logic is 1,454 cells in 13,140 um2 of core (doc/blocks.md, Logic timing).
