Houvex trim DAC: static transfer, range and zero read at the filter's differential output

* the trim DAC at its place in the filter: it sinks its currents from the amplifier's virtual
* grounds VGP and VGN, and the output moves by R2 + R3 + R2 R3 / RL per ampere (RL carries part of
* it), so the range, the step and the zero are read where the calibration sees them
.include $ROOT/spice/lpf.spice
vsup vdd 0 {vdd}

* the filter with the load of the top cell (10k across, 2 pF each side)
xlpf vdd 0 xp xn vgp vgn outp outn ibota lpf
rout outp outn 10k
cop outp 0 2p
con outn 0 2p
iota vdd ibota 20u

* the array at mid-scale: 16 units of 20 uA into each summing node; its cascoded output
* conductance is negligible beside RL, so ideal sinks stand in for it
iarp xp 0 320u
iarn xn 0 320u

* the trim DAC, its currents read through 0 V probes at its VGP and VGN
ib1 vdd ib 10u
xdut vdd 0 ib trim0 trim1 trim2 trim3 trim4 trim5 tgp tgn trim_dac
vtgp vgp tgp dc 0
vtgn vgn tgn dc 0

* trim code through kit buffers, as the calibration logic drives it
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
rc0 c0 d0 50
rc1 c1 d1 50
rc2 c2 d2 50
rc3 c3 d3 50
rc4 c4 d4 50
rc5 c5 d5 50
xb0 d0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xb1 d1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xb2 d2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xb3 d3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xb4 d4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xb5 d5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* starting points on the filter's nets and the amplifier's first-stage outputs and common-mode
* control, so that newton converges directly at every code (from zero it needs gmin or source
* stepping, a second or more each); the control section sets them from the reference's solution
.param n_xp={vdd/2} n_xn={vdd/2} n_vgp={vdd/2} n_vgn={vdd/2} n_outp={vdd/2} n_outn={vdd/2}
.param n_o1p={vdd-0.7} n_o1n={vdd-0.7} n_cmc={vdd-1}
.nodeset v(xp)={n_xp} v(xn)={n_xn} v(vgp)={n_vgp} v(vgn)={n_vgn} v(outp)={n_outp} v(outn)={n_outn}
.nodeset v(xlpf.xamp.xcore.o1p)={n_o1p} v(xlpf.xamp.xcore.o1n)={n_o1n} v(xlpf.xamp.xcore.cmc)={n_cmc}

* the zero is judged to 0.05 LSB, about 30 uV at the output; at tt newton's converged levels give the
* zero within 2e-5 LSB of a run at reltol 1e-6, far under a tenth of the limit, so the default
* tolerances stay, without device bypass
.option bypass=0

.control
* vectors live in the constants plot, so each op keeps them
setplot const
let vsup = 0
let vref = 0
let level = vector(64)
let tcur = vector(64)
let supply = 0
let out_cm_v = 0

* the reference: the trim DAC's bias off, so it sinks nothing and the output holds the filter's
* own offset, which every level is read against; its solution is the codes' starting point
alter ib1 dc = 0
op
let const.vsup = v(vdd)
let const.vref = v(outp) - v(outn)
foreach n xp xn vgp vgn outp outn
  let vn = v($n)
  alterparam n_$n = $&vn
end
foreach n o1p o1n cmc
  let vn = v(xlpf.xamp.xcore.$n)
  alterparam n_$n = $&vn
end
* the trim DAC's bias back on
reset

setplot const
let code = 0
while code lt 64
  setplot const
  let b0 = vsup * (code - 2 * floor(code / 2))
  let b1 = vsup * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = vsup * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = vsup * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = vsup * (floor(code / 16) - 2 * floor(code / 32))
  let b5 = vsup * floor(code / 32)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  * output level, and the differential current, sunk from VGP less that from VGN
  let const.level[const.code] = v(outp) - v(outn) - const.vref
  let const.tcur[const.code] = i(vtgp) - i(vtgn)
  if const.code eq 32
    * the DAC's whole current, its reference's included
    let const.supply = 10u + i(vtgp) + i(vtgn)
    let const.out_cm_v = (v(outp) + v(outn)) / 2
  end
  let const.code = const.code + 1
end
setplot const
let lsb = (level[63] - level[0]) / 63
let steps = (level[1,63] - level[0,62]) / lsb - 1
let dnl_lsb = vecmax(abs(steps))
let range_mv = abs(level[63] - level[0]) / 2 * 1000
let lsb_mv = abs(lsb) * 1000
let zero_lsb = level[32] / lsb
let unit_na = abs(tcur[63] - tcur[0]) / 126 * 1e9
let current_ua = supply * 1e6
* the trim's output-referred transresistance, R2 + R3 + R2 R3 / RL by hand
let rtrim_ohm = abs((level[63] - level[0]) / (tcur[63] - tcur[0]))

echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "zero_lsb = $&zero_lsb"
echo "unit_na = $&unit_na"
echo "current_ua = $&current_ua"
echo "rtrim_ohm = $&rtrim_ohm"
echo "out_cm_v = $&out_cm_v"
.endc

.end
