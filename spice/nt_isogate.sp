* Sampler output isolation gate
* A NAND2 on the always-on supply. While EN is low the series NMOS is off, so
* an input left at mid-rail by the powered-down clean rail draws no current.
.subckt nt_isogate A EN Y VDD VSS

* pull-up
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives 5 fF of wire and one logic input
XPE Y EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XPA

* pull-down stack
XNA Y A mid VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ stacked pair, twice the single NMOS width of a 0.42 PMOS balance
XNE mid EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ enable device next to ground, off whenever EN is low

.ends nt_isogate
