.subckt ota VDD VSS INP INN OUTP OUTN IB
xcore VDD VSS INP INN OUTP OUTN IB CMS ota_core
xsense VSS OUTP OUTN CMS ota_sense
.ends ota

.subckt ota_core VDD VSS INP INN OUTP OUTN IB CMS
* bias
* ib feeds the output sinks directly; the tail, cmfb tail and fixed loads come from long-channel
* mirrors in one ratio, so the cmfb only absorbs their small difference (output cm within 10 mV)
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmpn NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58

* references: vdd/2 for the cmfb, 0.69 vdd for the cascode gates
* the cascode gate follows the input cm, so the pair keeps 0.3 V across it at every corner
xrr1 VDD CB VSS sky130_fd_pr__res_high_po w=0.35 l=60.3
xrr2 CB REF VSS sky130_fd_pr__res_high_po w=0.35 l=38.0
xrr3 REF RM VSS sky130_fd_pr__res_high_po w=0.35 l=38.0
xrr4 RM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60.3
xcr REF VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcb CB VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* input stage, 220 uA tail
* lvt pair in weak inversion: its tail keeps 0.2 V at 0.82 V input cm (ss_cold); 192 um2 for offset
xmt TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=2 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
xm1 D1P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
xm2 D1N INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
xm1c O1P CB D1P VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2c O1N CB D1N VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58

* loads: 64 uA fixed, wide (vdsat 0.18 V) to stay saturated with 0.25 V across them (ff_hot, codes 0 and 32)
* the cmfb steers 45 uA into the cascode sources, where its gds costs no gain
xm3a D1P CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b O1P PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58
xm4a D1N CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm4b O1N PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=2 ad=139.2 as=139.2 pd=960.58 ps=960.58

* output stages, class a
* 630 uA sinks carry the 320 uA of r2 at codes 0 and 32, the 10k load and the signal
xm5p OUTP O1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm6p OUTP IB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm5n OUTN O1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58
xm6n OUTN IB VSS VSS sky130_fd_pr__nfet_01v8 w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* miller compensation, 2.5 pF with 300 ohm nulling resistor
xrzp O1P ZP VSS sky130_fd_pr__res_high_po w=5.73 l=4
xccp ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xrzn O1N ZN VSS sky130_fd_pr__res_high_po w=5.73 l=4
xccn ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* cmfb amplifier
* short pair and small diodes keep the pole at cmc near 300 MHz, far above the cm crossover
xmct CT NB VSS VSS sky130_fd_pr__nfet_01v8 w=256 l=2 ad=74.24 as=74.24 pd=512.58 ps=512.58
xmc1 CMC CMS CT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc2 CMR REF CT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmc3 CMC CMC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmc4 CMR CMR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* with the outputs low, x and the inputs sit near 0.2 V and the pair is off: nothing would pull
* o1 down. while the output cm is below xmd's threshold, xmu's current flows into xmsd and its
* mirror pulls o1 down, so the output pmos lift the outputs; in operation xmd takes it all, su sits
* under 50 mV and the pull-downs are off. below about 1.6 V at ss_cold the pair cannot carry the
* loads with the output cm at vdd/2 (its tail, at 17 to 25 mV, is a resistor, so the pair's current
* follows the input cm and with it the output cm through r2: a positive cm path stronger than the
* cmfb); there the start-up holds the output cm, so it must be fast and its threshold high enough
* threshold 0.77 V (ss_cold), 0.72 V (tt), 0.67 V (ff_hot): at 1.3 V, ss_cold the tail keeps 65 mV;
* 75 mV under the lowest operating cm (0.847 V, ss_cold at 1.71 V)
xmd SU CMS VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
* about 10 uA from pb; short, for little drain capacitance on su
xmu SU PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
* su at 1/gm (14 kohm at 1.3 V, ss_cold), not 13 Mohm, whose 2 MHz pole set a 9 to 14 MHz limit cycle
xmsd SU SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 times the diode: 80 uA each from the latched state, 1.4 times the 58 uA loads; short, for
* little gate capacitance on su
xms1 O1P SU VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xms2 O1N SU VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ota_core

.subckt ota_sense VSS OUTP OUTN CMS
* 40 kohm each, bypassed so the cmfb input pole does not cost cm phase
xrs1 OUTP CMS VSS sky130_fd_pr__res_high_po w=0.35 l=39
xrs2 OUTN CMS VSS sky130_fd_pr__res_high_po w=0.35 l=39
xcs1 OUTP CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcs2 OUTN CMS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends ota_sense
