Houvex unit matching: one element at a time on the positive side, through the whole circuit
.include $ROOT/build/patterns/onehot.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* supply ramp from zero: five lead steps give start-up and the vbn filter time to settle
vdda vdda 0 PWL(0 0 1u {vdd})

.save v(outp) v(outn)
* klu and device bypass for speed
.option klu bypass=1
.tran 1n 37u 0 20n uic
.control
set wr_singlescale
run
wrdata unit.txt v(outp)-v(outn)
.endc
.end
