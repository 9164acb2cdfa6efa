IVERILOG ?= iverilog

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_ctrl -o $@ $<

.PHONY: cosim
cosim: build/rtl/cal_ctrl.vvp

# self-checking bench and reset test; a hung simulation is stopped and fails the target
VVP ?= vvp
LOGIC_BUILD = build/logic

$(LOGIC_BUILD)/%.vvp: tests/logic/%.sv rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

.PHONY: logic-bench
logic-bench: $(LOGIC_BUILD)/cal_ctrl_tb.vvp $(LOGIC_BUILD)/cal_ctrl_reset_tb.vvp
	timeout 120 $(VVP) -n $(LOGIC_BUILD)/cal_ctrl_tb.vvp
	timeout 120 $(VVP) -n $(LOGIC_BUILD)/cal_ctrl_reset_tb.vvp
