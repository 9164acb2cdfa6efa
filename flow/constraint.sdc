current_design houvex_digital

# 20 MHz from the bench
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# logic inputs come through a kit buffer, outputs drive one
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# counted from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# din: the radio's register launches each word on the rising edge; its clock-to-output and wiring
# are given a fifth of the period
set_input_delay {*}$outside -max 10.0 [get_ports {din[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {din[*]}]

# cmp: strobe out, 10 ns decision, buffer back
set_input_delay {*}$outside -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

# trim and swap settle over eight cycles; strobe, done, sat and clip are single loads
set_output_delay {*}$outside -max 10.0 [get_ports {trim[*] swap strobe done sat clip}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim[*] swap strobe done sat clip}]

# d: launched on the falling edge and taken by the elements' registers on the next rising edge of
# the same clock at dac_switches' CLK pin. make switches-timing (docs/design-notes.md, The elements'
# setup and hold) finds every element taking a word that arrives 0.3 ns before that edge and keeping
# it against a change 0.4 ns after it, at its worst corner; 0.2 ns more each way covers mismatch and
# the wiring between this block and the switches
set_output_delay {*}$outside -max 0.5 [get_ports {d[*]}]
set_output_delay {*}$outside -min -0.6 [get_ports {d[*]}]

# release is synchronised on chip; removal of the first stage is no timing path
set_input_delay {*}$outside -max 20.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal_req is asynchronous to clk and enters cal_ctrl's two-stage synchroniser: its first stage may
# go metastable, which the second resolves, so only a bound on its setup is kept
set_input_delay {*}$outside -max 20.0 [get_ports cal_req]
set_input_delay {*}$outside -min 0.0 [get_ports cal_req]
set_false_path -hold -from [get_ports cal_req]
