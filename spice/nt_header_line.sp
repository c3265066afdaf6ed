* Line rail header
.subckt nt_header_line VMON VLINE EN VSS

* buffer the enable
XENBP enb EN VMON VMON sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt keeps the off leakage low
XENBN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1 fF on EN
XENIP eni enb VMON VMON sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two small gates
XENIN eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ramp the precharge gate
XPGP pgate eni VMON VMON sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the precharge off at VMON
XPGN pgate eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L=4 ramps the gate over about 1 ns

* precharge the rail
XPRE VLINE pgate VMON VMON sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ 0.3 mA at ff, 0.15 mA at ss; lvt narrows the corner spread; 8 nA off at ff

* ramp the main gate
XMGP mgate eni VMON VMON sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the switch off at VMON
XMGN1 mgate eni msink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ enable
XMGN2 msink VLINE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink grows with VLINE, so the switch closes late and slowly

* switch the rail
XMAIN VLINE mgate VMON VMON sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=50 $ 500 um: 17 ohm at ss with VMON 1.42 V, 3 nA off at ff

.ends nt_header_line
