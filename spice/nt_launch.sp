* Clock launch block
.subckt nt_launch CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN VSS

* clock receiver
XRxp ckr CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p twice n for a centred threshold
XRxn ckr CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small pin load behind 100 ohm

* sampler clock driver
XSap sk1 ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ taper of about 3
XSan sk1 ckr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper of about 3
XSbp sk2 sk1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=29 l=0.15 ad=8.41 as=8.41 pd=58.58 ps=58.58 $ taper of about 3
XSbn sk2 sk1 VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ taper of about 3
XScp SCLK sk2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=20 $ 120 um total, rise under 100 ps at the far sampler
XScn SCLK sk2 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 40 um total for a sharp rise into 0.75 pF

* flip-flop clocks
XCap ck ckr VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives four gates
XCan ck ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four gates
XCbp ckb ck VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives four gates
XCbn ckb ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives four gates

* toggle master, open while the clock is low
XTmn m1 ckb d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XTmp m1 ck d VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pass gate
XImp m2 m1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the slave pass gate
XImn m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the slave pass gate
XFmp mf m2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFmn mf m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XKmn m1 ck mf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XKmp m1 ckb mf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* toggle slave, open while the clock is high
XTsn s1 ck m2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the launch clock-to-state delay
XTsp s1 ckb m2 VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the launch clock-to-state delay
XIsp s s1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the toggle, launch and PH inputs
XIsn s s1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the toggle, launch and PH inputs
XFsp sf s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XFsn sf s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XKsn s1 ckb sf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate
XKsp s1 ck sf VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper gate

* toggle feedback
XIdp d s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XIdn d s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* phase output
XPap ph1 s VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 holds PH past the capture edge
XPan ph1 s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.15 holds PH past the capture edge
XPbp ph2 ph1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.15 holds PH past the capture edge
XPbn ph2 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.15 holds PH past the capture edge
XPcp PH ph2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, drives 10 fF
XPcn PH ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives 10 fF

* launch buffer
XBap tap0 s VCLN VCLN sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum
XBan tap0 s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* coarse delay, four inverters a step
* Each step carries a selector-input copy on its third node, so the tap's load is
* matched by one of the opposite polarity and rising and falling edges stay equal.
* Long channels keep the power low and track the line's corners within a few percent.
* step 1
XD1ap c1a tap0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD1an c1a tap0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD1bp c1b c1a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD1bn c1b c1a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD1cp c1c c1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD1cn c1c c1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD1dp tap1 c1c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD1dn tap1 c1c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE1pa e1 c1c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE1pb e1 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE1na e1 c1c e1_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE1nb e1_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 2
XD2ap c2a tap1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD2an c2a tap1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD2bp c2b c2a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD2bn c2b c2a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD2cp c2c c2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD2cn c2c c2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD2dp tap2 c2c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD2dn tap2 c2c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE2pa e2 c2c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE2pb e2 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE2na e2 c2c e2_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE2nb e2_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 3
XD3ap c3a tap2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD3an c3a tap2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD3bp c3b c3a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD3bn c3b c3a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD3cp c3c c3b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD3cn c3c c3b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD3dp tap3 c3c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD3dn tap3 c3c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE3pa e3 c3c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE3pb e3 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE3na e3 c3c e3_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE3nb e3_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 4
XD4ap c4a tap3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD4an c4a tap3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD4bp c4b c4a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD4bn c4b c4a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD4cp c4c c4b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD4cn c4c c4b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD4dp tap4 c4c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD4dn tap4 c4c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE4pa e4 c4c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE4pb e4 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE4na e4 c4c e4_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE4nb e4_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 5
XD5ap c5a tap4 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD5an c5a tap4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD5bp c5b c5a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD5bn c5b c5a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD5cp c5c c5b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD5cn c5c c5b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD5dp tap5 c5c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD5dn tap5 c5c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE5pa e5 c5c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE5pb e5 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE5na e5 c5c e5_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE5nb e5_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 6
XD6ap c6a tap5 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD6an c6a tap5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD6bp c6b c6a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD6bn c6b c6a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD6cp c6c c6b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD6cn c6c c6b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD6dp tap6 c6c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD6dn tap6 c6c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE6pa e6 c6c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE6pb e6 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE6na e6 c6c e6_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE6nb e6_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* step 7
XD7ap c7a tap6 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD7an c7a tap6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD7bp c7b c7a VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD7bn c7b c7a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD7cp c7c c7b VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD7cn c7c c7b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XD7dp tap7 c7c VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ p/n ratio for equal rise and fall
XD7dn tap7 c7c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.54 sets about 0.21 ns a stage
XE7pa e7 c7c VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE7pb e7 VCLN VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE7na e7 c7c e7_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
XE7nb e7_x VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of the tap's selector load
* end load, so step 7 sees the same load as the others
XDzp cdz tap7 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1.65 l=0.54 ad=0.4785 as=0.4785 pd=3.88 ps=3.88 $ copy of a chain stage
XDzn cdz tap7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.54 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of a chain stage

* select drivers
* The cross-coupled NANDs keep both select lines high while a code changes, so the
* mux output holds when its inputs are equal and a code change does not glitch LAUNCH.
XQ0ap cd0n CD0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0an cd0n CD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ0bp cd0p cd0n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ0bn cd0p cd0n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ0spa sl0 cd0n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0spb sl0 sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0sna sl0 cd0n q0s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0snb q0s_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0rpa sl0b cd0p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0rpb sl0b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0rna sl0b cd0p q0r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ0rnb q0r_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1ap cd1n CD1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1an cd1n CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1bp cd1p cd1n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ1bn cd1p cd1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ1spa sl1 cd1n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1spb sl1 sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1sna sl1 cd1n q1s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1snb q1s_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1rpa sl1b cd1p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1rpb sl1b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1rna sl1b cd1p q1r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ1rnb q1r_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2ap cd2n CD2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2an cd2n CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2bp cd2p cd2n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, static pin
XQ2bn cd2p cd2n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static pin
XQ2spa sl2 cd2n VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2spb sl2 sl2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2sna sl2 cd2n q2s_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2snb q2s_x sl2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2rpa sl2b cd2p VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2rpb sl2b sl2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2rna sl2b cd2p q2r_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs
XQ2rnb q2r_x sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives up to eight NAND inputs

* selector, three NAND muxes on every path
* bit 0
XM00apa m00_a tap0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00apb m00_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00ana m00_a tap0 m00a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00anb m00a_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00bpa m00_b tap1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00bpb m00_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00bna m00_b tap1 m00b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00bnb m00b_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00ypa u0 m00_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00ypb u0 m00_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM00yna u0 m00_a m00y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM00ynb m00y_x m00_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM00ync u0 m00_b m00y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM00ynd m00y_z m00_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM01apa m01_a tap2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01apb m01_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01ana m01_a tap2 m01a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01anb m01a_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01bpa m01_b tap3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01bpb m01_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01bna m01_b tap3 m01b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01bnb m01b_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01ypa u1 m01_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01ypb u1 m01_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM01yna u1 m01_a m01y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM01ynb m01y_x m01_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM01ync u1 m01_b m01y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM01ynd m01y_z m01_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM02apa m02_a tap4 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02apb m02_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02ana m02_a tap4 m02a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02anb m02a_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02bpa m02_b tap5 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02bpb m02_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02bna m02_b tap5 m02b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02bnb m02b_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02ypa u2 m02_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02ypb u2 m02_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM02yna u2 m02_a m02y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM02ynb m02y_x m02_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM02ync u2 m02_b m02y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM02ynd m02y_z m02_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM03apa m03_a tap6 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03apb m03_a sl0b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03ana m03_a tap6 m03a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03anb m03a_x sl0b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03bpa m03_b tap7 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03bpb m03_b sl0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03bna m03_b tap7 m03b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03bnb m03b_x sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03ypa u3 m03_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03ypb u3 m03_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM03yna u3 m03_a m03y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM03ynb m03y_x m03_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM03ync u3 m03_b m03y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM03ynd m03y_z m03_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
* bit 1
XM10apa m10_a u0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10apb m10_a sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10ana m10_a u0 m10a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10anb m10a_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10bpa m10_b u1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10bpb m10_b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10bna m10_b u1 m10b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10bnb m10b_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10ypa v0 m10_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10ypb v0 m10_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM10yna v0 m10_a m10y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM10ynb m10y_x m10_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM10ync v0 m10_b m10y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM10ynd m10y_z m10_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM11apa m11_a u2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11apb m11_a sl1b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11ana m11_a u2 m11a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11anb m11a_x sl1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11bpa m11_b u3 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11bpb m11_b sl1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11bna m11_b u3 m11b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11bnb m11b_x sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11ypa v1 m11_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11ypb v1 m11_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM11yna v1 m11_a m11y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM11ynb m11y_x m11_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM11ync v1 m11_b m11y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM11ynd m11y_z m11_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
* bit 2
XM2apa m2_a v0 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2apb m2_a sl2b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2ana m2_a v0 m2a_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2anb m2a_x sl2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2bpa m2_b v1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2bpb m2_b sl2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2bna m2_b v1 m2b_x VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2bnb m2b_x sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2ypa sel m2_a VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2ypb sel m2_b VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal rise and fall through each NAND pair
XM2yna sel m2_a m2y_x VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM2ynb m2y_x m2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, a on top
XM2ync sel m2_b m2y_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top
XM2ynd m2y_z m2_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half stack, b on top

* launch driver
XLap LAUNCH sel VCLN VCLN sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ drives tap 0 and 5 fF of wire
XLan LAUNCH sel VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives tap 0 and 5 fF of wire
.ends nt_launch
