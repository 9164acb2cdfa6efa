Houvex dac_switches alone: the elements' setup and hold, the data edge swept about the clock's rising edge
* The extracted block as in the switches bench (each c<k> sunk by 20 uA, IOP and ION at vdd/2, data
* and clock through kit buffers). The clock rises at 5 ns, taking mid-scale's first half (elements
* 0..15 on), and at 55 ns; all 32 data lines change to the other half at 55 ns + tdata (ns, at the
* buffers' inputs, as for the clock), so each element either takes the new word on the 55 ns edge or
* keeps the old one. The slaves are read at their ports s<k> at 100 ns: taken counts the elements
* holding the new word, kept those holding the old, so a sweep of tdata finds the setup time (the
* latest negative tdata with taken = 32) and the hold time (the earliest tdata with kept = 32).
* Outside CI: make switches-timing; the front end's SDC takes its d constraints from it.
.include $ROOT/benches/drivers.inc
.param tdata=-1

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vop iop 0 {vdd/2}
von ion 0 {vdd/2}

xdut vdd 0 clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 iop ion
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 dac_switches

i0 c0 0 20u
i1 c1 0 20u
i2 c2 0 20u
i3 c3 0 20u
i4 c4 0 20u
i5 c5 0 20u
i6 c6 0 20u
i7 c7 0 20u
i8 c8 0 20u
i9 c9 0 20u
i10 c10 0 20u
i11 c11 0 20u
i12 c12 0 20u
i13 c13 0 20u
i14 c14 0 20u
i15 c15 0 20u
i16 c16 0 20u
i17 c17 0 20u
i18 c18 0 20u
i19 c19 0 20u
i20 c20 0 20u
i21 c21 0 20u
i22 c22 0 20u
i23 c23 0 20u
i24 c24 0 20u
i25 c25 0 20u
i26 c26 0 20u
i27 c27 0 20u
i28 c28 0 20u
i29 c29 0 20u
i30 c30 0 20u
i31 c31 0 20u

* clock, 20 MHz: rising at 5 and 55 ns
Vclk clk_src 0 PWL(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0)
Rclk clk_src clk_in 50
* the data: elements 0..15 on, then 16..31, the change at 55 ns + tdata
Vd0 d0_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd0 d0_src d0_in 50
Vd1 d1_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd1 d1_src d1_in 50
Vd2 d2_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd2 d2_src d2_in 50
Vd3 d3_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd3 d3_src d3_in 50
Vd4 d4_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd4 d4_src d4_in 50
Vd5 d5_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd5 d5_src d5_in 50
Vd6 d6_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd6 d6_src d6_in 50
Vd7 d7_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd7 d7_src d7_in 50
Vd8 d8_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd8 d8_src d8_in 50
Vd9 d9_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd9 d9_src d9_in 50
Vd10 d10_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd10 d10_src d10_in 50
Vd11 d11_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd11 d11_src d11_in 50
Vd12 d12_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd12 d12_src d12_in 50
Vd13 d13_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd13 d13_src d13_in 50
Vd14 d14_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd14 d14_src d14_in 50
Vd15 d15_src 0 PWL(0 {vdd} {55e-9+tdata*1e-9} {vdd} {55.2e-9+tdata*1e-9} 0)
Rd15 d15_src d15_in 50
Vd16 d16_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd16 d16_src d16_in 50
Vd17 d17_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd17 d17_src d17_in 50
Vd18 d18_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd18 d18_src d18_in 50
Vd19 d19_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd19 d19_src d19_in 50
Vd20 d20_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd20 d20_src d20_in 50
Vd21 d21_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd21 d21_src d21_in 50
Vd22 d22_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd22 d22_src d22_in 50
Vd23 d23_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd23 d23_src d23_in 50
Vd24 d24_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd24 d24_src d24_in 50
Vd25 d25_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd25 d25_src d25_in 50
Vd26 d26_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd26 d26_src d26_in 50
Vd27 d27_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd27 d27_src d27_in 50
Vd28 d28_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd28 d28_src d28_in 50
Vd29 d29_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd29 d29_src d29_in 50
Vd30 d30_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd30 d30_src d30_in 50
Vd31 d31_src 0 PWL(0 0 {55e-9+tdata*1e-9} 0 {55.2e-9+tdata*1e-9} {vdd})
Rd31 d31_src d31_in 50

* adaptive steps at most 0.2 ns apart, with the switches bench's trtol: the question is only which
* word each latch holds, far from the edges
.option klu trtol=1
.tran 0.2n 100n
.control
run
let taken = 0
let kept = 0
let last = length(time) - 1
let vs = v(vdd)
let half = vs[last] / 2
* an element is on while its slave output s<k> is low
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sk = v(s$k)
  let taken = taken + (sk[last] gt half)
  let kept = kept + (sk[last] lt half)
end
foreach k 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let sk = v(s$k)
  let taken = taken + (sk[last] lt half)
  let kept = kept + (sk[last] gt half)
end
echo "taken = $&taken"
echo "kept = $&kept"
.endc
.end
