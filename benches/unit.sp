Houvex unit matching: one element at a time on the positive side, through the whole circuit
.include $ROOT/build/patterns/onehot.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* supply ramp from zero: six lead steps give start-up and the vbn filter time to settle
vdda vdda 0 PWL(0 0 1u {vdd})

.save v(outp) v(outn)
* no device bypass: bypassed bias devices leave vbn up to 0.1 mV off and the levels wandering
* by 0.5 mV; a 50 ns step limit in place of 20 ns buys the time back on the static steps
.option klu bypass=0
.tran 1n 39u 0 50n uic
.control
set wr_singlescale
run
wrdata unit.txt v(outp)-v(outn)
.endc
.end
