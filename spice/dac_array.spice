* dac_array: the unit current array, 32 cascoded nmos sources; c<k> is unit k's cascode drain
.subckt dac_array VSS VBN VBC C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ C16 C17 C18 C19 C20 C21 C22 C23 C24 C25 C26 C27 C28 C29 C30 C31

* source 14/9: 126 um2 at 0.33 V overdrive, about 0.25 % sigma at ss_cold; two 7/9 halves, as drawn
* point-symmetric about the array's centre; the model gives two w=7 0.1 to 1.2 % less current than one w=14
* cascode 3.3/0.5 at about 0.15 V overdrive keeps the source's drain fixed while the switches move
XS0a n0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS0b n0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC0 C0 VBC n0 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS1a n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1b n1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC1 C1 VBC n1 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS2a n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS2b n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC2 C2 VBC n2 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS3a n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS3b n3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC3 C3 VBC n3 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS4a n4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS4b n4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC4 C4 VBC n4 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS5a n5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS5b n5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC5 C5 VBC n5 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS6a n6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS6b n6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC6 C6 VBC n6 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS7a n7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS7b n7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC7 C7 VBC n7 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS8a n8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS8b n8 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC8 C8 VBC n8 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS9a n9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS9b n9 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC9 C9 VBC n9 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS10a n10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS10b n10 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC10 C10 VBC n10 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS11a n11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS11b n11 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC11 C11 VBC n11 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS12a n12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS12b n12 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC12 C12 VBC n12 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS13a n13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS13b n13 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC13 C13 VBC n13 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS14a n14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS14b n14 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC14 C14 VBC n14 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS15a n15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS15b n15 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC15 C15 VBC n15 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS16a n16 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS16b n16 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC16 C16 VBC n16 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS17a n17 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS17b n17 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC17 C17 VBC n17 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS18a n18 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS18b n18 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC18 C18 VBC n18 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS19a n19 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS19b n19 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC19 C19 VBC n19 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS20a n20 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS20b n20 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC20 C20 VBC n20 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS21a n21 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS21b n21 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC21 C21 VBC n21 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS22a n22 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS22b n22 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC22 C22 VBC n22 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS23a n23 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS23b n23 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC23 C23 VBC n23 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS24a n24 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS24b n24 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC24 C24 VBC n24 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS25a n25 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS25b n25 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC25 C25 VBC n25 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS26a n26 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS26b n26 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC26 C26 VBC n26 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS27a n27 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS27b n27 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC27 C27 VBC n27 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS28a n28 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS28b n28 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC28 C28 VBC n28 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS29a n29 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS29b n29 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC29 C29 VBC n29 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS30a n30 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS30b n30 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC30 C30 VBC n30 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
XS31a n31 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS31b n31 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58
XC31 C31 VBC n31 VSS sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 ad=0.96 as=0.96 pd=7.18 ps=7.18
.ends dac_array
