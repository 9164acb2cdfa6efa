PATTERNS = build/patterns
TONE_HOLD = 60
TONE_CYCLES = 1116
CAL_CYCLES = 220

include mk/setup.mk

.PHONY: all patterns logic layout test main trim-edges startup-mc switches-timing datasheet-plots clean

all: tools patterns logic layout

patterns: $(PATTERNS)/static.inc $(PATTERNS)/onehot.inc $(PATTERNS)/midscale.inc $(PATTERNS)/tone.inc \
  $(PATTERNS)/skew.inc

$(PATTERNS)/static.inc: python/houvex/patterns.py python/houvex/dwa.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns static --settle 10 --out $@

$(PATTERNS)/onehot.inc: python/houvex/patterns.py python/houvex/dwa.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns onehot --settle 10 --out $@

$(PATTERNS)/midscale.inc: python/houvex/patterns.py python/houvex/dwa.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns midscale --cycles $(CAL_CYCLES) --out $@

$(PATTERNS)/tone.inc: python/houvex/patterns.py python/houvex/dwa.py python/houvex/modulator.py Makefile | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns tone --hold $(TONE_HOLD) --cycles $(TONE_CYCLES) --out $@

$(PATTERNS)/skew.inc: python/houvex/patterns.py python/houvex/dwa.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns midscale --cycles 8 --skew 20000 --out $@

include mk/logic.mk
include mk/rtl.mk

logic: build/rtl/cal_ctrl.vvp

# signoff's configurations: the whole circuit's on every core, and beside it the drawn blocks' one
# after another on two (their DRC, LVS and extraction are serial and short of work for eight) at the
# lowest priority, so that they take the cores the whole circuit leaves idle and do not hold back
# its tone runs, which start last and set CI's time; each one's report is printed once all have
# ended, the whole circuit's last, then every verdict
DRAWN_CONFIGS = $(filter-out signoff/houvex.toml %.limits.toml,$(wildcard signoff/*.toml))
TEST_LOGS = build/test

test: all
	$(PYTHON) -m pytest -q tests
	@echo 'open items (signoff/pending):'; cat signoff/pending
	@rm -rf $(TEST_LOGS); mkdir -p $(TEST_LOGS)
	@echo "signoff run: $(DRAWN_CONFIGS) on two cores at low priority, beside signoff/houvex.toml"
	@( status=0; for config in $(DRAWN_CONFIGS); do \
	    nice -n 19 signoff run -j 2 $$config > $(TEST_LOGS)/$$(basename $$config .toml).log 2>&1 || status=1; done; \
	    exit $$status ) & drawn=$$!; \
	  signoff run signoff/houvex.toml > $(TEST_LOGS)/houvex.log 2>&1; whole=$$?; \
	  wait $$drawn; blocks=$$?; \
	  for config in $(DRAWN_CONFIGS) signoff/houvex.toml; do \
	    echo "== signoff run $$config"; cat $(TEST_LOGS)/$$(basename $$config .toml).log; done; \
	  echo "verdicts:"; for config in $(DRAWN_CONFIGS) signoff/houvex.toml; do \
	    echo "$$config: $$(tail -n 1 $(TEST_LOGS)/$$(basename $$config .toml).log)"; done; \
	  test $$whole -eq 0 && test $$blocks -eq 0

clean:
	rm -rf build

# the main job: the tone through the whole circuit at typical, and its spectrum. The run takes
# minutes of one core, so its progress (the deck's "tone:" lines, every 5 us of circuit time) is
# shown from its log while it runs; signoff's own output follows at the end
MAIN_LOG = build/main/spec/tone/tt/run.log
main: all
	@echo "main: the tone bench at tt, 55.8 us of the whole circuit on transistors with the drawn blocks"
	@echo "main: extracted; about 17 minutes of one core (23 on a busy machine). Progress every 5 us of circuit time:"
	@rm -rf build/main; mkdir -p build/main
	@signoff sim signoff/houvex.toml tone --corner tt --samples 0 --out build/main > build/main.log 2>&1 & pid=$$!; \
	  shown=0; while kill -0 $$pid 2>/dev/null; do sleep 5; \
	    count=$$(grep -c '^tone:' $(MAIN_LOG) 2>/dev/null); count=$${count:-0}; \
	    if [ $$count -gt $$shown ]; then grep '^tone:' $(MAIN_LOG) | tail -n +$$((shown + 1)); shown=$$count; fi; \
	  done; wait $$pid; status=$$?; cat build/main.log; exit $$status
	$(PYTHON) benches/plot_tone.py build/main/spec/tone/tt build/main/tone_spectrum.png
	@echo "main: spectrum in build/main/tone_spectrum.png"

# the datasheet's plots from a signoff run's spec folder
SPEC ?= build/signoff/houvex/spec
datasheet-plots: | $(VENV_DONE)
	$(PYTHON) benches/plot_datasheet.py $(SPEC) docs
	$(PYTHON) benches/plot_tone.py $(SPEC)/tone/tt docs/tone_spectrum_tt.png

# recorded run: offsets at plus and minus three sigma (3.5 mV untrimmed, 1 mV comparator) at ff_hot
trim-edges: all
	signoff sim signoff/houvex.toml calpath --corner ff_hot --samples 0 \
	  --at offset_mv=10.5,-10.5 --at cmp_offset_mv=3,-3 --out build/trim-edges

# recorded run: the start-up bench in 10 mismatch runs at ss_cold, the corner where the output common
# mode rings during a slow supply ramp (docs/design-notes.md, Open)
startup-mc: all
	signoff sim signoff/houvex.toml startup --corner ss_cold --samples 10 --out build/startup-mc

# recorded run: the drawn elements' setup and hold, the data edge swept about the clock's rising edge
# at three corners; the front end's SDC takes its d constraints from it (docs/design-notes.md)
switches-timing: layout
	signoff sim signoff/dac_switches.toml switches_timing --corner ss_cold,tt,ff_hot \
	  --at tdata=-0.6,-0.4,-0.3,-0.25,-0.2,-0.15,-0.1,0.2,0.3,0.35,0.4,0.45,0.5,0.6 --out build/switches-timing

include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
# the model's output spectrum and the filtering after the DAC (make model-spectrum)
include mk/model.mk
