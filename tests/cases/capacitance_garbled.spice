* a capacitor of nt_core with a value that is not a number
.subckt nt_core LAUNCH SCLK Q0 VLINE VCLN VSS
Cw1 mid1 VSS 2f+
.ends
