* Extracted core of two slices: the same nets, one unlabelled net, parasitics
.subckt nt_core LAUNCH SCLK Q0 Q1 VLINE VCLN VSS
xtap0 LAUNCH mid0 out0 VLINE VSS nt_tap
xsaff0 out0 mid0 SCLK Q0 qb0 VCLN VSS nt_saff
xtap1 out0 mid1 a_120_36# VLINE VSS nt_tap
xsaff1 a_120_36# mid1 SCLK Q1 qb1 VCLN VSS nt_saff
xfill1 a_120_36# out1 VSS nt_fill
X7 qb1 mid1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 mid0 VSS 1.2f
C1 out1 SCLK 0.3f
C2 spine_w VSS 0.3f
.ends nt_core
