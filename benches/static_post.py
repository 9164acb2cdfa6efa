"""Figures of the static benches from their records: inl_lsb or sigma_pct."""

import os
import sys
from pathlib import Path

from houvex.levels import (CODES, ELEMENTS, inl_lsb, print_figure, read_record, sample,
                           step_ends, unit_repeat_pct, unit_sigma_pct)
from houvex.patterns import DEFAULT_SETTLE, LEAD_STEPS, PERIOD_PS


def main(kind):
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, values = read_record(folder / f"{kind}.txt")
    # the unit pattern reads element 0 once more at its end
    steps = CODES if kind == "inl" else ELEMENTS + 1
    levels = sample(times, values[:, 0], step_ends(steps, PERIOD_PS * 1e-12, DEFAULT_SETTLE, LEAD_STEPS))
    if kind == "inl":
        print_figure("lsb_mv", 1e3 * (levels[-1] - levels[0]) / (CODES - 1))
        print_figure("inl_lsb", inl_lsb(levels))
    else:
        print_figure("sigma_pct", unit_sigma_pct(levels[:ELEMENTS]))
        print_figure("repeat_pct", unit_repeat_pct(levels[:ELEMENTS], levels[0], levels[ELEMENTS]))


if __name__ == "__main__":
    main(sys.argv[1])
