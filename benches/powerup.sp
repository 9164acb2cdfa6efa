Houvex power-up sequence: IREF ramping with the supply, reset released as the ramp ends, cal_ctrl acting
.include $ROOT/build/patterns/midscale.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/cal_logic.inc

vdda vdda 0 PWL(0 0 1u {vdd})

* takes back the reference's 20 uA until the ramp ends, so IREF ramps with the supply
iramp iref vref PWL(0 20u 1u 0)

* reset released between clock edges as the ramp ends; the first rising edge is at 1.025 us
vrst rstn_src 0 PWL(0 0 1.01u 0 1.0102u {vdd})
rrst rstn_src rstn_in 50

.save v(outp) v(outn) v(done) v(strobe) v(vref) v(xdut.vbn)
* as in the cal bench: the ramp and the search with device bypass and chgtol 1e-13 (its floor in the
* mismatch runs is open: docs/design-notes.md); from done on, where the residual is read, no bypass, the default chgtol and reltol 1e-4.
* xtrtol: the logic's xspice ports would otherwise cut trtol to 1
.option xtrtol=7 klu bypass=1 chgtol=1e-13
.tran 1n 8.45u 0 25n uic
.control
stop when v(done) > 0.8
run
* a run whose done never rose has ended here: a further resume would start it again from zero
let tnow = time[length(time) - 1]
if tnow < 8.4u
  delete all
  option bypass=0 chgtol=1e-14 reltol=1e-4
  resume
end
let vd = v(outp) - v(outn)
let half = mean(v(vref)) / 2
meas tran tdone when v(done)=$&half rise=1
meas tran tstrobe when v(strobe)=$&half rise=1
meas tran vbn_first find v(xdut.vbn) at=$&tstrobe
* 0.25 us after done for the last trim step to settle, then four periods, an even count that
* cancels the mid-scale ripple, as in the cal bench; a later done runs past the end and voids the run
let t1 = tdone + 0.25u
let t2 = tdone + 0.45u
meas tran after avg vd from=$&t1 to=$&t2
meas tran vbn_end avg v(xdut.vbn) from=$&t1 to=$&t2
let residual_mv = 1000 * abs(after)
let done_cycles = floor((tdone - 1.025u) / 50n) + 1
let vbn_short_mv = 1000 * (vbn_end - vbn_first)
echo "residual_mv = $&residual_mv"
echo "done_cycles = $&done_cycles"
echo "vbn_short_mv = $&vbn_short_mv"
.endc
.end
