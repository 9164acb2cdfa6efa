* PA and PB, the preamplifier's outputs, are ports so that benches read its gain and noise at the
* block's edge once it is drawn; the whole circuit leaves them open
* Drawn by layout/comparator.py: each instance below is one drawn finger or segment, so that this
* netlist and the extracted one hold the same devices (the kit's model of two halves is not that of
* one whole device). Junction areas and perimeters are the drawing's: a strip at a diffusion's end
* gives 0.29 w and 2 (0.29 + w), a strip shared by two gates s w / 2 and s + w to each
.subckt comparator VDD VSS INP INN SWAP STROBE IB CMP PA PB

* swap control
XMSWP swapb SWAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWN swapb SWAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input swap, transmission gates ahead of everything
* wide so that their thermal noise stays below the preamplifier's
* drawn as INN|SWAP|ina|swapb|INP and INN|swapb|inb|SWAP|INP at the two ends of their rows, mirror
* images, so INP and INN see the same wiring; the shared middle strip is 0.4 wide (two gate nets)
XMTA1 INP swapb ina VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=4.4
XMTA2 INP SWAP ina VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.6 pd=16.58 ps=8.4
XMTA3 INN SWAP ina VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=4.4
XMTA4 INN swapb ina VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.6 pd=16.58 ps=8.4
XMTB1 INN swapb inb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=4.4
XMTB2 INN SWAP inb VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.6 pd=16.58 ps=8.4
XMTB3 INP SWAP inb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.8 pd=8.58 ps=4.4
XMTB4 INP swapb inb VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=1.6 pd=16.58 ps=8.4

* bias: IB into a diode, the tail carries twice IB
* wide, so the tail stays saturated at 0.12 V (input at 0.805 V, ss, -40 C)
* each w=20 device is drawn as two fingers of 10, the diode's between the tail's on one diffusion
XMT1A tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
XMT1B tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMB0A IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMB0B IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMT2A tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMT2B tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=2.9 pd=10.29 ps=20.58

* preamplifier
* input pair in weak inversion, 66 um2 each for 0.6 mV pair sigma
* each side w=60 as 8 fingers of 7.5, in two rows ABBAABBA over BAABBAAB (common centroid both
* ways), listed in drawn order; a dummy at each row's end, gate to VSS, shorted onto its drain
XMDPB1 PB VSS PB VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=2.175 as=1.0875 pd=15.58 ps=7.79
XMIA1 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB1 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB2 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA2 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA3 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB3 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB4 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA4 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMDPB2 PB VSS PB VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=2.175 pd=7.79 ps=15.58
XMDPA1 PA VSS PA VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=2.175 as=1.0875 pd=15.58 ps=7.79
XMIB5 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA5 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA6 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB6 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB7 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA7 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIA8 PB ina tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMIB8 PA inb tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=1.0875 pd=7.79 ps=7.79
XMDPA2 PA VSS PA VSS sky130_fd_pr__nfet_01v8 w=7.5 l=1.1 ad=1.0875 as=2.175 pd=7.79 ps=15.58
* 75 kohm loads drop 0.7 V for a gain near 15, and the latch inputs sit
* near 1.1 V where its pair has gain; 110 um2 each for matching
* each load is 8 segments of 18.775 in series, interdigitated ABBA ABBA ABBA ABBA with the other's:
* 8 x (470.97 ohm/um x 18.775 + 525.8 ohm of heads) = 74.95 kohm at tt, as one 158 um body gave
XRLA1 VDD ra1 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA2 ra1 ra2 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA3 ra2 ra3 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA4 ra3 ra4 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA5 ra4 ra5 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA6 ra5 ra6 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA7 ra6 ra7 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLA8 ra7 PA VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB1 VDD rb1 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB4 rb3 rb4 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB5 rb4 rb5 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB6 rb5 rb6 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB7 rb6 rb7 VSS sky130_fd_pr__res_high_po_0p69 l=18.775
XRLB8 rb7 PB VSS sky130_fd_pr__res_high_po_0p69 l=18.775
* output pole near 9 MHz limits the noise bandwidth and soaks up kick-back
XCA PA VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB PB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* clocked latch, precharged high while STROBE is low
* a small tail slows the integration, so the input pair sets the decision
XMLT lt STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLA xa PA lt VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLB xb PB lt VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled pairs longer than minimum: their mismatch is divided only by
* the input pair's integration gain
XMNA ya yb xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB yb ya xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPA ya yb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB yb ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the precharge pairs share their VDD strip: xa|STROBE|VDD|STROBE|ya, mirrored for b
XMRA ya STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMRB yb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMRC xa STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29
XMRD xb STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.145 pd=2.58 ps=1.29

* equal inverters isolate the latch from the set-reset state, which would
* otherwise load ya and yb unequally and add a state-dependent offset
XMIAP sa ya VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIAN sa ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIBP sb yb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIBN sb yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set-reset latch of two nor gates: sa high (ina > inb) sets q
* each gate's series pmos share their middle strip (0.4 wide), as do its parallel nmos their output
XMS1 ns1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4 as=0.58 pd=2.4 ps=4.58
XMS2 q qb ns1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.4 pd=4.58 ps=2.4
XMS3 q sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.145 pd=0.9 ps=1.58
XMS4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.145 pd=0.9 ps=1.58
XMR1 nr1 sa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.4 as=0.58 pd=2.4 ps=4.58
XMR2 qb q nr1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.4 pd=4.58 ps=2.4
XMR3 qb sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.145 pd=0.9 ps=1.58
XMR4 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1 as=0.145 pd=0.9 ps=1.58

* output driver
XMOP CMP qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
