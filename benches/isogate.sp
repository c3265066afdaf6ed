* nt_isogate delay into its logic load

* supplies, clean rail at its corner level
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcln vcln 0 {vclean}

* sampler-like edges on the clean rail: 0.4 ns from 10% to 90%, the slower
* (rising) edge of a sampler output at slow
Va a 0 pwl(0 0 2n 0 2.5n {vclean} 6n {vclean} 6.5n 0)

* gate under test with 5 fF of wire and one logic input
Xdut a en y vdd 0 nt_isogate
Cwire y 0 5f
Xlogic y 0 0 vdd vdd z sky130_fd_sc_hd__inv_1
Cz z 0 2f

.control
set num_threads=1
save a y vdd vcln
tran 1p 10n

let half_in = v(vcln)[0]/2
let half_out = v(vdd)[0]/2

* input and output crossings, A rising then falling
meas tran a_rise when v(a)=$&half_in rise=1 > /dev/null
meas tran y_fall when v(y)=$&half_out fall=1 > /dev/null
meas tran a_fall when v(a)=$&half_in fall=1 > /dev/null
meas tran y_rise when v(y)=$&half_out rise=1 > /dev/null

* count the measurements found
let found = 0
foreach name a_rise y_fall a_fall y_rise
  if length($name) > 0
    let found = found + 1
  end
end

* report
if found = 4
  let fall = (y_fall - a_rise)*1e9
  let rise = (y_rise - a_fall)*1e9
  let worse = fall
  if rise > fall
    let worse = rise
  end
  echo "fall_ns = $&fall"
  echo "rise_ns = $&rise"
  echo "delay_ns = $&worse"
else
  echo "isogate bench: a measurement found nothing"
end
.endc
.end
