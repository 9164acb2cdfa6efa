Houvex unit matching: one element at a time on the positive side, through the whole circuit
.include $ROOT/build/patterns/onehot.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* supply ramp from zero: eleven lead steps give start-up and the vbn filter time to settle
vdda vdda 0 PWL(0 0 1u {vdd})

.save v(outp) v(outn)
* device bypass for the start-up alone: bypassed bias devices leave vbn up to 0.14 mV off and the
* levels wandering by 0.5 mV, so it ends at 3 us and vbn's 0.26 us settles that 3 us before the
* first reading
.option klu bypass=1
.tran 1n 22u 0 50n uic
.control
set wr_singlescale
stop when time > 3u
run
delete all
option bypass=0
* a looser charge tolerance over each code's edges, 5 ns before its data change to 10 ns after its
* clock pulse, saves the time points that step control rejects there; the levels are read 440 ns
* later at the default tolerances (element 0's two readings tighter, below)
let k = 11
while k < 44
  let t0 = k * 500e-9 - 5e-9
  let t1 = k * 500e-9 + 60e-9
  stop when time > $&t0
  resume
  delete all
  option chgtol=1e-11 trtol=30 reltol=1e-3
  stop when time > $&t1
  resume
  delete all
  option chgtol=1e-14 trtol=7 reltol=1e-3
  * element 0's two readings, first (k = 11) and last (k = 43), whose difference is unit_repeat, at
  * reltol 1e-5: at the default their gap carried 6 uV of the simulator's own (0.0322 against
  * 0.0170 % in one mismatch run at ss_cold, docs/design-notes.md)
  if k = 11
    option reltol=1e-5
  end
  if k = 43
    option reltol=1e-5
  end
  let k = k + 1
end
resume
wrdata unit.txt v(outp)-v(outn)
.endc
.end
