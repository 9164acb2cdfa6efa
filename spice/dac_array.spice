* dac_array: 32 unit elements, one instance each, with a shared clock buffer
.include dac_unit.spice
.subckt dac_array VDD VSS CLK VBN VBC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 IOP ION

* clock buffer: two stages to the latches' clock, one more for its complement
XMB1 ck1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 ck1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 ckp ck1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 ckp ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 ckn ckp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 ckn ckp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* elements
XU0 VDD VSS ckp ckn VBN VBC D0 IOP ION dac_unit
XU1 VDD VSS ckp ckn VBN VBC D1 IOP ION dac_unit
XU2 VDD VSS ckp ckn VBN VBC D2 IOP ION dac_unit
XU3 VDD VSS ckp ckn VBN VBC D3 IOP ION dac_unit
XU4 VDD VSS ckp ckn VBN VBC D4 IOP ION dac_unit
XU5 VDD VSS ckp ckn VBN VBC D5 IOP ION dac_unit
XU6 VDD VSS ckp ckn VBN VBC D6 IOP ION dac_unit
XU7 VDD VSS ckp ckn VBN VBC D7 IOP ION dac_unit
XU8 VDD VSS ckp ckn VBN VBC D8 IOP ION dac_unit
XU9 VDD VSS ckp ckn VBN VBC D9 IOP ION dac_unit
XU10 VDD VSS ckp ckn VBN VBC D10 IOP ION dac_unit
XU11 VDD VSS ckp ckn VBN VBC D11 IOP ION dac_unit
XU12 VDD VSS ckp ckn VBN VBC D12 IOP ION dac_unit
XU13 VDD VSS ckp ckn VBN VBC D13 IOP ION dac_unit
XU14 VDD VSS ckp ckn VBN VBC D14 IOP ION dac_unit
XU15 VDD VSS ckp ckn VBN VBC D15 IOP ION dac_unit
XU16 VDD VSS ckp ckn VBN VBC D16 IOP ION dac_unit
XU17 VDD VSS ckp ckn VBN VBC D17 IOP ION dac_unit
XU18 VDD VSS ckp ckn VBN VBC D18 IOP ION dac_unit
XU19 VDD VSS ckp ckn VBN VBC D19 IOP ION dac_unit
XU20 VDD VSS ckp ckn VBN VBC D20 IOP ION dac_unit
XU21 VDD VSS ckp ckn VBN VBC D21 IOP ION dac_unit
XU22 VDD VSS ckp ckn VBN VBC D22 IOP ION dac_unit
XU23 VDD VSS ckp ckn VBN VBC D23 IOP ION dac_unit
XU24 VDD VSS ckp ckn VBN VBC D24 IOP ION dac_unit
XU25 VDD VSS ckp ckn VBN VBC D25 IOP ION dac_unit
XU26 VDD VSS ckp ckn VBN VBC D26 IOP ION dac_unit
XU27 VDD VSS ckp ckn VBN VBC D27 IOP ION dac_unit
XU28 VDD VSS ckp ckn VBN VBC D28 IOP ION dac_unit
XU29 VDD VSS ckp ckn VBN VBC D29 IOP ION dac_unit
XU30 VDD VSS ckp ckn VBN VBC D30 IOP ION dac_unit
XU31 VDD VSS ckp ckn VBN VBC D31 IOP ION dac_unit

* estimated wire loads
CW1 IOP VSS 60f
CW2 ION VSS 60f
CW3 ckp VSS 40f
CW4 ckn VSS 40f
.ends dac_array
