# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Headers

- **Clean-rail leakage of 9.6 uA at fast.** The low-Vt precharge device (48/0.35) leaked 9.8 uA at ff, 85 C. A high-Vt device in series with it blocks the leakage (0.025 uA).
- **Clean-rail wake met either inrush or settling, never both.** A strong main-gate sink gave 14 to 22 mA of inrush at ff, a weak one 43 to 45 ns of settling at ss, because every transistor current source is about 1.9 times stronger at ff than at ss and the NMOS decoupling needed about 130 pC. A high-Vt PMOS decoupling capacitor, which stays depleted below about 0.8 V and so takes about 30% less charge during the wake, with a retuned sink gave 9.1 mA and 37.4 ns.
- **Line precharge too weak.** A standard-Vt 1/1 precharge device brought VLINE to half supply only 52 ns after EN at ff. It was changed to a low-Vt 4.5/1 device.
- **Line main-gate sink too strong.** Sinks of 2 to 4 um at L = 1 gave current spikes of 0.46 to 1.5 mA from the grid when the main switch closed. The sink is now 1/2 and its gate follows VLINE, so the switch closes late and slowly.
- **Wake hidden by the bench.** A plain capacitor on VLINE with no leakage path let the rail float up to VMON while off, so the wake looked instant. The header bench now starts from discharged rails, the case after a long power-down.
- **Header bench printed intermediate figures.** `meas` inside `.control` printed its results as `name = value`, which the sign-off took as figures. The bench now computes on a linearised grid and prints only its figures.

## Tap and sampler

- **First tap far too slow.** Channels of L = 0.5 gave about 580 ps per tap, because a long channel adds load as well as cutting drive. The tap now uses L = 0.21.
- **Tap delay depended on the sampler clock.** With a W = 1 input pair the tap took 129 ps with the sampler clock low and 141 ps with it high, because the input gate capacitance rises while the sampler evaluates. A minimum input pair and a larger tap leave about 3% (145.5 against 149.7 ps at tt).
- **Sampler remembered its last decision.** With the latch nodes on the top device of each NAND stack, their load depended on the held state, and a 5 mV input resolved toward the previous decision. The latch nodes now drive the bottom devices.
- **A static 5 mV input is not resolved at ss (open).** At a common mode of (VDD - 0.2 V)/2 the input pair barely conducts, and the sampler took 1.5 ns at tt and did not resolve within 10 ns at ss. A low-Vt input pair with a wider tail gave 0.46 ns at tt and 3.4 ns at ss, so it was not adopted. In the line the inputs cross at the sampling edge instead of sitting still, and that case resolves in 0.41 ns at ss.
- **Tap bench input left floating.** The source resistors were wired to a wrong node name and the operating point failed with a singular matrix. The bench was corrected.
- **Netlist `.meas` results were not usable in `.control`.** Under ngspice 45 in batch mode the values print but cannot be used by the control script. The benches measure inside `.control`.
- **A measurement hid a node.** A `meas` named like a node (`clk2`) shadowed it. The measurement was renamed.

## Launch

- **Internal select nodes shorted to the CD pins.** ngspice ignores case, so internal nodes named cd0 to cd2 were the pins CD0 to CD2. They were renamed sl0 to sl2.
- **The NAND selector glitched LAUNCH when the code changed** (a static-1 hazard). Cross-coupled NAND select drivers now hold both select lines high during a change.
- **Launch skew grew with the code to 170 ps.** The delay-chain taps carried selector load on one polarity only. Each step now carries a matching selector copy on a node of the opposite polarity, and the chain has an end load.
- **A single long-channel stage ahead of tap 0 added about 80 ps of skew.** A chain pair ahead of tap 0 gives it the same slope as the other taps.
- **The slave pass gate opened one inverter late.** With ckb taken from ck, the PMOS of the slave pass gate opened late and gave 19 to 57 ps of corner-dependent skew. ckb is now driven from the CLK pin.
- **The first cycle after a code change ran 26 ps slow.** A floating stack node in the unselected NANDs changed the gate load of the tap. The tap now drives the grounded device of the NAND.
- **At slow, the code-7 launch was measured as the next edge's.** Measurement windows now start after the clock edge.
- **The sampler stand-in was three times the real clock load.** The sampler clock driver was resized to the real nt_saff.
- **Rise and fall launch skew is 21 to 25 ps (open).** The target was about 20 ps. The corners pull in opposite directions, mainly through the first selector level and the single output inverter. The skew is a sixth of a tap, well inside the 1-code parity budget.

## Logic co-simulation and whole-macro benches

- **The logic never latched TH in the whole-macro benches.** EN rose before the first clock edge, so the logic never saw en low at an edge, kept the threshold of its power-up state (0), and alarmed on every 47 of a 48/47 polarity split (15 false alarms at typical). EN now rises after the first clock edge.

- **Sampler words above bit 31 were garbled in the logic.** The d_cosim shim that ngspice builds with vlnggen sets an input bit with `1 << bit` on a 32-bit int, so a 64-bit port folds its upper half onto its lower half, and the trim read 64, 27, 64, 6 where the analog words held 64, 59, 53, 38. The wrapper now passes the samples as two 32-bit ports, and the build checks the port order that vlnggen chose.
- **A 73-bit input vector did not build.** vlnggen cannot pass a port wider than 64 bits (its macro takes four arguments and Verilator's wide ports need five). The inputs were split into vectors of at most 32 bits.
- **Subcircuit expansion of the whole macro took 71 s.** Left to the netlist, ngspice expanded the kit's device subcircuits of about 1,900 transistors in 71 s, and a `reset` between the trim and the measured transient repeated it. Setting `ngbehavior=hsa` in `.spiceinit`, before the netlist is read, cut it to about 4 s (512 taps: 74 s against 4.4 s), and the measured transient now follows the trim with altered sources and no reset.
- **`option temp` before `reset` had no effect.** The reset restored the netlist's temperature. Without a reset, `option temp` before the second transient takes effect, and the mismatch draw is kept.
- **The operating point of the whole macro failed.** With the supplies at their full value at time zero, gmin and source stepping failed on the latches. Every whole-macro bench now ramps its supplies from 0 V over 2 ns, so the operating point is all-zero.
- **ngspice took `>` in a `shell` command as its own redirection.** The trim choice came back empty. The chooser now writes its own output file.
- **The step bench trimmed on a drooped rail.** Its grid waveform, with the 200 mV step, was also used for the trim transient, so codes 3 to 7 were read 200 mV low (39 in place of 48 at code 3) and the trim chose code 2 (53, outside the window). The trim transient now holds the grid flat at 1.8 V.
- **The leak figure read a charge redistribution, not leakage.** With the gated rails started at mid-supply, the first version averaged the current over 10 to 20 ns while the rails were still settling (2.7 uA at fast, falling to 0.57 uA by 20 ns), and ramping the supplies pushed VLINE up through the header's junction capacitance. The leak deck now holds its supplies at their value from time zero, runs ten cycles and averages the last two (0.65 uA at fast).
- **The first valid decision was missed by the quiet count.** d_cosim delays its outputs by 1 ns by default, so VALID rose 1 ns after its clock edge and the detect bench counted 29 quiet decisions in place of 30. The logic model now has a 300 ps output delay, a flip-flop's clock-to-output time.
- **The logic bench did not build in a clean clone.** The Makefile wrote its build log into a folder that did not exist yet. The rule now creates the folder first.

## Drawn core

- **The first drawing read 17 at typical.** MID and OUT ran in the far routing columns, with 7.9 and 7.1 fF of wiring. They now take the columns nearest the devices, with the ground column between them, for 4.0 and 5.6 fF.
- **The drawn tap was 28% slower than its budget.** With the drawn wiring the tap took 189 ps at typical against 145 to 150 ps, because the schematic had been sized with 3 fF on each node and the tap gains about 11 ps per fF. The channels were shortened from 0.21 to 0.15 um.
- **Rise and fall parted under the drawn loads.** With unequal loads on MID (4.0 fF) and OUT (5.6 fF), the equal inverters at a p/n width ratio of 2 gave rising edges 4.2 ps a tap slower than falling ones, about one code over 47 taps. A narrower NMOS (0.45 um, ratio 2.8) brought the difference under 1 ps a tap at typical, but not at every corner or sample; MID and OUT now carry equal wiring (see the parity entry below).
- **A channel of 0.155 um was drawn as 0.16 um.** The script centres each gate on its row, so an odd number of 5 nm grid steps cannot be drawn, and LVS failed on the length. Channel lengths of the core are multiples of 10 nm.
- **The core bench printed no figures.** Its threshold read a node that was not saved. It now reads the saved clean rail.
- **The core bench's failure check could misfire.** A check for a negative level flagged a low output at -14 uV. A failed measurement now leaves -1, and only levels below -0.5 count as failures.
- **The gate load of the spine budget was 1000 times low.** The oxide capacitance was given in the wrong unit. The known-answer test caught it, after its comparisons were moved to femtofarads, since `pytest.approx` has an absolute tolerance of 1e-12 and passes any femtofarad value.
- **A fast die trimmed to 55 at code 7.** Once the core's estimated wire capacitors left its schematic for the layout, a whole-macro run on the schematic had a tap of 82 ps at fast, and no code reached the trim window. The whole-macro benches now simulate the extracted core.

## RC-timed coarse delay

- **Inverter receivers drift on a slow RC ramp.** Nine inverter receivers (long-channel, short-channel, low-Vt, source-degenerated) moved the code-3 gap by 10 to 17% between 1.62 V, 85 C and 1.98 V, -20 C, because an inverter's threshold share of the supply moves and its output lags a slow ramp. A differential comparator against a divider of VCLN moved it by 0 to 4%.
- **The comparator's tail kicked the reference.** With 50 fF on the divider's output it moved about 70 mV, for 104 ps of launch skew at code 7 (ff, 1.62 V, 85 C). The reference was given 2 x 150 fF of MIM.
- **The reference then settled for several cycles after power-up.** Behind 50 kohm, 300 fF settles with a time constant of 15 to 24 ns, so the launch moved by 50 to 70 ps a cycle through the step bench's readings, and the rising and falling readings differed by 3 codes at ss, 1.62 V and 85 C. The reference now has 2 x 30 fF, which settles within five cycles at slow (0.2 mV short at the sixth), and the skew stayed 7.4 ps at that ff crossing.
- **X was not empty after a code-7 launch at slow.** The next launch moved, for 42 ps of code-7 skew. The discharge NMOS was widened from 2 to 4 um.
- **The first code step was the longest, 1.161 ns at slow.** Once the launch bench printed each code step, the step from code 0 to code 1 at slow exceeded the 1.15 ns that project row `code_steps` allows (finding G4), and every step shrank toward code 7 (1.161 to 1.051 ns at slow, 0.833 to 0.743 ns at typical). Timed apart, the crossings of X by the threshold step almost evenly (1.02 to 1.03 ns apart at slow), while the comparator's lag after the crossing grew from 0.50 ns at code 0 to 0.89 ns at code 7. The slope of X at the threshold falls about twelvefold from code 0 to code 7, and the slow pair (L = 0.25 um on about 15 uA at slow) lagged more on the slower slope, by less than in proportion. The pair is now L = 0.15 um on a 1.7 kohm tail (60 to 150 uA while X charges), and the mirror's output device is 1.75 times its diode, so the pair trips a set overdrive above the share, which gives back the span that the old lag added. The code-0 capacitor grew from 1.2 to 2.24 um square and the units from 4.3 to 4.35 um square, so codes 0 and 7 keep their gaps within 8 ps and 0.4%. The steps now lie within 0.760 to 0.782 ns at typical, 1.076 to 1.112 ns at slow and 0.519 to 0.526 ns at fast, and within 0.510 to 1.121 ns at every crossing. The cost is the supply slope of the gap: the slow comparator's lag had cancelled part of the sampler clock's, and the code-3 gap now moves 1.1% (ss) and 7.2% (ff) along the diagonal crossings, against 0.4% and 3.6%. The crossing readings moved by one code at most.
- **`res_generic_pd` is unusable in ngspice.** It gave quantized values with no temperature coefficient. The divider uses `res_generic_nd`.
- **`signoff sim` started every sample and every `at` row at once.** Ten whole-macro runs started together, and one was killed by the kernel when memory ran out (exit -9). Runs by hand now use `-j 2`, or a scratch configuration with no rows.
- **A sampler sat at mid-rail at the read time.** At ss with low passives, 1.62 V and -20 C, the edge met a sampler at the sampling instant, and its output was still at 0.93 V 3 ns after the clock edge, so the bench refused the word. The benches now read the isolated outputs 8 ns after the clock edge, as the logic does at the next edge, which gives a sampler most of a cycle to resolve.
- **The extracted-net probe read a model name.** Magic writes the kit's devices as `X` instances with their parameters last, and the parser took the model name for a net. It now drops parameters first and then the last word.

## Threshold divider and drawn launch

- **The threshold divider took a fifth of a fast supply step.** The diffusion arm loads vr with about 82 fF of junction, gate and poly capacitance, and the two equal 30 fF MIM capacitors did not balance it, so a 200 mV step of VDD through the clean header moved the launch-to-sampling gap by +170 ps in the cycle of the step at typical (a scratch run with an ideal threshold for comparison), about a tap. XCrb was removed and XCra grown to about 90 fF, so Rda·Cra is close to Rdb times the capacitance at vr, and the divider's part is now 1 ps at typical and 29 ps at fast (doc/blocks.md, Threshold divider and a step of VDD).
- **The VDD-step bench lost launches at slow.** At slow the code-7 launch lands about 9.3 ns after its edge, so the step, which ends 1 ns before an edge, met the end of the previous ramp, and the bench read shifts of about 20 ns. The bench now runs slow at code 4, which lands about 6 ns after its edge, and printed 1.15 and 1.10 half taps there with the long-channel sampler clock stage.
- **The gap's whole shift after a step of VDD was over half a tap.** After the divider was compensated, the gap still moved by 1.6, 1.1 and 2.1 half taps at typical, slow and fast, because SCLK slowed with the supply more than the launch path. At typical 200 mV less VCLN slowed SCLK by 282 ps, 183 ps of it in the long-channel stage of L = 1.1 um, and the launch path by 173 ps. The long-channel stage was replaced by a minimum inverter driving a 19 kohm poly resistor into about 25 fF, whose delay holds still with the supply, and the shift is now 0.73, 0.56 and 0.56 half taps. Typical is now overcorrected by about 50 ps, and a weaker inverter ahead of the RC that balanced typical left fast at about 0.8 half taps in a probe, so it was not kept.
- **The drawn launch moved gap0 by about 1.4 ns.** A first drawing of the launch (branch draw-launch, commit 984261e) is clean in both DRC decks and matches its schematic, but its extracted wiring adds about 26 fF to ground on X, about 2 fF of fringe to every unit, bit-line capacitance that puts the units of the bits that are off in series, and wiring on the long-channel SCLK stage. gap0 rose from 0.455 to 1.836 ns at typical and t_sclk from 766 to 1,057 ps, the code-7 launch at slow fell past the next clock edge, and the fast code-7 step read 0.443 ns, so its code-step row failed. The schematic had 3% of margin to the row's 1.15 ns at slow. The next attempt is to retune the block for its drawn load (a smaller unit, XC0 and XRt set for the wiring on X) and to draw it again with the compensated divider. The block was then drawn again as the notes below give it.
- **Floating bit lines loaded X at code 0.** With every switch off, each bit line floated, so the units of each bit loaded X in series with their line's own wiring (about 24 fF on b2, 13 fF on b1 and 7 fF on b0). The off units then added about 38 fF to X at code 0, against about 6 fF on the schematic. Each unit now has its own 1 um switch over its bottom-plate tab, with its gate on a code line along the row and its source on a tapped ground line, so a bottom plate carries only about 3 fF of its own wiring. The schematic splits XW1 into XW1a and XW1b and XW2 into XW2a to XW2d, and LVS compares them one by one.
- **X's own wiring was 22 fF to ground.** X ran on a 62 um third-metal track beside the VSS track, with a drop from every unit and a 17.5 um drop from the end of XRt. The top plates are now joined on fourth metal along the row, one drop takes X to a short track under the comparator, and XRt's X end rises straight into the nearest unit. XC0 was removed, since the plates of the off units load X by more than it did.
- **The code-line drops broke the MIM spacing rules.** The via stacks between the units put a third-metal pad within 1.34 um of the capacitors (capm.11 in Magic, capm.2b_a in KLayout). Each drop now steps up on second metal first and lands 1.6 um above the plates.
- **The drawn CMOS paths were slower than the schematic.** About 2.3 fF of wiring on sk5 slowed the long-channel stage by about 200 ps, so t_sclk rose by about 300 ps. The nodes of the launch path gained 3 to 18 fF each (fire_n 18 fF, g 13 fF, fire 12 fF), which added about 0.6 ns at code 0 at typical, half of it before X and half after the comparator. XSd's channel was first shortened from 1.1 to 0.65 um, which gave back t_sclk within 7 ps at every corner (the stage is now the poly RC of the VDD-step note), and the latch, a1, the g drivers and the comparator's output chain were upsized. A different stack order and a wider track pitch did not reduce the wiring, and further upsizing moved gap0 by less than 10 ps, because the stacks grew and their wiring with them.
- **The code-0 share of the ramp was too large.** The plates of the off units, the drain of XNd and the comparator keep about 50 fF on X at code 0, so with 41 fF units X took longer at code 0 than on the schematic. The units are now 7.5 um square (about 118 fF) and XRt 14.35 um, which keeps the step and shortens the ramp at code 0 by about 80 ps at typical. The cost is the row's width (the block grew from 84 to 103 um) and a unit switch whose Ron·Cu is about 80 ps.
- **The code-7 launch at slow left X charged.** With the larger units X holds about 0.85 pF at code 7, and with XNd at 4 um the two code-7 launches at slow differed by 673 ps. XNd at 12 um fixed that but loaded g and X so much that gap0 rose by 0.14 ns at typical. It is now 8 um, and the launch skew at slow is -52 ps at its worst code.
- **The drawn launch is still about 0.2 ns late.** With the redrawn row and the sizes above, the extracted block's gap0 is 0.22, 0.30 and 0.21 ns above the schematic's figures before the redraw at typical, slow and fast, and gap7 is 0.20, 0.16 and 0.18 ns above, against the 0.15 ns sought. The rest is the CMOS wiring of the launch path. The trim's eight codes take up the offset, which is under a third of a code step at every corner. Shorter columns and tracks for fire, fire_n and g, with the latch, the comparator output and the launch flip-flop in one stack, were not tried.
- **The poly RC of the sampler clock overcorrected on the drawn launch (open).** On the schematic the RC stage held the gap's shift after a 200 mV step of VDD to 0.73 half taps, but on the extracted block it read 4.12, 3.19 and 1.81 half taps at typical, slow and fast, with the shift now the other way: the drawn launch path slows with the supply more than SCLK. Its wiring slows the CMOS stages, and with a 7.5 kohm timing resistor the charging PMOS and the unit switches take a larger, supply-dependent share of the ramp. A weaker inverter ahead of the RC (L = 0.35 um, 12 kohm) read 2.12, 1.34 and 0.78 but lengthened t_sclk by 205 ps, more than the logic's setup slack at slow. The long-channel stage (2.83, 2.06 and 0.98) was kept, and row `vdd_step_shift` stays open with those figures. Not tried: a wider charging PMOS and wider unit switches, which take the supply out of the ramp but load g and X.
- **The drawn RC stage put its edges on the threshold.** With its 3 um capacitor kept, the drawn RC stage carried about 17 fF of wiring on sk5, the launch bench read t_sclk 1,255 ps at typical, and the code steps spread to 0.55 to 0.83 ns, because the resistor's fan columns ran beside the divider's and coupled about 7 fF from sk4 and sk5 into vr. The resistor's strips were moved to the top of the strip stack behind a dummy (0.6 fF left on vr), and the capacitor was dropped, before the stage itself was given up (note above).

## Rise and fall parity under mismatch

- **One yield sample at fast split rising and falling readings by 2 codes (fixed at the second attempt).** In the clean-clone sign-off, sample 8 of the 20 at fast read 57 for its rising launch and 55 for its falling one, against the project's parity row of 1 code. Over the 20 samples the rising reading was 0.45 codes above the falling one on average, and at ss, 1.62 V and 85 C the split went the other way. The tap's rise and fall balance on the drawn loads rests on its p/n width ratio, which was set at tt and 1.8 V, because the drawn OUT wiring (5.6 fF) is heavier than MID's (4.0 fF), and the balance of a p/n ratio moves with process and supply. The shorter, narrower tap (L = 0.15 um, NMOS 0.45 um) also has more mismatch than the first cut's. The next attempt is to draw MID and OUT with equal wiring, so that the two inverters of a tap balance each other at every corner, and then to size the tap with more area at a longer channel. With K = 1 and a threshold of 1.5 codes a 2-code split does not alarm (the baseline sits between the two readings), so the detect rows still pass.

  The core bench now prints `split_ps`, the rising flight less the falling flight from tap 4 to tap 34. On the drawn core of that sign-off, `signoff sim signoff/nt_core.toml core --corner fast --samples 20` gave -24 ps without mismatch and a spread of 38 ps (one sigma) over the 20 samples: mismatch, not the p/n balance, made most of the split. A 30-tap chain bench in a scratch configuration (`signoff sim build/scratch/tapsize2/SIZE.toml split --corner fast --samples 10`, one configuration a size) showed that the NMOS sets most of it (38.6 ps at NMOS 0.45 um and L = 0.15 um, 22.6 ps at 0.63 um, 12.6 ps at 1.26 um and L = 0.17 um).

  Fix: MID now carries a twin of OUT's route to the next slice (its gate stubs on the second inverter's rows run across the slice, joined by a plate past the last column), which brings the extracted wiring to 6.12 fF on MID and 6.11 fF on OUT (`make budgets`), so the two inverters of a tap balance each other at every corner whatever their p/n ratio. The tap is now four equal devices of W = 1.26 um and L = 0.17 um, 149.2 ps at typical on the extracted core (`signoff run signoff/nt_core.toml`). The same core bench at fast gave a split of 0.9 ps without mismatch and a spread of 11.6 ps over the 20 samples, and `signoff sim signoff/nervetap.toml step --corner fast --samples 20` read a parity of 0 or 1 in all 20 samples.

- **MID's twin stubs alone left it 0.25 fF short of OUT.** Held inside the slice pitch, the twin stubs brought MID from 4.0 to 5.84 fF while OUT rose to 6.09 fF through its new coupling to them (`make budgets`). A plate joining the two stubs past the last column they cross, with its margin set to 0.38 um, closes the gap to 0.01 fF.

- **The wider tap deepened the grid dip at wake.** Each edge of the tap of four 1.26 um devices on 6.1 fF nodes draws more charge from the 50 ohm grid, and in the clean-clone sign-off (2,049 s) the grid dip at wake rose from 18.3 to 24.0 mV at typical and from 23.6 to 32.0 mV at fast, against the plan's 20 mV budget (the line's own dip every cycle went from 14.9 to 18.2 mV at fast). The parity row, a row of the project's configuration from finding F4, was kept over this budget of the plan. The miss is not fixed and is recorded in doc/blocks.md (Wake).

## Benches and scratch runs

- **The scratch chain bench printed no figures.** Its threshold read v(vline), which its save list left out, so every measure failed. The save list now holds the rail.

- **The scratch crossing configuration ran no deck.** Its corners had no `vclean` parameter, so every block bench stopped on an undefined parameter. Each scratch corner now sets `vclean` to its supply, as the locked corners do.
- **The isolation-gate bench simulated its own copy of the logic load.** The first form of signoff/nt_isogate.toml included the kit's sky130_fd_sc_hd netlist, and ngspice kept that definition of the load inverter in place of the extracted one that the sign-off supplies. The include was removed, so the bench takes the sign-off's cell; the slow delay moved from 0.361 to 0.368 ns.
- **The planted isolation-gate fault went uncaught once the gate was drawn.** In the clean-clone sign-off of commit c5a4d36 the fault isogate_enable_slip still patched only spice/nt_isogate.sp, but the whole-macro benches now simulate the extracted gate, so the leakage row read 0.708 uA on the patched copy as on the design and the faults check failed. The patch now carries the same slip into the drawing (the NMOS half of the enable gate cut from its pad and joined to A's gate), the fault rebuilds the layout, and the patched drawing matches the patched schematic in LVS.
- **A by-hand step run at typical was killed for memory.** Three `signoff sim ... step` runs at once, each with its four crossings, beside the launch configuration's own runs, started about sixteen ngspice processes of up to 1.7 GB on the 23 GB machine, and the run at typical and 85 C ended with exit -9. `signoff sim` runs every `at` variant of a bench's rows, so by-hand runs of step now go one corner at a time beside nothing heavy; that crossing was read again in the clean-clone sign-off of commit 6af8782.
- **The first clean-clone sign-off of this design was slowed by leftover runs.** Two launch benches of the crossings were still running at its start, and its detect run at fast took 21.2 minutes against 19.5 in the next run. Nothing runs beside a whole sign-off now.
- **Runs of the sign-off over the plan's 20 minutes.** In the clean-clone sign-off of commit d02cad4 the model bench at typical took 23.9 minutes, detect at typical 22.6 and detect at fast 21.7 (run folder, first to last file), and in that of commit 172f537 detect at fast took 23.4, detect at typical 23.3 and the model bench 22.7. The model bench runs its block decks and then the whole macro at five supplies in one run, and the detect runs share the eight cores with up to seven other runs. Not fixed: splitting the model bench would still leave the detect runs over, and shortening detect would cut the quiet cycles that its false-alarm row counts. The miss is recorded in doc/blocks.md (Cost of the sign-off).

## Sign-off cost

- **bypass moved the enabled power by 9% and broke the core bench.** With `.option bypass=1` set for every deck in the configurations, the power bench read 1.986 mW at typical against 1.816 mW without it, on the same circuit. The core bench of signoff/nt_core.toml, whose supplies start at full voltage, printed no figure at typical and slow: its operating point came out with 275 mA in VCLN and a sampler output at mid-rail, so the check that the line rail dropped failed. Bypass skips a device's evaluation while its terminal voltages move less than the tolerances, and the small currents of idle devices are what the power figure integrates. The step bench's readings did not move at any corner with bypass, but a reading that survives an option which moves another figure by 9% is weak evidence for the 20 mismatch samples, so bypass was dropped from every deck.
- **A probe launched one cycle earlier read one code low at slow.** With EN raised at the end of the supply ramp in the step bench, the trim's probe was first launched at clock edge 4. At slow the die's code 1 was then read 58 ns after EN and gave 47, against 48 when read 65 ns or more after EN. The rails and the launch's reference are still settling by about a code at that time at slow. The probe is launched at edge 5, and every reading is taken at least as long after EN as before.
- **The sign-off still misses its 240 CPU-minutes and its 18 minutes a run.** The clean-clone `.ci/run` of commit 0c5c468 took 413.8 CPU-minutes and 4,115 s, and that of commit 24f5b68 368.6 CPU-minutes and 3,630 s; detect ran up to 25.0 minutes in both. The kept levers saved 15% of a step run and about 20 run-minutes in CI, while the launch bench's seven code steps and the power bench by part added cost, and the two levers that cut more (bypass, an earlier probe) each moved a figure. The cause is the count of whole-macro cycles that the rows need at about 20 CPU-seconds each on a shared machine, and a detect run needs its 49 cycles. Not fixed after three attempts; recorded in doc/blocks.md (Cost of the sign-off) and the README.

## Model

- **The tap's crossing times picked up the previous edge.** At 1.6 V a tap takes about 195 ps, so an edge needs 12.5 ns to leave the 64 taps and is still in the far end when the next one is launched. Taking each tap's first crossing after the launch mixed the two edges, and the aperture brackets of the falling launches disagreed by a whole tap. Each tap's crossing is now the first after the previous tap's, so one edge is followed along the line.
- **The sampling instant is not one fixed time after SCLK.** At typical and 1.6 V three falling words bound it between 332 and 530 ps after the SCLK crossing and two between 100 and 299 ps, because a tap that crosses close to the sampler clock edge is moved by the samplers' kickback. The aperture is now the instant that the most words hold, which leaves the model an uncertainty of about one tap in a word whose crossing lies near the sampling instant.
- **The samplers on a 1.4 V clean rail resolve too late to read.** The launch and core run at 1.4 V, added so that the tap fit reaches the rail of a deep droop, left eight of its sixteen words near mid-rail 3.5 ns after SCLK. That run now gives the line's figures alone (tap delay, first tap and charge), and the clean rail's figures come from the runs at 1.6 to 2.0 V.
- **The first noise estimate integrated the whole tap's gain.** With the tap's input held at its trip point, the output noise across OUT less MID was 74 mV rms from 1 kHz to 100 GHz, the first inverter's noise amplified by the second at DC. The estimate is now the output noise of one inverter stage (MID) at its trip point, from half the clock rate up, since slower noise moves many readings together and the baseline follows it: 3.3 mV rms at typical.

## Logic timing

- **The logic missed setup at the slow corner by 5.7 ns.** The sampler word arrives up to 4.3 ns after the clock edge at slow (a sampler near the line's crossing resolves late), and the first form of the logic took it through the decoder, the running sum and the compare in the same cycle, about 11.5 ns of logic in the ss, -40 C, 1.60 V library. Mapping the adders through abc instead of the kit's full-adder cells gained about 3.4 ns. The alarm rule was then rewritten as reading <= bound - (the last K - 1 readings), with the right-hand side kept in registers, so that the word reaches the alarm through a tap mask and an OR tree only (-0.34 ns).
- **A shifted thermometer of the bound was too large to route.** Shifting a 129-bit thermometer of the bound by the last reading, to keep every adder out of the alarm path, tripled the logic to about 3,100 cells, global routing failed on congestion at 40% utilization, and at 58% the detailed router ran for over 15 minutes with -2.7 ns of setup. It was dropped for the 64 comparisons against one subtraction.
- **The register paths then set the slack.** bound less the next window sum was a chain of three adders (-0.12 ns), the baseline's restart and sum were selected by flags decoded from the late word (-0.42 ns), and the last reading was gated by K on its way into a register. The window's change is now computed beside bound less the older readings, the baseline counts and sums the registered reading one edge later, and the gating by K moved to the compare. Setup closed with 0.15 ns at slow. The first valid decision comes two edges later than in the first form, 16 edges after en, well inside the wake row's 20 cycles, and the detect bench's onset moved two cycles later to keep its 30 quiet decisions.
- **A (* keep *) on the tap mask made setup worse.** It kept abc from merging the compare into the OR tree, which became a chain of weak OR4 cells (-1.26 ns), so it was removed.
- **The model bench at slow failed on its mismatch run.** Its four launches were 14 ns apart, and at slow an edge takes about 15 ns to leave the 64 taps, so the last launch had not crossed every tap when the run ended and the bench stopped ("launch 3 did not cross every tap"). The launches are now 20 ns apart, and the slow corner's run for the map was repeated.
- **The flow's final-report hook could not write its figures.** ORFS runs step hooks inside a Tcl procedure, so a plain `set` of the file handle was local and the first run stopped on an unknown variable. The handle is now a global.
- **The input-delay measurement skipped a cycle of PH and read runt pulses as slow edges.** The isolation gate's opening was first found from each port's own column, and a transition was any pair of 10% and 90% crossings, which gave 78 ns at fast. The opening is now the first change of the whole isolated word after EN rises, and only back-to-back crossings count as a transition.
