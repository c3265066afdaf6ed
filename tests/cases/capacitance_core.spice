* two slices of an extracted core, capacitors in farads
.subckt nt_tap IN MID OUT VLINE VSS
C1 MID VSS 9e-15
.ends
.subckt nt_core LAUNCH SCLK Q0 VLINE VCLN VSS
X1 mid1 LAUNCH VLINE VLINE sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
Cw1 SCLK mid1 2.0e-17
Cw2 VLINE mid1 1.5e-15
Cw3 mid1 out1 1.48e-15
Cw4 VSS mid1 2.0e-15
Cw5 mid2 out2 4.0e-15
Cw6 mid10 VSS 7.0e-15
.ends
