Houvex calibration path: comparator, trim DAC and logic around a filter stand-in

.param offset_mv = 7
.param cmp_offset_mv = 0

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
Bsum nsum 0 v = v(ntrim) + {offset_mv / 1000} + v(rip)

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
tran 0.5n 9200n
let half = v(vdd)[0] / 2
let vout = (v(outp) - v(outn)) * 1000
let t_release = 1010.1n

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

let last = length(time) - 1
let trim_code = 0
let trim_code = trim_code + (v(trim0)[last] gt half)
let trim_code = trim_code + 2 * (v(trim1)[last] gt half)
let trim_code = trim_code + 4 * (v(trim2)[last] gt half)
let trim_code = trim_code + 8 * (v(trim3)[last] gt half)
let trim_code = trim_code + 16 * (v(trim4)[last] gt half)
let trim_code = trim_code + 32 * (v(trim5)[last] gt half)
let sat = v(sat)[last] gt half

echo "residual_mv = $&residual_mv"
echo "done_cycles = $&done_cycles"
echo "trim_code = $&trim_code"
echo "sat = $&sat"
.endc

.end
