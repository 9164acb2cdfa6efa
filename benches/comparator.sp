Houvex comparator: offset, decision time, swap and preamplifier noise
.include $ROOT/benches/comparator.inc

.control
setplot const
* decision time at +-0.25 mV about the trip point: preset low, decide up,
* then decide down from high; each input settles 400 ns (8 clock cycles, as
* in the calibration) before its strobe
setplot const
let trip_v = offset_mv / 1000
alter vofs dc = $&trip_v
alter @vstep[pwl] = [ 0 -5m 45n -5m 45.2n 0.25m 470n 0.25m 470.2n -0.25m 900n -0.25m ]
alter @vstb[pwl] = [ 0 0 20n 0 20.2n $&high 40n $&high 40.2n 0 445n 0 445.2n $&high 465n $&high 465.2n 0 870n 0 870.2n $&high 890n $&high 890.2n 0 ]
tran 10p 900n
let half = const.vsup / 2
let vdiff_in = v(inp) - v(inn)
meas tran t_strobe_up when v(strobe) = $&half rise = 2
meas tran t_cmp_up when v(cmp) = $&half rise = 1 from = 440n
meas tran t_strobe_dn when v(strobe) = $&half rise = 3
meas tran t_cmp_dn when v(cmp) = $&half fall = 1 from = 865n
meas tran kick_max max vdiff_in from = 440n to = 469n
meas tran kick_min min vdiff_in from = 440n to = 469n
let const.up_ns = (t_cmp_up - t_strobe_up) * 1e9
let const.dn_ns = (t_cmp_dn - t_strobe_dn) * 1e9
let const.decide_ns = const.up_ns
if const.dn_ns gt const.up_ns
  let const.decide_ns = const.dn_ns
end
let const.kick_mv = (kick_max - kick_min) * 1000
* supply current while idle before a strobe, the bias current excluded
meas tran idle_supply avg i(vdd) from = 430n to = 440n
let const.supply_ua = -idle_supply * 1e6 - 10

* swap check at +-10 mV
setplot const
alter @vstep[pwl] = [ 0 0 1n 0 ]
alter @vstb[pwl] = [ 0 0 5n 0 5.2n $&high 20n $&high ]
let swap_ok = 1
let case = 0
while case lt 4
  setplot const
  let sw = floor(case / 2)
  let sign = 1 - 2 * (case - 2 * sw)
  let in_v = sign * 0.01
  let sw_v = sw * vsup
  alter vofs dc = $&in_v
  alter vswp dc = $&sw_v
  tran 20p 12n
  let expect = (1 + sign * (1 - 2 * const.sw)) / 2
  let got = v(cmp)[length(v(cmp)) - 1] gt const.vsup / 2
  if got ne expect
    let const.swap_ok = 0
  end
  let const.case = const.case + 1
end

* preamplifier noise, an estimate: ngspice's devices are silent in a
* transient, so the .noise of the static preamplifier with its swap switches
* is integrated from 100 kHz (slower drift cancels with the offset) and
* referred to the input by the low-frequency gain
setplot const
alter vofs dc = 0
alter vswp dc = 0
alter @vstb[pwl] = [ 0 0 1n 0 ]
ac lin 1 100k 100k
let const.gain = abs(v(pa) - v(pb))
noise v(pa,pb) vstep dec 20 100k 10g
let const.noise_mv = onoise_total / const.gain * 1000
setplot const

let mean_offset_mv = (offset_mv + offset_swap_mv) / 2
echo "offset_mv = $&offset_mv"
echo "offset_swap_mv = $&offset_swap_mv"
echo "mean_offset_mv = $&mean_offset_mv"
echo "decide_ns = $&decide_ns"
echo "swap_ok = $&swap_ok"
echo "kick_mv = $&kick_mv"
echo "preamp_gain = $&gain"
echo "noise_mv = $&noise_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
