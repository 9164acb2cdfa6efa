houvex filter start-up from the low state and from a slow supply ramp, with the whole circuit as its load
.include $ROOT/spice/houvex.spice

* two copies of the whole circuit, array at mid-scale (data lines 0 to 15 high), trim code 32,
* swap and strobe low; every line through 50 ohm from a steady level or the ramp

* copy a: supply up in 1 us, mid-scale loaded by one clock pulse, held in the low state until
* 10 us so that every bias node settles first (vbn's 0.3 us, the ota's mirrors), then let go;
* ideal switches, a bench fixture only, hold the outputs at vss and the first-stage outputs at vdd
vsupa vdda 0 pwl(0 0 1u {vdd})
vhia hia 0 pwl(0 0 1u {vdd})
* the reference current, 20 uA up to its compliance at its own supply
biref1 vdda iba i = 20u * (1 - exp(-max(v(vdda) - v(iba), 0) / 50m))
* one 25 ns clock pulse at 3 us, whatever state the ramp left in the latches; then low
vcka ckpa 0 pwl(0 0 3u 0 3.001u {vdd} 3.025u {vdd} 3.026u 0)
vhold hold 0 pwl(0 1 10u 1 10.01u 0)
sha1 outpa 0 hold 0 clamp
sha2 outna 0 hold 0 clamp
sha3 xa.xfilter.xamp.xcore.o1p vdda hold 0 clamp
sha4 xa.xfilter.xamp.xcore.o1n vdda hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12
xa vdda 0 cka iba da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 da16 da17 da18 da19 da20 da21 da22 da23 da24 da25 da26 da27 da28 da29 da30 da31
+ ta0 ta1 ta2 ta3 ta4 ta5 loa loa cmpa outpa outna houvex
rda0 hia da0 50
rda1 hia da1 50
rda2 hia da2 50
rda3 hia da3 50
rda4 hia da4 50
rda5 hia da5 50
rda6 hia da6 50
rda7 hia da7 50
rda8 hia da8 50
rda9 hia da9 50
rda10 hia da10 50
rda11 hia da11 50
rda12 hia da12 50
rda13 hia da13 50
rda14 hia da14 50
rda15 hia da15 50
rda16 zero da16 50
rda17 zero da17 50
rda18 zero da18 50
rda19 zero da19 50
rda20 zero da20 50
rda21 zero da21 50
rda22 zero da22 50
rda23 zero da23 50
rda24 zero da24 50
rda25 zero da25 50
rda26 zero da26 50
rda27 zero da27 50
rda28 zero da28 50
rda29 zero da29 50
rda30 zero da30 50
rda31 zero da31 50
rta0 zero ta0 50
rta1 zero ta1 50
rta2 zero ta2 50
rta3 zero ta3 50
rta4 zero ta4 50
rta5 hia ta5 50
rcka ckpa cka 50
rloa zero loa 50
vzero zero 0 0

* copy b: supply ramps from 0 in 1 ms, the high lines with it, clock held low
* the ramp is slow enough that nothing escapes the low state through the miller capacitors
vsupb vddb 0 pwl(0 0 1m {vdd})
vhib hib 0 pwl(0 0 1m {vdd})
biref2 vddb ibb i = 20u * (1 - exp(-max(v(vddb) - v(ibb), 0) / 50m))
xb vddb 0 ckb ibb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31
+ tb0 tb1 tb2 tb3 tb4 tb5 lob lob cmpb outpb outnb houvex
rdb0 hib db0 50
rdb1 hib db1 50
rdb2 hib db2 50
rdb3 hib db3 50
rdb4 hib db4 50
rdb5 hib db5 50
rdb6 hib db6 50
rdb7 hib db7 50
rdb8 hib db8 50
rdb9 hib db9 50
rdb10 hib db10 50
rdb11 hib db11 50
rdb12 hib db12 50
rdb13 hib db13 50
rdb14 hib db14 50
rdb15 hib db15 50
rdb16 zero db16 50
rdb17 zero db17 50
rdb18 zero db18 50
rdb19 zero db19 50
rdb20 zero db20 50
rdb21 zero db21 50
rdb22 zero db22 50
rdb23 zero db23 50
rdb24 zero db24 50
rdb25 zero db25 50
rdb26 zero db26 50
rdb27 zero db27 50
rdb28 zero db28 50
rdb29 zero db29 50
rdb30 zero db30 50
rdb31 zero db31 50
rtb0 zero tb0 50
rtb1 zero tb1 50
rtb2 zero tb2 50
rtb3 zero tb3 50
rtb4 zero tb4 50
rtb5 hib tb5 50
rckb zero ckb 50
rlob zero lob 50

* output loads: 10k across and 2 pF on each side, the upconverter's input
routa outpa outna 10k
copa outpa 0 2p
cona outna 0 2p
routb outpb outnb 10k
copb outpb 0 2p
conb outnb 0 2p

* from all nodes at zero: both copies start with their supplies, so no operating point is needed
.tran 0.1u 1.1m 0 1u uic

.control
save outpa outna outpb outnb vdda
foreach n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
  save xa.$n xb.$n
end
run
let cma = (v(outpa) + v(outna)) / 2
let cmb = (v(outpb) + v(outnb)) / 2
let dma = v(outpa) - v(outna)
let dmb = v(outpb) - v(outnb)
* held low just before release, then 1 ms after release and 0.1 ms after the ramp ends
meas tran held_low_cm_v find cma at = 9.9u
meas tran held_out_cm_v find cma at = 1.01m
meas tran ramp_out_cm_v find cmb at = 1.1m
meas tran held_out_diff find dma at = 1.01m
meas tran ramp_out_diff find dmb at = 1.1m

* the codes the latches hold at the end: copy a's must still be its data's; copy b's come
* from the ramp, since no clock edge loads them
let last = length(time) - 1
let vs = v(vdda)
let lo = vs[last] / 4
let code_a = 0
let code_b = 0
let unlatched = 0
foreach n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
  let sa = v(xa.$n)
  let sb = v(xb.$n)
  let code_a = code_a + (sa[last] lt lo)
  let code_b = code_b + (sb[last] lt lo)
  let unlatched = unlatched + (sa[last] ge lo) * (sa[last] le 3 * lo)
  let unlatched = unlatched + (sb[last] ge lo) * (sb[last] le 3 * lo)
end
* element by element: data high leaves s low, data low leaves s high
let off_data = 0
foreach n s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
  let sa = v(xa.$n)
  let off_data = off_data + (sa[last] gt lo)
end
foreach n s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31
  let sa = v(xa.$n)
  let off_data = off_data + (sa[last] lt 3 * lo)
end
if (code_a ne 16) or (off_data gt 0) or (unlatched gt 0)
  echo "Error: copy a's array holds code $&code_a, $&off_data elements off their data, $&unlatched latches unresolved"
end
echo "ramp_array_code = $&code_b"

* the worse copy; the level only from copy a, whose code is known
let out_cm_v = min(held_out_cm_v, ramp_out_cm_v)
let out_diff_mv = 1e3 * abs(held_out_diff)
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
