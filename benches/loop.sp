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
+ c16_1 c17_1 c18_1 c19_1 c20_1 c21_1 c22_1 c23_1 c24_1 c25_1 c26_1 c27_1 c28_1 c29_1 c30_1 c31_1 iop_1 ion_1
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
+ c16_2 c17_2 c18_2 c19_2 c20_2 c21_2 c22_2 c23_2 c24_2 c25_2 c26_2 c27_2 c28_2 c29_2 c30_2 c31_2 iop_2 ion_2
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

* each element's slave output S<k> is held from the bench, in the element's state (s low steers to
* iop); with the clock low the master follows its data line and the slave's write path is off, so the
* source sets the pair's state and carries only leakage: no starting point inside the switches
.func sk(k) {vdd-dk(k)}
vs0_1 s0_1 0 {sk(0)}
vs1_1 s1_1 0 {sk(1)}
vs2_1 s2_1 0 {sk(2)}
vs3_1 s3_1 0 {sk(3)}
vs4_1 s4_1 0 {sk(4)}
vs5_1 s5_1 0 {sk(5)}
vs6_1 s6_1 0 {sk(6)}
vs7_1 s7_1 0 {sk(7)}
vs8_1 s8_1 0 {sk(8)}
vs9_1 s9_1 0 {sk(9)}
vs10_1 s10_1 0 {sk(10)}
vs11_1 s11_1 0 {sk(11)}
vs12_1 s12_1 0 {sk(12)}
vs13_1 s13_1 0 {sk(13)}
vs14_1 s14_1 0 {sk(14)}
vs15_1 s15_1 0 {sk(15)}
vs16_1 s16_1 0 {sk(16)}
vs17_1 s17_1 0 {sk(17)}
vs18_1 s18_1 0 {sk(18)}
vs19_1 s19_1 0 {sk(19)}
vs20_1 s20_1 0 {sk(20)}
vs21_1 s21_1 0 {sk(21)}
vs22_1 s22_1 0 {sk(22)}
vs23_1 s23_1 0 {sk(23)}
vs24_1 s24_1 0 {sk(24)}
vs25_1 s25_1 0 {sk(25)}
vs26_1 s26_1 0 {sk(26)}
vs27_1 s27_1 0 {sk(27)}
vs28_1 s28_1 0 {sk(28)}
vs29_1 s29_1 0 {sk(29)}
vs30_1 s30_1 0 {sk(30)}
vs31_1 s31_1 0 {sk(31)}
vs0_2 s0_2 0 {sk(0)}
vs1_2 s1_2 0 {sk(1)}
vs2_2 s2_2 0 {sk(2)}
vs3_2 s3_2 0 {sk(3)}
vs4_2 s4_2 0 {sk(4)}
vs5_2 s5_2 0 {sk(5)}
vs6_2 s6_2 0 {sk(6)}
vs7_2 s7_2 0 {sk(7)}
vs8_2 s8_2 0 {sk(8)}
vs9_2 s9_2 0 {sk(9)}
vs10_2 s10_2 0 {sk(10)}
vs11_2 s11_2 0 {sk(11)}
vs12_2 s12_2 0 {sk(12)}
vs13_2 s13_2 0 {sk(13)}
vs14_2 s14_2 0 {sk(14)}
vs15_2 s15_2 0 {sk(15)}
vs16_2 s16_2 0 {sk(16)}
vs17_2 s17_2 0 {sk(17)}
vs18_2 s18_2 0 {sk(18)}
vs19_2 s19_2 0 {sk(19)}
vs20_2 s20_2 0 {sk(20)}
vs21_2 s21_2 0 {sk(21)}
vs22_2 s22_2 0 {sk(22)}
vs23_2 s23_2 0 {sk(23)}
vs24_2 s24_2 0 {sk(24)}
vs25_2 s25_2 0 {sk(25)}
vs26_2 s26_2 0 {sk(26)}
vs27_2 s27_2 0 {sk(27)}
vs28_2 s28_2 0 {sk(28)}
vs29_2 s29_2 0 {sk(29)}
vs30_2 s30_2 0 {sk(30)}
vs31_2 s31_2 0 {sk(31)}
* the array's current into each summing node, read at the switches' ports IOP and ION
vip_1 xp iop_1 dc 0
vin_1 xn ion_1 dc 0
vip_2 xp2 iop_2 dc 0
vin_2 xn2 ion_2 dc 0

* starting points on the filter's nets, the amplifier's first stage (outputs, tail and common-mode
* control; without the tail newton takes twice the time), the bias and the comparators' preamplifier
* outputs, so that newton converges directly at every corner and code; the control section sets them
* again from each code's first op. none lies inside the switches or the comparator, whose states the
* bench sets at their ports
.param n_xp={vdd/2} n_xn={vdd/2} n_vgp={vdd/2} n_vgn={vdd/2}
.param n_gp={vdd/2} n_gn={vdd/2} n_outp={vdd/2+(code-16)*15.625m} n_outn={vdd/2-(code-16)*15.625m}
.param n_xp2={vdd/2} n_xn2={vdd/2} n_vgp2={vdd/2} n_vgn2={vdd/2}
.param n_cmf={vdd/2} n_cmr={vdd/2} n_outp2={vdd/2+(code-16)*15.625m} n_outn2={vdd/2-(code-16)*15.625m}
.param na_o1p={vdd-0.7} nb_o1p={vdd-0.7} na_o1n={vdd-0.7} nb_o1n={vdd-0.7} na_cmc={vdd-1} nb_cmc={vdd-1} na_tail=0.24 nb_tail=0.24
.nodeset v(xp)={n_xp} v(xn)={n_xn} v(vgp)={n_vgp} v(vgn)={n_vgn}
.nodeset v(gp)={n_gp} v(gn)={n_gn} v(outp)={n_outp} v(outn)={n_outn}
.nodeset v(xp2)={n_xp2} v(xn2)={n_xn2} v(vgp2)={n_vgp2} v(vgn2)={n_vgn2}
.nodeset v(cmf)={n_cmf} v(cmr)={n_cmr} v(outp2)={n_outp2} v(outn2)={n_outn2}
.nodeset v(xamp.xcore.o1p)={na_o1p} v(xamp.xcore.o1n)={na_o1n} v(xamp.xcore.cmc)={na_cmc} v(xamp.xcore.tail)={na_tail}
.nodeset v(xcore2.o1p)={nb_o1p} v(xcore2.o1n)={nb_o1n} v(xcore2.cmc)={nb_cmc} v(xcore2.tail)={nb_tail}
.nodeset v(iref)=0.85 v(vbn)=0.85 v(vbc)=1.3 v(iref2)=0.85 v(vbn2)=0.85 v(vbc2)=1.3
* the comparator's preamplifier outputs: at the end codes one side takes the whole tail, its input
* device in triode with its drain about 0.45 V under its gate, the other side sits at VDD
.param ncmp_pa={code<16 ? vdd/2+(16-code)*15.625m-0.45 : code>16 ? vdd : vdd-0.75}
.param ncmp_pb={code>16 ? vdd/2+(code-16)*15.625m-0.45 : code<16 ? vdd : vdd-0.75}
.nodeset v(cmp_pa)={ncmp_pa} v(cmp_pb)={ncmp_pb} v(cmp2_pa)={ncmp_pa} v(cmp2_pb)={ncmp_pb}

.control
* if newton fails from the starting points, gmin and source stepping and then a transient op from
* the last iterate take over: minutes a run, so the starting points are kept good enough to avoid it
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
    alterparam na_tail = 0.24
    alterparam nb_tail = 0.24
    let vn = vsup
    let vl = vh + abs(vo) - 0.45
    if $c gt 16
      alterparam ncmp_pa = $&vn
      alterparam ncmp_pb = $&vl
    end
    if $c lt 16
      alterparam ncmp_pa = $&vl
      alterparam ncmp_pb = $&vn
    end
    if $c eq 16
      let vn = vsup - 0.75
      alterparam ncmp_pa = $&vn
      alterparam ncmp_pb = $&vn
    end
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
  foreach n o1p o1n cmc tail
    let vn = v(xamp.xcore.$n)
    alterparam na_$n = $&vn
    let vn = v(xcore2.$n)
    alterparam nb_$n = $&vn
  end
  foreach n pa pb
    let vn = (v(cmp_$n) + v(cmp2_$n)) / 2
    alterparam ncmp_$n = $&vn
  end
  reset
  op

  * the code the switches steer, read at their ports: each element sinks one unit from IOP or ION
  let data_code = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let data_code = data_code + (v(d$k) gt v(vdd) / 2)
  end
  let array_code = floor(32 * i(vip_1) / (i(vip_1) + i(vin_1)) + 0.5)
  let cm_array_code = floor(32 * i(vip_2) / (i(vip_2) + i(vin_2)) + 0.5)
  if (array_code ne $c) or (data_code ne $c) or (cm_array_code ne $c)
    echo "Error: data code $&data_code, the arrays steer $&array_code and $&cm_array_code, not $c"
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
