* nt_launch bench: gap across a VDD step through the clean header

* supplies: VDD steps 200 mV and back, the line is held
* VDD steps up first at slow, because 1.42 V lies below the supply range.
.param vstep = {vdd > 1.7 ? -0.2 : 0.2}
Vvdd vdd 0 pwl(0 {vdd} 29n {vdd} 30n {vdd+vstep} 129n {vdd+vstep} 130n {vdd})
Xhc vdd VCLN vdd 0 nt_header_clean
Vline vline 0 {vdd}

* clock through 100 ohm, 100 MHz
Vclk clk_src 0 pulse(0 {vclean} 1n 100p 100p 4.9n 10n)
Rclk clk_src CLK 100

* code 7, the longest ramp, or code 4 at slow
* Slow takes code 4, which lands about 6 ns after its edge, since code 7's ramp runs into the step.
.param low_bits = {vdd > 1.7 ? 1 : 0}
Ecd0 cd0_src 0 VCLN 0 {low_bits}
Ecd1 cd1_src 0 VCLN 0 {low_bits}
Rcd0 cd0_src CD0 1k
Rcd1 cd1_src CD1 1k
Rcd2 VCLN CD2 1k

* device under test
Xdut CLK CD0 CD1 CD2 LAUNCH SCLK PH VCLN 0 nt_launch
Cph PH 0 10f

* launch load: four slices on the held line with the drawn core's wiring
* Their samplers run on a clock of their own, so the spine keeps the launch bench's load.
Vsck sck_src 0 pulse(0 {vclean} 1n 100p 100p 4.9n 10n)
Rsck sck_src sck 100
.subckt vdd_slice IN OUT RAIL SCLK VCLN
Xtap IN MID OUT RAIL 0 nt_tap
Xsaff OUT MID SCLK Q QB VCLN 0 nt_saff
Cq Q 0 8f
Cqb QB 0 8f
Cmid MID 0 6.1f
Cout OUT 0 6.1f
.ends vdd_slice
Cwl LAUNCH 0 5f
Xt0 LAUNCH o0 vline sck VCLN vdd_slice
Xt1 o0 o1 vline sck VCLN vdd_slice
Xt2 o1 o2 vline sck VCLN vdd_slice
Xt3 o2 o3 vline sck VCLN vdd_slice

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

* 64 samplers on the clean rail, 8 on each spine segment
Vinp inp 0 {0.55*vclean}
Vinn inn 0 {0.45*vclean}
Xg1 l1 inp inn VCLN 0 vdd_saff8
Xg2 l2 inp inn VCLN 0 vdd_saff8
Xg3 l3 inp inn VCLN 0 vdd_saff8
Xg4 l4 inp inn VCLN 0 vdd_saff8
Xg5 r1 inp inn VCLN 0 vdd_saff8
Xg6 r2 inp inn VCLN 0 vdd_saff8
Xg7 r3 inp inn VCLN 0 vdd_saff8
Xg8 r4 inp inn VCLN 0 vdd_saff8

.subckt vdd_saff8 CK INP INN VCLN VSS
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
.ends vdd_saff8

.tran 20p 232n

.control
set num_threads=1
save CLK SCLK LAUNCH VCLN vline o0 o2
run

* levels: the launch enters a tap on the held line, SCLK a sampler on VCLN
let line_half = v(vline)[0]/2
let clk_half = v(CLK)[0] + (vecmax(v(CLK)) - v(CLK)[0])/2
let sclk_over = v(SCLK) - v(VCLN)/2
let ok = 1

* gap at edges 1 to 22: steps end 1 ns before edges 3 and 13
let gap = vector(23)
let tap = vector(23)
let k = 1
while k < 23
  let td = k*10e-9 + 0.5e-9
  let tdl = td + 0.6e-9
  let tc = -1
  let ts = -1
  let tl = -1
  let ta = -1
  let tb = -1
  meas tran tc when v(CLK)=$&clk_half td=$&td rise=1
  meas tran ts when sclk_over=0 td=$&tdl rise=1
  meas tran tl when v(LAUNCH)=$&line_half td=$&tdl cross=1
  meas tran ta when v(o0)=$&line_half td=$&tdl cross=1
  meas tran tb when v(o2)=$&line_half td=$&tdl cross=1
  if tc < 0 | ts < 0 | tl < 0 | ta < 0 | tb < 0
    let ok = 0
  end
  let gap[k] = tl - ts
  let tap[k] = (tb - ta)/2
  let k = k + 1
end

if ok > 0
  * tap delay on the held line, rising and falling, before the first step
  let tap_ps = (tap[1] + tap[2])/2*1e12
  echo "tap_ps = $&tap_ps"

  * largest shift in the ten cycles after each step, against the same launch edge before it
  let first = 3
  while first < 14
    let worst = 0
    let n = first
    while n < first + 10
      let ref = gap[first - 2]
      if (n - first) % 2 = 1
        let ref = gap[first - 1]
      end
      let shift = gap[n] - ref
      if abs(shift) > abs(worst)
        let worst = shift
      end
      let n = n + 1
    end
    let vdd_step_shift_ps = worst*1e12
    let vdd_step_shift_half_taps = abs(vdd_step_shift_ps)/(tap_ps/2)
    echo "vdd_step_shift_ps = $&vdd_step_shift_ps"
    echo "vdd_step_shift_half_taps = $&vdd_step_shift_half_taps"
    let settled_ps = ((gap[first + 8] + gap[first + 9]) - (gap[first - 2] + gap[first - 1]))/2*1e12
    echo "vdd_step_settled_ps = $&settled_ps"

    * the same against the settled gap, which leaves out the gap's static supply slope
    let worst = 0
    let n = first
    while n < first + 8
      let ref = gap[first + 8]
      if (n - first) % 2 = 1
        let ref = gap[first + 9]
      end
      let shift = gap[n] - ref
      if abs(shift) > abs(worst)
        let worst = shift
      end
      let n = n + 1
    end
    let vdd_step_transient_ps = worst*1e12
    let vdd_step_transient_half_taps = abs(vdd_step_transient_ps)/(tap_ps/2)
    echo "vdd_step_transient_ps = $&vdd_step_transient_ps"
    echo "vdd_step_transient_half_taps = $&vdd_step_transient_half_taps"
    let first = first + 10
  end
else
  echo "launch_vdd bench: a measurement failed"
end
.endc
.end
