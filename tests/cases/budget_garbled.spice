* extracted netlist with a capacitor value that is no number
.subckt nt_core SCLK VSS
C0 SCLK VSS fourf
.ends nt_core
