Houvex tone with the front end in RTL: houvex_digital in Icarus through d_cosim, calibrating and modulating
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc

* houvex_digital drives the 32 data lines into the drivers' kit buffers and the calibration ports
* through kit buffers, as cal_logic.inc does for cal_ctrl alone; it reads the comparator through a
* kit buffer. Its din words are those of python/houvex/vectors.py (tone): held until done, then the
* tone bench's -3 dBFS tone from phase zero, so y from the release on is the tone bench's. The
* calibration runs its search on the transistors (139 cycles, 6.95 us) before the tone starts; the
* record is the last 1024 of 1193 words, 32 words of tone settling first, as in the tone bench

* clock as the patterns give it: rising 25 ns into each 50 ns step, falling at its end, 200 ps edges
vclk clk_src 0 PULSE(0 {vdd} 25n 200p 200p 24.8n 50n)
rclk clk_src clk_in 50
* supply ramp as in the tone bench
vdda vdda 0 PWL(0 0 1u {vdd})
* reset released inside step 40, before its rising edge (vectors.py, RELEASE_STEP)
vrst rstn_src 0 PWL(0 0 2.01u 0 2.0102u {vdd})
rrst rstn_src rstn_in 50

Xrtl_bclk clk_in 0 0 vdig vdig rtl_clk_a sky130_fd_sc_hd__buf_2
Xrtl_brst rstn_in 0 0 vdig vdig rtl_rstn_a sky130_fd_sc_hd__buf_2
Xrtl_bcmp cmp 0 0 vdig vdig rtl_cmp_a sky130_fd_sc_hd__buf_2
Artl_in [rtl_clk_a rtl_rstn_a rtl_cmp_a] [rtl_clk rtl_rstn rtl_cmp] rtl_adc
* one threshold, so a slow edge never reaches the logic as unknown
.model rtl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ports in declaration order, vectors most significant bit first
Artl [rtl_clk rtl_rstn rtl_cmp]
+ [rtl_d31 rtl_d30 rtl_d29 rtl_d28 rtl_d27 rtl_d26 rtl_d25 rtl_d24
+ rtl_d23 rtl_d22 rtl_d21 rtl_d20 rtl_d19 rtl_d18 rtl_d17 rtl_d16
+ rtl_d15 rtl_d14 rtl_d13 rtl_d12 rtl_d11 rtl_d10 rtl_d9 rtl_d8
+ rtl_d7 rtl_d6 rtl_d5 rtl_d4 rtl_d3 rtl_d2 rtl_d1 rtl_d0
+ rtl_trim5 rtl_trim4 rtl_trim3 rtl_trim2 rtl_trim1 rtl_trim0 rtl_swap rtl_strobe
+ rtl_done rtl_sat rtl_clip]
+ tone_rtl_vvp
.model tone_rtl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/tone_rtl/tone_rtl.vvp"] delay=100p

* data lines: 200 ps edges into the drivers' buffers, as the patterns' sources
Artl_d [rtl_d0 rtl_d1 rtl_d2 rtl_d3 rtl_d4 rtl_d5 rtl_d6 rtl_d7
+ rtl_d8 rtl_d9 rtl_d10 rtl_d11 rtl_d12 rtl_d13 rtl_d14 rtl_d15
+ rtl_d16 rtl_d17 rtl_d18 rtl_d19 rtl_d20 rtl_d21 rtl_d22 rtl_d23
+ rtl_d24 rtl_d25 rtl_d26 rtl_d27 rtl_d28 rtl_d29 rtl_d30 rtl_d31]
+ [d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in
+ d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ d16_in d17_in d18_in d19_in d20_in d21_in d22_in d23_in
+ d24_in d25_in d26_in d27_in d28_in d29_in d30_in d31_in]
+ rtl_dac_d
.model rtl_dac_d dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

* calibration ports through kit buffers; done, sat and clip are read here only
Artl_cal [rtl_trim0 rtl_trim1 rtl_trim2 rtl_trim3 rtl_trim4 rtl_trim5 rtl_swap rtl_strobe rtl_done rtl_sat rtl_clip]
+ [rtl_trim0_a rtl_trim1_a rtl_trim2_a rtl_trim3_a rtl_trim4_a rtl_trim5_a rtl_swap_a rtl_strobe_a done sat clip]
+ rtl_dac
.model rtl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Xrtl_bt0 rtl_trim0_a 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
Xrtl_bt1 rtl_trim1_a 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
Xrtl_bt2 rtl_trim2_a 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
Xrtl_bt3 rtl_trim3_a 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
Xrtl_bt4 rtl_trim4_a 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
Xrtl_bt5 rtl_trim5_a 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_2
Xrtl_bsw rtl_swap_a 0 0 vdig vdig swap sky130_fd_sc_hd__buf_2
Xrtl_bst rtl_strobe_a 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2

.save v(outp) v(outn) v(done) v(sat) v(clip) v(vref)
* the tone bench's settings; xtrtol: the logic's xspice ports would otherwise cut trtol to 1
.option xtrtol=7 klu bypass=1
.tran 1n 61.81u 0 10n uic
.control
set wr_singlescale
* the run in pieces of 5 us, each ending with a line of progress
let piece = 0
let ended = 0
while piece lt 12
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
  echo "tone_rtl: $&tnow_us of 61.81 us simulated"
end
* the record is written only for a run that reached its end, so the post script fails on any other
if ended eq 0
  resume
  echo "tone_rtl: 61.81 of 61.81 us simulated"
  wrdata tone.txt v(outp)-v(outn)
  * done 139 cycles after the release at 2.01 us, on the rising edge at 8.925 us
  let half = mean(v(vref)) / 2
  meas tran tdone when v(done)=$&half rise=1
  let done_us = 1e6 * tdone
  print done_us
  meas tran sat_v max v(sat)
  meas tran clip_v max v(clip)
end
.endc
.end
