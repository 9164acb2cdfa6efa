Houvex static linearity: 33 thermometer codes through the whole circuit
.include $ROOT/spice/houvex.spice
.include $ROOT/build/patterns/static.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/hold.inc
.include $ROOT/benches/load.inc

* supply ramp from zero: five lead steps give start-up and the vbn filter time to settle
vdda vdda 0 PWL(0 0 1u {vdd})
vdig vdig 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u

xdut vdda 0 clk iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ trim0 trim1 trim2 trim3 trim4 trim5 swap strobe cmp outp outn houvex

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
