houvex filter start-up from the low state and from a slow supply ramp
.include $ROOT/spice/lpf.spice

* copy a: supply up, held in the low state until 2 us
* switches hold the outputs at vss and the first-stage outputs at vdd through the operating point,
* so every bias node starts settled, then let go
vsupa vdda 0 {vdd}
ibiasa vdda iba 20u
xa vdda 0 xpa xna vgpa vgna outpa outna iba lpf
vhold hold 0 pwl(0 1 2u 1 2.01u 0)
sha1 outpa 0 hold 0 clamp
sha2 outna 0 hold 0 clamp
sha3 xa.xamp.xcore.o1p vdda hold 0 clamp
sha4 xa.xamp.xcore.o1n vdda hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e12

* copy b: supply ramps from 0 in 1 ms, every node starts at 0
* the ramp is slow enough that nothing escapes the low state through the miller capacitors
vsupb vddb 0 pwl(0 0 1m {vdd})
ibiasb vddb ibb 20u
xb vddb 0 xpb xnb vgpb vgnb outpb outnb ibb lpf

* array at mid-scale as nmos sinks, which lose their current as x falls; trim dac as small sinks
irefa vdda nra 20u
xmra nra nra 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa xpa nra 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmna xna nra 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmtpa vgpa nra 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtna vgna nra 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cxpa xpa 0 0.6p
cxna xna 0 0.6p
irefb vddb nrb 20u
xmrb nrb nrb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb xpb nrb 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmnb xnb nrb 0 0 sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmtpb vgpb nrb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtnb vgnb nrb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cxpb xpb 0 0.6p
cxnb xnb 0 0.6p

* output loads: 10k across, 2 pF and the comparator's 20 fF on each side
routa outpa outna 10k
copa outpa 0 2.02p
cona outna 0 2.02p
routb outpb outnb 10k
copb outpb 0 2.02p
conb outnb 0 2.02p

.tran 0.1u 1.1m 0 1u

.control
save outpa outna outpb outnb
run
let cma = (v(outpa) + v(outna)) / 2
let cmb = (v(outpb) + v(outnb)) / 2
let dma = v(outpa) - v(outna)
let dmb = v(outpb) - v(outnb)
meas tran held_low_cm_v find cma at = 1.9u
meas tran held_out_cm_v find cma at = 1.1m
meas tran ramp_out_cm_v find cmb at = 1.1m
meas tran held_out_diff find dma at = 1.1m
meas tran ramp_out_diff find dmb at = 1.1m

* the worse copy
let out_cm_v = min(held_out_cm_v, ramp_out_cm_v)
let out_diff_mv = 1e3 * max(abs(held_out_diff), abs(ramp_out_diff))
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
