Houvex unit current array alone: the 32 unit currents in one operating point
.include $ROOT/spice/bias_mirror.spice

vdd vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn vbc ibota ibtrim ibcmp bias_mirror
* the bias outputs into nodes near their receivers' diodes
vota ibota 0 0.7
vtrim ibtrim 0 0.7
vcmp ibcmp 0 0.7

* each output at the summing node X: the filter's virtual ground, which the cmfb holds at vdd/2
* through the closed switches; a voltage source reads each unit's current directly
xdut 0 vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 dac_array
vc0 c0 0 {vdd/2}
vc1 c1 0 {vdd/2}
vc2 c2 0 {vdd/2}
vc3 c3 0 {vdd/2}
vc4 c4 0 {vdd/2}
vc5 c5 0 {vdd/2}
vc6 c6 0 {vdd/2}
vc7 c7 0 {vdd/2}
vc8 c8 0 {vdd/2}
vc9 c9 0 {vdd/2}
vc10 c10 0 {vdd/2}
vc11 c11 0 {vdd/2}
vc12 c12 0 {vdd/2}
vc13 c13 0 {vdd/2}
vc14 c14 0 {vdd/2}
vc15 c15 0 {vdd/2}
vc16 c16 0 {vdd/2}
vc17 c17 0 {vdd/2}
vc18 c18 0 {vdd/2}
vc19 c19 0 {vdd/2}
vc20 c20 0 {vdd/2}
vc21 c21 0 {vdd/2}
vc22 c22 0 {vdd/2}
vc23 c23 0 {vdd/2}
vc24 c24 0 {vdd/2}
vc25 c25 0 {vdd/2}
vc26 c26 0 {vdd/2}
vc27 c27 0 {vdd/2}
vc28 c28 0 {vdd/2}
vc29 c29 0 {vdd/2}
vc30 c30 0 {vdd/2}
vc31 c31 0 {vdd/2}

* tolerances well under the 0.5 % being judged
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 bypass=0
.control
op
let sum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let sum = sum + i(vc$k)
end
let mean = sum / 32
let dev = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let dev = dev + (i(vc$k) - mean) ^ 2
end
let sigma_pct = 100 * sqrt(dev / 31) / abs(mean)
let mean_ua = 1e6 * abs(mean)
print sigma_pct mean_ua
.endc
.end
