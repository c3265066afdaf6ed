* Clock launch block
.subckt nt_launch CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN VSS

* clock receiver
XRxp ckr CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n for a mid-rail threshold
XRxn ckr CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 7 fF on CLK behind 100 ohm

* sampler clock driver
* The long-channel stage sets SCLK about 0.15 ns after the CMOS part of the launch
* path, and both slow with the supply. On the drawn block the launch path still
* slows more, so a step of VDD moves the gap by one to three half taps.
XSdp sk5 ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L = 0.65 sets t_sclk against the launch path's CMOS delay with the drawn wiring on sk5
XSdn sk5 ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L = 0.65 sets t_sclk against the launch path's CMOS delay with the drawn wiring on sk5
XSep sk6 sk5 VCLN VCLN sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sharpens the slow edge
XSen sk6 sk5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow edge
XSap sk1 sk6 VCLN VCLN sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ taper of about 3
XSan sk1 sk6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about 3
XSbp sk2 sk1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ taper of about 3
XSbn sk2 sk1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of about 3
XScp SCLK sk2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 64 um total, about 80 ps rise at the far sampler with 0.33 pF
XScn SCLK sk2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6 $ 24 um total, fall resets the samplers in time

* flip-flop clocks
XCap ck ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives four pass gates
XCan ck ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four pass gates
* ckb comes straight from the pin, so it falls with ck's rise and the slave
* passes rising and falling states alike.
XCbp ckb CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, falls with ck's rise
XCbn ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, falls with ck's rise

* toggle master, open while the clock is low
XTmn m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XTmp m1 ck d VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XImp m2 m1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ p wide so s1 rises as fast as it falls
XImn m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives s1 through the pass gate
XFmp mf m2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFmn mf m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XKmn m1 ck mf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XKmp m1 ckb mf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* toggle slave, open while the clock is high
XTsn s1 ck m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide pass gate, p wide so s1 rises as fast as it falls
XTsp s1 ckb m2 VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide pass gate, p wide so s1 rises as fast as it falls
XIsp s s1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ p wide so S rises as fast as it falls
XIsn s s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the toggle, launch and PH inputs
XFsp sf s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFsn sf s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XKsn s1 ckb sf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XKsp s1 ck sf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* toggle feedback
XIdp d s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XIdn d s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* phase output
XPap ph1 s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, two stages hold PH past the capture edge
XPan ph1 s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two stages hold PH past the capture edge
XPbp PH ph1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, two stages hold PH past the capture edge
XPbn PH ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two stages hold PH past the capture edge

* start pulse
* set_n pulses low for three inverter delays after each rising clock edge, well
* inside the shortest charge time, so the latch reset never meets a set.
XAap a1 ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum for the drawn wiring on a1
XAan a1 ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the drawn wiring on a1
XAbp a2 a1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3 sets the pulse width
XAbn a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 sets the pulse width
XAcp a3 a2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3 sets the pulse width
XAcn a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 sets the pulse width
XAdp a4 a3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.3 sets the pulse width
XAdn a4 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.3 sets the pulse width
XApa set_n a1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, minimum
XApb set_n a4 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, minimum
XAna set_n a1 a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stack twice minimum
XAnb a_x a4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, stack twice minimum

* timing latch, set by the start pulse and reset when X fires
XLqpa q set_n VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, twice minimum for the drawn wiring on q and qb
XLqpb q qb VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, twice minimum for the drawn wiring on q and qb
XLqna q set_n q_x VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, stack of 1.68 um for the drawn wiring on q and qb
XLqnb q_x qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, stack of 1.68 um for the drawn wiring on q and qb
XLbpa qb fire_n VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, twice minimum for the drawn wiring on q and qb
XLbpb qb q VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, twice minimum for the drawn wiring on q and qb
XLbna qb fire_n qb_x VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, stack of 1.68 um for the drawn wiring on q and qb
XLbnb qb_x q VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ NAND latch, stack of 1.68 um for the drawn wiring on q and qb

* charge switch drivers
XGap gi qb VCLN VCLN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of about 3 into XGb
XGan gi qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of about 3 into XGb
XGbp g gi VCLN VCLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives the charge and discharge gates and about 14 fF of drawn wiring
XGbn g gi VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the charge and discharge gates and about 14 fF of drawn wiring

* RC timing node
XPc px g VCLN VCLN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 8 um, Ron about 4% of XRt
XRt px X VSS sky130_fd_pr__res_high_po w=0.69 l=14.35 $ about 7.5 kohm, sets the step with the unit capacitor
XNd X g VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ empties the 0.85 pF of code 7 before the next edge after a code-7 launch at slow
XCu0 X b0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, one for bit 0; large so that the off units' plates add little to X against a step
XCu1 X b1a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, two for bit 1
XCu2 X b1b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, two for bit 1
XCu3 X b2a sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, four for bit 2
XCu4 X b2b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, four for bit 2
XCu5 X b2c sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, four for bit 2
XCu6 X b2d sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ about 118 fF unit, four for bit 2
* Each unit has its own switch beside its bottom-plate tab, so no bit line
* runs along the row and an off unit loads X only through its own plate.
XW0 b0 cd0p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW1a b1a cd1p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW1b b1b cd1p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW2a b2a cd2p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW2b b2b cd2p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW2c b2c cd2p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps
XW2d b2d cd2p VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, little junction load when off; Ron*Cu about 80 ps

* comparator
* X is compared with a share of VCLN from a resistor divider, so the threshold
* holds its share of the supply and the pair's threshold voltages cancel. The
* upper arm is diffusion. Its larger TC lowers the share as XRt's TC raises the
* RC time, and the two cancel over temperature. The pair draws current only while
* X charges.
* The slope of X at the threshold falls by an order of magnitude from code 0 to
* code 7. A slow pair trips later on a slower slope, but by less than in
* proportion, which stretched the first code steps, so the pair is short and its
* tail current large. The mirror output is wider than its diode, so the pair
* trips a set overdrive above the share, which gives back the span that the
* slower pair's lag added.
* The divider is compensated by XCra alone, because the diffusion arm's junction
* already loads vr. The resistor ratio spreads 16% each way over the corners
* while the MIM and the junction spread alike, so 3 to 5% of a step is left at slow
* and fast. It decays in about 10 ns, well within 5 cycles of power-up at slow.
XRda VCLN vr VSS sky130_fd_pr__res_generic_nd w=0.42 l=345 $ about 95 kohm, diffusion for its TC of 1.4e-3
XRdb vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, 9 uA through the divider
XCra vr VCLN sky130_fd_pr__cap_mim_m3_1 w=6.55 l=6.55 $ about 90 fF, Rda*Cra near Rdb*(82 fF of junction, gate and poly at vr), so vr takes its share of a VCLN step at once
* The pair and the mirror are split into two fingers each, placed A B B A.
XKa1 xb X tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the tail headroom at 1.62 V, short for speed; 4 um in all
XKa2 xb X tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of XKa
XKb1 km vr tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold leaves the tail headroom at 1.62 V, short for speed; 4 um in all
XKb2 km vr tn VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second finger of XKb
XMa1 xb km VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ mirror output 1.75 times XMb, sets the trip overdrive; 3.5 um in all
XMa2 xb km VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.75 l=0.25 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ second finger of XMa
XMb1 km km VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, 2 um in all
XMb2 km km VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second finger of XMb
XRk tn te VSS sky130_fd_pr__res_high_po w=0.69 l=2.5 $ about 1.7 kohm, 60 to 150 uA of tail current
XKe te gi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switches the tail on while X charges
XKu xb gi VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds the output high while the pair is off
XYp xc xb VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum for the drawn wiring on xc, still light on the pair
XYn xc xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum for the drawn wiring on xc, still light on the pair
XFbp fire_n xc VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the latch reset, the flip-flop clock and about 18 fF of drawn wiring
XFbn fire_n xc VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the latch reset, the flip-flop clock and about 18 fF of drawn wiring
XFap fire fire_n VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the flip-flop clock and about 12 fF of drawn wiring
XFan fire fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the flip-flop clock and about 12 fF of drawn wiring

* launch flip-flop
* It captures S when X fires, so LAUNCH settles to NOT S. S settles more than
* 0.6 ns before the earliest fire at code 0.
XUmn u1 fire_n s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XUmp u1 fire s VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XUip u2 u1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives v1 through the pass gate
XUin u2 u1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives v1 through the pass gate
XUfp uf u2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XUfn uf u2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XUkn u1 fire uf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XUkp u1 fire_n uf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XVsn v1 fire u2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ wide pass gate, p wide so v1 rises as fast as it falls
XVsp v1 fire_n u2 VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ wide pass gate, p wide so v1 rises as fast as it falls
XVip v2 v1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ drives the launch driver and the drawn wiring on v2
XVin v2 v1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the launch driver and the drawn wiring on v2
XVfp vf v2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XVfn vf v2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XVkn v1 fire_n vf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XVkp v1 fire vf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* coarse code drivers
XQ0ap cd0n CD0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0an cd0n CD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ0bp cd0p cd0n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0bn cd0p cd0n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1ap cd1n CD1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1an cd1n CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1bp cd1p cd1n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1bn cd1p cd1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2ap cd2n CD2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2an cd2n CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2bp cd2p cd2n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2bn cd2p cd2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin

* launch driver
XLap LAUNCH v2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ drives tap 0 and 5 fF; n/p ratio trims rising against falling launch
XLan LAUNCH v2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives tap 0 and 5 fF; n/p ratio trims rising against falling launch
.ends nt_launch
