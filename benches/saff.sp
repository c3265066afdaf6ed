* nt_saff decisions, clock load and power

* supplies
Vline vline 0 {vdd}
Vcln vcln_s 0 {vclean}
Rcln vcln_s vcln 1
Vcln2 vcln2_s 0 {vclean}
Rcln2 vcln2_s vcln2 1

* sampler clocks, 100 MHz, rising at 2 ns
Vclk clk_s 0 pulse(0 {vclean} 1.95n 100p 100p 4.9n 10n)
Rclk clk_s ck1 100
Vclk2 clk2_s 0 pulse(0 {vclean} 1.95n 100p 100p 4.9n 10n)
Rclk2 clk2_s ck2 100

* full-swing inputs from a tap, INP above INN in cycles 0 and 2
Vtap tap_s 0 pulse({vdd} 0 7n 100p 100p 9.9n 20n)
Rtap tap_s tap_in 100
Xtap tap_in mid out vline 0 nt_tap
Cmid mid 0 3f
Cout out 0 3f
Xnext out next_mid next_out vline 0 nt_tap
Xdut out mid ck1 q qb vcln 0 nt_saff
Cq q 0 8f
Cqb qb 0 8f

* tap-like inputs on a drooped rail crossing exactly at the clock 50% point of cycles 1 and 2
Vmidp midp_s 0 pulse({vdd-0.2} 0 11.95n 100p 100p 9.9n 20n)
Rmidp midp_s inp2 100
Vmidn midn_s 0 pulse(0 {vdd-0.2} 11.95n 100p 100p 9.9n 20n)
Rmidn midn_s inn2 100
Xdut2 inp2 inn2 ck2 q2 qb2 vcln2 0 nt_saff
Cq2 q2 0 8f
Cqb2 qb2 0 8f

.control
set num_threads=1
save ck1 q qb ck2 q2 qb2 out mid vcln_s i(Vcln) i(Vclk)
tran 1p 32n

let half = v(vcln_s)[0]/2
let vc = v(vcln_s)[0]

* decision times, QB rising in cycle 1 and Q rising in cycle 2
meas tran t_clk1 when v(ck1)=$&half rise=2 > /dev/null
meas tran t_clk2 when v(ck1)=$&half rise=3 > /dev/null
meas tran qbr when v(qb)=$&half rise=1 from=11n > /dev/null
meas tran qr when v(q)=$&half rise=1 from=21n > /dev/null
meas tran t_sclk1 when v(ck2)=$&half rise=2 > /dev/null
meas tran t_sclk2 when v(ck2)=$&half rise=3 > /dev/null
meas tran sqbr when v(qb2)=$&half rise=1 from=11n > /dev/null
meas tran sqr when v(q2)=$&half rise=1 from=21n > /dev/null

* held outputs just before the next clock edge
meas tran q_c0 find v(q) at=11.8n > /dev/null
meas tran q_c1 find v(q) at=21.8n > /dev/null
meas tran q_c2 find v(q) at=31.8n > /dev/null
meas tran s_c1 find v(q2) at=21.8n > /dev/null
meas tran s_c2 find v(q2) at=31.8n > /dev/null

* kickback on the high input at the clock edge, INP in cycle 0 and INN in cycle 1
meas tran outpre find v(out) at=1.8n > /dev/null
meas tran outmin min v(out) from=1.8n to=4n > /dev/null
meas tran midpre find v(mid) at=11.8n > /dev/null
meas tran midmin min v(mid) from=11.8n to=14n > /dev/null

* supply and clock charge over cycles 1 and 2
meas tran qsup integ i(Vcln) from=10n to=30n > /dev/null
meas tran qclk integ i(Vclk) from=11.5n to=16.5n > /dev/null

* count the measurements found
let found = 0
foreach name t_clk1 t_clk2 qbr qr t_sclk1 t_sclk2 sqbr sqr q_c0 q_c1 q_c2 s_c1 s_c2 outpre outmin midpre midmin qsup qclk
  if length($name) > 0
    let found = found + 1
  end
end

* report
if found = 19
  let decide_fall = (qbr - t_clk1)*1e12
  let decide_rise = (qr - t_clk2)*1e12
  let decide = decide_fall
  if decide_rise > decide_fall
    let decide = decide_rise
  end
  let small_fall = (sqbr - t_sclk1)*1e12
  let small_rise = (sqr - t_sclk2)*1e12
  let decide_small = small_fall
  if small_rise > small_fall
    let decide_small = small_rise
  end
  let q_high = 0
  if (q_c0 > half) & (q_c2 > half)
    let q_high = 1
  end
  let q_low = 0
  if q_c1 < half
    let q_low = 1
  end
  let small_ok = 0
  if (s_c1 < half) & (s_c2 > half)
    let small_ok = 1
  end
  let kick_inp = (outpre - outmin)*1e3
  let kick_inn = (midpre - midmin)*1e3
  let clk_cap = -qclk/vc*1e15
  let energy = (-qsup*vc/2 - qclk*vc)*1e15
  let power = energy*1e-15*1e8*1e6
  echo "decide_ps = $&decide"
  echo "decide_mid_ps = $&decide_small"
  echo "q_high = $&q_high"
  echo "q_low = $&q_low"
  echo "resolves_mid = $&small_ok"
  echo "kick_inp_mv = $&kick_inp"
  echo "kick_inn_mv = $&kick_inn"
  echo "clk_cap_ff = $&clk_cap"
  echo "energy_fj = $&energy"
  echo "power_uw = $&power"
else
  echo "saff bench: a measurement found nothing"
end
.endc
.end
