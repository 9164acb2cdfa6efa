Houvex power-up calibration: supply ramp, reset, cal_ctrl acting, array rotating at mid-scale
.include $ROOT/build/patterns/midscale.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/cal_logic.inc

* supply ramp from zero shows start-up
vdda vdda 0 PWL(0 0 1u {vdd})

* reset released between clock edges, 40 periods after the ramp starts
vrst rstn_src 0 PWL(0 0 2.01u 0 2.0102u {vdd})
rrst rstn_src rstn_in 50

.save v(outp) v(outn) v(done) v(sat) v(vdda) v(vref) i(vdda)
* klu and device bypass for speed; the logic's xspice ports would otherwise cut trtol to 1
.option xtrtol=7 klu bypass=1
.tran 1n 10.85u 0 10n uic
.control
run
let vd = v(outp) - v(outn)
let pa = -i(vdda) * v(vdda)
meas tran before avg vd from=1.6u to=2.0u
let half = mean(v(vref)) / 2
meas tran tdone when v(done)=$&half rise=1
meas tran after avg vd from=10.0u to=10.8u
meas tran pavg avg pa from=10.0u to=10.8u
let offset_before_mv = 1000 * before
let residual_mv = 1000 * abs(after)
* rising clock edges from reset release to done, counting the first at 2.025 us
let done_cycles = floor((tdone - 2.025u) / 50n) + 1
let power_mw = 1000 * (pavg + 20u * mean(v(vref)))
echo "offset_before_mv = $&offset_before_mv"
echo "residual_mv = $&residual_mv"
echo "done_cycles = $&done_cycles"
echo "power_mw = $&power_mw"
.endc
.end
