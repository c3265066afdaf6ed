nervetap power when enabled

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

* nt_top, instance by instance as scripts/make_levels.py writes it, with a
* 0 V source in each block's supply pin and in SCLK to read each part's current

* headers
vheaderline vmon vmon_header 0
xheaderline vmon_header vline en 0 nt_header_line
vheaderclean vdd vdd_header 0
xheaderclean vdd_header vcln en 0 nt_header_clean

* launch and core
vlaunchpin vcln vcln_launch 0
xlaunch clk cd0 cd1 cd2 launch sclk ph vcln_launch 0 nt_launch
vsclkpin sclk sclk_core 0
vlinepin vline vline_core 0
vsamplerpin vcln vcln_core 0
xcore launch sclk_core q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29
+ q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45
+ q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61
+ q62 q63 vline_core vcln_core 0 nt_core

* isolation of the clean-rail outputs
xiso0 q0 sen qi0 vdd 0 nt_isogate
xiso1 q1 sen qi1 vdd 0 nt_isogate
xiso2 q2 sen qi2 vdd 0 nt_isogate
xiso3 q3 sen qi3 vdd 0 nt_isogate
xiso4 q4 sen qi4 vdd 0 nt_isogate
xiso5 q5 sen qi5 vdd 0 nt_isogate
xiso6 q6 sen qi6 vdd 0 nt_isogate
xiso7 q7 sen qi7 vdd 0 nt_isogate
xiso8 q8 sen qi8 vdd 0 nt_isogate
xiso9 q9 sen qi9 vdd 0 nt_isogate
xiso10 q10 sen qi10 vdd 0 nt_isogate
xiso11 q11 sen qi11 vdd 0 nt_isogate
xiso12 q12 sen qi12 vdd 0 nt_isogate
xiso13 q13 sen qi13 vdd 0 nt_isogate
xiso14 q14 sen qi14 vdd 0 nt_isogate
xiso15 q15 sen qi15 vdd 0 nt_isogate
xiso16 q16 sen qi16 vdd 0 nt_isogate
xiso17 q17 sen qi17 vdd 0 nt_isogate
xiso18 q18 sen qi18 vdd 0 nt_isogate
xiso19 q19 sen qi19 vdd 0 nt_isogate
xiso20 q20 sen qi20 vdd 0 nt_isogate
xiso21 q21 sen qi21 vdd 0 nt_isogate
xiso22 q22 sen qi22 vdd 0 nt_isogate
xiso23 q23 sen qi23 vdd 0 nt_isogate
xiso24 q24 sen qi24 vdd 0 nt_isogate
xiso25 q25 sen qi25 vdd 0 nt_isogate
xiso26 q26 sen qi26 vdd 0 nt_isogate
xiso27 q27 sen qi27 vdd 0 nt_isogate
xiso28 q28 sen qi28 vdd 0 nt_isogate
xiso29 q29 sen qi29 vdd 0 nt_isogate
xiso30 q30 sen qi30 vdd 0 nt_isogate
xiso31 q31 sen qi31 vdd 0 nt_isogate
xiso32 q32 sen qi32 vdd 0 nt_isogate
xiso33 q33 sen qi33 vdd 0 nt_isogate
xiso34 q34 sen qi34 vdd 0 nt_isogate
xiso35 q35 sen qi35 vdd 0 nt_isogate
xiso36 q36 sen qi36 vdd 0 nt_isogate
xiso37 q37 sen qi37 vdd 0 nt_isogate
xiso38 q38 sen qi38 vdd 0 nt_isogate
xiso39 q39 sen qi39 vdd 0 nt_isogate
xiso40 q40 sen qi40 vdd 0 nt_isogate
xiso41 q41 sen qi41 vdd 0 nt_isogate
xiso42 q42 sen qi42 vdd 0 nt_isogate
xiso43 q43 sen qi43 vdd 0 nt_isogate
xiso44 q44 sen qi44 vdd 0 nt_isogate
xiso45 q45 sen qi45 vdd 0 nt_isogate
xiso46 q46 sen qi46 vdd 0 nt_isogate
xiso47 q47 sen qi47 vdd 0 nt_isogate
xiso48 q48 sen qi48 vdd 0 nt_isogate
xiso49 q49 sen qi49 vdd 0 nt_isogate
xiso50 q50 sen qi50 vdd 0 nt_isogate
xiso51 q51 sen qi51 vdd 0 nt_isogate
xiso52 q52 sen qi52 vdd 0 nt_isogate
xiso53 q53 sen qi53 vdd 0 nt_isogate
xiso54 q54 sen qi54 vdd 0 nt_isogate
xiso55 q55 sen qi55 vdd 0 nt_isogate
xiso56 q56 sen qi56 vdd 0 nt_isogate
xiso57 q57 sen qi57 vdd 0 nt_isogate
xiso58 q58 sen qi58 vdd 0 nt_isogate
xiso59 q59 sen qi59 vdd 0 nt_isogate
xiso60 q60 sen qi60 vdd 0 nt_isogate
xiso61 q61 sen qi61 vdd 0 nt_isogate
xiso62 q62 sen qi62 vdd 0 nt_isogate
xiso63 q63 sen qi63 vdd 0 nt_isogate
xisoph ph sen phi vdd 0 nt_isogate

* estimated wire loads of nt_top
cqi0 qi0 0 5f
cqi1 qi1 0 5f
cqi2 qi2 0 5f
cqi3 qi3 0 5f
cqi4 qi4 0 5f
cqi5 qi5 0 5f
cqi6 qi6 0 5f
cqi7 qi7 0 5f
cqi8 qi8 0 5f
cqi9 qi9 0 5f
cqi10 qi10 0 5f
cqi11 qi11 0 5f
cqi12 qi12 0 5f
cqi13 qi13 0 5f
cqi14 qi14 0 5f
cqi15 qi15 0 5f
cqi16 qi16 0 5f
cqi17 qi17 0 5f
cqi18 qi18 0 5f
cqi19 qi19 0 5f
cqi20 qi20 0 5f
cqi21 qi21 0 5f
cqi22 qi22 0 5f
cqi23 qi23 0 5f
cqi24 qi24 0 5f
cqi25 qi25 0 5f
cqi26 qi26 0 5f
cqi27 qi27 0 5f
cqi28 qi28 0 5f
cqi29 qi29 0 5f
cqi30 qi30 0 5f
cqi31 qi31 0 5f
cqi32 qi32 0 5f
cqi33 qi33 0 5f
cqi34 qi34 0 5f
cqi35 qi35 0 5f
cqi36 qi36 0 5f
cqi37 qi37 0 5f
cqi38 qi38 0 5f
cqi39 qi39 0 5f
cqi40 qi40 0 5f
cqi41 qi41 0 5f
cqi42 qi42 0 5f
cqi43 qi43 0 5f
cqi44 qi44 0 5f
cqi45 qi45 0 5f
cqi46 qi46 0 5f
cqi47 qi47 0 5f
cqi48 qi48 0 5f
cqi49 qi49 0 5f
cqi50 qi50 0 5f
cqi51 qi51 0 5f
cqi52 qi52 0 5f
cqi53 qi53 0 5f
cqi54 qi54 0 5f
cqi55 qi55 0 5f
cqi56 qi56 0 5f
cqi57 qi57 0 5f
cqi58 qi58 0 5f
cqi59 qi59 0 5f
cqi60 qi60 0 5f
cqi61 qi61 0 5f
cqi62 qi62 0 5f
cqi63 qi63 0 5f
cphi phi 0 5f
cph ph 0 5f

* isolated outputs load one logic input each
cload0 phi 0 2f

.control
set num_threads=1
save v(vdd) v(vmon) v(vline) v(vcln) i(vvdd) i(vgrid) i(vheaderline) i(vheaderclean) i(vlaunchpin) i(vsclkpin) i(vlinepin) i(vsamplerpin)
tran 20p 80n

* supply power over four steady cycles
let pv = -v(vdd)*i(vvdd)
let pg = -v(vmon)*i(vgrid)
meas tran pvdd avg pv from=40n to=80n > /dev/null
meas tran pgrid avg pg from=40n to=80n > /dev/null
meas tran vclnavg avg v(vcln) from=40n to=80n > /dev/null
meas tran vclnmin min v(vcln) from=40n to=80n > /dev/null
let enabled = (pvdd + pgrid) * 1e3
let dip = (vclnavg - vclnmin) * 1e3
if length(enabled) = 1
  echo "enabled_mw = $&enabled"
end
if length(dip) = 1
  echo "vcln_dip_mv = $&dip"
end

* power of each part over the same cycles
* SCLK is charged from VCLN through the driver in nt_launch, so the sampler
* clock is the rail voltage times the current into SCLK while it flows in. The
* grid node's 10 pF is the bench's, and enabled_mw counts it, so it is printed
* as a part of its own.
let isclk = (i(vsclkpin) + abs(i(vsclkpin)))/2
let pline = v(vline)*i(vlinepin)
let psampler = v(vcln)*i(vsamplerpin)
let psclk = v(vcln)*isclk
let plaunch = v(vcln)*i(vlaunchpin)
let phline = v(vmon)*i(vheaderline)
let phclean = v(vdd)*i(vheaderclean)
meas tran line avg pline from=40n to=80n > /dev/null
meas tran sampler avg psampler from=40n to=80n > /dev/null
meas tran clock avg psclk from=40n to=80n > /dev/null
meas tran launchpin avg plaunch from=40n to=80n > /dev/null
meas tran hline avg phline from=40n to=80n > /dev/null
meas tran hclean avg phclean from=40n to=80n > /dev/null
let line_mw = line*1e3
let sampler_mw = sampler*1e3
let sclk_mw = clock*1e3
let launch_mw = (launchpin - clock)*1e3
let header_mw = (hline - line + hclean - launchpin - sampler)*1e3
let isogate_mw = (pvdd - hclean)*1e3
let grid_node_mw = (pgrid - hline)*1e3
if length(header_mw) = 1
  echo "line_mw = $&line_mw"
  echo "sampler_mw = $&sampler_mw"
  echo "sclk_mw = $&sclk_mw"
  echo "launch_mw = $&launch_mw"
  echo "header_mw = $&header_mw"
  echo "isogate_mw = $&isogate_mw"
  echo "grid_node_mw = $&grid_node_mw"
end
.endc
.end
