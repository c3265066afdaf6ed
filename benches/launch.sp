* nt_launch bench: delays, coarse codes, SCLK edge, PH and power

* supplies
Vcln VCLN 0 {vclean}
Vsaff vsaff 0 {vclean}
Vline vline 0 {vdd}

* clock through 100 ohm, 100 MHz
Vclk clk_src 0 pulse(0 {vclean} 1n 100p 100p 4.9n 10n)
Rclk clk_src CLK 100

* coarse code steps 0 to 7, two cycles each, 1 ns before the edge as in the macro
Vcd0 cd0_src 0 pwl(0 0 40n 0 40.1n {vclean} 60n {vclean} 60.1n 0 80n 0 80.1n {vclean} 100n {vclean} 100.1n 0 120n 0 120.1n {vclean} 140n {vclean} 140.1n 0 160n 0 160.1n {vclean})
Vcd1 cd1_src 0 pwl(0 0 60n 0 60.1n {vclean} 100n {vclean} 100.1n 0 140n 0 140.1n {vclean})
Vcd2 cd2_src 0 pwl(0 0 100n 0 100.1n {vclean})
Rcd0 cd0_src CD0 1k
Rcd1 cd1_src CD1 1k
Rcd2 cd2_src CD2 1k

* device under test
Xdut CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN 0 nt_launch

* PH load, 10 fF estimate
Cph PH 0 10f

* launch load: tap chain on its own supply and 5 fF of wire
Cwl LAUNCH 0 5f
Xt0 LAUNCH m0 o0 vline 0 nt_tap
Xt1 o0 m1 o1 vline 0 nt_tap
Xt2 o1 m2 o2 vline 0 nt_tap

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
X0 INP INN CK q0 qb0 VCLN VSS nt_saff
X1 INP INN CK q1 qb1 VCLN VSS nt_saff
X2 INP INN CK q2 qb2 VCLN VSS nt_saff
X3 INP INN CK q3 qb3 VCLN VSS nt_saff
X4 INP INN CK q4 qb4 VCLN VSS nt_saff
X5 INP INN CK q5 qb5 VCLN VSS nt_saff
X6 INP INN CK q6 qb6 VCLN VSS nt_saff
X7 INP INN CK q7 qb7 VCLN VSS nt_saff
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

.tran 20p 185n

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

* delays at edges 3 to 18, codes 0 to 7 two edges each, one name an edge
* A launch rises where PH settles low after the edge.
let tsclk = vector(16)
let tlaunch = vector(16)
let tph = vector(16)
let rising = vector(16)
let k = 0
while k < 16
  let n = k + 3
  let td = (k + 2)*10e-9 + 0.5e-9
  let tdl = td + 0.6e-9
  let clk$&n = -1
  let sclk$&n = -1
  let launch$&n = -1
  let ph$&n = -1
  let after$&n = -1
  let tat = td + 2.5e-9
  meas tran clk$&n when v(CLK)=$&half td=$&td rise=1
  meas tran after$&n find v(PH) at=$&tat
  meas tran sclk$&n when v(SCLK)=$&half td=$&tdl rise=1
  meas tran launch$&n when v(LAUNCH)=$&half td=$&tdl cross=1
  meas tran ph$&n when v(PH)=$&half td=$&tdl cross=1
  let tc = clk$&n
  let ts = sclk$&n
  let tl = launch$&n
  let tp = ph$&n
  let rising[k] = 0
  if after$&n < half
    let rising[k] = 1
  end
  if tc < 0 | ts < 0 | tl < 0 | tp < 0
    let ok = 0
  end
  if k > 0
    if rising[k] = rising[k-1]
      let ok = 0
    end
  end
  let tsclk[k] = ts - tc
  let tlaunch[k] = tl - tc
  let tph[k] = tp - tc
  let k = k + 1
end

* SCLK edge at the far sampler
let far10 = -1
let far90 = -1
meas tran far10 when v(l4)=$&lo td=20.5n rise=1
meas tran far90 when v(l4)=$&hi td=20.5n rise=1
if far10 < 0 | far90 < 0
  let ok = 0
end

* PH settling, one edge each way
let ph_start = -1
let ph_up = -1
let ph_down = -1
let clk_up = -1
let clk_down = -1
meas tran ph_start find v(PH) at=20.5n
if ph_start < half
  meas tran clk_up when v(CLK)=$&half td=20.5n rise=1
  meas tran ph_up when v(PH)=$&hi td=20.5n cross=1
  meas tran clk_down when v(CLK)=$&half td=30.5n rise=1
  meas tran ph_down when v(PH)=$&lo td=30.5n cross=1
else
  meas tran clk_down when v(CLK)=$&half td=20.5n rise=1
  meas tran ph_down when v(PH)=$&lo td=20.5n cross=1
  meas tran clk_up when v(CLK)=$&half td=30.5n rise=1
  meas tran ph_up when v(PH)=$&hi td=30.5n cross=1
end
if ph_up < 0 | ph_down < 0 | clk_up < 0 | clk_down < 0
  let ok = 0
end

* supply power over the 16 cycles, and the share into the spine
let supply_avg = -1
let spine_charge = -1
let ipos = (i(Vspine) + abs(i(Vspine)))/2
meas tran supply_avg avg i(Vcln) from=20.5n to=180.5n
meas tran spine_charge integ ipos from=20.5n to=180.5n
if supply_avg > 0 | spine_charge < 0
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
    let d = tlaunch[2*c] - tlaunch[2*c+1]
    if rising[2*c] < 0.5
      let d = -d
    end
    if abs(d) > abs(skew)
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
  * print every code-to-code step, not only their mean
  let c = 0
  while c < 7
    let code_step_ns = (gap[c+1] - gap[c])*1e9
    echo "code_step_ns = $&code_step_ns"
    let c = c + 1
  end
  let launch_skew_ps = skew*1e12
  echo "launch_skew_ps = $&launch_skew_ps"
  let sclk_slew_ps = (far90 - far10)*1e12
  echo "sclk_slew_ps = $&sclk_slew_ps"
  let ph_delay_ps = vecmin(tph)*1e12
  echo "ph_delay_ps = $&ph_delay_ps"
  let ph_settle_ps = (ph_up - clk_up)*1e12
  if ph_down - clk_down > ph_up - clk_up
    let ph_settle_ps = (ph_down - clk_down)*1e12
  end
  echo "ph_settle_ps = $&ph_settle_ps"
  let block_mw = -supply_avg*vc*1e3
  let spine_mw = spine_charge*vc/160e-9*1e3
  let launch_mw = block_mw - spine_mw
  echo "block_mw = $&block_mw"
  echo "spine_mw = $&spine_mw"
  echo "launch_mw = $&launch_mw"
else
  echo "launch bench: a measurement failed"
end
.endc
.end
