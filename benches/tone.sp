Houvex main function: a -3 dBFS modulated tone through the whole circuit
.include $ROOT/build/patterns/tone.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* no calibration search here: the in-band SNDR excludes DC, and the cal and powerup rows judge the
* calibration, so the trim stays at its zero code 32 (hold.inc) and the offset before calibration
* sits in the record's DC bins. The modulator holds mid-scale for 60 words while the supply ramps
* (1 us) and the bias settles (VBN's 0.26 us), then the tone starts; the record is the last 1024 of
* 1116 words, so 32 words of tone settle first
vdda vdda 0 PWL(0 0 1u {vdd})

.save v(outp) v(outn)
* klu and device bypass for speed, at the default chgtol: with chgtol 1e-13 the extracted blocks'
* small charges took long steps after each edge and the figure read 1.8 dB low at tt; the floor
* against reltol 1e-5 without bypass is in docs/design-notes.md
.option klu bypass=1
.tran 1n 55.8u 0 10n uic
.control
set wr_singlescale
* the run in eleven pieces, each ending with a line of progress for a user watching the log; a stop
* and resume takes the next step where the run left off
let piece = 0
let ended = 0
while piece lt 10
  let piece = piece + 1
  let tpiece = piece * 5u
  stop when time > $&tpiece
  if piece eq 1
    run
  else
    resume
  end
  delete all
  let tnow = time[length(time) - 1]
  * a run that ended short of its stop has failed: a further resume would start it again from zero
  if tnow lt tpiece
    let ended = 1
    break
  end
  let tnow_us = 1e6 * tnow
  echo "tone: $&tnow_us of 55.8 us simulated"
end
* the record is written only for a run that reached its end, so the post script fails on any other
if ended eq 0
  resume
  echo "tone: 55.8 of 55.8 us simulated"
  wrdata tone.txt v(outp)-v(outn)
end
.endc
.end
