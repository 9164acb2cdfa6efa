.subckt lpf VDD VSS IOP ION VGP VGN OUTP OUTN IB
xrc VDD VSS IOP ION VGP VGN OUTP OUTN lpf_rc
xamp VDD VSS VGN VGP OUTP OUTN IB ota
.ends lpf

.subckt lpf_rc VDD VSS XP XN VGP VGN OUTP OUTN
* rl carries the array's common-mode 320 uA, so x sits at the output cm
xrlp VDD XP VSS sky130_fd_pr__res_high_po w=5.73 l=48.37
xrln VDD XN VSS sky130_fd_pr__res_high_po w=5.73 l=48.37

* r2 sets the level (781.25 ohm, 15.625 mV per 20 uA); r3 as r2
xr2p XP OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=12.51
xr2n XN OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=12.51
xr3p XP VGP VSS sky130_fd_pr__res_high_po w=5.73 l=12.51
xr3n XN VGN VSS sky130_fd_pr__res_high_po w=5.73 l=12.51

* c1 35.4 pF across the summing nodes, halves turned for symmetric plates
* c1 and c2 sit below the ideal 36 pF so that f0 = 4 MHz and q = 0.71 with the ota's finite gain
xc1a XP XN sky130_fd_pr__cap_mim_m3_1 w=66.37 l=66.37
xc1b XP XN sky130_fd_pr__cap_mim_m3_1 w=66.37 l=66.37
xc1c XN XP sky130_fd_pr__cap_mim_m3_1 w=66.37 l=66.37
xc1d XN XP sky130_fd_pr__cap_mim_m3_1 w=66.37 l=66.37

* c2 32.0 pF, bottom plate on the output
xc2p1 VGP OUTP sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2p2 VGP OUTP sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2p3 VGP OUTP sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2p4 VGP OUTP sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2n1 VGN OUTN sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2n2 VGN OUTN sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2n3 VGN OUTN sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
xc2n4 VGN OUTN sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10
.ends lpf_rc
