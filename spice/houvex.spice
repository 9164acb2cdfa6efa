* houvex: the whole transmit dac, every analog block and the wiring between them
.include lpf.spice
.subckt houvex VDD VSS CLK IREF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SWAP STROBE CMP OUTP OUTN

xbias VDD VSS IREF vbn vbc ibota ibtrim ibcmp bias_mirror

xarray VSS vbn vbc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 dac_array

xswitches VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 iop ion
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 dac_switches

xfilter VDD VSS iop ion vgp vgn OUTP OUTN ibota lpf

xtrim VDD VSS ibtrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 vgp vgn trim_dac

xcmp VDD VSS OUTP OUTN SWAP STROBE ibcmp CMP cmp_pa cmp_pb comparator

* estimated wire loads between the blocks
cw1 iop VSS 80f
cw2 ion VSS 80f
cw3 vgp VSS 30f
cw4 vgn VSS 30f
cw5 OUTP VSS 50f
cw6 OUTN VSS 50f
cw7 ibota VSS 20f
cw8 ibtrim VSS 20f
cw9 ibcmp VSS 20f
.ends houvex
