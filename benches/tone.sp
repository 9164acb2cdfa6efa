Houvex main function: calibration, then a -3 dBFS modulated tone through the whole circuit
.include $ROOT/build/patterns/tone.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/cal_logic.inc

vdda vdda 0 PWL(0 0 1u {vdd})

vrst rstn_src 0 PWL(0 0 2.01u 0 2.0102u {vdd})
rrst rstn_src rstn_in 50

* the modulator leaves mid-scale at word 181, after done; the record is the last 1024 words
.save v(outp) v(outn) v(done) v(vref)
* klu, device bypass and chgtol 1e-13 for speed (the latches' small charges take longer steps after
* each edge): 62.39 dB at tt without mismatch against 62.86 dB at reltol 1e-5 without bypass; the
* logic's xspice ports would otherwise cut trtol to 1
.option xtrtol=7 klu bypass=1 chgtol=1e-13
.tran 1n 61.851u 0 10n uic
.control
set wr_singlescale
run
let half = mean(v(vref)) / 2
meas tran tdone when v(done)=$&half rise=1
* rising clock edges from reset release to done, counting the first at 2.025 us
let done_cycles = floor((tdone - 2.025u) / 50n) + 1
echo "done_cycles = $&done_cycles"
wrdata tone.txt v(outp)-v(outn)
.endc
.end
