houvex loop gain of the filter amplifier, differential and common mode, loaded by the array, bias and trim dac
.include $ROOT/spice/lpf.spice
.param code=16
* data line k is high below the code
.func dk(k) {code>k ? vdd : 0}

vsup vdd 0 {vdd}

* each loop is broken by a series voltage and a shunt current probe, driven in two ac runs,
* and its gain is t = (tv ti - 1) / (tv + ti + 2)

* differential loop: ota in the filter, broken at its inputs
xrc vdd 0 xp xn vgp vgn outp outn lpf_rc
xamp vdd 0 gn gp outp outn ibota ota
vbp gp vgp dc 0 ac 0
vbn gn vgn dc 0 ac 0
ibp 0 gp dc 0 ac 0
ibn 0 gn dc 0 ac 0

* its load: bias, array at a static code, trim dac at zero, the comparator with swap and strobe low
* ibota is read as the current into the amplifier's bias input
iref vdd iref 20u
xbias vdd 0 iref vbn vbc ibo ibtrim ibcmp bias_mirror
vibota ibo ibota dc 0
xarray 0 vbn vbc c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 c8_1 c9_1 c10_1 c11_1 c12_1 c13_1 c14_1 c15_1
+ c16_1 c17_1 c18_1 c19_1 c20_1 c21_1 c22_1 c23_1 c24_1 c25_1 c26_1 c27_1 c28_1 c29_1 c30_1 c31_1 dac_array
xswitches vdd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ c0_1 c1_1 c2_1 c3_1 c4_1 c5_1 c6_1 c7_1 c8_1 c9_1 c10_1 c11_1 c12_1 c13_1 c14_1 c15_1
+ c16_1 c17_1 c18_1 c19_1 c20_1 c21_1 c22_1 c23_1 c24_1 c25_1 c26_1 c27_1 c28_1 c29_1 c30_1 c31_1 xp xn 
+ s0_1 s1_1 s2_1 s3_1 s4_1 s5_1 s6_1 s7_1 s8_1 s9_1 s10_1 s11_1 s12_1 s13_1 s14_1 s15_1
+ s16_1 s17_1 s18_1 s19_1 s20_1 s21_1 s22_1 s23_1 s24_1 s25_1 s26_1 s27_1 s28_1 s29_1 s30_1 s31_1 dac_switches
xtrim vdd 0 ibtrim tlo tlo tlo tlo tlo thi vgp vgn trim_dac
xcmp vdd 0 outp outn lo lo ibcmp cmp cmp_pa cmp_pb comparator
* wire loads between the blocks as in the top cell; 10k across and 2 pF
cwxp xp 0 80f
cwxn xn 0 80f
cwvgp vgp 0 30f
cwvgn vgn 0 30f
cwibota ibota 0 20f
cwoutp outp 0 50f
cwoutn outn 0 50f
rout outp outn 10k
cop outp 0 2p
con outn 0 2p
cwcmp cmp 0 5f
* noise input, silent in the ac runs
iin xp 0 dc 0 ac 0

* common-mode loop: a second filter whose ota is built from its two halves, broken at the cm sense node
xrc2 vdd 0 xp2 xn2 vgp2 vgn2 outp2 outn2 lpf_rc
xcore2 vdd 0 vgn2 vgp2 outp2 outn2 ibota2 cmf ota_core
xsense2 0 outp2 outn2 cmr ota_sense
vbc cmf cmr dc 0 ac 0
ibc 0 cmf dc 0 ac 0
* the same load
iref2 vdd iref2 20u
xbias2 vdd 0 iref2 vbn2 vbc2 ibota2 ibtrim2 ibcmp2 bias_mirror
xarray2 0 vbn2 vbc2 c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 c8_2 c9_2 c10_2 c11_2 c12_2 c13_2 c14_2 c15_2
+ c16_2 c17_2 c18_2 c19_2 c20_2 c21_2 c22_2 c23_2 c24_2 c25_2 c26_2 c27_2 c28_2 c29_2 c30_2 c31_2 dac_array
xswitches2 vdd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ c0_2 c1_2 c2_2 c3_2 c4_2 c5_2 c6_2 c7_2 c8_2 c9_2 c10_2 c11_2 c12_2 c13_2 c14_2 c15_2
+ c16_2 c17_2 c18_2 c19_2 c20_2 c21_2 c22_2 c23_2 c24_2 c25_2 c26_2 c27_2 c28_2 c29_2 c30_2 c31_2 xp2 xn2 
+ s0_2 s1_2 s2_2 s3_2 s4_2 s5_2 s6_2 s7_2 s8_2 s9_2 s10_2 s11_2 s12_2 s13_2 s14_2 s15_2
+ s16_2 s17_2 s18_2 s19_2 s20_2 s21_2 s22_2 s23_2 s24_2 s25_2 s26_2 s27_2 s28_2 s29_2 s30_2 s31_2 dac_switches
xtrim2 vdd 0 ibtrim2 tlo tlo tlo tlo tlo thi vgp2 vgn2 trim_dac
xcmp2 vdd 0 outp2 outn2 lo lo ibcmp2 cmp2 cmp2_pa cmp2_pb comparator
cwxp2 xp2 0 80f
cwxn2 xn2 0 80f
cwvgp2 vgp2 0 30f
cwvgn2 vgn2 0 30f
cwibota2 ibota2 0 20f
cwoutp2 outp2 0 50f
cwoutn2 outn2 0 50f
rout2 outp2 outn2 10k
cop2 outp2 0 2p
con2 outn2 0 2p
cwcmp2 cmp2 0 5f

* data lines, trim code 32, swap and strobe through 50 ohm, clock held low
vd0 ds0 0 {dk(0)}
vd1 ds1 0 {dk(1)}
vd2 ds2 0 {dk(2)}
vd3 ds3 0 {dk(3)}
vd4 ds4 0 {dk(4)}
vd5 ds5 0 {dk(5)}
vd6 ds6 0 {dk(6)}
vd7 ds7 0 {dk(7)}
vd8 ds8 0 {dk(8)}
vd9 ds9 0 {dk(9)}
vd10 ds10 0 {dk(10)}
vd11 ds11 0 {dk(11)}
vd12 ds12 0 {dk(12)}
vd13 ds13 0 {dk(13)}
vd14 ds14 0 {dk(14)}
vd15 ds15 0 {dk(15)}
vd16 ds16 0 {dk(16)}
vd17 ds17 0 {dk(17)}
vd18 ds18 0 {dk(18)}
vd19 ds19 0 {dk(19)}
vd20 ds20 0 {dk(20)}
vd21 ds21 0 {dk(21)}
vd22 ds22 0 {dk(22)}
vd23 ds23 0 {dk(23)}
vd24 ds24 0 {dk(24)}
vd25 ds25 0 {dk(25)}
vd26 ds26 0 {dk(26)}
vd27 ds27 0 {dk(27)}
vd28 ds28 0 {dk(28)}
vd29 ds29 0 {dk(29)}
vd30 ds30 0 {dk(30)}
vd31 ds31 0 {dk(31)}
rd0 ds0 d0 50
rd1 ds1 d1 50
rd2 ds2 d2 50
rd3 ds3 d3 50
rd4 ds4 d4 50
rd5 ds5 d5 50
rd6 ds6 d6 50
rd7 ds7 d7 50
rd8 ds8 d8 50
rd9 ds9 d9 50
rd10 ds10 d10 50
rd11 ds11 d11 50
rd12 ds12 d12 50
rd13 ds13 d13 50
rd14 ds14 d14 50
rd15 ds15 d15 50
rd16 ds16 d16 50
rd17 ds17 d17 50
rd18 ds18 d18 50
rd19 ds19 d19 50
rd20 ds20 d20 50
rd21 ds21 d21 50
rd22 ds22 d22 50
rd23 ds23 d23 50
rd24 ds24 d24 50
rd25 ds25 d25 50
rd26 ds26 d26 50
rd27 ds27 d27 50
rd28 ds28 d28 50
rd29 ds29 d29 50
rd30 ds30 d30 50
rd31 ds31 d31 50
vclk cks 0 0
rclk cks clk 50
vtlo tlos 0 0
rtlo tlos tlo 50
vthi this 0 {vdd}
rthi this thi 50
vlo los 0 0
rlo los lo 50

* the master follows its data line while the clock is low; the slave holds whatever state the
* operating point starts it in, so each is started in its element's state: s low steers to iop
.nodeset v(xswitches.xu0.s)={vdd-dk(0)} v(xswitches.xu0.sb)={dk(0)} v(xswitches2.xu0.s)={vdd-dk(0)} v(xswitches2.xu0.sb)={dk(0)}
.nodeset v(xswitches.xu1.s)={vdd-dk(1)} v(xswitches.xu1.sb)={dk(1)} v(xswitches2.xu1.s)={vdd-dk(1)} v(xswitches2.xu1.sb)={dk(1)}
.nodeset v(xswitches.xu2.s)={vdd-dk(2)} v(xswitches.xu2.sb)={dk(2)} v(xswitches2.xu2.s)={vdd-dk(2)} v(xswitches2.xu2.sb)={dk(2)}
.nodeset v(xswitches.xu3.s)={vdd-dk(3)} v(xswitches.xu3.sb)={dk(3)} v(xswitches2.xu3.s)={vdd-dk(3)} v(xswitches2.xu3.sb)={dk(3)}
.nodeset v(xswitches.xu4.s)={vdd-dk(4)} v(xswitches.xu4.sb)={dk(4)} v(xswitches2.xu4.s)={vdd-dk(4)} v(xswitches2.xu4.sb)={dk(4)}
.nodeset v(xswitches.xu5.s)={vdd-dk(5)} v(xswitches.xu5.sb)={dk(5)} v(xswitches2.xu5.s)={vdd-dk(5)} v(xswitches2.xu5.sb)={dk(5)}
.nodeset v(xswitches.xu6.s)={vdd-dk(6)} v(xswitches.xu6.sb)={dk(6)} v(xswitches2.xu6.s)={vdd-dk(6)} v(xswitches2.xu6.sb)={dk(6)}
.nodeset v(xswitches.xu7.s)={vdd-dk(7)} v(xswitches.xu7.sb)={dk(7)} v(xswitches2.xu7.s)={vdd-dk(7)} v(xswitches2.xu7.sb)={dk(7)}
.nodeset v(xswitches.xu8.s)={vdd-dk(8)} v(xswitches.xu8.sb)={dk(8)} v(xswitches2.xu8.s)={vdd-dk(8)} v(xswitches2.xu8.sb)={dk(8)}
.nodeset v(xswitches.xu9.s)={vdd-dk(9)} v(xswitches.xu9.sb)={dk(9)} v(xswitches2.xu9.s)={vdd-dk(9)} v(xswitches2.xu9.sb)={dk(9)}
.nodeset v(xswitches.xu10.s)={vdd-dk(10)} v(xswitches.xu10.sb)={dk(10)} v(xswitches2.xu10.s)={vdd-dk(10)} v(xswitches2.xu10.sb)={dk(10)}
.nodeset v(xswitches.xu11.s)={vdd-dk(11)} v(xswitches.xu11.sb)={dk(11)} v(xswitches2.xu11.s)={vdd-dk(11)} v(xswitches2.xu11.sb)={dk(11)}
.nodeset v(xswitches.xu12.s)={vdd-dk(12)} v(xswitches.xu12.sb)={dk(12)} v(xswitches2.xu12.s)={vdd-dk(12)} v(xswitches2.xu12.sb)={dk(12)}
.nodeset v(xswitches.xu13.s)={vdd-dk(13)} v(xswitches.xu13.sb)={dk(13)} v(xswitches2.xu13.s)={vdd-dk(13)} v(xswitches2.xu13.sb)={dk(13)}
.nodeset v(xswitches.xu14.s)={vdd-dk(14)} v(xswitches.xu14.sb)={dk(14)} v(xswitches2.xu14.s)={vdd-dk(14)} v(xswitches2.xu14.sb)={dk(14)}
.nodeset v(xswitches.xu15.s)={vdd-dk(15)} v(xswitches.xu15.sb)={dk(15)} v(xswitches2.xu15.s)={vdd-dk(15)} v(xswitches2.xu15.sb)={dk(15)}
.nodeset v(xswitches.xu16.s)={vdd-dk(16)} v(xswitches.xu16.sb)={dk(16)} v(xswitches2.xu16.s)={vdd-dk(16)} v(xswitches2.xu16.sb)={dk(16)}
.nodeset v(xswitches.xu17.s)={vdd-dk(17)} v(xswitches.xu17.sb)={dk(17)} v(xswitches2.xu17.s)={vdd-dk(17)} v(xswitches2.xu17.sb)={dk(17)}
.nodeset v(xswitches.xu18.s)={vdd-dk(18)} v(xswitches.xu18.sb)={dk(18)} v(xswitches2.xu18.s)={vdd-dk(18)} v(xswitches2.xu18.sb)={dk(18)}
.nodeset v(xswitches.xu19.s)={vdd-dk(19)} v(xswitches.xu19.sb)={dk(19)} v(xswitches2.xu19.s)={vdd-dk(19)} v(xswitches2.xu19.sb)={dk(19)}
.nodeset v(xswitches.xu20.s)={vdd-dk(20)} v(xswitches.xu20.sb)={dk(20)} v(xswitches2.xu20.s)={vdd-dk(20)} v(xswitches2.xu20.sb)={dk(20)}
.nodeset v(xswitches.xu21.s)={vdd-dk(21)} v(xswitches.xu21.sb)={dk(21)} v(xswitches2.xu21.s)={vdd-dk(21)} v(xswitches2.xu21.sb)={dk(21)}
.nodeset v(xswitches.xu22.s)={vdd-dk(22)} v(xswitches.xu22.sb)={dk(22)} v(xswitches2.xu22.s)={vdd-dk(22)} v(xswitches2.xu22.sb)={dk(22)}
.nodeset v(xswitches.xu23.s)={vdd-dk(23)} v(xswitches.xu23.sb)={dk(23)} v(xswitches2.xu23.s)={vdd-dk(23)} v(xswitches2.xu23.sb)={dk(23)}
.nodeset v(xswitches.xu24.s)={vdd-dk(24)} v(xswitches.xu24.sb)={dk(24)} v(xswitches2.xu24.s)={vdd-dk(24)} v(xswitches2.xu24.sb)={dk(24)}
.nodeset v(xswitches.xu25.s)={vdd-dk(25)} v(xswitches.xu25.sb)={dk(25)} v(xswitches2.xu25.s)={vdd-dk(25)} v(xswitches2.xu25.sb)={dk(25)}
.nodeset v(xswitches.xu26.s)={vdd-dk(26)} v(xswitches.xu26.sb)={dk(26)} v(xswitches2.xu26.s)={vdd-dk(26)} v(xswitches2.xu26.sb)={dk(26)}
.nodeset v(xswitches.xu27.s)={vdd-dk(27)} v(xswitches.xu27.sb)={dk(27)} v(xswitches2.xu27.s)={vdd-dk(27)} v(xswitches2.xu27.sb)={dk(27)}
.nodeset v(xswitches.xu28.s)={vdd-dk(28)} v(xswitches.xu28.sb)={dk(28)} v(xswitches2.xu28.s)={vdd-dk(28)} v(xswitches2.xu28.sb)={dk(28)}
.nodeset v(xswitches.xu29.s)={vdd-dk(29)} v(xswitches.xu29.sb)={dk(29)} v(xswitches2.xu29.s)={vdd-dk(29)} v(xswitches2.xu29.sb)={dk(29)}
.nodeset v(xswitches.xu30.s)={vdd-dk(30)} v(xswitches.xu30.sb)={dk(30)} v(xswitches2.xu30.s)={vdd-dk(30)} v(xswitches2.xu30.sb)={dk(30)}
.nodeset v(xswitches.xu31.s)={vdd-dk(31)} v(xswitches.xu31.sb)={dk(31)} v(xswitches2.xu31.s)={vdd-dk(31)} v(xswitches2.xu31.sb)={dk(31)}

* starting points for the filter, the ota, the bias and the comparators' set-reset latches, so that
* newton converges directly at every corner and code; the control section sets them again from
* each code's first op
.param n_xp={vdd/2} n_xn={vdd/2} n_vgp={vdd/2} n_vgn={vdd/2}
.param n_gp={vdd/2} n_gn={vdd/2} n_outp={vdd/2+(code-16)*15.625m} n_outn={vdd/2-(code-16)*15.625m}
.param n_xp2={vdd/2} n_xn2={vdd/2} n_vgp2={vdd/2} n_vgn2={vdd/2}
.param n_cmf={vdd/2} n_cmr={vdd/2} n_outp2={vdd/2+(code-16)*15.625m} n_outn2={vdd/2-(code-16)*15.625m}
.param na_o1p={vdd-0.7} nb_o1p={vdd-0.7} na_o1n={vdd-0.7} nb_o1n={vdd-0.7} na_cmc={vdd-1} nb_cmc={vdd-1} na_tail=0.24 nb_tail=0.24
.param na_d1p=0.52 nb_d1p=0.52 na_d1n=0.52 nb_d1n=0.52 na_su=0 nb_su=0
.param nc_npr={vdd-0.85} nd_npr={vdd-0.85}
.nodeset v(xp)={n_xp} v(xn)={n_xn} v(vgp)={n_vgp} v(vgn)={n_vgn}
.nodeset v(gp)={n_gp} v(gn)={n_gn} v(outp)={n_outp} v(outn)={n_outn}
.nodeset v(xp2)={n_xp2} v(xn2)={n_xn2} v(vgp2)={n_vgp2} v(vgn2)={n_vgn2}
.nodeset v(cmf)={n_cmf} v(cmr)={n_cmr} v(outp2)={n_outp2} v(outn2)={n_outn2}
.nodeset v(xamp.xcore.o1p)={na_o1p} v(xamp.xcore.o1n)={na_o1n} v(xamp.xcore.cmc)={na_cmc} v(xamp.xcore.tail)={na_tail}
.nodeset v(xamp.xcore.d1p)={na_d1p} v(xamp.xcore.d1n)={na_d1n} v(xamp.xcore.su)={na_su}
.nodeset v(xcore2.o1p)={nb_o1p} v(xcore2.o1n)={nb_o1n} v(xcore2.cmc)={nb_cmc} v(xcore2.tail)={nb_tail}
.nodeset v(xcore2.d1p)={nb_d1p} v(xcore2.d1n)={nb_d1n} v(xcore2.su)={nb_su}
.nodeset v(xbias.npr)={nc_npr} v(xbias2.npr)={nd_npr}
.nodeset v(iref)=0.85 v(vbn)=0.85 v(vbc)=1.3 v(iref2)=0.85 v(vbn2)=0.85 v(vbc2)=1.3
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp2.q)=0 v(xcmp2.qb)={vdd}
* the comparator's preamplifier loads: one side takes the whole tail at the end codes
.param ncmp_pa={code<16 ? 0.2 : code>16 ? vdd : vdd-0.75} ncmp_pb={code>16 ? 0.2 : code<16 ? vdd : vdd-0.75}
.nodeset v(cmp_pa)={ncmp_pa} v(cmp_pb)={ncmp_pb} v(cmp2_pa)={ncmp_pa} v(cmp2_pb)={ncmp_pb}

.control
* gmin and source stepping pull every latch to its metastable point: if newton fails, fall back
* to a transient op from its last iterate instead
optran 1 0 0 0.4u 20u 0

* codes 1, 16 and 31: the low-side output pmos carries the least at the end codes
setplot const
let pm_worst = 360
let cm_pm_worst = 360
let pass = 0
let vsup = 0
foreach c 16 1 31
  alterparam code = $c
  * after the first code, the starting points return to their defaults for this code
  setplot const
  if pass gt 0
    let vh = vsup / 2
    let vo = 15.625m * ($c - 16)
    foreach n xp xn vgp vgn gp gn xp2 xn2 vgp2 vgn2 cmf cmr
      alterparam n_$n = $&vh
    end
    let vn = vh + vo
    alterparam n_outp = $&vn
    alterparam n_outp2 = $&vn
    let vn = vh - vo
    alterparam n_outn = $&vn
    alterparam n_outn2 = $&vn
    let vn = vsup - 0.7
    foreach n na_o1p nb_o1p na_o1n nb_o1n
      alterparam $n = $&vn
    end
    let vn = vsup - 1
    alterparam na_cmc = $&vn
    alterparam nb_cmc = $&vn
    let vn = vsup - 0.85
    alterparam nc_npr = $&vn
    alterparam nd_npr = $&vn
    alterparam na_tail = 0.24
    alterparam nb_tail = 0.24
    foreach n na_d1p nb_d1p na_d1n nb_d1n
      alterparam $n = 0.52
    end
    alterparam na_su = 0
    alterparam nb_su = 0
  end
  let const.pass = const.pass + 1
  reset

  * first op, then the starting points from its solution, so that every later op converges directly
  op
  let const.vsup = v(vdd)
  foreach n xp xn vgp vgn gp gn outp outn xp2 xn2 vgp2 vgn2 cmf cmr outp2 outn2
    let vn = v($n)
    alterparam n_$n = $&vn
  end
  foreach n o1p o1n cmc tail d1p d1n su
    let vn = v(xamp.xcore.$n)
    alterparam na_$n = $&vn
    let vn = v(xcore2.$n)
    alterparam nb_$n = $&vn
  end
  let vn = v(xbias.npr)
  alterparam nc_npr = $&vn
  let vn = v(xbias2.npr)
  alterparam nd_npr = $&vn
  reset
  op

  * the code the latches hold: s low steers to iop, s near mid-supply is metastable
  let lo = v(vdd) / 4
  let hi = 3 * v(vdd) / 4
  let data_code = 0
  let array_code = 0
  let cm_array_code = 0
  let unlatched = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let data_code = data_code + (v(d$k) gt 2 * lo)
  end
  foreach n xu0.s xu1.s xu2.s xu3.s xu4.s xu5.s xu6.s xu7.s xu8.s xu9.s xu10.s xu11.s xu12.s xu13.s xu14.s xu15.s xu16.s xu17.s xu18.s xu19.s xu20.s xu21.s xu22.s xu23.s xu24.s xu25.s xu26.s xu27.s xu28.s xu29.s xu30.s xu31.s
    let array_code = array_code + (v(xswitches.$n) lt lo)
    let cm_array_code = cm_array_code + (v(xswitches2.$n) lt lo)
    let unlatched = unlatched + (v(xswitches.$n) ge lo) * (v(xswitches.$n) le hi)
    let unlatched = unlatched + (v(xswitches2.$n) ge lo) * (v(xswitches2.$n) le hi)
  end
  if unlatched gt 0
    echo "Error: $&unlatched latches of the array lost their state in the operating point at code $c"
  end
  if (array_code ne $c) or (data_code ne $c) or (cm_array_code ne $c)
    echo "Error: data code $&data_code, the arrays hold $&array_code and $&cm_array_code, not $c"
  end

  * the level the code sets, about (2 code - 32) 15.625 mV; at mid-scale it is the offset
  let dc_out_mv = 1e3 * (v(outp) - v(outn))
  let out_cm_v = (v(outp) + v(outn)) / 2
  let x_cm_v = (v(xp) + v(xn)) / 2
  echo "array_code_c$c = $&array_code"
  echo "dc_out_mv_c$c = $&dc_out_mv"
  echo "out_cm_v_c$c = $&out_cm_v"
  echo "x_cm_v_c$c = $&x_cm_v"
  if $c eq 16
    let out_offset_mv = dc_out_mv
    let ota_offset_mv = 1e3 * (v(gp) - v(gn))
    let ibota_ua = 1e6 * i(vibota)
    echo "out_offset_mv = $&out_offset_mv"
    echo "ota_offset_mv = $&ota_offset_mv"
    echo "ibota_ua = $&ibota_ua"
  end

  * voltage injection
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vbn[acphase] = 180
  alter @vbc[acmag] = 1
  ac dec 40 10 2g
  set acv = $curplot
  let tv = -(v(vgp) - v(vgn)) / (v(gp) - v(gn))
  let tvc = -v(cmr) / v(cmf)
  let gain = (v(outp) - v(outn)) / (v(gn) - v(gp))

  * current injection
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @vbc[acmag] = 0
  alter @ibp[acmag] = 0.5
  alter @ibn[acmag] = 0.5
  alter @ibn[acphase] = 180
  alter @ibc[acmag] = 1
  ac dec 40 10 2g
  let idm = i(vbp) - i(vbn)
  let ti = idm / (1 - idm)
  let tic = i(vbc) / (1 - i(vbc))

  let t = ({$acv}.tv * ti - 1) / ({$acv}.tv + ti + 2)
  let tc = ({$acv}.tvc * tic - 1) / ({$acv}.tvc + tic + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let tcdb = db(tc)
  let tcph = 180 / pi * cph(tc)
  let adb = db({$acv}.gain)
  let amag = mag({$acv}.gain)

  meas ac ugf_c$c when tdb = 0 fall = 1
  meas ac phase_at_ugf_c$c find tph at = ugf_c$c
  meas ac cm_ugf_c$c when tcdb = 0 fall = 1
  meas ac cm_phase_at_ugf_c$c find tcph at = cm_ugf_c$c
  meas ac dc_gain_db_c$c find adb at = 10
  meas ac loop_gain_db_c$c find tdb at = 10
  meas ac cm_loop_gain_db_c$c find tcdb at = 10
  meas ac gain_1meg_c$c find amag at = 1e6

  let pm_deg = 180 + phase_at_ugf_c$c
  let cm_pm_deg = 180 + cm_phase_at_ugf_c$c
  let ugf_mhz = ugf_c$c / 1e6
  let cm_ugf_mhz = cm_ugf_c$c / 1e6
  let gbw_mhz = gain_1meg_c$c
  echo "pm_deg_c$c = $&pm_deg"
  echo "cm_pm_deg_c$c = $&cm_pm_deg"
  echo "ugf_mhz_c$c = $&ugf_mhz"
  echo "cm_ugf_mhz_c$c = $&cm_ugf_mhz"
  echo "gbw_mhz_c$c = $&gbw_mhz"
  let const.pm_worst = min(const.pm_worst, pm_deg)
  let const.cm_pm_worst = min(const.cm_pm_worst, cm_pm_deg)

  * output noise in the band, differential, with the array, bias and trim dac making theirs
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  alter @ibc[acmag] = 0
  alter @iin[acmag] = 1
  noise v(outp, outn) iin dec 20 1k 2.5meg
  let noise_uv = 1e6 * onoise_total
  echo "noise_uv_c$c = $&noise_uv"
end

* the worst of the three codes
setplot const
let pm_deg = pm_worst
let cm_pm_deg = cm_pm_worst
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
