"""The datasheet's plots from one signoff run: python3 benches/plot_datasheet.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is a run's build/signoff/houvex/spec. Writes inl.png (static levels, every corner),
cal_settling.png (the calibration at tt) and model_sndr.png (the model's SNDR over the mismatch runs).
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from houvex.levels import CODES, read_record, sample, step_ends
from houvex.patterns import DEFAULT_SETTLE, LEAD_STEPS, PERIOD_PS

CORNERS = ("tt", "ss_cold", "ff_hot")


def static_levels(folder):
    times, values = read_record(folder / "inl.txt")
    return sample(times, values[:, 0], step_ends(CODES, PERIOD_PS * 1e-12, DEFAULT_SETTLE, LEAD_STEPS))


def plot_inl(spec, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        levels = static_levels(spec / "inl" / corner)
        lsb = (levels[-1] - levels[0]) / (CODES - 1)
        error = (levels - levels[0] - lsb * np.arange(CODES)) / lsb
        axes.plot(np.arange(CODES), 1e3 * error, marker=".", linewidth=0.8,
                  label=f"{corner} (LSB {1e3 * lsb:.2f} mV)")
    axes.set_xlabel("static code (units on the positive side)")
    axes.set_ylabel("INL (mLSB)")
    axes.set_title("static levels of the whole circuit, array extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def plot_cal(spec, out):
    times, values = read_record(spec / "cal" / "tt" / "cal.txt")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(1e6 * times, 1e3 * values[:, 0], linewidth=0.6)
    top.set_ylim(-12, 4)
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title("power-up calibration at tt: mid-scale output while the trim is searched", fontsize=9)
    top.grid(linewidth=0.3)
    bottom.plot(1e6 * times, values[:, 1], linewidth=0.8, color="black")
    bottom.set_ylabel("done (V)")
    bottom.set_xlabel("time (us); reset released at 2.01 us")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def model_runs(spec):
    runs = {corner: [] for corner in CORNERS}
    with open(spec / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"] != "sndr_model":
                continue
            corner = row["where"].split()[0]
            if corner in runs:
                runs[corner].append(float(row["value"]))
    if not all(runs.values()):
        raise ValueError(f"{spec}/values.csv lacks sndr_model runs at some corner")
    return runs


def plot_model(spec, out):
    runs = model_runs(spec)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for position, corner in enumerate(CORNERS):
        values = np.array(runs[corner])
        axes.plot(position + np.linspace(-0.2, 0.2, values.size), values, "o", markersize=3,
                  label=f"{corner}: worst {values.min():.1f} dB over {values.size} runs")
    axes.axhline(57, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title("model at -3 dBFS, 0.80 MHz, with each mismatch run's block figures", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def main(spec, out):
    spec, out = Path(spec), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_inl(spec, out / "inl.png")
    plot_cal(spec, out / "cal_settling.png")
    plot_model(spec, out / "model_sndr.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
