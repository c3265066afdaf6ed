* Clock launch block
.subckt nt_launch CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN VSS

* clock receiver
XRxp ckr CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n for a mid-rail threshold
XRxn ckr CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 7 fF on CLK behind 100 ohm

* sampler clock driver
* The long-channel stage delays SCLK so that code 0 leaves a 0.3 ns gap.
XSdp sk5 ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L sets t_sclk and the code-0 gap
XSdn sk5 ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets t_sclk and the code-0 gap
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

* launch buffer
* A chain pair ahead of tap 0 gives tap 0 the slope of the other taps and keeps
* rising and falling launches equal, since a single long-channel stage is not.
XBap sb s VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ chain copy
XBan sb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chain copy
XBbp tap0 sb VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ chain copy
XBbn tap0 sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ chain copy
XE0pa e0 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE0pb e0 sb VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE0na e0 sl0b e0_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE0nb e0_x sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load

* coarse delay, four inverters a step
* Each step carries a copy of its tap's selector NAND, on the same select line, on
* its third node. The tap's load is then matched by one of the opposite polarity
* for every code, so rising and falling edges stay equal.
* step 1
XD1ap c1a tap0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD1an c1a tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD1bp c1b c1a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD1bn c1b c1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD1cp c1c c1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD1cn c1c c1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD1dp tap1 c1c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD1dn tap1 c1c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE1pa e1 sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE1pb e1 c1c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE1na e1 sl0 e1_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE1nb e1_x c1c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 2
XD2ap c2a tap1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD2an c2a tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD2bp c2b c2a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD2bn c2b c2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD2cp c2c c2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD2cn c2c c2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD2dp tap2 c2c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD2dn tap2 c2c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE2pa e2 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE2pb e2 c2c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE2na e2 sl0b e2_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE2nb e2_x c2c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 3
XD3ap c3a tap2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD3an c3a tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD3bp c3b c3a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD3bn c3b c3a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD3cp c3c c3b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD3cn c3c c3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD3dp tap3 c3c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD3dn tap3 c3c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE3pa e3 sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE3pb e3 c3c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE3na e3 sl0 e3_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE3nb e3_x c3c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 4
XD4ap c4a tap3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD4an c4a tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD4bp c4b c4a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD4bn c4b c4a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD4cp c4c c4b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD4cn c4c c4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD4dp tap4 c4c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD4dn tap4 c4c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE4pa e4 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE4pb e4 c4c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE4na e4 sl0b e4_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE4nb e4_x c4c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 5
XD5ap c5a tap4 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD5an c5a tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD5bp c5b c5a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD5bn c5b c5a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD5cp c5c c5b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD5cn c5c c5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD5dp tap5 c5c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD5dn tap5 c5c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE5pa e5 sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE5pb e5 c5c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE5na e5 sl0 e5_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE5nb e5_x c5c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 6
XD6ap c6a tap5 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD6an c6a tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD6bp c6b c6a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD6bn c6b c6a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD6cp c6c c6b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD6cn c6c c6b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD6dp tap6 c6c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD6dn tap6 c6c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE6pa e6 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE6pb e6 c6c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE6na e6 sl0b e6_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE6nb e6_x c6c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 7
XD7ap c7a tap6 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD7an c7a tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD7bp c7b c7a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD7bn c7b c7a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD7cp c7c c7b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD7cn c7c c7b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XD7dp tap7 c7c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p wide enough for even stage delays
XD7dn tap7 c7c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.53 sets 0.85 ns a step
XE7pa e7 sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE7pb e7 c7c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap's selector load
XE7na e7 sl0 e7_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE7nb e7_x c7c VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* end load, so step 7 sees the same load as the others
XDzp cdz tap7 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.53 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ copy of a chain stage
XDzn cdz tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.53 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of a chain stage

* select drivers
* The cross-coupled NANDs keep both select lines high while a code changes, so the
* mux output holds when its inputs are equal and a code change does not glitch LAUNCH.
XQ0ap cd0n CD0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0an cd0n CD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ0bp cd0p cd0n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0bn cd0p cd0n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ0spa sl0 cd0n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0spb sl0 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0sna sl0 cd0n q0s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0snb q0s_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0rpa sl0b cd0p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0rpb sl0b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0rna sl0b cd0p q0r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ0rnb q0r_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1ap cd1n CD1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1an cd1n CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1bp cd1p cd1n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1bn cd1p cd1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1spa sl1 cd1n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1spb sl1 sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1sna sl1 cd1n q1s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1snb q1s_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1rpa sl1b cd1p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1rpb sl1b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1rna sl1b cd1p q1r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ1rnb q1r_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2ap cd2n CD2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2an cd2n CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2bp cd2p cd2n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2bn cd2p cd2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2spa sl2 cd2n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2spb sl2 sl2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2sna sl2 cd2n q2s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2snb q2s_x sl2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2rpa sl2b cd2p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2rpb sl2b sl2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2rna sl2b cd2p q2r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs
XQ2rnb q2r_x sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to twelve NAND inputs

* selector, three NAND muxes on every path
* bit 0
XM00apa m00_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM00apb m00_a tap0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM00ana m00_a sl0b m00a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM00anb m00a_x tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM00bpa m00_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM00bpb m00_b tap1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM00bna m00_b sl0 m00b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM00bnb m00b_x tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM00ypa u0 m00_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM00ypb u0 m00_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM00yna u0 m00_a m00y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM00ynb m00y_x m00_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM00ync u0 m00_b m00y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM00ynd m00y_z m00_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM01apa m01_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM01apb m01_a tap2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM01ana m01_a sl0b m01a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM01anb m01a_x tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM01bpa m01_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM01bpb m01_b tap3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM01bna m01_b sl0 m01b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM01bnb m01b_x tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM01ypa u1 m01_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM01ypb u1 m01_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM01yna u1 m01_a m01y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM01ynb m01y_x m01_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM01ync u1 m01_b m01y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM01ynd m01y_z m01_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM02apa m02_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM02apb m02_a tap4 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM02ana m02_a sl0b m02a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM02anb m02a_x tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM02bpa m02_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM02bpb m02_b tap5 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM02bna m02_b sl0 m02b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM02bnb m02b_x tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM02ypa u2 m02_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM02ypb u2 m02_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM02yna u2 m02_a m02y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM02ynb m02y_x m02_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM02ync u2 m02_b m02y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM02ynd m02y_z m02_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM03apa m03_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM03apb m03_a tap6 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM03ana m03_a sl0b m03a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM03anb m03a_x tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM03bpa m03_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM03bpb m03_b tap7 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ tap on the grounded device, so the tap's load has no history
XM03bna m03_b sl0 m03b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM03bnb m03b_x tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ tap on the grounded device, so the tap's load has no history
XM03ypa u3 m03_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM03ypb u3 m03_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM03yna u3 m03_a m03y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM03ynb m03y_x m03_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM03ync u3 m03_b m03y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM03ynd m03y_z m03_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
* bit 1
XM10apa m10_a u0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10apb m10_a sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10ana m10_a u0 m10a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM10anb m10a_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM10bpa m10_b u1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10bpb m10_b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10bna m10_b u1 m10b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM10bnb m10b_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM10ypa v0 m10_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10ypb v0 m10_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM10yna v0 m10_a m10y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM10ynb m10y_x m10_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM10ync v0 m10_b m10y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM10ynd m10y_z m10_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM11apa m11_a u2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11apb m11_a sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11ana m11_a u2 m11a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM11anb m11a_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM11bpa m11_b u3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11bpb m11_b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11bna m11_b u3 m11b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM11bnb m11b_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM11ypa v1 m11_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11ypb v1 m11_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM11yna v1 m11_a m11y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM11ynb m11y_x m11_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM11ync v1 m11_b m11y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM11ynd m11y_z m11_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
* bit 2
XM2apa m2_a v0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2apb m2_a sl2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2ana m2_a v0 m2a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM2anb m2a_x sl2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM2bpa m2_b v1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2bpb m2_b sl2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2bna m2_b v1 m2b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM2bnb m2b_x sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pairs pass rising and falling edges alike
XM2ypa sel m2_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2ypb sel m2_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ NAND pairs pass rising and falling edges alike
XM2yna sel m2_a m2y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM2ynb m2y_x m2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top, so both inputs see the same load
XM2ync sel m2_b m2y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load
XM2ynd m2y_z m2_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top, so both inputs see the same load

* launch driver
XLap LAUNCH sel VCLN VCLN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives tap 0 and 5 fF; n/p ratio trims rising against falling launch
XLan LAUNCH sel VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives tap 0 and 5 fF; n/p ratio trims rising against falling launch
.ends nt_launch
