IVERILOG ?= iverilog

build/rtl/cal_ctrl.vvp: rtl/cal_ctrl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s cal_ctrl -o $@ $<

.PHONY: cosim
cosim: build/rtl/cal_ctrl.vvp
