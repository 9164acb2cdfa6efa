"""The model's output spectrum with the adjacent channel marked, and the filtering after the DAC
that it asks for: python3 benches/plot_adjacent.py MODEL_RUN_FOLDER OUT.png [SEED]

MODEL_RUN_FOLDER is one run of the model bench (its block runs' files); the model is run again on
them with the noise seed SEED (0, the run without mismatch, by default), so the figures printed here
are the bench's own. Prints the band figures and, for a Butterworth low-pass after the DAC at a few
corners, the least order that brings the adjacent channel to -30 and to -45 dBc, with its loss at
the 2.5 MHz band edge.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from houvex.model import (ADJACENT, ALTERNATE, BAND, FS, band_dbc, butterworth, butterworth_order,
                          read_blocks, run)
from houvex.sndr import MAIN_LOBE, power_spectrum

# corners of the added low-pass: at the band edge (3 dB lost there) and above it
CORNERS = (2.5e6, 3.0e6, 3.5e6)
TARGETS = (-30, -45)


def relative_db(record):
    """Power per bin relative to the tone's main lobe, in dB."""
    power = power_spectrum(record)
    peak = int(np.argmax(power))
    tone = power[max(peak - MAIN_LOBE, 0):peak + MAIN_LOBE + 1].sum()
    return 10 * np.log10(power / tone + 1e-30)


def orders(record):
    """(corner, target, order, loss at the band edge in dB) for each corner and target."""
    rows = []
    for corner in CORNERS:
        for target in TARGETS:
            order = butterworth_order(record, target, corner)
            loss = None if order is None else -10 * np.log10(butterworth(order, corner)(BAND))
            rows.append((corner, target, order, loss))
    return rows


def main(folder, out, seed=0):
    blocks = read_blocks(folder)
    result = run(blocks, seed=seed)
    record = result.output
    frequency_mhz = np.arange(record.size // 2 + 1) * FS / record.size / 1e6

    print(f"adjacent_dbc = {result.adjacent_dbc:.6g}")
    print(f"adjacent_raw_dbc = {result.adjacent_raw_dbc:.6g}")
    print(f"alternate_dbc = {result.alternate_dbc:.6g}")
    print(f"sndr_db = {result.sndr_db:.6g}")
    lines = []
    chosen = {}
    for corner, target, order, loss in orders(record):
        chosen[corner, target] = order
        if order is None:
            text = f"Butterworth at {corner / 1e6:.1f} MHz: {target} dBc not reached by order 16"
        else:
            reached = band_dbc(record, ADJACENT, butterworth(order, corner))
            text = (f"Butterworth at {corner / 1e6:.1f} MHz: order {order} for {target} dBc "
                    f"({reached:.1f} dBc; {loss:.2f} dB lost at 2.5 MHz)")
        print(text)
        lines.append(text)

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(frequency_mhz, relative_db(result.held), linewidth=0.5, color="0.65",
              label=f"array current, before the filter: {result.adjacent_raw_dbc:.1f} dBc")
    axes.plot(frequency_mhz, relative_db(record), linewidth=0.6,
              label=f"filter output: {result.adjacent_dbc:.1f} dBc")
    for (low, high), name, shade in (((0, BAND), "signal", "0.93"), (ADJACENT, "adjacent", "#fde3c8"),
                                     (ALTERNATE, "alternate", "#e3ecf8")):
        axes.axvspan(low / 1e6, high / 1e6, color=shade, zorder=0)
        axes.text((low + high) / 2e6, -8, name, ha="center", fontsize=7)
    corner = CORNERS[1]
    note = [f"7.5 to 10 MHz: {result.alternate_dbc:.1f} dBc after the filter",
            f"Butterworth after the DAC at {corner / 1e6:.1f} MHz, least order for"]
    note += [f"  {target} dBc in 2.5 to 7.5 MHz: {chosen[corner, target]}" for target in TARGETS]
    axes.text(2.7, -14, "\n".join(note), fontsize=6.5, va="top")
    axes.set_xlim(0, FS / 2e6)
    axes.set_ylim(-150, 0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power per bin (dB to the tone)")
    axes.set_title("model, -3 dBFS tone at 0.80 MHz, 16384 samples: noise in 2.5 to 7.5 MHz "
                   "relative to the tone", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 0)
