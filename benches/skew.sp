Houvex array timing: data lines skewed over 20 ns must all switch on one clock edge
.include $ROOT/build/patterns/skew.inc
.include $ROOT/benches/drivers.inc
.include $ROOT/benches/dut.inc
.include $ROOT/benches/hold.inc

* the lines change from the clock's falling edge to 5 ns before its rising edge
vdda vdda 0 {vdd}

.option klu bypass=1
.tran 0.1n 400n 0 0.2n
.control
run
* each element's instant is read at its port c<k> (xdut.c<k>, the array's cascode drain): at the
* crossing both switches conduct (make before break) and c<k>, which follows the higher gate, steps
* up some 60 mV for about 50 ps; the instant is where it first rises through half that step after
* the rising edge at 225 ns. An element that missed the edge shows no step and is put 10 ns late.
let first = 1
let last = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  meas tran base find v(xdut.c$j) at=225n
  meas tran vmx max v(xdut.c$j) from=225n to=228n
  let thr = (base + vmx) / 2
  let tcross = 235n
  if vmx - base gt 0.02
    meas tran tcross when v(xdut.c$j)=$&thr rise=1 td=225n
  end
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
