nervetap leakage with both headers off
.include $ROOT/spice/nt_core.sp
.include $ROOT/spice/nt_top.sp

* supplies
vgrid gridsrc 0 DC {vdd}
rgrid gridsrc vmon 50
cgrid vmon 0 10p
vvdd vddsrc 0 DC {vclean}
rvdd vddsrc vdd 1

* pins, with the clock still running and the logic in reset
vclk clksrc 0 PULSE(0 {vclean} 9.95n 100p 100p 4.9n 10n)
rclk clksrc clk 100
ven ensrc 0 DC 0
ren ensrc en 1k
vsen sensrc 0 DC 0
rsen sensrc sen 1k
vcd cdsrc 0 DC 0
rcd0 cdsrc cd0 1k
rcd1 cdsrc cd1 1k
rcd2 cdsrc cd2 1k

xtop vdd vmon 0 clk en cd0 cd1 cd2 sen phi
+ qi0 qi1 qi2 qi3 qi4 qi5 qi6 qi7 qi8 qi9 qi10 qi11 qi12 qi13 qi14 qi15
+ qi16 qi17 qi18 qi19 qi20 qi21 qi22 qi23 qi24 qi25 qi26 qi27 qi28 qi29 qi30 qi31
+ qi32 qi33 qi34 qi35 qi36 qi37 qi38 qi39 qi40 qi41 qi42 qi43 qi44 qi45 qi46 qi47
+ qi48 qi49 qi50 qi51 qi52 qi53 qi54 qi55 qi56 qi57 qi58 qi59 qi60 qi61 qi62 qi63 nt_top

* Start both gated rails at mid-supply, the level that they pass through after
* EN falls, so the isolation gates see sampler outputs at intermediate levels.
* The rails then redistribute their charge for about 20 ns, so the current is
* averaged over the last two of ten cycles.
.ic v(xtop.vcln)={vclean/2} v(xtop.vline)={vdd/2}

.control
set num_threads=1
save i(vvdd) i(vgrid) v(xtop.vcln) v(xtop.vline)
tran 50p 100n
meas tran ivdd avg i(vvdd) from=80n to=100n > /dev/null
meas tran igrid avg i(vgrid) from=80n to=100n > /dev/null
let off = -(ivdd + igrid) * 1e6
if length(off) = 1
  echo "off_ua = $&off"
end
.endc
.end
