* nt_tap chain with clocked samplers

* supplies
Vline vline_s 0 {vdd}
Rline vline_s vline 1
Vlow vlow_s 0 {vdd-0.2}
Rlow vlow_s vlow 1
Vcln vcln_s 0 {vclean}
Rcln vcln_s vcln 1

* sampler clock, 100 MHz, rising at 1 ns
Vclk sclk_s 0 pulse(0 {vclean} 0.95n 100p 100p 4.9n 10n)
Rclk sclk_s sclk 100

* launch edges, two while the sampler clock is low and two while it is high
Vlaunch launch_s 0 pwl(0 0 6.95n 0 7.05n {vclean} 16.95n {vclean} 17.05n 0 21.95n 0 22.05n {vclean} 31.95n {vclean} 32.05n 0)

* tap loaded with its sampler and the drawn core's wiring
* MID and OUT carry the wiring that the extracted core gives each slice (layout/budgets.py).
.subckt slice IN OUT RAIL SCLK VCLN
Xtap IN MID OUT RAIL 0 nt_tap
Xsaff OUT MID SCLK Q QB VCLN 0 nt_saff
Cq Q 0 8f
Cqb QB 0 8f
Cmid MID 0 6.1f
Cout OUT 0 6.1f
.ends slice

* chain on the nominal rail
Rinn launch_s n0 100
Xn0 n0 n1 vline sclk vcln slice
Xn1 n1 n2 vline sclk vcln slice
Xn2 n2 n3 vline sclk vcln slice
Xn3 n3 n4 vline sclk vcln slice
Xn4 n4 n5 vline sclk vcln slice
Xn5 n5 n6 vline sclk vcln slice
Xn6 n6 n7 vline sclk vcln slice
Xn7 n7 n8 vline sclk vcln slice
Xn8 n8 n9 vline sclk vcln slice
Xn9 n9 n10 vline sclk vcln slice
Xn10 n10 n11 vline sclk vcln slice
Xn11 n11 n12 vline sclk vcln slice
Xn12 n12 n13 vline sclk vcln slice
Xnend n13 nmend nend vline 0 nt_tap

* chain on the rail 200 mV lower
Rinl launch_s l0 100
Xl0 l0 l1 vlow sclk vcln slice
Xl1 l1 l2 vlow sclk vcln slice
Xl2 l2 l3 vlow sclk vcln slice
Xl3 l3 l4 vlow sclk vcln slice
Xl4 l4 l5 vlow sclk vcln slice
Xl5 l5 l6 vlow sclk vcln slice
Xl6 l6 l7 vlow sclk vcln slice
Xl7 l7 l8 vlow sclk vcln slice
Xl8 l8 l9 vlow sclk vcln slice
Xl9 l9 l10 vlow sclk vcln slice
Xl10 l10 l11 vlow sclk vcln slice
Xl11 l11 l12 vlow sclk vcln slice
Xl12 l12 l13 vlow sclk vcln slice
Xlend l13 lmend lend vlow 0 nt_tap

.control
set num_threads=1
save n4 n6 n7 n10 l4 l10 vline_s vlow_s i(Vline)
tran 2p 36n

* find edge times at taps 4 and 10
let half_n = v(vline_s)[0]/2
let half_l = v(vlow_s)[0]/2
meas tran nr1a when v(n4)=$&half_n rise=1 > /dev/null
meas tran nf1a when v(n4)=$&half_n fall=1 > /dev/null
meas tran nr1b when v(n10)=$&half_n rise=1 > /dev/null
meas tran nf1b when v(n10)=$&half_n fall=1 > /dev/null
meas tran nr2a when v(n4)=$&half_n rise=2 > /dev/null
meas tran nf2a when v(n4)=$&half_n fall=2 > /dev/null
meas tran nr2b when v(n10)=$&half_n rise=2 > /dev/null
meas tran nf2b when v(n10)=$&half_n fall=2 > /dev/null
meas tran single_a when v(n6)=$&half_n rise=1 > /dev/null
meas tran single_b when v(n7)=$&half_n rise=1 > /dev/null
meas tran single_c when v(n6)=$&half_n fall=1 > /dev/null
meas tran single_d when v(n7)=$&half_n fall=1 > /dev/null
meas tran lr1a when v(l4)=$&half_l rise=1 > /dev/null
meas tran lf1a when v(l4)=$&half_l fall=1 > /dev/null
meas tran lr1b when v(l10)=$&half_l rise=1 > /dev/null
meas tran lf1b when v(l10)=$&half_l fall=1 > /dev/null
meas tran lr2a when v(l4)=$&half_l rise=2 > /dev/null
meas tran lf2a when v(l4)=$&half_l fall=2 > /dev/null
meas tran lr2b when v(l10)=$&half_l rise=2 > /dev/null
meas tran lf2b when v(l10)=$&half_l fall=2 > /dev/null
meas tran qline integ i(Vline) from=5n to=25n > /dev/null

* count the edges found
let found = 0
foreach name nr1a nf1a nr1b nf1b nr2a nf2a nr2b nf2b single_a single_b single_c single_d lr1a lf1a lr1b lf1b lr2a lf2a lr2b lf2b qline
  if length($name) > 0
    let found = found + 1
  end
end

* report
if found = 21
  let reset_rise = (nr1b - nr1a)/6e-12
  let reset_fall = (nf1b - nf1a)/6e-12
  let hold_rise = (nr2b - nr2a)/6e-12
  let hold_fall = (nf2b - nf2a)/6e-12
  let tap_rise = (reset_rise + hold_rise)/2
  let tap_fall = (reset_fall + hold_fall)/2
  let tap = (tap_rise + tap_fall)/2
  let tap_reset = (reset_rise + reset_fall)/2
  let tap_hold = (hold_rise + hold_fall)/2
  let single = ((single_b - single_a) + (single_d - single_c))/2e-12
  let tap_low = ((lr1b - lr1a) + (lf1b - lf1a) + (lr2b - lr2a) + (lf2b - lf2a))/24e-12
  let slowdown = 100*(tap_low/tap - 1)
  let power = -qline*v(vline_s)[0]/14/2*1e8*1e6
  echo "tap_ps = $&tap"
  echo "tap_rise_ps = $&tap_rise"
  echo "tap_fall_ps = $&tap_fall"
  echo "tap_clk_low_ps = $&tap_reset"
  echo "tap_clk_high_ps = $&tap_hold"
  echo "tap_single_ps = $&single"
  echo "tap_low_ps = $&tap_low"
  echo "low_slowdown_pct = $&slowdown"
  echo "tap_power_uw = $&power"
else
  echo "tap bench: an edge was not found"
end
.endc
.end
