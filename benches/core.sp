* Drawn core alone: reading and its fall with the line rail 200 mV low

* supplies; the line rail drops between the second and third launch
Vcln vcln_s 0 {vdd}
Rcln vcln_s vcln 1
Vline vline_s 0 pwl(0 {vdd} 19.5n {vdd} 20.5n {vdd-0.2})
Rline vline_s vline 1

* launch edges every 10 ns, rising first; the sampler clock rises 4 ns after each
Vlaunch launch_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Rlaunch launch_s launch 100
Vsclk sclk_s 0 pulse(0 {vdd} 5n 100p 100p 3.9n 10n)
Rsclk sclk_s sclk 100

* core, each sampler output loaded by its isolation gate and wire
Xcore launch sclk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ vline vcln 0 nt_core
Cq0 q0 0 8f
Cq1 q1 0 8f
Cq2 q2 0 8f
Cq3 q3 0 8f
Cq4 q4 0 8f
Cq5 q5 0 8f
Cq6 q6 0 8f
Cq7 q7 0 8f
Cq8 q8 0 8f
Cq9 q9 0 8f
Cq10 q10 0 8f
Cq11 q11 0 8f
Cq12 q12 0 8f
Cq13 q13 0 8f
Cq14 q14 0 8f
Cq15 q15 0 8f
Cq16 q16 0 8f
Cq17 q17 0 8f
Cq18 q18 0 8f
Cq19 q19 0 8f
Cq20 q20 0 8f
Cq21 q21 0 8f
Cq22 q22 0 8f
Cq23 q23 0 8f
Cq24 q24 0 8f
Cq25 q25 0 8f
Cq26 q26 0 8f
Cq27 q27 0 8f
Cq28 q28 0 8f
Cq29 q29 0 8f
Cq30 q30 0 8f
Cq31 q31 0 8f
Cq32 q32 0 8f
Cq33 q33 0 8f
Cq34 q34 0 8f
Cq35 q35 0 8f
Cq36 q36 0 8f
Cq37 q37 0 8f
Cq38 q38 0 8f
Cq39 q39 0 8f
Cq40 q40 0 8f
Cq41 q41 0 8f
Cq42 q42 0 8f
Cq43 q43 0 8f
Cq44 q44 0 8f
Cq45 q45 0 8f
Cq46 q46 0 8f
Cq47 q47 0 8f
Cq48 q48 0 8f
Cq49 q49 0 8f
Cq50 q50 0 8f
Cq51 q51 0 8f
Cq52 q52 0 8f
Cq53 q53 0 8f
Cq54 q54 0 8f
Cq55 q55 0 8f
Cq56 q56 0 8f
Cq57 q57 0 8f
Cq58 q58 0 8f
Cq59 q59 0 8f
Cq60 q60 0 8f
Cq61 q61 0 8f
Cq62 q62 0 8f
Cq63 q63 0 8f

.control
set num_threads=1
save launch sclk vline vcln xcore.out4 xcore.out14 xcore.out34 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
tran 10p 39n

* read each word while the sampler clock is high; a failed measure keeps the -1 put in before it
let failed = 0
let half = v(vcln)[0]/2
let nominal_rise = 64
let nominal_fall = 64
let low_rise = 64
let low_fall = 64
let k = 63
while k >= 0
  let level = -1
  meas tran level find v(q$&k) at=8.5n > /dev/null
  if level < -0.5
    let failed = failed + 1
  end
  if level < half
    let nominal_rise = k
  end
  let level = -1
  meas tran level find v(q$&k) at=18.5n > /dev/null
  if level < -0.5
    let failed = failed + 1
  end
  if level > half
    let nominal_fall = k
  end
  let level = -1
  meas tran level find v(q$&k) at=28.5n > /dev/null
  if level < -0.5
    let failed = failed + 1
  end
  if level < half
    let low_rise = k
  end
  let level = -1
  meas tran level find v(q$&k) at=38.5n > /dev/null
  if level < -0.5
    let failed = failed + 1
  end
  if level > half
    let low_fall = k
  end
  let k = k - 1
end

* check that the rail really dropped
let rail_low = -1
meas tran rail_low find v(vline) at=28.5n > /dev/null
if rail_low < -0.5
  let failed = failed + 1
end
if rail_low > v(vline)[0] - 0.15
  echo "core bench: the line rail did not drop"
  let failed = failed + 1
end

* tap delay from taps 4 to 14, at each rail's own midpoint
let line_half = v(vline)[0]/2
let low_half = rail_low/2
let nr = -1
let na = -1
let nf = -1
let nb = -1
let lr = -1
let la = -1
let lf = -1
let lb = -1
meas tran nr when v(xcore.out4)=$&line_half rise=1 > /dev/null
meas tran na when v(xcore.out14)=$&line_half rise=1 > /dev/null
meas tran nf when v(xcore.out4)=$&line_half fall=1 > /dev/null
meas tran nb when v(xcore.out14)=$&line_half fall=1 > /dev/null
meas tran lr when v(xcore.out4)=$&low_half rise=2 > /dev/null
meas tran la when v(xcore.out14)=$&low_half rise=2 > /dev/null
meas tran lf when v(xcore.out4)=$&low_half fall=2 > /dev/null
meas tran lb when v(xcore.out14)=$&low_half fall=2 > /dev/null
* rising against falling flight over taps 4 to 34, before the rail drops at every corner
let sr = -1
let sf = -1
meas tran sr when v(xcore.out34)=$&line_half rise=1 > /dev/null
meas tran sf when v(xcore.out34)=$&line_half fall=1 > /dev/null
foreach name nr na nf nb lr la lf lb sr sf
  if $name < 0
    let failed = failed + 1
  end
end

* report
if failed = 0
  let code = nominal_rise
  if nominal_fall < code
    let code = nominal_fall
  end
  let fall_rise = nominal_rise - low_rise
  let fall_fall = nominal_fall - low_fall
  let fall = fall_rise
  if fall_fall < fall
    let fall = fall_fall
  end
  echo "code_rise = $&nominal_rise"
  echo "code_fall = $&nominal_fall"
  echo "code = $&code"
  echo "code_low_rise = $&low_rise"
  echo "code_low_fall = $&low_fall"
  echo "fall_rise = $&fall_rise"
  echo "fall_fall = $&fall_fall"
  echo "fall = $&fall"
  let tap = ((na - nr) + (nb - nf))/20e-12
  let tap_low = ((la - lr) + (lb - lf))/20e-12
  echo "tap_ps = $&tap"
  echo "tap_low_ps = $&tap_low"
  let split = ((sr - nr) - (sf - nf))/1e-12
  echo "split_ps = $&split"
else
  echo "core bench: $&failed measurements failed, no figures"
end
.endc
.end
