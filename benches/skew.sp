Houvex array timing: data lines skewed over 20 ns must all switch on one clock edge
.include $ROOT/spice/houvex.spice
.include $ROOT/build/patterns/skew.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/hold.inc
.include $ROOT/benches/load.inc

* the lines change from the clock's falling edge to 5 ns before its rising edge
vdda vdda 0 {vdd}
vdig vdig 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u

xdut vdda 0 clk iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ trim0 trim1 trim2 trim3 trim4 trim5 swap strobe cmp outp outn houvex

.option klu bypass=1
.tran 0.1n 400n 0 0.2n
.control
run
let half = mean(v(vref)) / 2
let first = 1
let last = 0
* every element flips each cycle at mid-scale: its first crossing after the rising edge at 225 ns
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran tcross when v(xdut.xarray.xu{$j}.gp)=$&half td=220n cross=1
  if tcross lt first
    let first = tcross
  end
  if tcross gt last
    let last = tcross
  end
end
let spread_ps = 1e12 * (last - first)
let delay_ps = 1e12 * (first - 225n)
echo "spread_ps = $&spread_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
