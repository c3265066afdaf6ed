nervetap power when enabled
.include $ROOT/spice/nt_core.sp
.include $ROOT/spice/nt_top.sp

* supplies
vgrid gridsrc 0 DC {vdd}
rgrid gridsrc vmon 50
cgrid vmon 0 10p
vvdd vddsrc 0 DC {vclean}
rvdd vddsrc vdd 1

* pins; the coarse-delay code is the middle one because power barely depends on it
vclk clksrc 0 PULSE(0 {vclean} 9.95n 100p 100p 4.9n 10n)
rclk clksrc clk 100
ven ensrc 0 PWL(0 0 5n 0 5.1n {vclean})
ren ensrc en 1k
vsen sensrc 0 DC {vclean}
rsen sensrc sen 1k
vcdhigh cdhigh 0 DC {vclean}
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

* supply power over four steady cycles
.meas tran pvdd avg par('-v(vdd)*i(vvdd)') from=40n to=80n
.meas tran pgrid avg par('-v(vmon)*i(vgrid)') from=40n to=80n
.meas tran vclnavg avg v(xtop.vcln) from=40n to=80n
.meas tran vclnmin min v(xtop.vcln) from=40n to=80n

.control
set num_threads=1
save v(vdd) v(vmon) i(vvdd) i(vgrid) v(xtop.vcln)
tran 20p 80n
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
