* Clean rail header
.subckt nt_header_clean VDD VCLN EN VSS

* buffer the enable
XENBP enb EN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt keeps the off leakage low
XENBN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1 fF on EN
XENIP eni enb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the ramp stages
XENIN eni enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ramp the precharge gate
XPGP pgate eni VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds the precharge off at VDD
XPGN pgate eni VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ramps the 0.6 pF gate in about 2 ns

* precharge the rail
XPRE VCLN pgate pstack VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=0.35 ad=15.7 as=15.7 pd=108.6 ps=108.6 $ 9 mA peak at ff, 4.7 mA at ss; short lvt keeps the current flat
XPREH pstack pgate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=24 $ blocks the lvt leakage; its 25 ohm narrows the corner spread

* ramp the main gate
XMGP mgate eni VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the switch off at VDD
XMGN1 mgate eni msink VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable
XMGN2 msink VCLN VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ sink grows with VCLN, so the switch closes late; wider brings an 8 mA step at ff

* switch the rail
XMAIN VCLN mgate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 m=320 $ 3200 um, about 1.5 ohm: most of the 7 pC edge comes through it

* decouple the rail
XDEC VCLN VSS VCLN VCLN sky130_fd_pr__pfet_01v8_hvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1340 $ 75 fF each at 1.62 V, 101 pF; hvt stays depleted below 0.8 V, so a wake moves 30% less charge

.ends nt_header_clean
