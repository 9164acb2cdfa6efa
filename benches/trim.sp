Houvex trim DAC: static transfer, range and DNL at the virtual grounds

* the filter holds its virtual grounds between 0.82 and 0.95 V; the bench
* holds them instead and reads the current that the DAC sinks from each
.param vground = 0.9
Vdd vdd 0 {vdd}
Ib1 vdd ib 10u
Vgp vgp 0 {vground}
Vgn vgn 0 {vground}

* trim code through kit buffers, as the calibration logic drives it
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Rc0 c0 d0 50
Rc1 c1 d1 50
Rc2 c2 d2 50
Rc3 c3 d3 50
Rc4 c4 d4 50
Rc5 c5 d5 50
Xb0 d0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xb1 d1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xb2 d2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xb3 d3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xb4 d4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xb5 d5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

Xdut vdd 0 ib trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn trim_dac

* output-referred scale: R3 + R2 is 1562 ohm of res_high_po at tt; this one
* is too, follows corner and temperature as they do, and is wide enough that
* its own mismatch stays near 0.2 %
Ir 0 rr 100u
XRr rr 0 0 sky130_fd_pr__res_high_po_5p73 l=26.29

.control
* vectors live in the constants plot, so each op keeps them
op
setplot const
let rscale = op1.v(rr) / 100u
let vsup = op1.v(vdd)
let level = vector(64)
let supply = 0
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
  * current sunk from VGP less that from VGN
  let const.level[const.code] = i(vgn) - i(vgp)
  if code eq 32
    let const.supply = 10u - i(vgp) - i(vgn)
  end
  let const.code = const.code + 1
end
setplot const

let lsb = (level[63] - level[0]) / 63
let steps = (level[1,63] - level[0,62]) / lsb - 1
let dnl_lsb = vecmax(abs(steps))
let range_mv = (level[63] - level[0]) / 2 * rscale * 1000
let lsb_mv = lsb * rscale * 1000
let zero_lsb = level[32] / lsb
let unit_na = lsb / 2 * 1e9
let current_ua = supply * 1e6
let rfactor = rscale / 1562

echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "zero_lsb = $&zero_lsb"
echo "unit_na = $&unit_na"
echo "current_ua = $&current_ua"
echo "rfactor = $&rfactor"
.endc

.end
