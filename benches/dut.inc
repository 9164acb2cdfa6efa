* the whole circuit as every whole-circuit bench drives it: steady logic supply and reference
* current, the output's load; the bench supplies vdda, the patterns, the drivers and the ports' logic
.include $ROOT/spice/houvex.spice

vdig vdig 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u

xdut vdda 0 clk iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ trim0 trim1 trim2 trim3 trim4 trim5 swap strobe cmp outp outn houvex

* the upconverter's input
cload1 outp 0 2p
cload2 outn 0 2p
rload outp outn 10k
