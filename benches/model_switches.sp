Houvex model parameters: the charge that the switches' transitions move besides their ideal step
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the clock and the 32 data lines as the patterns write them, six steps of 50 ns (benches/model_blocks.py):
* step 0 clocks in elements 0..15 on; steps 1..5 hold 16..31 on, the same again, 0..15 on, all 32 on,
* 0..15 on
.include switches_steps.inc
* the clock through a kit buffer; the data lines straight from their sources, since their edges come
* half a period before the clock's rising edge that starts the switching (at tt the excess charges
* matched those through kit buffers within the deck's own floor, and the run is 6 % shorter)
xbclk clk_in 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn vbc ibota ibtrim ibcmp bias_mirror
* the bias outputs into nodes near their receivers' diodes
vota ibota 0 0.7
vtrim ibtrim 0 0.7
vcmp ibcmp 0 0.7

* the array into the drawn switches, as in the top cell; IOP and ION held at the summing nodes' own
* voltage, which the block deck's operating point reads at this corner and sample (x_cm_v)
xarray 0 vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 dac_array
xswitches vdd 0 clk d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in
+ d11_in d12_in d13_in d14_in d15_in d16_in d17_in d18_in d19_in d20_in d21_in
+ d22_in d23_in d24_in d25_in d26_in d27_in d28_in d29_in d30_in d31_in
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 iop ion
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 dac_switches
vop iop 0 $X_CM
von ion 0 $X_CM

* gear, as trapezoidal integration rang on the elements' middle nodes at the quiet time's long steps
* (the excess charges read tens of fC); steps up to 5 ns where nothing moves. From 1 ns before to 5 ns
* after the rising edges of the alternations and the stay, whose small difference is the toggle
* charge, the truncation tolerance is 2, elsewhere the default 7. At tt without mismatch the toggle
* charge reads 0.043 fC so, 0.049 fC with gear, reltol 1e-5 and 10 ps steps throughout, 0.11 fC at
* the default tolerance throughout
.option klu method=gear
.tran 5n 299n 0 5n
.control
let started = 0
foreach edge 75 125 175
  let t_fine = $edge * 1n - 1n
  let t_coarse = $edge * 1n + 5n
  stop when time > $&t_fine
  if started eq 0
    run
    let started = 1
  else
    resume
  end
  delete all
  option trtol=2
  stop when time > $&t_coarse
  resume
  delete all
  option trtol=7
end
resume
* the array's differential current, sum_k I_k (2 b_k - 1): out of IOP less out of ION
let idiff = i(von) - i(vop)
* transition k (step k-1 to step k) is judged over step k, from 1 ns before its data change (the
* clock's falling edge at 50k ns) to 1 ns before the next: the master's change, the clock's rise at
* 50k + 25 ns and the switching all fall inside it. Its ideal current steps at the clock's rising edge
* from the settled value at the window's start to that at its end; the excess charge is what the
* switching moved besides. alternate_a: 16 rise, 16 fall; stay: 16 stay on, 16 stay off; alternate_b:
* the other 16 rise and 16 fall; up: 16 rise, 16 stay on; down: 16 fall, 16 stay on
meas tran charge integ idiff from=49n to=99n
meas tran before find idiff at=49n
meas tran after find idiff at=99n
let alternate_a_fc = 1e15 * (charge - before * 26n - after * 24n)
print alternate_a_fc
meas tran charge integ idiff from=99n to=149n
meas tran before find idiff at=99n
meas tran after find idiff at=149n
let stay_fc = 1e15 * (charge - before * 26n - after * 24n)
print stay_fc
meas tran charge integ idiff from=149n to=199n
meas tran before find idiff at=149n
meas tran after find idiff at=199n
let alternate_b_fc = 1e15 * (charge - before * 26n - after * 24n)
print alternate_b_fc
meas tran charge integ idiff from=199n to=249n
meas tran before find idiff at=199n
meas tran after find idiff at=249n
let up_fc = 1e15 * (charge - before * 26n - after * 24n)
print up_fc
meas tran charge integ idiff from=249n to=299n
meas tran before find idiff at=249n
meas tran after find idiff at=299n
let down_fc = 1e15 * (charge - before * 26n - after * 24n)
print down_fc
.endc
.end
