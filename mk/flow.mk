# the digital front end (houvex_digital: calibration, modulator, DWA) through the kit's stock
# OpenROAD flow, on one core
.PHONY: flow
flow: $(DIGITAL_RTL) flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/slack.tcl flow/area.tcl
	@for tool in yosys openroad klayout; do command -v $$tool >/dev/null || { echo "flow: $$tool not found" >&2; exit 1; }; done
	flow/run.sh build/flow
