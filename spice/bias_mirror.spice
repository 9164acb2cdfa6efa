* bias_mirror: IREF into a wide-swing cascode reference matched to the array's unit cell,
* an RC low-pass on VBN, and PMOS current outputs for the other blocks
.subckt bias_mirror VDD VSS IREF VBN VBC IBOTA IBTRIM IBCMP

* reference branch, a replica of one unit cell
* gate from the top of the stack, so the replica source sits at the unit's drain voltage
XMR  nrs  IREF VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMRC IREF VBC  nrs VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18

* vbn low-pass: the diode's 7 kohm and 1 kohm more into 5 pF plus the array's 34 pF of gates,
* a 0.3 us time constant that start-up can wait for; kT/C of 40 pF is about -83 dBc of the level
XRF IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=1
XCF VBN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* cascode bias: 5 uA into a narrow long diode, so VBC sits one source drain voltage above a cascode vgs
XMB VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pmos reference leg, 20 uA mirrored from VBN
XMN1 npr  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=9 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMP0 npr  npr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* outputs: long pmos for output resistance at the receivers' diodes near 0.7 V
XMPO IBOTA  npr VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPT IBTRIM npr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC IBCMP  npr VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB VBC    npr VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_mirror
