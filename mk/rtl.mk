# the digital front end in RTL: houvex_digital against the Python reference, word for word
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
RTL_EXACT = build/rtl_exact
DIGITAL_RTL = rtl/cal_ctrl.sv rtl/modulator.sv rtl/dwa.sv rtl/houvex_digital.sv

# written under a temporary name, so an interrupted run leaves no file that looks complete
$(RTL_EXACT)/vectors.txt: python/houvex/vectors.py python/houvex/modulator.py python/houvex/dwa.py | $(VENV_DONE)
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m houvex.vectors exact --out $@.tmp
	mv $@.tmp $@

$(RTL_EXACT)/houvex_digital_tb.vvp: tests/rtl/houvex_digital_tb.sv $(DIGITAL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s houvex_digital_tb -o $@ $^

# about 25 s of one core for 1.24 million words; a hung simulation is stopped and fails the
# target, as does a run that ends without its counts; a lint warning on the design fails it first
.PHONY: rtl-exact rtl-lint
rtl-exact: $(RTL_EXACT)/houvex_digital_tb.vvp $(RTL_EXACT)/vectors.txt | rtl-lint
	@timeout 300 $(VVP) -n $< +vectors=$(RTL_EXACT)/vectors.txt > $(RTL_EXACT)/run.log; \
	  status=$$?; cat $(RTL_EXACT)/run.log; \
	  test $$status -eq 0 || { echo "rtl-exact: the simulation failed or timed out ($$status)" >&2; exit 1; }; \
	  grep -q '^rtl_exact = [0-9][0-9]*$$' $(RTL_EXACT)/run.log || { echo "rtl-exact: no count in the log" >&2; exit 1; }

rtl-lint:
	@mkdir -p $(RTL_EXACT)
	@$(VERILATOR) --lint-only -Wall --top-module houvex_digital $(DIGITAL_RTL) > $(RTL_EXACT)/lint.log 2>&1 \
	  || { cat $(RTL_EXACT)/lint.log >&2; echo "rtl-lint: verilator -Wall is not clean" >&2; exit 1; }

# the tone through the whole circuit at tt with houvex_digital in d_cosim driving the data lines and
# the calibration ports (benches/tone_rtl.sp): a recorded run, not a CI row. signoff sim runs it from
# a configuration written here, signoff/houvex.toml with the one bench added, so CI never runs it.
# About 20 minutes of one core.
TONE_RTL = build/tone_rtl

$(TONE_RTL)/din.hex: python/houvex/vectors.py python/houvex/modulator.py | $(VENV_DONE)
	@mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m houvex.vectors tone --out $@

$(TONE_RTL)/tone_rtl.vvp: benches/tone_rtl.sv $(DIGITAL_RTL) $(TONE_RTL)/din.hex
	$(IVERILOG) -g2012 -Wall -s tone_rtl -DTONE_RTL_WORDS=$$(grep -cv '^//' $(TONE_RTL)/din.hex) \
	  -DTONE_RTL_DIN='"$(abspath $(TONE_RTL)/din.hex)"' -o $@ benches/tone_rtl.sv $(DIGITAL_RTL)

$(TONE_RTL)/houvex_rtl.toml: signoff/houvex.toml mk/rtl.mk
	@mkdir -p $(@D)
	{ cat signoff/houvex.toml; printf '\n[[bench]]\nname = "tone_rtl"\ndeck = "benches/tone_rtl.sp"\n'; \
	  printf 'post = "python3 benches/tone_rtl_post.py"\nminutes = 40\n'; } > $@

.PHONY: tone-rtl
tone-rtl: $(TONE_RTL)/tone_rtl.vvp $(TONE_RTL)/houvex_rtl.toml all
	@rm -rf $(TONE_RTL)/signoff
	signoff sim $(TONE_RTL)/houvex_rtl.toml tone_rtl --corner tt --samples 0 --out $(TONE_RTL)/signoff
