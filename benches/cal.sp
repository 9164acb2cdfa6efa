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

* 1 in the mismatch runs, 0 at the corners: the repeated reading and the settling record are made at
* the corners alone (cal_repeat is judged there, and the datasheet plots the tt run's record)
vmm mm 0 {MC_MM_SWITCH}

.save v(outp) v(outn) v(done) v(sat) v(vdda) v(vref) i(vdda) v(mm)
* two settings: up to done, device bypass and chgtol 1e-13, which in run 22 at tt left the
* comparator's input within 0.05 mV of a run without them at every strobe, but the loaded
* code of several mismatch runs follows the setting (docs/design-notes.md, Open); from done on, where the
* residual is read, no bypass, the default chgtol and reltol 1e-4, which reads within 0.003 mV of
* reltol 1e-6 (1e-3 read 0.05 to 0.1 mV off). xtrtol: the logic's xspice ports would otherwise cut
* trtol to 1
.option xtrtol=7 klu bypass=1 chgtol=1e-13
.tran 1n 10.65u 0 25n uic
.control
stop when v(done) > 0.8
run
* a run whose done never rose has ended here: a further resume would start it again from zero
let tnow = time[length(time) - 1]
let mismatch = v(mm)[0]
if tnow < 10.6u
  delete all
  option bypass=0 chgtol=1e-14 reltol=1e-4
  * a mismatch run ends after its one reading, 0.5 us after done, a corner run after its power
  * reading, 0.9 us after done
  let tend = tnow + 0.9u
  if mismatch > 0.5
    let tend = tnow + 0.5u
  end
  stop when time > $&tend
  resume
end
let vd = v(outp) - v(outn)
* for the datasheet's settling plot
if mismatch < 0.5
  set wr_singlescale
  wrdata cal.txt vd v(done)
end
let pa = -i(vdda) * v(vdda)
meas tran before avg vd from=1.6u to=2.0u
let half = mean(v(vref)) / 2
meas tran tdone when v(done)=$&half rise=1
* 0.25 us after done, six of the filter's 40 ns time constants, for the last trim step to settle
* (in mismatch runs 3, 22 and 30 at tt the reading from 0.25 us and the one from 0.45 us agree
* within 0.0004 mV), then four periods, an even count that cancels the mid-scale ripple (over 2, 4,
* 8 and 12 periods the same run reads within 0.0001 mV); at the corners the next four are read
* again to show the simulator's floor, and power over twelve; a later done runs past the end and
* voids the run
let t1 = tdone + 0.25u
let t2 = tdone + 0.45u
let t3 = tdone + 0.65u
let t4 = tdone + 0.85u
meas tran after avg vd from=$&t1 to=$&t2
let offset_before_mv = 1000 * before
let residual_mv = 1000 * abs(after)
if mismatch < 0.5
  meas tran again avg vd from=$&t2 to=$&t3
  meas tran pavg avg pa from=$&t1 to=$&t4
  let repeat_mv = 1000 * abs(again - after)
  let power_mw = 1000 * (pavg + 20u * mean(v(vref)))
  echo "repeat_mv = $&repeat_mv"
  echo "power_mw = $&power_mw"
end
* rising clock edges from reset release to done, counting the first at 2.025 us
let done_cycles = floor((tdone - 2.025u) / 50n) + 1
echo "offset_before_mv = $&offset_before_mv"
echo "residual_mv = $&residual_mv"
echo "done_cycles = $&done_cycles"
.endc
.end
