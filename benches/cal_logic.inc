* calibration logic in Icarus through d_cosim, between kit buffers

* clock, reset and comparator into the logic
Xcal_bclk clk_in 0 0 vdig vdig cal_clk_a sky130_fd_sc_hd__buf_2
Xcal_brst rstn_in 0 0 vdig vdig cal_rstn_a sky130_fd_sc_hd__buf_2
Xcal_bcmp cmp 0 0 vdig vdig cal_cmp_a sky130_fd_sc_hd__buf_2
Acal_in [cal_clk_a cal_rstn_a cal_cmp_a] [cal_clk cal_rstn cal_cmp] cal_adc
* one threshold, so a slow edge never reaches the logic as unknown
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* cal_req held low by a digital pull-down: a deck that requests a recalibration drives the node
* cal_req through its own kit buffer and bridge, whose strong level overrides the pull-down's
Acal_req_low cal_req cal_req_low
.model cal_req_low d_pulldown

* ports in declaration order, vectors most significant bit first
Acal [cal_clk cal_rstn cal_req cal_cmp]
+ [cal_trim5 cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_swap cal_strobe cal_done cal_sat]
+ cal_ctrl_vvp
.model cal_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"] delay=100p

* logic out through kit buffers, as its output register would drive
Acal_out [cal_trim0 cal_trim1 cal_trim2 cal_trim3 cal_trim4 cal_trim5 cal_swap cal_strobe cal_done cal_sat]
+ [cal_trim0_a cal_trim1_a cal_trim2_a cal_trim3_a cal_trim4_a cal_trim5_a cal_swap_a cal_strobe_a done sat]
+ cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Xcal_bt0 cal_trim0_a 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
Xcal_bt1 cal_trim1_a 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
Xcal_bt2 cal_trim2_a 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
Xcal_bt3 cal_trim3_a 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
Xcal_bt4 cal_trim4_a 0 0 vdig vdig trim4 sky130_fd_sc_hd__buf_2
Xcal_bt5 cal_trim5_a 0 0 vdig vdig trim5 sky130_fd_sc_hd__buf_2
Xcal_bsw cal_swap_a 0 0 vdig vdig swap sky130_fd_sc_hd__buf_2
Xcal_bst cal_strobe_a 0 0 vdig vdig strobe sky130_fd_sc_hd__buf_2
