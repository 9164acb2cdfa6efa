Houvex dac_switches alone: the 32 elements' switching instants on mid-scale edges, read at c<k>
* The extracted block with its ports as one level up: each c<k> sunk by an ideal 20 uA source (a
* unit of the array), IOP and ION held at the summing nodes' voltage (the filter's virtual ground,
* vdd/2 through the cmfb), the data lines and the clock through kit buffers as the modulator's
* register drives them. Mid-scale as the DWA alternates it: elements 0..15 on and 16..31 off, then
* the other half, so 16 elements switch each way on each rising edge. The clock rises at 5 ns (the
* starting state), 55 ns and 105 ns; the data change on its falling edges, half a period before.
.include $ROOT/benches/drivers.inc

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

* the array's units: 20 uA out of each c<k>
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

* clock, 20 MHz: rising at 5, 55 and 105 ns
Vclk clk_src 0 PWL(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0 55n 0 55.2n {vdd} 80n {vdd} 80.2n 0 105n 0 105.2n {vdd})
Rclk clk_src clk_in 50
Vd0 d0_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd0 d0_src d0_in 50
Vd1 d1_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd1 d1_src d1_in 50
Vd2 d2_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd2 d2_src d2_in 50
Vd3 d3_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd3 d3_src d3_in 50
Vd4 d4_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd4 d4_src d4_in 50
Vd5 d5_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd5 d5_src d5_in 50
Vd6 d6_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd6 d6_src d6_in 50
Vd7 d7_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd7 d7_src d7_in 50
Vd8 d8_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd8 d8_src d8_in 50
Vd9 d9_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd9 d9_src d9_in 50
Vd10 d10_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd10 d10_src d10_in 50
Vd11 d11_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd11 d11_src d11_in 50
Vd12 d12_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd12 d12_src d12_in 50
Vd13 d13_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd13 d13_src d13_in 50
Vd14 d14_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd14 d14_src d14_in 50
Vd15 d15_src 0 PWL(0 {vdd} 30n {vdd} 30.2n 0 80n 0 80.2n {vdd})
Rd15 d15_src d15_in 50
Vd16 d16_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd16 d16_src d16_in 50
Vd17 d17_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd17 d17_src d17_in 50
Vd18 d18_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd18 d18_src d18_in 50
Vd19 d19_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd19 d19_src d19_in 50
Vd20 d20_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd20 d20_src d20_in 50
Vd21 d21_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd21 d21_src d21_in 50
Vd22 d22_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd22 d22_src d22_in 50
Vd23 d23_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd23 d23_src d23_in 50
Vd24 d24_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd24 d24_src d24_in 50
Vd25 d25_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd25 d25_src d25_in 50
Vd26 d26_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd26 d26_src d26_in 50
Vd27 d27_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd27 d27_src d27_in 50
Vd28 d28_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd28 d28_src d28_in 50
Vd29 d29_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd29 d29_src d29_in 50
Vd30 d30_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd30 d30_src d30_in 50
Vd31 d31_src 0 PWL(0 0 30n 0 30.2n {vdd} 80n {vdd} 80.2n 0)
Rd31 d31_src d31_in 50

* adaptive steps, at most 0.2 ns between edges; trtol=1 (7 by default) makes the truncation-error
* control take steps of a few ps at the edges. Without mismatch at ss_cold the 64 instants read
* 677 to 685 ps after the clock edge here (spread 7.3 ps); with 5 ps steps throughout and reltol
* 1e-4 (2 minutes a run) 671 to 676 ps (4.9 ps): each instant 6.5 ps late, within 3.6 ps of that,
* under a tenth of the 100 ps row. The default control read 715 to 731 ps, a 17 ps spread
.option klu trtol=1
.tran 0.2n 109n
.control
run
* each element's instant: where its c<k> first rises through half its excursion after the edge. At
* the crossing the rising gate reaches the falling one's level before the latter falls (make before
* break), both switches conduct and c<k>, a follower of the higher gate, steps up some 60 mV; the
* step is about 50 ps long, so its midpoint times the element within a few ps.
let first = 1
let last = -1
foreach e 55e-9 105e-9
  let tend = $e + 2.5e-9
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran base find v(c$k) at=$e
    meas tran vmx max v(c$k) from=$e to=$&tend
    let thr = (base + vmx) / 2
    let tk = 0
    meas tran tk when v(c$k)=$&thr rise=1 td=$e
    let dt = tk - $e
    if dt lt first
      let first = dt
    end
    if dt gt last
      let last = dt
    end
  end
end
let spread_ps = 1e12 * (last - first)
let delay_ps = 1e12 * first
echo "spread_ps = $&spread_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
