Houvex model parameters: unit currents, filter offset, ac response and noise, trim levels
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/lpf.spice

vsup vdd 0 {vdd}
iref vdd iref 20u
xbias vdd 0 iref vbn vbc ibota ibtrim ibcmp bias_mirror

* the array at mid-scale, thermometer code 16: units 0..15 into iop, 16..31 into ion, each through
* a zero-volt source that reads its current at the summing node's own voltage
xarray 0 vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 dac_array
vu0 iop c0 0
vu1 iop c1 0
vu2 iop c2 0
vu3 iop c3 0
vu4 iop c4 0
vu5 iop c5 0
vu6 iop c6 0
vu7 iop c7 0
vu8 iop c8 0
vu9 iop c9 0
vu10 iop c10 0
vu11 iop c11 0
vu12 iop c12 0
vu13 iop c13 0
vu14 iop c14 0
vu15 iop c15 0
vu16 ion c16 0
vu17 ion c17 0
vu18 ion c18 0
vu19 ion c19 0
vu20 ion c20 0
vu21 ion c21 0
vu22 ion c22 0
vu23 ion c23 0
vu24 ion c24 0
vu25 ion c25 0
vu26 ion c26 0
vu27 ion c27 0
vu28 ion c28 0
vu29 ion c29 0
vu30 ion c30 0
vu31 ion c31 0

xfilter vdd 0 iop ion vgp vgn outp outn ibota lpf
xtrim vdd 0 ibtrim trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn trim_dac
xcmp vdd 0 outp outn low low ibcmp cmp cmp_pa cmp_pb comparator

* wire loads as in the top cell, and the upconverter's input
cw1 iop 0 80f
cw2 ion 0 80f
cw3 vgp 0 30f
cw4 vgn 0 30f
cw5 outp 0 50f
cw6 outn 0 50f
cw7 ibota 0 20f
cw8 ibtrim 0 20f
cw9 ibcmp 0 20f
cwcmp cmp 0 5f
cload1 outp 0 2p
cload2 outn 0 2p
rload outp outn 10k

* swap and strobe low; the trim code through kit buffers, its bits decoded from one swept source
vlow low_src 0 0
rlow low_src low 50
vcode code 0 32
bt0 tb0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bt1 tb1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt2 tb2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt3 tb3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt4 tb4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt5 tb5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
rt0 tb0 ti0 50
rt1 tb1 ti1 50
rt2 tb2 ti2 50
rt3 tb3 ti3 50
rt4 tb4 ti4 50
rt5 tb5 ti5 50
xbt0 ti0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbt1 ti1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt2 ti2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt3 ti3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt4 ti4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt5 ti5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2

* the differential drive: half an ampere out of iop and into ion is one ampere of
* sum(I_k (2 b_k - 1)), the array's differential current, silent in the operating point
iin iop ion dc 0 ac 0.5

* starting points, so that newton converges in a few tens of iterations at every corner
.nodeset v(iop)={vdd/2} v(ion)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xfilter.xamp.xcore.o1p)={vdd-0.7} v(xfilter.xamp.xcore.o1n)={vdd-0.7}
.nodeset v(xfilter.xamp.xcore.cmc)={vdd-1} v(xfilter.xamp.xcore.tail)=0.24
.nodeset v(xfilter.xamp.xcore.d1p)=0.52 v(xfilter.xamp.xcore.d1n)=0.52 v(xfilter.xamp.xcore.su)=0
.nodeset v(xbias.npr)={vdd-0.85} v(iref)=0.85 v(vbn)=0.85 v(vbc)=1.3
* the comparator's preamplifier outputs, at its ports (its inner nets exist only on its schematic)
.nodeset v(cmp_pa)={vdd-0.75} v(cmp_pb)={vdd-0.75}

.control
set wr_singlescale
op
let out_cm_v = (v(outp) + v(outn)) / 2
let x_cm_v = (v(iop) + v(ion)) / 2
print out_cm_v x_cm_v
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let unit$k = i(vu$k)
  print unit$k
end

* the output at trim code 0 and at each bit alone: the trim currents sum into the virtual grounds, so
* the 64 levels are code 0's plus the bits' steps (houvex.model.trim_levels). At tt the sum is within
* 0.14 uV of a 64-code sweep, which took 4.1 s against 0.7 s for these eight points; code 63 is read
* too, so that each run shows the sum's own error
foreach c 0 1 2 4 8 16 32 63
  alter vcode dc = $c
  op
  let level = v(outp) - v(outn)
  echo "trim_level$c = $&level"
end
alter vcode dc = 32

* the response to the differential current at trim code 32
ac dec 20 10 40meg
wrdata ac.txt v(outp) - v(outn)

* output noise from the array, bias, filter, trim dac and comparator; integrated from the
* record's first bin, about 1.2 kHz, to the band edge
noise v(outp, outn) iin dec 20 1k 2.5meg
let noise_v = onoise_total
print noise_v
.endc
.end
