PATTERNS = build/patterns
RELEASE_CYCLE = 40
DONE_CYCLE = 179
TONE_HOLD = 181
TONE_CYCLES = 1237
CAL_CYCLES = 220

include mk/setup.mk

.PHONY: all patterns logic layout test main trim-edges datasheet-plots clean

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

$(PATTERNS)/tone.inc: python/houvex/patterns.py python/houvex/dwa.py python/houvex/modulator.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns tone --hold $(TONE_HOLD) --cycles $(TONE_CYCLES) --out $@

$(PATTERNS)/skew.inc: python/houvex/patterns.py python/houvex/dwa.py | $(VENV_DONE)
	mkdir -p $(PATTERNS)
	PYTHONPATH=python $(PYTHON) -m houvex.patterns midscale --cycles 8 --skew 20000 --out $@

include mk/logic.mk

logic: build/rtl/cal_ctrl.vvp

test: all
	$(PYTHON) -m pytest -q tests
	@echo 'open items (signoff/pending):'; cat signoff/pending
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; done

clean:
	rm -rf build

# the main job: the tone through the whole circuit at typical, and its spectrum
main: all
	signoff sim signoff/houvex.toml tone --corner tt --samples 0 --out build/main
	$(PYTHON) benches/plot_tone.py build/main/spec/tone/tt build/main/tone_spectrum.png

# the datasheet's plots from a signoff run's spec folder
SPEC ?= build/signoff/houvex/spec
datasheet-plots: | $(VENV_DONE)
	$(PYTHON) benches/plot_datasheet.py $(SPEC) docs
	$(PYTHON) benches/plot_tone.py $(SPEC)/tone/tt docs/tone_spectrum_tt.png

# recorded run: offsets at plus and minus three sigma (3.5 mV untrimmed, 1 mV comparator) at ff_hot
trim-edges: all
	signoff sim signoff/houvex.toml calpath --corner ff_hot --samples 0 \
	  --at offset_mv=10.5,-10.5 --at cmp_offset_mv=3,-3 --out build/trim-edges

include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
