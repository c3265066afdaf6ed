* Header wake, drop, dip and leakage

* grid and clean supply
VGRID grid 0 pwl(0 {vdd} 170n {vdd} 171n {vdd-0.2})
RGRID grid vmon 50
CGRID vmon 0 10p
VIMON vmon vmonpin 0
VSUP sup 0 {vclean}
RSUP sup vdd 1
VIDD vdd vddpin 0
VREF ref 0 {vdd}

* enable, shared by both headers
VEN ensrc 0 pwl(0 0 20n 0 20.1n {vdd})
REN ensrc en 1k

* headers
XLINE vmonpin vline en 0 nt_header_line
XCLEAN vddpin vcln en 0 nt_header_clean
.ic v(vline)=0 v(vcln)=0

* delay line: 64 taps launched at 100 MHz from 100 ns to 160 ns, then idle
* so the wake sees a quiet line and the resistance steps a static one
VLAUNCH launch 0 pwl(0 0 100n 0 100.1n {vclean} 110n {vclean} 110.1n 0 120n 0 120.1n {vclean} 130n {vclean} 130.1n 0 140n 0 140.1n {vclean} 150n {vclean} 150.1n 0 160n 0 160.1n {vclean})
RLAUNCH launch n0 100
XTAP0 n0 m0 n1 vline 0 nt_tap
XTAP1 n1 m1 n2 vline 0 nt_tap
XTAP2 n2 m2 n3 vline 0 nt_tap
XTAP3 n3 m3 n4 vline 0 nt_tap
XTAP4 n4 m4 n5 vline 0 nt_tap
XTAP5 n5 m5 n6 vline 0 nt_tap
XTAP6 n6 m6 n7 vline 0 nt_tap
XTAP7 n7 m7 n8 vline 0 nt_tap
XTAP8 n8 m8 n9 vline 0 nt_tap
XTAP9 n9 m9 n10 vline 0 nt_tap
XTAP10 n10 m10 n11 vline 0 nt_tap
XTAP11 n11 m11 n12 vline 0 nt_tap
XTAP12 n12 m12 n13 vline 0 nt_tap
XTAP13 n13 m13 n14 vline 0 nt_tap
XTAP14 n14 m14 n15 vline 0 nt_tap
XTAP15 n15 m15 n16 vline 0 nt_tap
XTAP16 n16 m16 n17 vline 0 nt_tap
XTAP17 n17 m17 n18 vline 0 nt_tap
XTAP18 n18 m18 n19 vline 0 nt_tap
XTAP19 n19 m19 n20 vline 0 nt_tap
XTAP20 n20 m20 n21 vline 0 nt_tap
XTAP21 n21 m21 n22 vline 0 nt_tap
XTAP22 n22 m22 n23 vline 0 nt_tap
XTAP23 n23 m23 n24 vline 0 nt_tap
XTAP24 n24 m24 n25 vline 0 nt_tap
XTAP25 n25 m25 n26 vline 0 nt_tap
XTAP26 n26 m26 n27 vline 0 nt_tap
XTAP27 n27 m27 n28 vline 0 nt_tap
XTAP28 n28 m28 n29 vline 0 nt_tap
XTAP29 n29 m29 n30 vline 0 nt_tap
XTAP30 n30 m30 n31 vline 0 nt_tap
XTAP31 n31 m31 n32 vline 0 nt_tap
XTAP32 n32 m32 n33 vline 0 nt_tap
XTAP33 n33 m33 n34 vline 0 nt_tap
XTAP34 n34 m34 n35 vline 0 nt_tap
XTAP35 n35 m35 n36 vline 0 nt_tap
XTAP36 n36 m36 n37 vline 0 nt_tap
XTAP37 n37 m37 n38 vline 0 nt_tap
XTAP38 n38 m38 n39 vline 0 nt_tap
XTAP39 n39 m39 n40 vline 0 nt_tap
XTAP40 n40 m40 n41 vline 0 nt_tap
XTAP41 n41 m41 n42 vline 0 nt_tap
XTAP42 n42 m42 n43 vline 0 nt_tap
XTAP43 n43 m43 n44 vline 0 nt_tap
XTAP44 n44 m44 n45 vline 0 nt_tap
XTAP45 n45 m45 n46 vline 0 nt_tap
XTAP46 n46 m46 n47 vline 0 nt_tap
XTAP47 n47 m47 n48 vline 0 nt_tap
XTAP48 n48 m48 n49 vline 0 nt_tap
XTAP49 n49 m49 n50 vline 0 nt_tap
XTAP50 n50 m50 n51 vline 0 nt_tap
XTAP51 n51 m51 n52 vline 0 nt_tap
XTAP52 n52 m52 n53 vline 0 nt_tap
XTAP53 n53 m53 n54 vline 0 nt_tap
XTAP54 n54 m54 n55 vline 0 nt_tap
XTAP55 n55 m55 n56 vline 0 nt_tap
XTAP56 n56 m56 n57 vline 0 nt_tap
XTAP57 n57 m57 n58 vline 0 nt_tap
XTAP58 n58 m58 n59 vline 0 nt_tap
XTAP59 n59 m59 n60 vline 0 nt_tap
XTAP60 n60 m60 n61 vline 0 nt_tap
XTAP61 n61 m61 n62 vline 0 nt_tap
XTAP62 n62 m62 n63 vline 0 nt_tap
XTAP63 n63 m63 n64 vline 0 nt_tap

* sampler input and wire estimate, 2 fF on every MID and OUT
CMID0 m0 0 2f
COUT0 n1 0 2f
CMID1 m1 0 2f
COUT1 n2 0 2f
CMID2 m2 0 2f
COUT2 n3 0 2f
CMID3 m3 0 2f
COUT3 n4 0 2f
CMID4 m4 0 2f
COUT4 n5 0 2f
CMID5 m5 0 2f
COUT5 n6 0 2f
CMID6 m6 0 2f
COUT6 n7 0 2f
CMID7 m7 0 2f
COUT7 n8 0 2f
CMID8 m8 0 2f
COUT8 n9 0 2f
CMID9 m9 0 2f
COUT9 n10 0 2f
CMID10 m10 0 2f
COUT10 n11 0 2f
CMID11 m11 0 2f
COUT11 n12 0 2f
CMID12 m12 0 2f
COUT12 n13 0 2f
CMID13 m13 0 2f
COUT13 n14 0 2f
CMID14 m14 0 2f
COUT14 n15 0 2f
CMID15 m15 0 2f
COUT15 n16 0 2f
CMID16 m16 0 2f
COUT16 n17 0 2f
CMID17 m17 0 2f
COUT17 n18 0 2f
CMID18 m18 0 2f
COUT18 n19 0 2f
CMID19 m19 0 2f
COUT19 n20 0 2f
CMID20 m20 0 2f
COUT20 n21 0 2f
CMID21 m21 0 2f
COUT21 n22 0 2f
CMID22 m22 0 2f
COUT22 n23 0 2f
CMID23 m23 0 2f
COUT23 n24 0 2f
CMID24 m24 0 2f
COUT24 n25 0 2f
CMID25 m25 0 2f
COUT25 n26 0 2f
CMID26 m26 0 2f
COUT26 n27 0 2f
CMID27 m27 0 2f
COUT27 n28 0 2f
CMID28 m28 0 2f
COUT28 n29 0 2f
CMID29 m29 0 2f
COUT29 n30 0 2f
CMID30 m30 0 2f
COUT30 n31 0 2f
CMID31 m31 0 2f
COUT31 n32 0 2f
CMID32 m32 0 2f
COUT32 n33 0 2f
CMID33 m33 0 2f
COUT33 n34 0 2f
CMID34 m34 0 2f
COUT34 n35 0 2f
CMID35 m35 0 2f
COUT35 n36 0 2f
CMID36 m36 0 2f
COUT36 n37 0 2f
CMID37 m37 0 2f
COUT37 n38 0 2f
CMID38 m38 0 2f
COUT38 n39 0 2f
CMID39 m39 0 2f
COUT39 n40 0 2f
CMID40 m40 0 2f
COUT40 n41 0 2f
CMID41 m41 0 2f
COUT41 n42 0 2f
CMID42 m42 0 2f
COUT42 n43 0 2f
CMID43 m43 0 2f
COUT43 n44 0 2f
CMID44 m44 0 2f
COUT44 n45 0 2f
CMID45 m45 0 2f
COUT45 n46 0 2f
CMID46 m46 0 2f
COUT46 n47 0 2f
CMID47 m47 0 2f
COUT47 n48 0 2f
CMID48 m48 0 2f
COUT48 n49 0 2f
CMID49 m49 0 2f
COUT49 n50 0 2f
CMID50 m50 0 2f
COUT50 n51 0 2f
CMID51 m51 0 2f
COUT51 n52 0 2f
CMID52 m52 0 2f
COUT52 n53 0 2f
CMID53 m53 0 2f
COUT53 n54 0 2f
CMID54 m54 0 2f
COUT54 n55 0 2f
CMID55 m55 0 2f
COUT55 n56 0 2f
CMID56 m56 0 2f
COUT56 n57 0 2f
CMID57 m57 0 2f
COUT57 n58 0 2f
CMID58 m58 0 2f
COUT58 n59 0 2f
CMID59 m59 0 2f
COUT59 n60 0 2f
CMID60 m60 0 2f
COUT60 n61 0 2f
CMID61 m61 0 2f
COUT61 n62 0 2f
CMID62 m62 0 2f
COUT62 n63 0 2f
CMID63 m63 0 2f
COUT63 n64 0 2f

* resistance steps: 0.25 mA then 1.25 mA with the grid 200 mV low
ISTEP vline 0 pwl(0 0 180n 0 180.1n 0.25m 200n 0.25m 200.1n 1.25m)

* clean load estimate: 10 pF of wiring and devices, and 7 pC at each
* sampling edge (1.2 pC spine, 6 pC samplers), 14 mA for 0.5 ns from 100 ns
VCSHAPE cshape 0 pulse(0 1 100n 100p 100p 400p 10n)
CCLN vcln 0 10p
BCLN vcln 0 i=v(vcln)/{vclean}*14m*v(cshape)

.control
set num_threads=1
save v(vmon) v(vline) v(vcln) v(vddpin) v(en) v(ref) i(vimon) i(vidd)
tran 10p 220n 0 10p

* resample on a uniform 10 ps grid
linearize
let t = time
let n = vector(length(t))
let big = 1e3
let vsup = v(ref)[0]
let lerr = v(vmon) - v(vline)
let cerr = v(vddpin) - v(vcln)
let iall = i(vimon) + i(vidd)

* off current, both headers
let woff = (t ge 5n) and (t le 15n)
let off_ua = mean(iall*woff)/mean(woff)*1e6

* wake, EN at 50 %
let wwake = (t ge 20n) and (t le 95n)
let enhigh = (v(en) gt 0.5*vsup) and (t ge 19n)
let ien = vecmin(n*enhigh + big*1e6*(1 - enhigh))
let ten = t[ien]
let ipre = vecmax(n*(t le 19n))
let vmon_inrush_ma = vecmax(i(vimon)*wwake)*1e3
let grid_dip_mv = (v(vmon)[ipre] - vecmin(v(vmon)*wwake + big*(1 - wwake)))*1e3
let vdd_inrush_ma = vecmax(i(vidd)*wwake)*1e3
let iend = vecmax(n*(t le 95n))
let lout = wwake*(lerr gt 0.01*v(vmon)[iend])
let cout = wwake*(cerr gt 0.01*v(vddpin)[iend])
let iline = vecmax(n*lout)
let iclean = vecmax(n*cout)

* running, 120 to 160 ns
let wrun = (t ge 120n) and (t le 160n)
let vline_drop_mv = mean(lerr*wrun)/mean(wrun)*1e3
let ibefore = vecmax(n*(t le 149.9n))
let wedge = (t ge 150n) and (t le 156n)
let vcln_dip_mv = (v(vcln)[ibefore] - vecmin(v(vcln)*wedge + big*(1 - wedge)))*1e3

* line resistance from two currents, grid 200 mV low
let w1 = (t ge 190n) and (t le 199n)
let w2 = (t ge 210n) and (t le 219n)
let rline_ohm = (mean(lerr*w2)/mean(w2) - mean(lerr*w1)/mean(w1))/1m

* report
echo "off_ua = $&off_ua"
echo "vmon_inrush_ma = $&vmon_inrush_ma"
echo "grid_dip_mv = $&grid_dip_mv"
if iline > 0
  let vline_settle_ns = (t[iline] - ten)*1e9
  echo "vline_settle_ns = $&vline_settle_ns"
end
echo "vdd_inrush_ma = $&vdd_inrush_ma"
if iclean > 0
  let vcln_settle_ns = (t[iclean] - ten)*1e9
  echo "vcln_settle_ns = $&vcln_settle_ns"
end
echo "vline_drop_mv = $&vline_drop_mv"
echo "vcln_dip_mv = $&vcln_dip_mv"
echo "rline_ohm = $&rline_ohm"
.endc
.end
