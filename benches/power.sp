nervetap power when enabled
.include $ROOT/spice/nt_core.sp
.include $ROOT/spice/nt_top.sp

* supplies, ramped from 0 V so the operating point is all-zero
vgrid gridsrc 0 PWL(0 0 2n {vdd})
rgrid gridsrc vmon 50
cgrid vmon 0 10p
vvdd vddsrc 0 PWL(0 0 2n {vclean})
rvdd vddsrc vdd 1

* pins; the coarse-delay code is the middle one because power barely depends on it
vclk clksrc 0 PULSE(0 {vclean} 9.95n 100p 100p 4.9n 10n)
rclk clksrc clk 100
ven ensrc 0 PWL(0 0 5n 0 5.1n {vclean})
ren ensrc en 1k
vsen sensrc 0 PWL(0 0 2n {vclean})
rsen sensrc sen 1k
vcdhigh cdhigh 0 PWL(0 0 2n {vclean})
rcd0 0 cd0 1k
rcd1 0 cd1 1k
rcd2 cdhigh cd2 1k

xtop vdd vmon 0 clk en cd0 cd1 cd2 sen phi
+ qi0 qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15
+ qi16 qi17 qi18 qi19 qi20 qi21 qi22 qi23 qi24 qi25 qi26 qi27 qi28 qi29 qi30 qi31
+ qi32 qi33 qi34 qi35 qi36 qi37 qi38 qi39 qi40 qi41 qi42 qi43 qi44 qi45 qi46 qi47
+ qi48 qi49 qi50 qi51 qi52 qi53 qi54 qi55 qi56 qi57 qi58 qi59 qi60 qi61 qi62 qi63 nt_top

* isolated outputs load one logic input each
cload0 phi 0 2f

.control
set num_threads=1
save v(vdd) v(vmon) i(vvdd) i(vgrid) v(xtop.vcln)
tran 20p 80n

* supply power over four steady cycles
let pv = -v(vdd)*i(vvdd)
let pg = -v(vmon)*i(vgrid)
meas tran pvdd avg pv from=40n to=80n > /dev/null
meas tran pgrid avg pg from=40n to=80n > /dev/null
meas tran vclnavg avg v(xtop.vcln) from=40n to=80n > /dev/null
meas tran vclnmin min v(xtop.vcln) from=40n to=80n > /dev/null
let enabled = (pvdd + pgrid) * 1e3
let dip = (vclnavg - vclnmin) * 1e3
if length(enabled) = 1
  echo "enabled_mw = $&enabled"
end
if length(dip) = 1
  echo "vcln_dip_mv = $&dip"
end
.endc
.end
