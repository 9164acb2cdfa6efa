houvex loop gain of the filter amplifier, differential and common mode
.include $ROOT/spice/lpf.spice
.param code=16

vsup vdd 0 {vdd}

* each loop is broken by a series voltage and a shunt current probe, driven in two ac runs,
* and its gain is t = (tv ti - 1) / (tv + ti + 2)

* differential loop: ota in the filter, broken at its inputs
ibias vdd ib 20u
xrc vdd 0 xp xn vgp vgn outp outn lpf_rc
xamp vdd 0 gn gp outp outn ib ota
vbp gp vgp dc 0 ac 0
vbn gn vgn dc 0 ac 0
ibp 0 gp dc 0 ac 0
ibn 0 gn dc 0 ac 0

* array at a static code (mid-scale unless swept), trim dac at zero, output load
isp xp 0 {code*20u}
isn xn 0 {(32-code)*20u}
cxp xp 0 0.6p
cxn xn 0 0.6p
itp vgp 0 5u
itn vgn 0 5u
cgp vgp 0 0.1p
cgn vgn 0 0.1p
* 10k across, 2 pF and the comparator's 20 fF on each side
rout outp outn 10k
cop outp 0 2.02p
con outn 0 2.02p

* common-mode loop: a second filter whose ota is built from its two halves, broken at the cm sense node
ibias2 vdd ib2 20u
xrc2 vdd 0 xp2 xn2 vgp2 vgn2 outp2 outn2 lpf_rc
xcore2 vdd 0 vgn2 vgp2 outp2 outn2 ib2 cmf ota_core
xsense2 0 outp2 outn2 cmr ota_sense
vbc cmf cmr dc 0 ac 0
ibc 0 cmf dc 0 ac 0

isp2 xp2 0 {code*20u}
isn2 xn2 0 {(32-code)*20u}
cxp2 xp2 0 0.6p
cxn2 xn2 0 0.6p
itp2 vgp2 0 5u
itn2 vgn2 0 5u
cgp2 vgp2 0 0.1p
cgn2 vgn2 0 0.1p
rout2 outp2 outn2 10k
cop2 outp2 0 2.02p
con2 outn2 0 2.02p

.control

* operating point: offsets at mid-scale
op
let out_offset_mv = 1e3 * (v(outp) - v(outn))
let ota_offset_mv = 1e3 * (v(gp) - v(gn))
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_offset_mv = $&out_offset_mv"
echo "ota_offset_mv = $&ota_offset_mv"
echo "out_cm_v = $&out_cm_v"

* voltage injection
alter @vbp[acmag] = 0.5
alter @vbn[acmag] = 0.5
alter @vbn[acphase] = 180
alter @vbc[acmag] = 1
ac dec 40 10 2g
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

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tc = (ac1.tvc * tic - 1) / (ac1.tvc + tic + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)
let adb = db(ac1.gain)
let amag = mag(ac1.gain)

meas ac ugf when tdb = 0 fall = 1
meas ac phase_at_ugf find tph at = ugf
meas ac cm_ugf when tcdb = 0 fall = 1
meas ac cm_phase_at_ugf find tcph at = cm_ugf
meas ac dc_gain_db find adb at = 10
meas ac loop_gain_db find tdb at = 10
meas ac cm_loop_gain_db find tcdb at = 10
meas ac gain_1meg find amag at = 1e6

let pm_deg = 180 + phase_at_ugf
let cm_pm_deg = 180 + cm_phase_at_ugf
let ugf_mhz = ugf / 1e6
let cm_ugf_mhz = cm_ugf / 1e6
let gbw_mhz = gain_1meg
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"

* output noise in the band, differential, from the array's input
alter @ibp[acmag] = 0
alter @ibn[acmag] = 0
alter @ibc[acmag] = 0
alter @isp[acmag] = 1
noise v(outp, outn) isp dec 20 1k 2.5meg
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"
.endc
.end
