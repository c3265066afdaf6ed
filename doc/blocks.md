# Block characterisation

Each figure below was printed by the named run of `signoff sim signoff/nervetap.toml BENCH --corner CORNER --samples 0`. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). The tap, sampler and header tables come from the first cut, on the schematic with estimated wire loads and the tap of L = 0.21 um. The launch, drawn core, crossings and wake figures come from this design, with the RC-timed coarse delay, the tap of L = 0.17 um with four equal devices of W = 1.26 um, and the extracted core.

## Tap

The tap bench drives two chains of 13 taps through 100 ohm with 100 ps edges, one on the corner supply and one 200 mV lower. Every tap carries a clocked sampler on MID and OUT, 3 fF of wire on each, and 8 fF on each sampler output. Taps 4 to 10 are measured.

| figure | typical | slow | fast |
|---|---|---|---|
| tap_ps (rise and fall mean) | 147.61 | 216.24 | 113.03 |
| tap_rise_ps | 147.60 | 216.24 | 113.03 |
| tap_fall_ps | 147.61 | 216.24 | 113.03 |
| tap_low_ps (VLINE 200 mV lower) | 188.2 | 328.95 | 131.99 |
| slowdown at 200 mV lower (%) | 27.5 | 52.1 | 16.8 |
| tap_clk_low_ps, tap_clk_high_ps | 145.52, 149.70 | 213.67, 218.81 | 111.26, 114.81 |

The tap delay ratios against typical, each corner at its own supply and temperature, are 1.465 (slow) and 0.766 (fast). The delay is about 3% longer while the sampler clock is high, because the input capacitance of the sampler pair rises while it evaluates.

Mismatch at fast, 20 fixed-seed samples (`--corner fast --samples 20`): one tap's delay has a sigma of 1.75 ps (1.6%), the six-tap mean 0.43 ps, and the slowdown at 200 mV lower never fell below 14.7%.

## Sampler

| figure | typical | slow | fast |
|---|---|---|---|
| decide_ps (full-swing inputs from a tap) | 237.5 | 381.9 | 165.2 |
| decide_mid_ps (inputs crossing at the clock edge) | 254.8 | 409.9 | 179.8 |
| clk_cap_ff | 3.26 | 2.96 | 3.53 |
| power_uw at 100 MHz | 6.40 | 5.06 | 8.00 |
| kickback on INP, INN (mV) | 39.6, 37.5 | 32.5, 30.9 | 44.9, 42.8 |

A static 5 mV input with both inputs near (VDD - 0.2 V)/2 is not resolved within 10 ns at slow (see doc/failures.md). In the line the two inputs cross at the sampling edge, and that case resolves in 0.41 ns at slow.

## Launch

The coarse delay is timed by a poly resistor and MIM capacitors, so the gap between the sampler clock and the launch holds still against supply and temperature (finding F9). Each rising clock edge makes a short pulse that sets a latch. The latch turns on an 8 um PMOS that charges node X through a 26 kohm `res_high_po` resistor. X carries a small MIM capacitor and seven 40 fF MIM units, one for CD0, two for CD1 and four for CD2, each grounded by its own NMOS switch. A low-Vt NMOS comparator, enabled only while X charges, compares X with a share of VCLN from a divider of n+ diffusion over poly. The diffusion's larger temperature coefficient lowers the share as the charging resistor warms, and the two cancel over temperature. When X crosses the share, the comparator resets the latch, a 4 um NMOS empties X, and the same edge clocks a flip-flop that captures the toggle state S, so LAUNCH settles to NOT S after each launch. One timing element serves both launch polarities, so rising and falling launches cannot differ by two elements' mismatch. The sampler clock path is timed by a long-channel inverter (L = 0.65 um on the drawn block), which places SCLK about 0.15 ns after the CMOS part of the launch path, and a taper of three inverters into the spine. The drawn block is described under Drawn launch below, and its figures in the tables above that section are of the schematic before the redraw.

The launch bench loads SCLK with 64 real samplers on a spine of 0.1 pF and 40 ohm from the centre to each end, LAUNCH with a real tap chain and 5 fF, and PH with 10 fF. It sets each code 1 ns before its clock edge, as the whole-macro benches do. The gap is t_launch - t_sclk, both from the CLK pin. The corners came from `signoff sim signoff/nervetap.toml launch --corner C --samples 0`, the crossings from the scratch configuration of the Crossings section.

Since finding G4 the bench prints each of the seven code-to-code steps (`code_step_ns`), and project row `code_steps` holds each to 0.45 to 1.15 ns at every corner. On the first comparator the step from code 0 to code 1 was the longest, 1.161 ns at slow, and the comparator was made faster (doc/failures.md). With it, `signoff sim signoff/nervetap.toml launch --corner C --samples 0` printed:

| corner | gap0 ns | gap7 ns | code steps ns | skew ps | block mW |
|---|---|---|---|---|---|
| typical | 0.458 | 5.825 | 0.782, 0.769, 0.766, 0.765, 0.760, 0.764, 0.761 | 8.6 | 0.331 |
| slow | 0.558 | 8.174 | 1.112, 1.094, 1.088, 1.084, 1.081, 1.080, 1.076 | 14.8 | 0.260 |
| fast | 0.325 | 3.972 | 0.526, 0.522, 0.520, 0.520, 0.519, 0.520, 0.520 | 7.4 | 0.417 |

At the crossings (`signoff sim build/scratch/crossings.toml launch --corner X --samples 0`) every step lies within 0.510 to 1.121 ns, and the code-7 gap spans 3.81 ns (ff, 1.62 V, 85 C) to 8.32 ns (ss, 1.98 V, -20 C). t_sclk, the SCLK slew and the PH figures did not move. The table below is of the first comparator, kept for its crossings and passives corners.

| corner | t_sclk ps | gap0 ns | gap3 ns | gap7 ns | step ns | skew ps | SCLK slew ps | PH delay ps | block mW |
|---|---|---|---|---|---|---|---|---|---|
| typical | 766.3 | 0.451 | 2.827 | 5.821 | 0.767 | 9.3 | 82.3 | 232.5 | 0.292 |
| slow | 1175.5 | 0.558 | 3.899 | 8.139 | 1.083 | 17.0 | 101.1 | 336.9 | 0.233 |
| fast | 585.1 | 0.328 | 1.951 | 3.969 | 0.520 | 6.9 | 77.8 | 182.7 | 0.372 |
| ss, 1.62 V, 85 C, R and C high | 1091.8 | 0.606 | 3.955 | 8.154 | 1.078 | 17.9 | 103.5 | 344.2 | 0.240 |
| ss, 1.98 V, -20 C, R and C high | 668.9 | 0.685 | 3.941 | 8.129 | 1.063 | 9.9 | 76.4 | 237.9 | 0.365 |
| ff, 1.62 V, 85 C, R and C low | 881.3 | 0.218 | 1.899 | 3.945 | 0.532 | 7.4 | 90.6 | 230.3 | 0.236 |
| ff, 1.98 V, -20 C, R and C low | 532.7 | 0.356 | 1.970 | 4.004 | 0.521 | 6.5 | 67.3 | 169.9 | 0.351 |
| ss, passives low, 1.62 V, -20 C | 1175.5 | 0.282 | 2.084 | 4.319 | 0.577 | 14.5 | 101.2 | 336.9 | 0.226 |
| ff, passives high, 1.98 V, 85 C | 585.1 | 0.561 | 3.601 | 7.479 | 0.988 | 4.7 | 77.8 | 182.7 | 0.386 |

The skew is the rising launch's gap less the falling launch's, at the worst code. Along the diagonal crossings at one process and one setting of the passives, the gap at code 3 moves by 0.4% (ss) and 3.6% (ff), where the first cut's CMOS coarse delay slowed with the supply like the line. The kit's `res_high_po` corners are 325 ohm per square +45 and -48 ohm per square (about 15%), and the MIM capacitance moves with them, so the code-7 gap spans 3.9 ns (ff, passives low) to 8.2 ns (ss, passives high) against 5.8 ns at typical, and each process moves by a factor of about 1.9 between its passives corners. The trim's eight codes cover that: in the step runs the fast die took code 7 (reading 50) with low passives and code 4 with high ones, and the slow die codes 1 and 2.

Five mismatch samples at typical (`--samples 5`) gave launch skews of 10.9 to 13.5 ps. The block takes 0.29 mW at typical, of which the launch path is 0.18 mW.

### Threshold divider and a step of VDD

The divider's diffusion arm loads vr with about 82 fF of junction, gate and poly capacitance, which the two equal 30 fF MIM capacitors of the first divider did not balance, so a fast step of VCLN reached vr by only about a fifth and vr settled over about 6 ns (finding G8). XCrb is now removed and XCra is 6.55 um square (about 90 fF), so that Rda·Cra is close to Rdb times the capacitance at vr. In a scratch AC run of the divider on branch launch-g8 (commit 7036fe9), the share of a fast step that reaches vr went from about 0.22 at every corner to 0.518, 0.523 and 0.526 at typical, slow and fast, against DC shares of 0.515, 0.551 and 0.470. The resistor ratio spreads about 16% each way over the corners while the MIM and the junction spread alike, so no one size fits every corner, and 6.55 um splits what is left between slow and fast.

A scratch deck of the launch at typical on commit 0c5c468, fed through nt_header_clean with VDD stepping 200 mV down and the threshold taken either from the divider or from an ideal source at the DC share of VCLN, split the shift of the launch-to-sampling gap in the cycle of the step into +170 ps from the uncompensated divider (vr started 58 mV high) and -110 ps from the two paths. The -110 ps is the gap's steady supply slope, which the settled gap at the lower supply shows too: SCLK slows by 274 ps and the launch path by about 164 ps. This split was not run at slow or fast.

With the compensated divider, `signoff sim signoff/nervetap.toml launch --corner C --samples 0` on commit 7036fe9 moved every gap by 3.4 ps at most against commit 0c5c468 and left t_sclk, the SCLK slew and the PH figures unchanged. The code steps now lie within 0.759 to 0.783 ns at typical, 1.075 to 1.113 ns at slow and 0.519 to 0.528 ns at fast, and the launch skew is 8.8, 15.5 and 7.8 ps, as the clean-clone sign-off of commit 24f5b68 printed again.

`benches/launch_vdd.sp` feeds the launch through the real clean header, with EN tied to VDD and the line held, steps VDD by 200 mV down and back up (up first at slow, so the rail stays in the supply range), each step ending 1 ns before a clock edge, and compares each of the ten cycles after a step with the same launch direction before it. It takes the corner's tap delay from four loaded slices on the held line. The launch runs at code 7, the longest ramp, except at slow. There the code-7 launch lands about 9.3 ns after its edge, the step meets the end of its ramp and launches are lost, so slow runs at code 4, which lands about 6 ns after its edge.

With the compensated divider and the first sampler clock path (a long-channel stage of L = 1.1 um), the gap's steady supply slope made almost all of the shift. Probe runs of the launch alone on ideal supplies at code 7 split it by stage. 200 mV less VCLN at typical slowed SCLK by 282 ps, 183 ps of it in the long-channel stage, and the launch path by 173 ps, at code 0 as at code 7, so the gap's slope does not depend on the code. At fast the two paths slowed by 131 and 60 ps, and at slow 200 mV more VCLN sped them by 351 and 233 ps. The long-channel stage was replaced by the RC stage above, whose delay holds still with the supply.

`signoff sim signoff/nervetap.toml launch_vdd --corner C --samples 0` printed:

| sampler clock | corner | tap ps | largest shift, first and second step (ps) | in half taps | settled shift (ps) | shift from the settled gap (ps) |
|---|---|---|---|---|---|---|
| long-channel stage | typical | 137.3 | -111.0, +113.4 | 1.62, 1.65 | -100.4, +109.0 | -1.3, +0.8 |
| long-channel stage | slow, code 4 | 210.2 | +120.6, -115.9 | 1.15, 1.10 | +120.0, -111.8 | -20.3, +21.6 |
| long-channel stage | fast | 104.4 | -101.5, +109.9 | 1.94, 2.10 | -73.5, +79.1 | -29.0, +28.8 |
| RC stage | typical | 137.3 | +50.3, -45.2 | 0.73, 0.66 | +50.1, -41.4 | -2.3, +1.7 |
| RC stage | slow, code 4 | 210.2 | -50.3, +58.6 | 0.48, 0.56 | -34.9, +42.9 | -19.8, +20.6 |
| RC stage | fast | 104.0 | -26.8, +29.1 | 0.51, 0.56 | +3.8, +0.5 | -30.2, +25.8 |

The whole shift is now 0.73 half taps at most (typical), against the limit of one half tap, that is half the corner's tap delay. The RC stage overcorrects at typical by about 50 ps, while at fast the divider's own transient (about 30 ps, left by the resistor ratio's spread) is most of the shift. A probe of the RC stage with L = 0.25 um in its inverter and a 14 kohm resistor moved the gap by -4.5 ps at typical and -13 ps at fast for 200 mV less VCLN, which would take the fast shift to about 0.8 half taps, so it was not kept.

The launch bench with the RC stage printed:

| corner | t_sclk ps | gap0 ns | gap7 ns | code steps ns | skew ps | SCLK slew ps | block mW |
|---|---|---|---|---|---|---|---|
| typical | 783.9 (766.3) | 0.429 (0.458) | 5.795 (5.825) | 0.761 to 0.783 | 9.3 | 81.6 | 0.336 |
| slow | 1159.1 (1175.5) | 0.560 (0.558) | 8.174 (8.174) | 1.076 to 1.113 | 14.8 | 100.7 | 0.264 |
| fast | 602.7 (585.1) | 0.300 (0.325) | 3.946 (3.972) | 0.520 to 0.526 | 5.4 | 78.5 | 0.426 |

The figures in parentheses are those of the long-channel stage. A step of VDD in the middle of a ramp was not simulated.

On the drawn launch the balance did not hold. The drawn wiring slows the launch path's CMOS stages by about 0.2 ns at typical, and with its smaller timing resistor the charging PMOS and the unit switches carry a larger share of the ramp, so the launch path now slows with the supply more than either sampler clock stage. On the extracted block of commit d93bcbb with ideal supplies at typical, 200 mV less VCLN (1.6 V, `signoff sim build/scratch/nt_launch_lowv.toml launch --corner typlow --samples 0`, a scratch copy of signoff/nt_launch.toml with that one corner) slowed t_sclk by 150 ps and moved gap0 by +109 ps and gap7 by +194 ps with the RC stage. Project row `vdd_step_shift` now holds the bench's largest shift to half the corner's tap delay, and `signoff sim signoff/nervetap.toml launch_vdd --corner C --samples 0` on the extracted launch printed, in half taps (first and second step):

| sampler clock on the drawn block | commit | typical | slow, code 4 | fast | t_sclk at typical ps | gap0, gap7 at typical ns |
|---|---|---|---|---|---|---|
| RC stage, 19 kohm into the wiring of sk5 (no XCs) | d93bcbb | 4.12, 3.75 | 3.02, 3.19 | 1.81, 1.47 | 755 | 0.692, 5.999 |
| RC stage, inverter L = 0.35 um, 12 kohm | scratch copy of d93bcbb | 2.12, 1.77 | 1.19, 1.34 | 0.78, 0.47 | 971 | 0.479, 5.786 |
| long-channel stage, L = 0.65 um | d9e977b | 2.83, 2.41 | 1.88, 2.06 | 0.98, 0.62 | 765 | 0.679, 6.023 |

The first RC stage drawn, with its 3 um MIM capacitor kept, put about 17 fF of wiring on sk5 and 5 fF between sk5 and the threshold, and read t_sclk 1,255 ps at typical, so the capacitor was dropped and the resistor's strips moved away from the divider's. The weaker inverter lengthens t_sclk by 205 ps, which the logic's setup slack of 0.19 ns at slow cannot take. The long-channel stage is kept, and the row stays open in signoff/pending with its figures, 2.83 half taps at typical. The settled part of the shift at typical is +105 ps, and the rest, about 88 ps, is a transient that the schematic did not show. The whole macro was not run with a VDD step on the drawn launch.

The whole macro was run with the same step on VDD and VMON held, by the bench `vddstep` (nt_top with the logic, the extracted core and isolation gates, the launch from its schematic, K = 1 and a threshold of 1.5 codes). VDD steps 200 mV in 1 ns, ending 1 ns before clock edge 28, and back before edge 39, down at fast and up at slow, and the bench counts the alarms at the decisions before, between and after the two steps. It is run by hand and holds no row. `signoff sim signoff/nervetap.toml vddstep --corner C --samples 0` printed:

| corner | commit | code, trim reading | reading before | readings after the step | after the step back | alarms before, between, after |
|---|---|---|---|---|---|---|
| fast (VDD 1.98 to 1.78 V) | ef57ed3 | 7, 49 | 55 | 57, 57, then 56 | 55 | 0 of 11, 0 of 11, 0 of 12 |
| slow (VDD 1.62 to 1.82 V) | 2d52621 | 1, 47 | 37 | 35, then 36 | 38, then 37 | 0 of 11, 1 of 11, 0 of 12 |
| fast, SCLK timed by the poly RC | 8721a44 | 7, 49 | 56 | at most 1 code below and none above | | 0 of 11, 0 of 11, 0 of 12 |
| slow, SCLK timed by the poly RC | 8721a44 | 1, 48 | 37 | at most 1 code below and 1 above | | 0 of 11, 0 of 11, 0 of 12 |
| fast, drawn launch | d9e977b | 7, 47 | 54 | at most 1 code below and 1 above | | 0 of 11, 0 of 11, 0 of 12 |
| slow, drawn launch | d9e977b | 1, 47 | 36 (35 and 36 alternate) | 34, then 35 and 36 | 38, then 35 and 36 | 0 of 11, 1 of 11, 0 of 12 |

The readings of the fast run were decoded after the run from its saved code outputs, with the decoding that the bench gained in the later commit. At slow the step up lowers the reading by two codes in its first cycle and by one code while it lasts, and the first reading alarms with no droop on VMON. A faster clean rail speeds SCLK more than the launch path, so the gap grows and the reading falls. The macro therefore alarms on a 200 mV rise of its clean supply at slow, which is the hazard of design review G8; it does not alarm on a 200 mV fall at fast, which raises the reading.

Commit 8721a44 (branch g8check, the schematic launch with the sampler clock stage timed by a poly RC, below) moved the largest change of the reading to one code in either direction at both corners, and no step alarmed. Those two runs printed the bench's reading figures (largest rise and fall against the last reading before the step) rather than each reading.

On the drawn launch (commit d9e977b, the long-channel SCLK stage, extracted launch, core and isolation gates) the fast run kept every reading within one code and raised no alarm, but at slow the first reading after the step up read 34 against rising and falling readings of 35 and 36, and alarmed once with no droop on VMON. It is the transient of the step, since the readings then return to 35 and 36 while VDD stays high. The slow readings were decoded from the run's code outputs after the run. This false alarm stays with row `vdd_step_shift`, which is open.

### Drawn launch

The launch block is drawn by `layout/nt_launch.py` (102.65 by 73.31 um, 7,525 um2), and every whole-macro bench simulates its extracted netlist. It is clean in KLayout's DRC deck and Magic's full rules and matches its schematic (129 devices and 9 ports). The seven units lie in one row in the order b2 b1 b2 b0 b2 b1 b2 between two dummies, so each bit's centroid is the row's centre. Each unit has its own 1 um switch over its bottom-plate tab, with its gate on a code line along the row and its source on a tapped ground line, so no bit line runs along the row. The top plates are joined on fourth metal, one drop takes X to the comparator, and the end of XRt rises straight into the nearest unit. The timing resistor is two folded strips between dummy strips, the divider's poly arm lies beside its diffusion arm, the comparator pair and its mirror are split into two fingers each in the order A B B A, and the sampler clock driver's stack puts SCLK at the top edge, which faces the core's spine feed. Two planted faults are caught by `signoff run signoff/nt_launch.toml`: a missing tab under the bit-0 unit fails LVS, and coarse_bit_slip (a unit switch's gate on the wrong code line, in the schematic and so in the drawing) fails the code-step row.

The schematic was resized for the drawn wiring (doc/failures.md): the units are 7.5 um square (about 118 fF) with XRt at 14.35 um and no XC0, XNd is 8 um, XSd's channel is 0.65 um, and the latch, a1, the g drivers and the comparator's output chain are upsized. `signoff extract signoff/nt_launch.toml nt_launch` on commit d9e977b gives, summed over Magic's wiring capacitors:

| net | extracted wiring | on the schematic |
|---|---|---|
| X, the comparator's input | 55.3 fF: 14.3 fF to VSS and 5.2 fF of fringe to each unit's bottom plate | none; XC0 (11 fF) stood for its fixed load before the redraw |
| vr, the comparator's other input | 25.2 fF: 11.2 fF to VCLN, 9.4 fF to VSS, 2.1 fF to the tail | none; the compensation was sized on 82 fF of junction, gate and poly |
| SCLK, the driver's output | 34.3 fF: 22.5 fF to VCLN, 6.5 fF to its own input | none; the bench's spine estimate is 0.1 pF and 64 samplers |
| each unit's bottom plate | 8.3 fF: 5.2 fF to X, 2.0 fF to VSS | none |
| g, fire, fire_n | 14.6, 11.9 and 17.5 fF | none |

The launch bench on the extracted block, `signoff run signoff/nt_launch.toml` on commit d9e977b (SIGNOFF PASS), printed, with the schematic's figures before the redraw (commit 24f5b68) in brackets:

| corner | t_sclk ps | gap0 ns | gap7 ns | code steps ns | skew ps | PH delay ps | block mW |
|---|---|---|---|---|---|---|---|
| typical | 765 (766) | 0.679 (0.458) | 6.023 (5.825) | 0.734 to 0.785 (0.759 to 0.783) | 17.4 (8.8) | 471 (233) | 0.500 (0.331) |
| slow | 1170 (1176) | 0.860 (0.558) | 8.337 (8.174) | 1.015 to 1.127 (1.075 to 1.113) | -51.9 (15.5) | 705 (337) | 0.404 (0.260) |
| fast | 586 (586) | 0.535 (0.325) | 4.147 (3.972) | 0.498 to 0.526 (0.519 to 0.528) | 16.3 (7.8) | 357 (183) | 0.620 (0.417) |

Every code step is inside the row's 0.45 to 1.15 ns, and t_sclk is within 7 ps of the schematic's at every corner. gap0 and gap7 are 0.16 to 0.30 ns later than before the redraw, the wiring of the launch path's CMOS stages, which the trim takes up. The resized schematic alone reads t_sclk 515 ps, gap0 0.205 ns, gap7 4.937 ns and steps of 0.667 to 0.701 ns at typical (`signoff sim signoff/nervetap.toml launch --corner typical --samples 0` on commit f132f05, before the launch bench left that configuration), since its sizes carry the drawn wiring. The launch bench was not run on the extracted block at the crossings of supply and temperature; the step bench's crossing rows below read the whole macro there.

Five mismatch samples of the extracted launch bench at typical (`signoff sim signoff/nt_launch.toml launch --corner typical --samples 5` on commit d9e977b) gave:

| figure | nominal | five samples | spread |
|---|---|---|---|
| code steps 0 to 6 (ns) | 0.734 to 0.785 | 0.710 to 0.813 | 32 to 70 ps for each step, 13 to 29 ps one sigma |
| rising launch at code 0 (ps after CLK) | 1,450 | 1,437 to 1,460 | 23 ps |
| falling launch at code 0 | 1,438 | 1,426 to 1,449 | 23 ps |
| rising launch at code 7 | 6,797 | 6,609 to 6,990 | 382 ps |
| falling launch at code 7 | 6,779 | 6,590 to 6,974 | 384 ps |
| launch skew at the worst code (ps) | 17.4 | 16.1 to 18.8 | 2.7 ps |
| t_sclk (ps) | 765 | 751 to 779 | 28 ps |

Each sample moves its seven steps together (by 2.8% one sigma), which is the draw of the timing resistor and of the unit capacitors' common part, and the rising and falling launches move together because one timing element serves both. A die's trim takes up the common part.

With the extracted launch in the macro, `signoff sim signoff/nervetap.toml step --corner C --samples 0` on commit d9e977b trimmed to code 3 reading 48 at typical, code 1 reading 47 at slow and code 7 reading 47 at fast (24f5b68: codes 3, 1 and 7, readings 49, 48 and 49), and read 48, 35 to 36 and 54 at the corner supply, with falls of 11, 12 to 13 and 8 codes. At the crossings it read 38 to 39 (ss, 1.62 V, 85 C), 56 to 57 (ss, 1.98 V, -20 C), 55 (ff, 1.98 V, -20 C) and 40 (ff, 1.62 V, 85 C). The step bench read one net that only the extracted launch has (row `extracted_launch`). In the clean-clone sign-off of commit 6af8782 the step, detect and wake benches each trimmed to the same codes and readings (code 3 reading 48, code 1 reading 47, code 7 reading 47 at typical, slow and fast), and the model bench at typical to code 3.

## Headers

The header bench loads VLINE with 64 real taps launched at 100 MHz and VCLN with 10 pF and an estimated 7 pC at each sampling edge. Both rails start discharged.

| figure | typical | slow | fast |
|---|---|---|---|
| vline_drop_mv (average) | 0.59 | 0.67 | 0.60 |
| rline_ohm | 9.90 | 17.26 | 7.88 |
| vmon_inrush_ma | 0.149 | 0.087 | 0.268 |
| grid_dip_mv | 7.30 | 4.18 | 11.44 |
| vline_settle_ns (EN to within 1%) | 14.17 | 18.88 | 12.32 |
| vdd_inrush_ma | 6.85 | 4.69 | 9.06 |
| vcln_settle_ns | 29.23 | 37.38 | 25.45 |
| vcln_dip_mv | 25.36 | 27.90 | 24.34 |
| off_ua (both headers off) | 0.0009 | 0.0006 | 0.025 |

The clean-rail settling at slow (37.4 of 40 ns) and the inrush at fast (9.1 of 10 mA) are the thin margins, and both rest on the estimated 10 pF of load on VCLN.

## Drawn core

`layout/nt_core.py` draws the core with klayout.db into `build/layout/nt_core.gds`. One slice, 6.9 um wide and 31.0 um tall, holds a tap above its sampler. It is drawn once and stepped 66 times, the 64 slices between a dummy slice at each end, so every tap sees a neighbour on both sides. The front dummy's tap input is tied to VSS and the end dummy takes the output of tap 63, and each dummy has its own sampler on SCLK, so the spine sees 66 equal loads. Every net of a slice runs on its own second-metal column, and MID and OUT take the columns nearest the devices, with the ground column between them. VLINE, VCLN and two VSS rails run along the array on first metal, with well and substrate contacts in every slice, and the SCLK spine is a 1 um third-metal line whose pin sits at the centre of the array. The plot below is made by `scripts/plot_layout.py` from the GDS.

![nt_core layout](nt_core_layout.png)

`signoff run signoff/nt_core.toml` runs KLayout's DRC deck and Magic's full rules, the LVS match, the core's own row and its planted fault. `make budgets` extracts the core (`signoff extract`) and runs `layout/budgets.py` on the GDS and the extracted netlist. With the balanced drawing and the tap of L = 0.17 um:

| budget | figure | limit |
|---|---|---|
| SCLK skew between any two samplers at slow (Elmore from the centre feed, 0.386 ohm and 14.1 fF a slice) | 2.92 ps | 10 ps |
| MID wiring of slices 1 to 62 | 6.12 fF, spread 0.0% | 2% |
| OUT wiring of slices 1 to 62 | 6.11 fF, spread 0.0% | 2% |
| core area | 14,127 um2 (455.4 x 31.02 um) | |

The spine load is the extracted wiring plus the sampler tail gates, computed from the kit's oxide thickness and overlap, because a capacitance-only extraction holds no gate charge. The spine resistance uses the kit's highest third-metal sheet resistance.

The drawn wiring is heavier than the 3 fF a node that the schematic was sized with, and the first drawn tap took 189 ps at typical (`signoff sim signoff/nt_core.toml core --corner typical --samples 0`, before the resize). The tap was first resized to L = 0.15 um with the NMOS narrowed to 0.45 um, to balance rising and falling edges under the unequal MID and OUT wiring of that drawing (4.0 and 5.6 fF). That balance held at typical but not over mismatch: one of the 20 yield samples at fast split its readings by 2 codes (doc/failures.md). MID now carries a twin of OUT's route to the next slice, so that both nodes carry the same wiring and the two inverters of a tap balance each other at every corner, and the tap is four equal devices of W = 1.26 um and L = 0.17 um, whose larger NMOS cuts the mismatch of the split by three. On the extracted core, the nt_core sign-off (`signoff run signoff/nt_core.toml`, SIGNOFF PASS) printed:

| figure | typical | slow | fast |
|---|---|---|---|
| tap_ps (taps 4 to 14) | 149.2 | 231.2 | 110.3 |
| tap_low_ps (VLINE 200 mV lower) | 191.1 | 356.4 | 128.9 |
| code, rising and falling launch (sampling 4 ns after the launch) | 29, 28 | 19, 20 | 38, 38 |
| fall, rising and falling launch | 7, 6 | 7, 7 | 5, 5 |
| split_ps, rising less falling flight from tap 4 to tap 34 | 7.8 | 34.3 | 0.9 |

`signoff sim signoff/nt_core.toml core --corner fast --samples 20` gave a split of -33.7 to 15.7 ps over the 20 samples (sigma 11.6 ps), about 0.15 codes over the 56 taps of a fast reading; the previous drawing gave -24 ps without mismatch and a sigma of 38 ps.

The tap bench loads MID and OUT with the drawn 6.1 fF each. `signoff sim signoff/nervetap.toml tap --corner C --samples 0` printed 137.6 ps at typical (rising 137.59, falling 137.60), 211.5 ps at slow and 102.2 ps at fast, about 8% under the extracted core, whose wiring also couples to its neighbours.

## Drawn isolation gate

`layout/nt_isogate.py` draws the isolation gate into `build/layout/nt_isogate.gds`, 6.90 by 4.48 um (30.9 um2), so that it steps on the core's 6.9 um pitch. A enters at the top edge and Y leaves at the bottom edge, both on second metal in the core's Q column, so each QI leaves the gate row straight, and EN, VDD and VSS run across the cell on first metal and join when cells abut. The devices keep the schematic's sizes. With `--row` the script also writes the row of 65 gates (448.5 by 4.48 um, 2,009 um2), which was checked by hand with the same DRC decks on commit 693970f (no errors) but is not judged by the sign-off.

`signoff run signoff/nt_isogate.toml` runs both DRC decks, the LVS match and the gate's own row on the extracted cell, and ended SIGNOFF PASS on commit 693970f and in the clean-clone sign-off of commit 24f5b68. On commit 693970f the extracted wiring was 4.86 fF (2.39 fF of it VDD to VSS, about 0.86 fF on A and 0.75 fF on Y). The bench drives A with a 0.4 ns edge on the clean rail, the rising edge of a sampler output at slow, into 5 fF of wire and one sky130_fd_sc_hd__inv_1 input. `signoff sim signoff/nt_isogate.toml isogate --corner C` on commit 693970f printed:

| corner | falling output ns | rising output ns |
|---|---|---|
| typical | 0.135 | 0.255 |
| slow | 0.187 | 0.368 |
| fast | 0.097 | 0.185 |

The row holds the worse delay at 1 ns or less. The whole-macro benches that contain the gates (detect, wake, leak, power and the model's macro run) simulate the extracted cell. The straps between blocks (5 fF on each QI and on PHI, 5 fF on PH) stay estimated in scripts/make_levels.py until the macro is assembled, because the gate's extracted wiring ends at its own pins. With the extracted gates the power bench at typical read 1.873 mW (the gates 0.074 mW against 0.066) and the leak bench at fast 0.708 uA (`signoff sim signoff/nervetap.toml power --corner typical --samples 0`, `... leak --corner fast --samples 0`, commit dddfc92).

## Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, from a scratch copy of the configuration that adds these corners (none of them is in the locked file): ss at 1.62 V and 85 C (ss_low_hot), ss at 1.98 V and -20 C (ss_high_cold), ff at 1.62 V and 85 C (ff_low_hot), ff at 1.98 V and -20 C (ff_high_cold), and passives against transistors at the sign-off corners' supply and temperature, ss with res and cap low at 1.62 V and -20 C (ss_passives_low) and ff with res and cap high at 1.98 V and 85 C (ff_passives_high). Each figure was printed by `signoff sim build/scratch/crossings.toml BENCH --corner CORNER --samples 0`, on the schematic with estimated wire loads (the nt_core wire capacitors were still in its netlist, and the blocks below carry their own bench loads).

| tap | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| tap_ps | 209.7 | 138.3 | 154.8 | 106.4 | 216.2 | 113.0 |
| tap_low_ps (VLINE 200 mV lower) | 282.5 | 171.5 | 202.0 | 129.0 | 328.9 | 132.0 |
| slowdown at 200 mV lower (%) | 34.7 | 24.0 | 30.5 | 21.2 | 52.1 | 16.8 |
| tap_clk_low_ps, tap_clk_high_ps | 207.1, 212.3 | 136.4, 140.2 | 152.6, 157.0 | 104.8, 108.1 | 213.7, 218.8 | 111.3, 114.8 |

| sampler | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| decide_ps | 358.7 | 255.4 | 219.5 | 164.1 | 381.9 | 165.2 |
| decide_mid_ps | 386.5 | 273.3 | 236.4 | 179.2 | 409.9 | 179.8 |
| resolves_mid | 1 | 1 | 1 | 1 | 1 | 1 |
| kickback on INP (mV) | 31.7 | 40.9 | 37.3 | 44.8 | 32.5 | 44.9 |
| clk_cap_ff | 3.14 | 3.16 | 3.40 | 3.39 | 2.96 | 3.53 |
| power_uw | 5.21 | 7.71 | 5.24 | 7.72 | 5.06 | 8.00 |

| headers | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| rline_ohm | 13.8 | 8.87 | 12.0 | 8.23 | 17.3 | 7.88 |
| vline_drop_mv | 0.68 | 0.62 | 0.60 | 0.58 | 0.67 | 0.60 |
| grid_dip_mv | 4.51 | 8.33 | 6.30 | 11.7 | 4.18 | 11.4 |
| vmon_inrush_ma | 0.091 | 0.170 | 0.128 | 0.241 | 0.087 | 0.268 |
| vline_settle_ns | 22.2 | 12.6 | 16.6 | 9.36 | 18.9 | 12.3 |
| vdd_inrush_ma | 4.48 | 12.1 | 5.94 | 12.9 | 4.69 | 9.06 |
| vcln_settle_ns | 42.3 | 27.0 | 33.3 | 21.4 | 37.4 | 25.5 |
| vcln_dip_mv | 27.8 | 24.9 | 26.5 | 24.3 | 27.9 | 24.3 |
| off_ua | 0.0020 | 0.0012 | 0.019 | 0.0015 | 0.0006 | 0.025 |

Every block works at every crossing, and the sampler resolves crossing inputs everywhere. The tap and sampler have no passive device, so their passives crossings repeat the slow and fast figures. Two header budgets of the plan (not rows of the specification) are missed at crossings. The VDD inrush at wake reaches 12.1 mA (ss_high_cold) and 12.9 mA (ff_high_cold) against 10 mA, because the clean header's gate ramp is set by a transistor current that rises with the supply. The clean rail settles within 1% in 42.3 ns at ss_low_hot against 40 ns, 8 ns before the first reading of the baseline, so the wake count is unchanged. Both stay unmet until the clean header is retuned; they are budgets of the plan, not rows, so they are recorded here and not in signoff/pending.

### Tap of the final design at the crossings

The tables above are of the first cut's tap (L = 0.21 um, 3 fF of wiring a node). The tap of the final design (four equal devices of W = 1.26 um and L = 0.17 um, the drawn 6.1 fF on MID and on OUT) was run at the same crossings with `signoff sim build/scratch/crossings2.toml tap --corner CORNER --samples 0`, where the ss crossings carry high passives and the ff crossings low ones, as in the step runs below.

| tap, final design | ss_low_hot | ss_high_cold | ff_low_hot | ff_high_cold | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|
| tap_ps | 195.5 | 134.1 | 139.6 | 100.0 | 211.5 | 102.2 |
| tap_rise_ps, tap_fall_ps | 195.47, 195.49 | 134.05, 134.07 | 139.60, 139.61 | 99.98, 99.99 | 211.47, 211.49 | 102.15, 102.17 |
| tap_low_ps (VLINE 200 mV lower) | 264.7 | 166.9 | 181.7 | 120.7 | 322.7 | 119.1 |
| slowdown at 200 mV lower (%) | 35.4 | 24.5 | 30.1 | 20.7 | 52.6 | 16.6 |

With equal loads on MID and OUT the rising and falling delays of one tap agree within 0.02 ps at every crossing. The previous tap, balanced by its p/n ratio under unequal loads, parted them by up to 3.6 ps at ss, 1.62 V and 85 C (see the parity entry in doc/failures.md).

### Step at the crossings

The step bench ran once at each crossing on the final design (RC-timed coarse delay, tap of four equal devices of W = 1.26 um and L = 0.17 um, equal drawn loads on MID and OUT, extracted core), each with its own trim at 1.8 V and 27 C, by `signoff sim build/scratch/crossings2.toml step --corner CORNER --samples 0`. That scratch configuration holds the same benches as signoff/nervetap.toml with no rows, and its crossings keep the passives of their process's sign-off corner (ss with resistors and capacitors high, ff low), as the project's crossing rows do.

| crossing | code (trim reading) | code, rising and falling | fall, rising and falling | parity |
|---|---|---|---|---|
| slow: ss, 1.62 V, -20 C | 1 (48) | 37, 37 | 13, 13 | 0 |
| ss, 1.62 V, 85 C | 1 (48) | 39, 40 | 10, 11 | 1 |
| ss, 1.98 V, -20 C | 1 (48) | 57, 57 | 11, 11 | 0 |
| ff, 1.62 V, 85 C | 7 (48) | 42, 41 | 11, 9 | 1 |
| ff, 1.98 V, -20 C | 7 (48) | 56, 56 | 10, 9 | 0 |
| ss, passives low, 1.62 V, -20 C | 2 (49) | 38, 37 | 13, 13 | 1 |
| ff, passives high, 1.98 V, 85 C | 4 (44) | 51, 51 | 8, 8 | 0 |

One die now spans 37 to 57 codes over every crossing, inside 30 to 63 with 7 codes of margin at the low end and 6 at the high end. The crossings of supply and temperature are kept as the project's rows range_slow_hot, range_slow_high, range_fast_cold and range_fast_low in signoff/nervetap.toml. The passives crossings have no row, because a row cannot change a corner's passives. At ff with high passives the codes step 7 readings apart (codes 3, 4 and 5 read 51, 44 and 36), so the trim took 44, the floor of the trim window, as the reading inside the window nearest its target of 47.

Two failures met on the way are in doc/failures.md: a sampler left at mid-rail at the read time (ss with low passives), and a launch that drifted for several cycles after power-up, which split the rising and falling readings by 3 codes at ss, 1.62 V and 85 C before it was fixed.

## Onset phase

The detection latency depends on where in the cycle the droop begins. The sweep bench (`signoff sim build/scratch/crossings.toml sweep --corner typical --samples 0`, a scratch configuration, outside CI) trims the die and then runs ten 200 mV, 20 ns droops in one transient, six cycles apart so that the reading recovers between them, with the onsets 0 to 9 ns after a clock edge. It ran on the schematic with estimated wire loads and the CMOS coarse delay of the first cut, where the die took code 3 (reading 48), launching 3.49 ns and sampling 0.59 ns after each clock edge.

| onset after the clock edge (ns) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| latency (cycles) | 1.03 | 1.93 | 1.83 | 1.73 | 1.63 | 1.53 | 1.43 | 1.33 | 1.23 | 1.13 |

An onset at the clock edge still slows the edge in flight before the sampling edge 0.59 ns later, so the next decision alarms. From 1 ns on, the alarm always comes at the same clock edge, two cycles after the sampling edge that just missed the droop, and the latency falls by one cycle per cycle of onset. The worst phase is therefore just after the sampling edge, and the detect bench now places its onset 0.4 ns after the die's own sampling edge (1 ns after the clock edge at typical), measured from the trim transient at each corner. The sweep steps 1 ns, so a latency up to about 1.97 cycles, between the first two points, is not excluded.

## Wake

The wake bench measures the grid dip as the lowest grid voltage in the five cycles after EN rises, below its level just before. That window also holds the running line's own dip, which the line draws from the 50 ohm grid at every clock edge of normal operation, so the bench now prints that dip too (`ripple_mv`, over the last three cycles of the run). In `signoff sim signoff/nervetap.toml wake --corner fast --samples 0` on the extracted core, the grid dip at wake was 23.6 mV and the per-cycle dip 14.9 mV. The first cut's 20.0 mV at fast had the same make-up. The wake itself adds about 9 mV, in the cycle in which the main line switch closes, and the rest is the line's switching current of every cycle, which grew with the faster drawn tap. The dip as measured is therefore not below the 18 mV that finding F5 asked for, and it is over the plan's 20 mV budget, which did not count the line's own dip. A smaller per-cycle dip needs a slower or smaller line, which would cost fall and latency, so it is left as it is.

The wider tap that closed the parity row (four devices of 1.26 um by 0.17 um, 6.1 fF of wiring on each node) draws more charge at each edge. In the clean-clone sign-off of that design (2,049 s) the grid dip at wake was 24.0, 10.6 and 32.0 mV at typical, slow and fast, of which the line's own dip every cycle was 12.9, 10.1 and 18.2 mV, so the budget is now missed at typical too. These misses of the plan's wake budgets (this dip, and the VDD inrush and clean-rail settling at the crossings below) are not rows of the specification or of the project's configuration, so no sign-off check fails on them and they are not in signoff/pending; they stay unmet and are recorded here.

## Model

`model/line.py` computes a die's reading from its block figures. The edge launched at a clock edge enters tap 0 after the launch delay t_launch(code) and the first tap's delay, and then crosses one tap after another, each tap taking the delay of the line rail and of the sampler clock's state at its own instant. The samplers decide at the clock period plus t_sclk plus the aperture, and the reading is the number of taps that the edge has crossed by then. The line rail is the grid less the line's own current (one tap's charge per tap delay) through the grid's 50 ohm and the line header. Rising and falling launches keep their own figures. Mismatch draws each tap's delay from the relative sigma of one tap, and the sampling instant gets a jitter of the stage noise over the crossing slope, growing with the square root of the taps crossed. `model/attack.py` adds the grid node under the laser's photocurrent, C dv/dt = (V - v)/R - I, and the logic's rule, and `model/map.py` sweeps the attack.

The model bench (`python3 -m nervetap.model_bench`, the command bench `model`) first runs the whole macro's supply sweep after the die's own trim (trim at 1.8 V and 27 C, then the grid and clean supplies stepped together through 1.62, 1.71, 1.80, 1.89 and 1.98 V, four cycles a level, the last two read). At typical the sweep measures on in the trim's transient. It then takes every figure of the model from block runs at the corner and the die's code, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the macro's solver settings (trtol 1, 200 ps print step), and prints the largest difference between the model and the macro as `max_error_codes`:

| run | what it gives |
|---|---|
| nt_top without the logic (headers, launch, extracted core, isolation gates, the 50 ohm and 10 pF grid) at the die's code, one transient: the line at 1.4 V on a 1.62 V clean rail, then both rails at 1.62, 1.80 and 1.98 V, four cycles a level, each word read 8 ns after the clock edge as the macro reads it | launch delay and t_sclk by polarity, tap delay with SCLK high and low, first-tap delay, the samplers' aperture, line charge per tap, crossing slope; the 1.4 V level gives the line's figures only, so that the tap fit reaches the rail of a deep droop |
| the extracted core with the kit's mismatch on (seed 7), one rising and one falling launch 18 ns apart on a held sampler clock | relative sigma of one tap's delay, rising and falling, and their correlation |
| .noise of one tap at its trip point, with the drawn MID capacitance read from the extracted netlist and a sampler and a tap as its load, 50 MHz to 100 GHz | output noise of one stage, which over the crossing slope gives the jitter estimate |
| .op of nt_header_line with 0.2 mA out of VLINE | the line header's resistance |

The tap delay is fitted to the alpha-power law t = k V / (V - vt)^alpha, and every clean-rail figure to a parabola in the supply. `model.line.at_temperature` fits a parabola in temperature through the parameters of runs at -20, 27 and 85 C, so the model takes temperature as an input; `make map` makes those runs at typical process (`--at temp=-20` and `--at temp=85`).

Two faults of the earlier block runs made the model read up to 2 and 3 codes low at slow and fast. They ran at ngspice's default trtol of 7, where every whole-macro deck runs at 1, and at fast and 2.0 V that alone made the taps 4% fast and the launch 15 to 25 ps early. They also read the sampler words 3.5 ns after SCLK, when a sampler whose tap crossed near the sampling edge was often still between levels, which gave contradictory brackets of the aperture (579 ps for the falling aperture at slow). A third fault named the macro's words by PHI at the read, which is high for a word that a falling launch left, so the rising and falling readings were compared crosswise. The model bench now names each word by the launch that left it.

`signoff sim build/scratch/one.toml model --corner typical --samples 0` on commit 0f14723 (build/scratch/one.toml is the scratch copy of signoff/nervetap.toml without the project rows) printed, in 13.9 minutes (836 s of CPU):

| figure | value |
|---|---|
| tap delay at 1.61, 1.79, 1.97 V on the line (rising, SCLK low) | 188.6, 151.5, 128.3 ps |
| tap delay at 1.39 V | 274.9 ps |
| t_sclk at 1.62, 1.80, 1.98 V | 1.062, 0.809, 0.660 ns |
| launch delay at code 3, 1.80 V (rising, falling) | 3.544, 3.527 ns |
| aperture at 1.80 V (rising, falling) | 202, 232 ps |
| line header | 7.6 ohm |
| tap sigma (largest) | 1.60% |
| jitter estimate at the reading (from .noise) | 1.97 ps |
| blind gap at code 3 | 2.72 ns |

| supply (V) | model, rising/falling | macro, rising/falling |
|---|---|---|
| 1.62 | 40 / 40 | 40 / 40 |
| 1.71 | 45 / 45 | 45 / 45 |
| 1.80 | 49 / 49 | 49 / 49 |
| 1.89 | 53 / 53 | 53 / 53 |
| 1.98 | 58 / 57 | 57 / 57 |

The largest error is 1 code. `make map` runs the model bench at the three corners and at typical at -20 and 85 C, and writes doc/detection_map.md (with the agreement at each corner and temperature and the cause of the slow false alarms that an earlier map showed), doc/detection_map.png and doc/reading_supply.png (the reading against supply at the three temperatures). The agreement row is held at typical only.

Before these fixes, `signoff sim signoff/nervetap.toml model --corner C --samples 0` on commit 33073e7 gave a model less macro of -1 to 0 codes at typical, -2 to 0 at slow and -3 to -1 at fast, each bench taking 26 to 27 minutes on its own core. The cuts were compared side by side: the mismatch run of one launch each way (46 to 56 s against 132 to 150 s) kept the tap sigma to four digits at every corner, and the single block transient at the die's code (253 to 349 s against 1,608 to 1,696 s for the four transients of eight codes) left the largest error at 1 code at slow and fast and moved it from 0 to 1 at typical, inside the limit of 2.


## Planted faults

Each planted fault is a patch under tests/faults/ that the sign-off applies to a copy and that a named row must catch.

| fault | slip | caught by | what it moves |
|---|---|---|---|
| isogate_enable_slip | the enable device of the isolation gate takes its gate from the sampler output, in the schematic and in the drawn gate (its gate poly cut from the EN pad and joined to A's), rebuilt with `make -B layout` so that the extracted gate carries it | row `leakage` | supply current with both headers off |
| gate_contact_spacing (nt_core.toml) | a gate contact drawn too close in the core's slice | DRC | the drawn core |
| coarse_bit_slip | the second unit capacitor of CD1 wired to the switch node of CD2, so CD1 adds one unit and CD2 five | row `code_steps` (the trim window before finding G4) | the launch bench's code steps: one of about -0.01 ns and one of 2.3 to 3.3 ns at every corner |
| baseline_truncated | the baseline is shifted to half codes without rounding | row `logic_bench` | the logic's alarm edge |

The older launch figures of coarse_bit_slip were printed by the model bench on a patched copy (`signoff sim signoff/nervetap.toml model --corner typical --samples 0` in that copy, before the bench gained its stretched cycles). In the same copy the step bench at typical read 54 at code 3 and 39 at code 4, so no code landed in the trim window of 44 to 52. The logic bench on a copy with baseline_truncated printed 30 failures, in the cases `baseline_rounding` and `random`.

## Logic timing

`flow/run.py` takes rtl/nt_logic.sv through the kit's stock OpenROAD flow for sky130hd (flow/config.mk) up to the finished layout and reads the flow's own reports. The flow's `make lvs` fails as installed, so it is left out. The flow repairs and times both corners in one session, slow with the ss, -40 C, 1.60 V library and fast with the ff, 100 C, 1.95 V one, the libraries nearest the macro's corners, with a 5% derate (-early 0.95, -late 1.05). The clock is 10 ns. The input delays of the sampler word q and of PH were measured by `python3 -m nervetap.timing` from the detect and step transients of the clean-clone sign-off of commit 1e138e0, min at fast and max at slow, counted from the CLK pin, so that the logic's clock tree is charged against their hold:

| port | min (fast) | max (slow) |
|---|---|---|
| q[63:0] | 1.164 ns | 4.298 ns |
| ph | 0.220 ns | 0.509 ns |

The late max of q comes from samplers near the line's crossing that resolve late, so it is the latest that those runs showed, not a bound. PH changes 0.22 ns after the CLK pin, and the logic must still capture its previous value (finding F8). Its own min delay, rather than the word's, is what the hold check of PH uses.

`make -s flow` on the final logic (428 s on the loaded machine, 1,454 cells, 13,140 um2 of core at 52% utilization) printed:

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.190 ns | 4.220 ns |
| worst hold slack | 0.654 ns | 0.241 ns |
| routing and antenna violations | 0 | |
| clock insertion delay at the registers | | 0.302 to 0.311 ns |
| shortest path from PH to a register (no derate) | | 0.581 ns |
| shortest path from q to a register (no derate) | | 0.412 ns |

The worst hold is on en, sel and th, whose min input delay is 0, and the flow put seven hold buffers there. PH reaches its registers 0.22 + 0.58 = 0.80 ns after the CLK pin, against a clock that arrives 0.31 ns after it, so it holds without repair.

`make detect-routed` runs the flow and then detect at fast with the co-simulated logic's clock delayed by the routed clock insertion delay (the latest register) and PHI and the sampler word delayed by their shortest routed paths, each added to the 10 ps of its bridge. Run before the last two timing fixes of the logic, which left its function unchanged, it applied 308 ps to the clock, 513 ps to PHI and 403 ps to the word, and printed a latency of 1.95 cycles (1.92 without the routed delays in the clean-clone sign-off of commit 1e138e0), 30 quiet decisions with no false alarm, and 1.95 cycles at 100 mV. A PHI captured after its change would invert every decoded bit, read 0 and alarm in every quiet cycle. On the launch with the faster comparator, in the fresh-clone run of commit 91ac903 (The README's commands, below), it applied 311 ps to the clock, 581 ps to PHI and 412 ps to the word and printed 1.95 cycles, 30 quiet decisions with no false alarm, and 1.95 cycles at 100 mV.

## Simulation cost

The whole macro is about 1,900 transistors of the kit's subcircuits. With `ngbehavior=hsa` set in `.spiceinit` the subcircuits expand in a few seconds, and KLU solves the transient. On the first cut one simulated cycle of nt_top cost 15 to 19 s, one detect run about 20 CPU-minutes, and the whole sign-off 330 to 370 CPU-minutes (2,949 s of CI wall time on 8 cores), over the budget of 320 with the extracted reruns still to come (F1).

### Levers

| lever | effect |
|---|---|
| Trim read straight from the isolated sampler outputs and PHI, late in each cycle (3 ns after the clock edge when the settings below were compared, 8 ns now), rather than through the logic's pipeline | the trim needs no wake wait or baseline, so it starts reading at the seventh clock edge |
| Trim that reads code 3 first, then the predicted code and its neighbours (readings fall about 5 codes a code), then only an unread neighbour that could lie nearer 47 | 3 to 4 codes read in place of 8; the trim transient pauses (`stop when`), a Python step plans the next codes from the readings so far, the coarse-delay sources are altered and the run resumes, all in one ngspice run, so the die keeps its mismatch draw |
| Bench lengths | step 22 cycles in all (trim and 10 measured), wake 33, detect 63, the 100 mV stretch run 33 with no quiet cycles |
| Print step 200 ps in place of 100 ps (it also caps the time step) | see below, kept |

The simulator settings were compared side by side on one step run at typical. The run folder of `signoff sim signoff/nervetap.toml step --corner typical --samples 0` was copied once per setting, its deck edited, and ngspice run on the copies at the same time (three or four at once on the 8-core machine, beside other work), with user CPU time taken by `/usr/bin/time`.

| setting | CPU s | trim readings (codes 2, 3, 4) | code | fall | parity | kept |
|---|---|---|---|---|---|---|
| today's (KLU, trapezoidal, reltol 1e-3, print step 100 ps) | 293 | 53, 48, 43 | 48, 48 | 10, 10 | 0 | |
| print step 200 ps | 279 | 53, 48, 43 | 48, 48 | 10, 10 | 0 | yes |
| method=gear | 370 | 53, 48, 43 | 48, 48 | 11, 10 | 0 | no, slower |
| reltol=2e-3 | 206 | 53, 48, 42 | 48, 47 | 11, 9 | 1 | no |

A reltol of 2e-3 saves 30%, and each figure moves by at most one code, but the parity figure moved from 0 to 1, which is the whole of the parity row's budget, so it is not used.

### Levers of the 240-minute budget

Each lever below was compared side by side with the bench before it on the step bench at the three corners. The runs are `signoff sim build/scratch/one.toml step --corner C --samples 0`, where build/scratch/one.toml is a scratch copy of signoff/nervetap.toml without the project rows (one run a corner), run in a checkout of each commit compared, and copies of those run folders whose deck was edited and rerun by hand with ngspice for the options. CPU seconds are user time from `/usr/bin/time` for one run. Runs that shared the machine with different loads give user times that differ by up to 30% for the same deck, so a saving is quoted only from two runs made at the same time.

| lever | typical | slow | fast | kept |
|---|---|---|---|---|
| none (commit 33073e7) | trim 2:54, 3:49, 4:44, code 3 (49); 49, 49; fall 11, 11; parity 0 | trim 0:54, 1:48, 2:41, 3:36, code 1 (48); 37, 37; fall 13, 13; parity 0 | trim 3:64, 5:56, 6:52, 7:48, code 7 (48); 56, 56; fall 8, 8; parity 0 | |
| the sensing path nt_sense without the isolation gates and the logic, sampler outputs read where they leave the core, trtol set to 1 | the same (342 s against 378 s, run together) | the same | the same | yes |
| `.option bypass=1` | the same (344 s against 378 s, run together) | the same | the same | no: the power bench read 1.986 mW against 1.816 mW, and the core bench's operating point failed (doc/failures.md) |
| trim that reads the probe's prediction, then one neighbour a round while it could read nearer 47 | trim 3:49, 4:44, the same code and figures | trim 1:48, 3:36, the same | trim 3:64, 7:48, the same | yes |
| measurement in the trim's transient at typical | the same | | | yes |
| a trim reading of 46 to 49 ends the trim; EN rises with the supplies in the benches without the logic, and every launch comes one cycle earlier | trim 3:49, the same | the same | the same | yes |
| the trim's probe one more cycle earlier | the same | trim 1:47, 3:36 | | no: the slow trim reading moved from 48 to 47 |
| all kept levers, without bypass | trim 3:49, code 3 (49); 49, 49; fall 11, 11; parity 0 | trim 1:48, 3:36, code 1 (48); 37, 37; fall 13, 13; parity 0 | trim 3:64, 7:48, code 7 (48); 56, 56; fall 8, 8; parity 0 | |

A probe of 64 at code 3 only bounds its reading from below, so its prediction rounds up and a fast die goes straight to code 7. Run side by side at fast, the step bench of commit 33073e7 took 431 s and the bench with every kept lever 366 s (15% less), with the same figures. A step run now simulates 18.6 cycles at slow and fast (22.6 before) and 12.8 at typical. Detect and wake keep the logic, its isolated word and their EN after the first clock edge, and gain only the shorter trim: 2 to 4 cycles of their 60 and 27.

### Time step

Every whole-macro deck runs at trtol 1: the decks that co-simulate the logic have it forced by their XSPICE devices, and the step and supply-sweep decks set it. The step bench's run folders of the clean-clone sign-off of commit 0c5c468 at slow and fast were copied, their decks edited (`.option trtol=0.5`, or `.option reltol=1e-4` beside trtol 1) and rerun with ngspice and the sign-off's corner settings, the four runs at the same time. Each rerun trims its die again from its own readings.

| setting | slow: trim, code (rising, falling), fall, parity | fast: trim, code, fall, parity | CPU s, slow and fast |
|---|---|---|---|
| sign-off (trtol 1, reltol 1e-3) | 1 (48); 38, 37; 14, 13; 1 | 7 (49); 56, 56; 8, 8; 0 | |
| trtol 0.5 | 1 (48); 38, 37; 14, 13; 1 | 7 (49); 56, 56; 8, 8; 0 | 336, 440 |
| reltol 1e-4 | 1 (48); 38, 37; 14, 13; 1 | 7 (49); 56, 56; 8, 8; 0 | 584, 853 |

Both tighter settings print exactly the sign-off's figures at slow and at fast, so the sign-off keeps its settings. The same comparison on the step bench of commit bdf170c, before the faster comparator of the launch, moved figures by one code: at slow both tighter settings read the rising launch one code higher than the sign-off did (38 against 37, fall 14 against 13, parity 1 against 0), and at fast reltol 1e-4 read the trim one code higher (49 against 48). With the faster comparator the sign-off reads those higher figures itself. No figure moved by more than one code in either comparison and no row's verdict changed. The figures are settled to about one code, as at typical (finding G6), which is the whole budget of the parity row.

### The README's commands in a fresh clone

Each command of the README's "Using it" section was run once, in order, in a fresh clone of commit 91ac903 with an empty HOME and only the machine's tool paths set (`env -i HOME=... PATH=... PDK_ROOT=... FLOW_HOME=... PYTHON_EXE=...`), and timed with `/usr/bin/time`. The last three ran at the same time, after `make cosim` had built the logic.

| command | exit | wall | what it printed |
|---|---|---|---|
| the set-up line (`python3 -m pip install numpy pytest matplotlib klayout`) | 0 | 1.7 s | every package already present |
| `make layout` | 0 | 0.3 s | wrote build/layout/nt_core.gds: 66 slices of 6.9 um, 455.40 x 31.02 um |
| `make layout-plot` | 0 | 1.6 s | wrote doc/nt_core_layout.png, the same as the committed one |
| `make flow` | 0 | 255 s | setup slack 0.190 ns at slow and 4.220 ns at fast, hold slack 0.654 and 0.241 ns, 0 routing and antenna violations |
| `make detect` | 0 | 1,229 s | typical: latency 1.91 cycles, 0 false alarms in 30 decisions, run 49.0 cycles; 1.91 cycles at 100 mV |
| `make detect-routed` | 0 | 1,484 s | fast with the routed clock insertion (0.311 ns), PH path (0.581 ns) and word path (0.412 ns): latency 1.95 cycles, 0 false alarms, 1.95 cycles at 100 mV |
| `make map` | 0 | 2,157 s | the model against the macro within 1 code at typical, slow and fast and at typical at -20 and 85 C; wrote doc/detection_map.md, doc/detection_map.png and doc/reading_supply.png |

`make detect` no longer stops on the missing layout of nt_core, since the target now draws the core first. `make check` runs the unit tests, the logic benches, the budgets and every sign-off configuration; `.ci/run` runs it, and its clean-clone run is below.

### Cost of the sign-off

The latest clean-clone run is of commit 6af8782 (the commits after it change documents, the detect plot regenerated from this run, and one function call in the launch layout whose GDS is unchanged by klayout's LayoutDiff, after which `signoff run signoff/nt_launch.toml --only drc,lvs` passed again on commit 1b59d3a; the whole `.ci/run` was not run again), which adds the drawn launch block (extracted in every whole-macro bench, with its own configuration signoff/nt_launch.toml that now holds the code-step row and both launch faults), the launch_vdd bench under row `vdd_step_shift`, and drops the macro's copy of the launch bench. It was timed in a clone beside ../shared with `/usr/bin/time -v env -i HOME=<empty folder> PATH=... .ci/run` and nothing else running. It exited 0: signoff/nervetap.toml ended `SIGNOFF OPEN` (26 of 27 spec items in 3,059 s, the open one `vdd_step_shift` on signoff/pending, and 2 of 2 faults in 200 s), and signoff/nt_core.toml (319 s), signoff/nt_isogate.toml and signoff/nt_launch.toml (spec 325 s, faults 305 s) ended `SIGNOFF PASS`. The whole `.ci/run` took **4,257 s of wall time and 427.6 CPU-minutes of user time**.

| bench (commit 6af8782) | runs | run-minutes | longest run (minutes) |
|---|---|---|---|
| step | 27 | 188.9 | 8.1 (fast, sample 13) |
| detect | 6 | 103.5 | 24.0 (typical); fast 23.9, slow 20.6, the 100 mV runs 10.7 to 12.9 |
| wake | 3 | 32.2 | 11.9 (fast) |
| launch_vdd | 3 | 20.5 | 7.3 (slow) |
| model | 1 | 17.2 | 17.2 (typical) |
| flow | 1 | 7.9 | 7.9 |
| power | 1 | 7.5 | 7.5 |
| leak | 1 | 3.9 | 3.9 |
| logic | 1 | 0.0 | 0.0 |
| planted faults of signoff/nervetap.toml | 2 | 3.3 | 3.2 (isogate_enable_slip) |
| signoff/nt_core.toml: core bench and its fault | 4 | 13.7 | 5.2 (typical) |
| signoff/nt_isogate.toml: gate bench | 3 | 0.0 | 0.0 |
| signoff/nt_launch.toml: launch bench and coarse_bit_slip | 6 | 30.6 | 5.4 (fast) |
| all | 59 | 429.2 | |

The budget is missed by more than before: 427.6 CPU-minutes against 240 (368.6 on commit 24f5b68), and the three detect runs at the specification's depth (20.6 to 24.0 minutes) over the 18 minutes allowed a run. The new row's launch_vdd bench adds 20.5 run-minutes, the extracted launch (574 more wiring capacitors) lengthens the step and wake runs, and the launch bench and coarse_bit_slip moved to signoff/nt_launch.toml at about their former cost. The three attempts of the earlier record below still stand; nothing further was tried in this change.

The clean-clone run of commit 24f5b68 (the commits after it change only documents, and one function that draws the rails of the core and the gate, whose GDS geometry was compared with klayout's LayoutDiff and is unchanged; after it `signoff run signoff/nt_core.toml` and `signoff run signoff/nt_isogate.toml` ended SIGNOFF PASS again on commit a9dc412 and `make budgets` printed the same figures; the whole `.ci/run` was not run again), which adds the drawn isolation gate (extracted in every whole-macro bench that holds it, and its own configuration signoff/nt_isogate.toml) and the compensated threshold divider to the design of commit 0c5c468 below. It was timed the same way, in a clone beside ../shared, so its lock check compared the limits files with the locked ones (passed). Every configuration ended `SIGNOFF PASS`: signoff/nervetap.toml passed 26 of 26 spec items in 2,888 s and 3 of 3 planted faults in 416 s, signoff/nt_core.toml its spec in 275 s, and signoff/nt_isogate.toml in seconds. The whole `.ci/run` took **3,630 s of wall time and 368.6 CPU-minutes of user time** (613% of one core on average). An earlier run of commit c5a4d36, with the same circuits, printed the same figure on every row and failed only because the isolation-gate fault still patched the schematic alone (doc/failures.md).

| bench (commit 24f5b68) | runs | run-minutes | longest run (minutes) |
|---|---|---|---|
| step | 27 | 168.4 | 7.4 (fast, sample 9) |
| detect | 6 | 105.2 | 25.0 (typical); fast 23.5, slow 21.2, the 100 mV runs 11.1 to 12.4 |
| wake | 3 | 26.7 | 9.2 (fast) |
| model | 1 | 16.0 | 16.0 (typical) |
| launch | 3 | 12.5 | 4.2 (slow) |
| flow | 1 | 7.2 | 7.2 |
| power | 1 | 5.5 | 5.5 |
| leak | 1 | 3.3 | 3.3 |
| logic | 1 | 0.0 | 0.0 |
| planted faults of signoff/nervetap.toml | 5 | 13.5 | 3.6 (coarse_bit_slip at fast) |
| signoff/nt_core.toml: core bench and its fault | 4 | 11.9 | 4.5 (typical) |
| signoff/nt_isogate.toml: gate bench | 3 | 0.0 | 0.0 |
| all | 56 | 370.1 | |

The budget is still missed: 368.6 CPU-minutes against 240, and the three detect runs at the specification's depth (21.2 to 25.0 minutes) over the 18 minutes allowed a run, while the model bench now takes 16.0. The run of commit 0c5c468 below took 413.8 CPU-minutes on the same benches; the two runs differ mostly in how the machine was shared, since no bench was shortened between them.

The clean-clone run of commit 0c5c468, with every lever of the table above kept, was timed as one process with `/usr/bin/time -v` on the 8-core machine with nothing else heavy running (`env -i HOME=<empty folder> PATH=... .ci/run`, with only the machine's tool paths set). Both configurations ended `SIGNOFF PASS`: the spec check of signoff/nervetap.toml passed 26 of 26 items in 3,265 s and its faults check 3 of 3 in 487 s, and signoff/nt_core.toml passed DRC, LVS, extraction, its spec (319 s) and its fault. The whole `.ci/run` took **4,115 s of wall time and 413.8 CPU-minutes of user time** (607% of one core on average). Its clone sat in a folder with no ../shared beside it, so its lock check printed "not applicable"; the limits files are the locked ones, copied unchanged.

Each run's minutes below are from its folder's first to its last file, with up to eight runs sharing the eight cores; ngspice runs on one thread, so a run's minutes are close to its CPU-minutes.

| bench | runs | run-minutes | longest run (minutes) |
|---|---|---|---|
| step (three corners, 20 mismatch samples at fast, four crossings) | 27 | 189.0 | 8.2 (fast, sample 17) |
| detect (three corners, each also at 100 mV) | 6 | 107.1 | 25.0 (typical); fast 24.0, slow 21.2, the 100 mV runs 11.6 to 12.7 |
| wake | 3 | 33.3 | 11.6 (fast) |
| model | 1 | 19.9 | 19.9 (typical) |
| launch (seven code steps a corner) | 3 | 15.6 | 5.6 (typical) |
| flow | 1 | 8.4 | 8.4 |
| power (by part) | 1 | 7.5 | 7.5 |
| leak | 1 | 4.6 | 4.6 |
| logic | 1 | 0.0 | 0.0 |
| planted faults of signoff/nervetap.toml: coarse_bit_slip (launch bench, three corners), isogate_enable_slip (leak), baseline_truncated (logic) | 5 | 15.7 | 4.1 (coarse_bit_slip at slow) |
| signoff/nt_core.toml: the core bench at three corners, its fault | 4 | 14.8 | 5.2 (typical) |
| all | 53 | 415.8 | |

**The budget is missed.** The design plan allows 240 CPU-minutes for the whole `.ci/run` and 18 minutes for any one ngspice run; this run took 413.8 CPU-minutes, and detect at typical, fast and slow (25.0, 24.0 and 21.2 minutes) and the model bench (19.9) ran longer than 18. The clean-clone run of commit 172f537, before these levers, took 372.8 CPU-minutes and 4,224 s, with step at 199 run-minutes, detect 110, wake 32, the model bench 23, coarse_bit_slip 19 (three step runs) and the flow 7. Against it, step fell by 10 run-minutes, the model bench by 3 and coarse_bit_slip by 7, detect by 3; the total rose by 41 CPU-minutes, in benches that the earlier record did not time by bench (the launch bench with its seven code steps, the power bench that now simulates the blocks of nt_top with a meter on each part, leak and the core bench) and in sharing the machine: the step deck with every kept lever took 366 s of CPU time at fast beside one other run, and the step runs at fast up to 8.2 minutes beside seven others. The three attempts, each compared side by side on the step bench (Levers of the 240-minute budget, above):

1. The levers of the plan, kept: the step bench on nt_sense without the logic and the isolation gates, a trim of two reads where the probe predicts a code in the window, the measurement in the trim's transient at typical, coarse_bit_slip caught by the launch bench's code steps, the model bench in one transient at the die's code, the longest benches first. Saving: 15% of a step run at fast alone (431 s to 366 s, the same figures); in CI, 20 run-minutes across step, the model bench and the fault.
2. `.option bypass=1` in every deck: 9% of a step run at typical (344 s against 378 s, the same figures), dropped because the power figure moved from 1.816 to 1.986 mW and the core bench's operating point failed (doc/failures.md).
3. The trim's probe one clock edge earlier in the benches without the logic: one of the about 19 simulated cycles of a step run at slow and fast (about 5%), dropped because the slow die's trim reading moved from 48 to 47 (doc/failures.md).

What is left is the number of simulated cycles that the rows need, at about 20 CPU-seconds a cycle of the whole macro on a shared machine: detect runs 49 cycles (the length row allows 50) to hold the wake, the baseline and the 30 quiet decisions that its rows count, so a detect run alone takes about 20 minutes (`make detect`, 1,229 s, above) and cannot meet 18 minutes without leaving out decisions that a row counts. Each of the 24 step runs away from the trim's supply and temperature powers up twice, because ngspice sets the temperature for a whole analysis and the die's code is chosen at 1.8 V and 27 C. The settings that would cut the cost of a cycle (trtol above 1, reltol 2e-3, bypass) moved figures and are not used.

The clean-clone run of commit 31fdbfb, with the model bench, the flow and the two new planted faults (`.ci/run` on 8 cores, nothing else heavy running), ran the spec check of signoff/nervetap.toml in 3,759 s (25 of 25 items passed). The model bench started late in that check and ran alone at its end. The whole `.ci/run` then took 4,711 s of wall time and 403.7 CPU-minutes of user time (`/usr/bin/time`), both configurations ended `SIGNOFF PASS`, and the three planted faults of signoff/nervetap.toml were caught in 639 s. That is over the design plan's sign-off budget of 320 CPU-minutes and well over the 30 minutes that CI aims at: the model bench (block runs at four supplies, then the whole macro across the supply) ran last and alone, and the step runs of the new trim-window fault ran after it.

The clean-clone run of commit d02cad4, which changed no circuit, logic or layout (one ngspice runner for the benches and the model bench, and one function that steps the baseline cases of the logic bench), printed the same figure on every row as the run of 31fdbfb. Its spec check of signoff/nervetap.toml passed 25 of 25 items in 3,403 s and its faults check 3 of 3 in 686 s; signoff/nt_core.toml passed too (its spec in 292 s). The whole `.ci/run` took 4,418 s of wall time and 374.8 CPU-minutes of user time (`/usr/bin/time -v`), again over the design plan's 320 CPU-minutes and the 30 minutes that CI aims at. The plan's other budget, no run over 20 minutes, is missed too: timed from each run folder's first to its last file, with up to eight runs sharing the eight cores, the model bench at typical took 23.9 minutes, detect at typical 22.6 and detect at fast 21.7, and the next longest, detect at slow, 19.2. This miss is a budget of the plan, not a row of the specification, so no sign-off check fails on it; it is recorded in doc/failures.md (Benches and scratch runs). The clean-clone run of commit 172f537 (the shared runner now also writes each run folder's one-thread .spiceinit; no circuit, logic or layout change) printed the same worst figure on every row again: spec 25 of 25 in 3,342 s, faults 3 of 3 in 612 s, signoff/nt_core.toml passed (spec in 229 s), and the whole `.ci/run` took 4,224 s of wall time and 372.8 CPU-minutes of user time. Its longest runs were detect at fast (23.4 minutes), detect at typical (23.3), the model bench at typical (22.7) and detect at slow (20.4).

The earlier runs below are kept for comparison.


The clean-clone run of the design that balanced MID and OUT and widened the tap (`.ci/run` on 8 cores, with the extracted core, nothing else running) took 2,049 s of wall time and 224.6 CPU-minutes of user time, as `time` printed for the whole of `.ci/run`. It ran the spec check of signoff/nervetap.toml in 1,714 s and its planted fault in 118 s, then signoff/nt_core.toml (DRC, LVS, the core's row at three corners and its fault). The time of each run, from its folder's first to its last file, with up to eight runs sharing the eight cores:

| bench | runs | minutes in all | longest run (minutes) |
|---|---|---|---|
| detect (three corners, each also at 100 mV) | 6 | 62.7 | 15.1 (typical) |
| step (three corners, 20 samples at fast, four crossings) | 27 | 129.1 | 5.3 |
| wake | 3 | 18.7 | 6.8 |
| leak, power | 2 | 5.4 | 3.4 |

The whole sign-off is therefore within the 320 CPU-minutes allowed, where the first cut took 330 to 370 on the schematic, and no run took more than 20 minutes.

Earlier clean-clone runs of the first drawing (tap of L = 0.15 um, unequal MID and OUT wiring) took 2,473 s (stopped on the parity row), 2,296 s and 1,981 s, about 262 CPU-minutes in the second, whose detect run at fast took 19.5 minutes.
