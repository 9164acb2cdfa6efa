* kit buffers standing in for the modulator's output register, one per data line, and the clock's
xbclk clk_in 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
xbd0 d0_in 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
xbd1 d1_in 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
xbd2 d2_in 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
xbd3 d3_in 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
xbd4 d4_in 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
xbd5 d5_in 0 0 vdig vdig d5 sky130_fd_sc_hd__buf_2
xbd6 d6_in 0 0 vdig vdig d6 sky130_fd_sc_hd__buf_2
xbd7 d7_in 0 0 vdig vdig d7 sky130_fd_sc_hd__buf_2
xbd8 d8_in 0 0 vdig vdig d8 sky130_fd_sc_hd__buf_2
xbd9 d9_in 0 0 vdig vdig d9 sky130_fd_sc_hd__buf_2
xbd10 d10_in 0 0 vdig vdig d10 sky130_fd_sc_hd__buf_2
xbd11 d11_in 0 0 vdig vdig d11 sky130_fd_sc_hd__buf_2
xbd12 d12_in 0 0 vdig vdig d12 sky130_fd_sc_hd__buf_2
xbd13 d13_in 0 0 vdig vdig d13 sky130_fd_sc_hd__buf_2
xbd14 d14_in 0 0 vdig vdig d14 sky130_fd_sc_hd__buf_2
xbd15 d15_in 0 0 vdig vdig d15 sky130_fd_sc_hd__buf_2
xbd16 d16_in 0 0 vdig vdig d16 sky130_fd_sc_hd__buf_2
xbd17 d17_in 0 0 vdig vdig d17 sky130_fd_sc_hd__buf_2
xbd18 d18_in 0 0 vdig vdig d18 sky130_fd_sc_hd__buf_2
xbd19 d19_in 0 0 vdig vdig d19 sky130_fd_sc_hd__buf_2
xbd20 d20_in 0 0 vdig vdig d20 sky130_fd_sc_hd__buf_2
xbd21 d21_in 0 0 vdig vdig d21 sky130_fd_sc_hd__buf_2
xbd22 d22_in 0 0 vdig vdig d22 sky130_fd_sc_hd__buf_2
xbd23 d23_in 0 0 vdig vdig d23 sky130_fd_sc_hd__buf_2
xbd24 d24_in 0 0 vdig vdig d24 sky130_fd_sc_hd__buf_2
xbd25 d25_in 0 0 vdig vdig d25 sky130_fd_sc_hd__buf_2
xbd26 d26_in 0 0 vdig vdig d26 sky130_fd_sc_hd__buf_2
xbd27 d27_in 0 0 vdig vdig d27 sky130_fd_sc_hd__buf_2
xbd28 d28_in 0 0 vdig vdig d28 sky130_fd_sc_hd__buf_2
xbd29 d29_in 0 0 vdig vdig d29 sky130_fd_sc_hd__buf_2
xbd30 d30_in 0 0 vdig vdig d30 sky130_fd_sc_hd__buf_2
xbd31 d31_in 0 0 vdig vdig d31 sky130_fd_sc_hd__buf_2
