* bias_mirror: IREF into a wide-swing cascode reference matched to the array's unit cell,
* an RC low-pass on VBN, and PMOS current outputs for the other blocks
.subckt bias_mirror VDD VSS IREF VBN VBC IBOTA IBTRIM IBCMP

* reference branch, a replica of one unit cell
* gate from the top of the stack, so the replica source sits at the unit's drain voltage
* two 7 um halves as the drawn units have: two halves carry about 1 % less than one 14 um device
XMRA nrs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMRB nrs IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMRC IREF VBC  nrs VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18

* vbn low-pass: the diode's 7 kohm and 1 kohm more into 5 pF plus the array's 34 pF of gates,
* a 0.3 us time constant that start-up can wait for; kT/C of 40 pF is about -83 dBc of the level
XRF IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=1
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cascode bias: 5.75 uA into a narrow long diode, so VBC sits one source drain voltage above a cascode vgs
XMB VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos reference leg, 20 uA mirrored from VBN; uncascoded, so no loop through VBC can hold the mirror off
XMN1A npr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN1B npr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
* lvt at w/l 8: vsg 0.95 V at ss_cold leaves the sink 0.76 V; l=8 for the outputs' up to 0.6 V
* higher source drain voltage than the diode's (0.6 % at ff_hot)
XMP0 npr  npr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* outputs, into the receivers' diodes near 0.7 V; 1.5 % narrower than the diode's share, since the sink
* under the diode sits 0.4 to 0.9 V above the replica's drain and carries 1 to 2 % more than a unit
XMPO IBOTA  npr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=63.05 l=8 ad=18.28 as=18.28 pd=126.7 ps=126.7
XMPT IBTRIM npr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31.52 l=8 ad=9.141 as=9.141 pd=63.62 ps=63.62
XMPC IBCMP  npr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=31.52 l=8 ad=9.141 as=9.141 pd=63.62 ps=63.62
XMPB VBC    npr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18.13 l=8 ad=5.258 as=5.258 pd=36.84 ps=36.84
.ends bias_mirror
