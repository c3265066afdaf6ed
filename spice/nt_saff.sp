* StrongARM sampler
.subckt nt_saff INP INN CLK Q QB VCLN VSS

* clocked tail
Xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x input W keeps the tail near ground, under 1 fF on CLK

* input pair
Xinp dm INP tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, about 0.3 to 0.6 fF on the tap and least kickback
Xinn dp INN tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equals Xinp for equal load and kickback

* cross-coupled pair
Xlnm om op dm VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a little over minimum for regeneration gain
Xlnp op om dp VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equals Xlnm
Xlpm om op VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, least output load
Xlpp op om VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equals Xlpm

* reset devices
Xrom om CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, resets in well under 5 ns and keeps CLK load low
Xrop op CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, as Xrom
Xrdm dm CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last decision from dm
Xrdp dp CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, clears the last decision from dp

* NAND set-reset latch
* The om and op inputs sit at the bottom of each NMOS stack, so their gate load does not depend on the held state.
* With these inputs on top, the latch load favoured the previous decision by more than 5 mV.
Xqp Q om VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the 8 fF on Q
Xqf Q QB VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds Q while CLK is low
Xqn1 Q QB qs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback input on top
Xqn2 qs om VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, om input at the bottom
Xbp QB op VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, drives the 8 fF on QB
Xbf QB Q VCLN VCLN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds QB while CLK is low
Xbn1 QB Q bs VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, feedback input on top
Xbn2 bs op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, op input at the bottom

.ends nt_saff
