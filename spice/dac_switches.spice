* dac_switches: per element a master-slave register, make-before-break drivers and the nmos
* switch pair from the array's c<k> to iop/ion; the shared clock buffer
* S<k>, element k's slave output (low: C<k> steered to IOP), is a port so that benches read and
* set the element's state at the block's edge once it is drawn; the whole circuit leaves it open
* as drawn by layout/dac_switches.py: ad/as/pd/ps are each device's share of its drawn diffusion as
* Magic extracts it (end nodes 0.29 um wide, perimeter all round; a shared 0.4 um middle node or the
* master's 0.21 um series node split in half). Wire capacitance comes from the extraction.
.subckt dac_element VDD VSS CLK CLKB D C IOP ION S

* master, transparent while CLK is low (c2mos, inverting); one row of pmos over one of nmos
XM1 n1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.084 pd=0.63 ps=0.82
XM2 mn CLK n1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XM3 mn CLKB n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
XM4 n2 D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0441 as=0.084 pd=0.63 ps=0.82
XM5 mp mn  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82
XM6 mp mn  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82

* slave, transparent while CLK is high: one cross-coupled pair gives both phases with equal delay
XM7  S  sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82
XM8  S  sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82
XM9  sb S  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82
XM10 sb S  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.084 pd=1.42 ps=0.82
* write path overpowers the 0.42 um pmos of the pair
XM11 S  mp t   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.3 pd=3.58 ps=1.9
XM12 sb mn t   VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.3 pd=3.58 ps=1.9
XM13 t  CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers: strong pull-up, weak pull-down, so the rising gate leads and the crossing is high
XM14 gp S  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.2 pd=2.58 ps=1.4
XM15 gp S  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.084 pd=1.42 ps=0.82
XM16 gn sb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.2 pd=2.58 ps=1.4
XM17 gn sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.084 pd=1.42 ps=0.82

* switches in triode at the summing-node voltage; c is their shared middle node
XMSP IOP gp C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.4 pd=4.58 ps=2.4
XMSN ION gn C VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.4 pd=4.58 ps=2.4
.ends dac_element

.subckt dac_switches VDD VSS CLK D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31 IOP ION
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
+ S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31

* clock buffer: two stages to the latches' clock, one more for its complement; drawn as fingers of
* w=2 (pmos) and w=1 (nmos) on 0.4 um nodes, outputs on the inner nodes: XMB3 4 fingers, XMB4 4,
* XMB5 2, XMB6 2. ckp and ckn reach the 8 groups of 4 elements through two H-trees
XMB1 ck1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.8 as=0.8 pd=4.8 ps=4.8
XMB2 ck1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.4 as=0.4 pd=2.8 ps=2.8
XMB3 ckp ck1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.6 as=2.4 pd=9.6 ps=14.4
XMB4 ckp ck1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.8 as=1.2 pd=5.6 ps=8.4
XMB5 ckn ckp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.8 as=1.6 pd=4.8 ps=9.6
XMB6 ckn ckp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.4 as=0.8 pd=2.8 ps=5.6

* elements
XU0 VDD VSS ckp ckn D0 C0 IOP ION S0 dac_element
XU1 VDD VSS ckp ckn D1 C1 IOP ION S1 dac_element
XU2 VDD VSS ckp ckn D2 C2 IOP ION S2 dac_element
XU3 VDD VSS ckp ckn D3 C3 IOP ION S3 dac_element
XU4 VDD VSS ckp ckn D4 C4 IOP ION S4 dac_element
XU5 VDD VSS ckp ckn D5 C5 IOP ION S5 dac_element
XU6 VDD VSS ckp ckn D6 C6 IOP ION S6 dac_element
XU7 VDD VSS ckp ckn D7 C7 IOP ION S7 dac_element
XU8 VDD VSS ckp ckn D8 C8 IOP ION S8 dac_element
XU9 VDD VSS ckp ckn D9 C9 IOP ION S9 dac_element
XU10 VDD VSS ckp ckn D10 C10 IOP ION S10 dac_element
XU11 VDD VSS ckp ckn D11 C11 IOP ION S11 dac_element
XU12 VDD VSS ckp ckn D12 C12 IOP ION S12 dac_element
XU13 VDD VSS ckp ckn D13 C13 IOP ION S13 dac_element
XU14 VDD VSS ckp ckn D14 C14 IOP ION S14 dac_element
XU15 VDD VSS ckp ckn D15 C15 IOP ION S15 dac_element
XU16 VDD VSS ckp ckn D16 C16 IOP ION S16 dac_element
XU17 VDD VSS ckp ckn D17 C17 IOP ION S17 dac_element
XU18 VDD VSS ckp ckn D18 C18 IOP ION S18 dac_element
XU19 VDD VSS ckp ckn D19 C19 IOP ION S19 dac_element
XU20 VDD VSS ckp ckn D20 C20 IOP ION S20 dac_element
XU21 VDD VSS ckp ckn D21 C21 IOP ION S21 dac_element
XU22 VDD VSS ckp ckn D22 C22 IOP ION S22 dac_element
XU23 VDD VSS ckp ckn D23 C23 IOP ION S23 dac_element
XU24 VDD VSS ckp ckn D24 C24 IOP ION S24 dac_element
XU25 VDD VSS ckp ckn D25 C25 IOP ION S25 dac_element
XU26 VDD VSS ckp ckn D26 C26 IOP ION S26 dac_element
XU27 VDD VSS ckp ckn D27 C27 IOP ION S27 dac_element
XU28 VDD VSS ckp ckn D28 C28 IOP ION S28 dac_element
XU29 VDD VSS ckp ckn D29 C29 IOP ION S29 dac_element
XU30 VDD VSS ckp ckn D30 C30 IOP ION S30 dac_element
XU31 VDD VSS ckp ckn D31 C31 IOP ION S31 dac_element

.ends dac_switches
