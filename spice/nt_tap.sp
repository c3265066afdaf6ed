* Delay-line tap
.subckt nt_tap IN MID OUT VLINE VSS

* first inverter
Xp1 MID IN VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.21 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 2x NMOS width, L=0.21 with W sets 147 ps
Xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.21 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ area for about 1% tap sigma, L=0.21 with W sets 147 ps

* second inverter, same as the first
Xp2 OUT MID VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.21 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ equals Xp1 so rise and fall balance
Xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.21 ad=0.183 as=0.183 pd=1.84 ps=1.84 $ equals Xn1 so rise and fall balance

.ends nt_tap
