* Delay-line tap
.subckt nt_tap IN MID OUT VLINE VSS

* first inverter
Xp1 MID IN VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ L=0.15 sets 146 ps with the drawn 4.0 and 5.6 fF on MID and OUT
Xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48 $ p/n of 2.8 balances rise and fall under the drawn loads, which are unequal

* second inverter, same as the first
Xp2 OUT MID VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ equals Xp1 so rise and fall balance
Xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48 $ equals Xn1 so rise and fall balance

.ends nt_tap
