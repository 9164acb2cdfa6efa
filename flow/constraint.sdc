current_design cal_ctrl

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

# cmp: strobe out, 10 ns decision, buffer back
set_input_delay {*}$outside -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]
# trim and swap settle over eight cycles; strobe and done are single loads
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# release is synchronised on chip; removal of the first stage is no timing path
set_input_delay {*}$outside -max 20.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
