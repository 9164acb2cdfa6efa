Houvex calibration path: comparator, trim DAC and logic around a filter stand-in

.param offset_mv = 7
.param cmp_offset_mv = 0
* the untrimmed offset's step before the recalibration
.param recal_step_mv = 3

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Ibt vdd ibt 10u
Ibc vdd ibc 10u

* 20 MHz clock rising at k * 50 ns + 25 ns, reset released 15 ns before an edge
Vclk clk_s 0 pulse(0 {vdd} 24.9n 200p 200p 24.8n 50n)
Rclk clk_s clk_in 50
Vrst rst_s 0 pwl(0 0 1010n 0 1010.2n {vdd})
Rrst rst_s rstn_in 50

.include $ROOT/benches/cal_logic.inc

* recalibration: once the first residual is read, the untrimmed offset steps and cal_req rises,
* 15 ns before the edge at 8.975 us, and stays high; done rises again on the 139th edge, 15.875 us
Vreq req_s 0 pwl(0 0 8960n 0 8960.2n {vdd})
Rreq req_s req_in 50
Xcal_breq req_in 0 0 vdig vdig cal_req_a sky130_fd_sc_hd__buf_2
Acal_req [cal_req_a] [cal_req] cal_adc
Vstep step 0 pwl(0 0 8960n 0 8960.2n {recal_step_mv / 1000})

Xtrim vdd 0 ibt trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn trim_dac
* a forced comparator offset for the range-edge runs: its sign follows swap, as the offset of
* the comparator's own pair, behind its swap switches, would
Bcos outp_c outp v = {cmp_offset_mv / 1000} * (v(swap) > {vdd / 2} ? -1 : 1)
Xcmp vdd 0 outp_c outn swap strobe ibc cmp pa pb comparator

* filter stand-in: the virtual grounds are held, the trim current (sunk from
* VGP less that from VGN) flows in R3 + R2, 1562 ohm of res_high_po at tt
Vgp vgp 0 0.9
Vgn vgn 0 0.9
Fp ntrim 0 Vgp 1
Fn 0 ntrim Vgn 1
XRf ntrim 0 0 sky130_fd_pr__res_high_po_5p73 l=26.29

* untrimmed offset, and the array's mid-scale alternation: a 10 MHz square
* of +-0.3 mV that turns on every rising clock edge
Vrip rip 0 pulse(-0.3m 0.3m 25n 200p 200p 49.8n 100n)
Bsum nsum 0 v = v(ntrim) + {offset_mv / 1000} + v(rip) + v(step)

* one 40 ns pole for the filter's settling, outputs about VDD/2 through
* 200 ohm into their 2 pF loads
Rf nsum nd 1k
Cf nd 0 40p
Bop outp_s 0 v = {vdd / 2} + v(nd) / 2
Bon outn_s 0 v = {vdd / 2} - v(nd) / 2
Rop outp_s outp 200
Ron outn_s outn 200
Clp outp 0 2p
Cln outn 0 2p

.control
tran 0.5n 16400n
let half = v(vdd)[0] / 2
let vout = (v(outp) - v(outn)) * 1000
let t_release = 1010.1n
let t_request = 8960.1n

meas tran t_done when v(done) = $&half rise = 1
let done_cycles = ceil((t_done - t_release) / 50n)

* trim at mid code while the logic waits
let before_start = t_release + 250n
let before_stop = t_release + 750n
meas tran offset_before_mv avg vout from = $&before_start to = $&before_stop

* ten cycles after done, averaged over ten cycles (five ripple periods)
let after_start = t_done + 500n
let after_stop = t_done + 1000n
meas tran residual_signed_mv avg vout from = $&after_start to = $&after_stop
let residual_mv = abs(residual_signed_mv)

* the codes that the first calibration loaded, at the last point before the request
let last = floor(length(time) * mean(time lt t_request) + 0.5) - 1
let trim_code = 0
let trim_code = trim_code + (v(trim0)[last] gt half)
let trim_code = trim_code + 2 * (v(trim1)[last] gt half)
let trim_code = trim_code + 4 * (v(trim2)[last] gt half)
let trim_code = trim_code + 8 * (v(trim3)[last] gt half)
let trim_code = trim_code + 16 * (v(trim4)[last] gt half)
let trim_code = trim_code + 32 * (v(trim5)[last] gt half)
let sat = v(sat)[last] gt half

* after the request, done falls and rises again; counted from cal_req's edge as from reset's
meas tran t_recal_done when v(done) = $&half rise = 2
let recal_done_cycles = ceil((t_recal_done - t_request) / 50n)

* 0.25 us after done (six of the stand-in's 40 ns time constants), over four periods (two
* ripple periods), as the cal bench reads; a later done runs past the end and voids the run
let recal_start = t_recal_done + 250n
let recal_stop = t_recal_done + 450n
meas tran recal_signed_mv avg vout from = $&recal_start to = $&recal_stop
let recal_residual_mv = abs(recal_signed_mv)

* a first reading that reaches the request is not printed, so its row fails
if after_stop lt t_request
  echo "residual_mv = $&residual_mv"
end
echo "done_cycles = $&done_cycles"
echo "trim_code = $&trim_code"
echo "sat = $&sat"
echo "recal_residual_mv = $&recal_residual_mv"
echo "recal_done_cycles = $&recal_done_cycles"
.endc

.end
