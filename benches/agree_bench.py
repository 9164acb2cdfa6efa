"""The model's static levels against the transistors' over the 33 codes, in LSB of the latter."""

import os
import sys
from pathlib import Path

import numpy as np

from houvex.levels import CODES, print_figure, read_record, sample, step_ends
from houvex.model import TRIM_ZERO, static_levels
from houvex.patterns import DEFAULT_SETTLE, LEAD_STEPS, PERIOD_PS
from model_blocks import ROOT, block_runs, run_deck

# the static bench holds the trim at its zero code, as the model's levels do
INL_TRIM = TRIM_ZERO


def write_inl_deck(path):
    """benches/inl.sp as signoff runs it: its title, the run's header and netlist, then its body."""
    title, body = (ROOT / "benches" / "inl.sp").read_text().split("\n", 1)
    includes = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    Path(path).write_text(title + "\n" + includes + body.replace("$ROOT", str(ROOT)))


def transistor_levels(folder):
    times, values = read_record(folder / "inl.txt")
    instants = step_ends(CODES, PERIOD_PS * 1e-12, DEFAULT_SETTLE, LEAD_STEPS)
    return sample(times, values[:, 0], instants)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    write_inl_deck(folder / "inl.sp")
    run_deck(folder, "inl")
    measured = transistor_levels(folder)
    model = static_levels(block_runs(folder), INL_TRIM)

    lsb = (measured[-1] - measured[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("the transistor levels do not rise from code 0 to code 32")
    error = (model - measured) / lsb
    worst = int(np.argmax(np.abs(error)))
    print_figure("max_err_lsb", float(abs(error[worst])))
    print_figure("worst_code", worst)
    print_figure("gain_err_pct", 100 * ((model[-1] - model[0]) / (measured[-1] - measured[0]) - 1))
    print_figure("mid_err_lsb", float(error[CODES // 2]))
    print_figure("lsb_mv", 1e3 * lsb)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"agree: {error}", file=sys.stderr)
        sys.exit(1)
