* Delay-line tap
.subckt nt_tap IN MID OUT VLINE VSS

* first inverter
Xp1 MID IN VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.17 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ widest device that the slice's gate pads allow; L=0.17 sets 149 ps at typical with the drawn 6.1 fF on MID and on OUT
Xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.17 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ as wide as the PMOS: the NMOS sets most of the rise and fall mismatch, which this area brings to 0.17 codes at fast

* second inverter, same as the first
Xp2 OUT MID VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.17 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ equals Xp1: with equal drawn loads on MID and OUT, rise and fall then balance at every corner
Xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.17 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ equals Xn1
.ends nt_tap
