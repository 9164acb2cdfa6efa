"""Spectrum of the tone bench's record as a small PNG: python3 benches/plot_tone.py RUN_FOLDER OUT.png"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from houvex.sndr import power_spectrum, sndr_db
from tone_post import tone_record


def main(folder, out):
    record = tone_record(folder)
    spectrum = power_spectrum(record)
    spectrum_db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    frequency_mhz = np.arange(spectrum.size) * 20.0 / record.size

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency_mhz, spectrum_db, linewidth=0.7)
    axes.axvline(2.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB relative to the tone)")
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, 10)
    axes.set_title(f"-3 dBFS tone at 0.80 MHz, 1024 words: in-band SNDR {sndr_db(record):.1f} dB",
                   fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
