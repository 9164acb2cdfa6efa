* the upconverter's input on the outputs, and a kit buffer reading the comparator
cload1 outp 0 2p
cload2 outn 0 2p
rload outp outn 10k
xbcmp cmp 0 0 vdig vdig cmp_out sky130_fd_sc_hd__buf_2
