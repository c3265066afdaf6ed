* small extracted netlist for the budget tests
.subckt nt_core LAUNCH SCLK VSS
X0 mid1 SCLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 out1 LAUNCH VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 mid1 VSS 2f
C1 mid1 out1 0.5f
C2 out1 VSS 1.5e-15
C3 SCLK VSS
+ 4f
.ends nt_core
