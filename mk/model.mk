# the model's output spectrum for the datasheet: one model run at tt without mismatch, then its
# spectrum with the signal band and the adjacent and alternate channels marked; prints the band
# figures and the least order of a Butterworth low-pass after the DAC that brings the adjacent
# channel to -30 and to -45 dBc, at corners of 2.5, 3.0 and 3.5 MHz
MODEL_RUN = build/model-spectrum
MODEL_PNG = docs/model_spectrum.png

.PHONY: model-spectrum
model-spectrum: all
	rm -rf $(MODEL_RUN)
	signoff sim signoff/houvex.toml model --corner tt --samples 0 --out $(MODEL_RUN)
	$(PYTHON) benches/plot_adjacent.py $(MODEL_RUN)/spec/model/tt $(MODEL_PNG)
