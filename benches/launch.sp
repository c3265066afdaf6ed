* nt_launch bench: delays, coarse codes, SCLK edge, PH and power

* supplies
Vcln VCLN 0 {vclean}
Vsaff vsaff 0 {vclean}
Vline vline 0 {vdd}

* clock through 100 ohm, 100 MHz
Vclk clk_src 0 pulse(0 {vclean} 1n 100p 100p 4.9n 10n)
Rclk clk_src CLK 100

* coarse code steps 0 to 7, two cycles each, 0.6 ns before the edge
Vcd0 cd0_src 0 pwl(0 0 40.4n 0 40.5n {vclean} 60.4n {vclean} 60.5n 0 80.4n 0 80.5n {vclean} 100.4n {vclean} 100.5n 0 120.4n 0 120.5n {vclean} 140.4n {vclean} 140.5n 0 160.4n 0 160.5n {vclean})
Vcd1 cd1_src 0 pwl(0 0 60.4n 0 60.5n {vclean} 100.4n {vclean} 100.5n 0 140.4n 0 140.5n {vclean})
Vcd2 cd2_src 0 pwl(0 0 100.4n 0 100.5n {vclean})
Rcd0 cd0_src CD0 1k
Rcd1 cd1_src CD1 1k
Rcd2 cd2_src CD2 1k

* device under test
Xdut CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN 0 nt_launch

* PH load, 10 fF estimate
Cph PH 0 10f

* launch load: tap chain on its own supply and 5 fF of wire
Cwl LAUNCH 0 5f
Xt0 LAUNCH m0 o0 vline 0 launch_tap_standin
Xt1 o0 m1 o1 vline 0 launch_tap_standin
Xt2 o1 m2 o2 vline 0 launch_tap_standin

* spine estimate: 0.1 pF and 40 ohm from the centre to each end
Vspine SCLK sc 0
Rl1 sc l1 10
Rl2 l1 l2 10
Rl3 l2 l3 10
Rl4 l3 l4 10
Rr1 sc r1 10
Rr2 r1 r2 10
Rr3 r2 r3 10
Rr4 r3 r4 10
Cl1 l1 0 12.5f
Cl2 l2 0 12.5f
Cl3 l3 0 12.5f
Cl4 l4 0 12.5f
Cr1 r1 0 12.5f
Cr2 r2 0 12.5f
Cr3 r3 0 12.5f
Cr4 r4 0 12.5f

* 64 samplers, 8 on each spine segment
Vinp inp 0 {0.55*vclean}
Vinn inn 0 {0.45*vclean}
Xg1 l1 inp inn vsaff 0 launch_saff8
Xg2 l2 inp inn vsaff 0 launch_saff8
Xg3 l3 inp inn vsaff 0 launch_saff8
Xg4 l4 inp inn vsaff 0 launch_saff8
Xg5 r1 inp inn vsaff 0 launch_saff8
Xg6 r2 inp inn vsaff 0 launch_saff8
Xg7 r3 inp inn vsaff 0 launch_saff8
Xg8 r4 inp inn vsaff 0 launch_saff8

.subckt launch_saff8 CK INP INN VCLN VSS
X0 INP INN CK q0 qb0 VCLN VSS launch_saff_standin
X1 INP INN CK q1 qb1 VCLN VSS launch_saff_standin
X2 INP INN CK q2 qb2 VCLN VSS launch_saff_standin
X3 INP INN CK q3 qb3 VCLN VSS launch_saff_standin
X4 INP INN CK q4 qb4 VCLN VSS launch_saff_standin
X5 INP INN CK q5 qb5 VCLN VSS launch_saff_standin
X6 INP INN CK q6 qb6 VCLN VSS launch_saff_standin
X7 INP INN CK q7 qb7 VCLN VSS launch_saff_standin
C0 q0 0 8f
C1 qb0 0 8f
C2 q1 0 8f
C3 qb1 0 8f
C4 q2 0 8f
C5 qb2 0 8f
C6 q3 0 8f
C7 qb3 0 8f
C8 q4 0 8f
C9 qb4 0 8f
C10 q5 0 8f
C11 qb5 0 8f
C12 q6 0 8f
C13 qb6 0 8f
C14 q7 0 8f
C15 qb7 0 8f
.ends launch_saff8

* Temporary stand-ins until spice/nt_tap.sp and spice/nt_saff.sp hold devices.
.subckt launch_tap_standin IN MID OUT VLINE VSS
Xp1 MID IN VLINE VLINE sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 OUT MID VLINE VLINE sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends launch_tap_standin

.subckt launch_saff_standin INP INN CLK Q QB VCLN VSS
Xt tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xi1 di1 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2 di2 INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 o1 o2 di1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 o2 o1 di2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 o1 o2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 o2 o1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1 o1 CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr2 o2 CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr3 di1 CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr4 di2 CLK VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq1p Q o2 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq1n Q o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xq2p QB o1 VCLN VCLN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2n QB o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends launch_saff_standin

.tran 50p 185n

.control
set num_threads=1
save CLK SCLK LAUNCH PH VCLN l4 i(Vcln) i(Vspine)
run

* levels from the supply node
let vc = v(VCLN)[0]
let half = vc/2
let lo = 0.1*vc
let hi = 0.9*vc
let ok = 1

* delays at edges 3 to 18, codes 0 to 7 two edges each
let tsclk = vector(16)
let tlaunch = vector(16)
let tph = vector(16)
let k = 0
while k < 16
  let td = (k + 2)*10e-9 + 0.5e-9
  let tc = -1
  let ts = -1
  let tl = -1
  let tp = -1
  meas tran tc when v(CLK)=$&half td=$&td rise=1
  meas tran ts when v(SCLK)=$&half td=$&td rise=1
  meas tran tl when v(LAUNCH)=$&half td=$&td cross=1
  meas tran tp when v(PH)=$&half td=$&td cross=1
  if tc < 0 | ts < 0 | tl < 0 | tp < 0
    let ok = 0
  end
  let tsclk[k] = ts - tc
  let tlaunch[k] = tl - tc
  let tph[k] = tp - tc
  let k = k + 1
end

* SCLK edge at the far sampler
let t10 = -1
let t90 = -1
meas tran t10 when v(l4)=$&lo td=20.5n rise=1
meas tran t90 when v(l4)=$&hi td=20.5n rise=1
if t10 < 0 | t90 < 0
  let ok = 0
end

* PH settling, one edge each way
let pa = -1
let pb = -1
let ca = -1
let cb = -1
meas tran ca when v(CLK)=$&half td=20.5n rise=1
meas tran cb when v(CLK)=$&half td=30.5n rise=1
if v(PH)[length(v(PH))-1] > 0
  meas tran pa when v(PH)=$&hi td=20.5n cross=1
  meas tran pb when v(PH)=$&lo td=30.5n cross=1
end

* supply power over the 16 cycles, and the share into the spine
let isum = -1
let qspine = -1
let ipos = (i(Vspine) + abs(i(Vspine)))/2
meas tran isum avg i(Vcln) from=20.5n to=180.5n
meas tran qspine integ ipos from=20.5n to=180.5n
if isum > 0 | qspine < 0
  let ok = 0
end

if ok > 0
  let t_sclk_ps = mean(tsclk)*1e12
  echo "t_sclk_ps = $&t_sclk_ps"
  let gap = vector(8)
  let skew = 0
  let c = 0
  while c < 8
    let ga = tlaunch[2*c] - tsclk[2*c]
    let gb = tlaunch[2*c+1] - tsclk[2*c+1]
    let gap[c] = (ga + gb)/2
    let d = abs(tlaunch[2*c] - tlaunch[2*c+1])
    if d > skew
      let skew = d
    end
    let c = c + 1
  end
  let gap0_ns = gap[0]*1e9
  echo "gap0_ns = $&gap0_ns"
  let gap1_ns = gap[1]*1e9
  echo "gap1_ns = $&gap1_ns"
  let gap2_ns = gap[2]*1e9
  echo "gap2_ns = $&gap2_ns"
  let gap3_ns = gap[3]*1e9
  echo "gap3_ns = $&gap3_ns"
  let gap4_ns = gap[4]*1e9
  echo "gap4_ns = $&gap4_ns"
  let gap5_ns = gap[5]*1e9
  echo "gap5_ns = $&gap5_ns"
  let gap6_ns = gap[6]*1e9
  echo "gap6_ns = $&gap6_ns"
  let gap7_ns = gap[7]*1e9
  echo "gap7_ns = $&gap7_ns"
  let step_ns = (gap[7] - gap[0])/7*1e9
  echo "step_ns = $&step_ns"
  let launch_skew_ps = skew*1e12
  echo "launch_skew_ps = $&launch_skew_ps"
  let sclk_slew_ps = (t90 - t10)*1e12
  echo "sclk_slew_ps = $&sclk_slew_ps"
  let ph_delay_ps = vecmin(tph)*1e12
  echo "ph_delay_ps = $&ph_delay_ps"
  if pa > 0 & pb > 0
    let ph_settle_ps = max(pa - ca, pb - cb)*1e12
    echo "ph_settle_ps = $&ph_settle_ps"
  end
  let block_mw = -isum*vc*1e3
  let spine_mw = qspine*vc/160e-9*1e3
  let launch_mw = block_mw - spine_mw
  echo "block_mw = $&block_mw"
  echo "spine_mw = $&spine_mw"
  echo "launch_mw = $&launch_mw"
else
  echo "launch bench: a measurement failed"
end
.endc
.end
