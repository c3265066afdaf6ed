* Schematic core of two slices, for the extracted-net tests
.subckt nt_core LAUNCH SCLK Q0 Q1
+ VLINE VCLN VSS
xtap0 LAUNCH mid0 out0 VLINE VSS nt_tap
xsaff0 out0 mid0 SCLK Q0 qb0 VCLN VSS nt_saff
xtap1 out0 mid1 out1 VLINE VSS nt_tap
xsaff1 out1 mid1 SCLK Q1 qb1 VCLN VSS nt_saff
.ends nt_core
