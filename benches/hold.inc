* calibration ports held by kit buffers: trim at its zero code 32, no swap, no strobe, and a kit
* buffer reading the comparator
vhigh high_src 0 {vdd}
rhigh high_src high_in 50
vlow low_src 0 0
rlow low_src low_in 50
xbt0 low_in 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
xbt1 low_in 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
xbt2 low_in 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
xbt3 low_in 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
xbt4 low_in 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
xbt5 high_in 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_2
xbsw low_in 0 0 vdig vdig swap sky130_fd_sc_hd__buf_2
xbst low_in 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vdig vdig cmp_out sky130_fd_sc_hd__buf_2
