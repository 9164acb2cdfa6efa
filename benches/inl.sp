Houvex static linearity: 33 thermometer codes through the whole circuit
.include $ROOT/build/patterns/static.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* supply ramp from zero: five lead steps give start-up and the vbn filter time to settle
vdda vdda 0 PWL(0 0 1u {vdd})

.save v(outp) v(outn)
* klu and device bypass for speed
.option klu bypass=1
.tran 1n 38u 0 20n uic
.control
set wr_singlescale
run
wrdata inl.txt v(outp)-v(outn)
.endc
.end
