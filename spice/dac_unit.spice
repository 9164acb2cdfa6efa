* dac_unit: one 20 uA element with its own register and make-before-break switch driver
.subckt dac_unit VDD VSS CLK CLKB VBN VBC D IOP ION

* master, transparent while CLK is low (c2mos, inverting)
XM1 n1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM2 mn CLK n1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 mn CLKB n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 n2 D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5 mp mn  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 mp mn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, transparent while CLK is high: one cross-coupled pair gives both phases with equal delay
XM7  s  sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8  s  sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9  sb s  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 sb s  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* write path overpowers the 0.42 um pmos of the pair
XM11 s  mp t   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM12 sb mn t   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XM13 t  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers: strong pull-up, weak pull-down, so the rising gate leads and the crossing is high
XM14 gp s  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 gp s  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 gn sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 gn sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switches in triode at the summing-node voltage
XMSP IOP gp cs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN ION gn cs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode, vov about 0.15 V, keeps the source drain fixed while the switches move
XMC cs VBC ns VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18

* source: 126 um2 at 0.33 V overdrive, about 0.25 % sigma at ss_cold
XMS ns VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends dac_unit
