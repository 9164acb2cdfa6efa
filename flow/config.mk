export HOUVEX_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export HOUVEX_ROOT := $(abspath $(HOUVEX_FLOW)/..)

export DESIGN_NAME = houvex_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOUVEX_ROOT)/rtl/houvex_digital.sv $(HOUVEX_ROOT)/rtl/modulator.sv \
  $(HOUVEX_ROOT)/rtl/dwa.sv $(HOUVEX_ROOT)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOUVEX_FLOW)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export HOUVEX_SDC = $(HOUVEX_FLOW)/constraint.sdc
# abc's delay target is in ps; read from the SDC it would take 50 ns as 50 ps
export ABC_CLOCK_PERIOD_IN_PS = 50000

# slow: cold at 1.60 V, below the 1.71 V supply floor
# fast: fastest clock-to-q, at 1.95 V above the 1.89 V ceiling
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# hold repaired past zero, setup left at the flow's zero
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# port budgets follow the built tree: the SDC is read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOUVEX_FLOW)/post_cts.tcl

# pins at least four tracks apart: at the default spacing the router ended with 12 met3 spacing
# violations that its iterations could not clear, with 63 pins on the die's edges
export PLACE_PINS_ARGS = -min_distance 4 -min_distance_in_tracks
