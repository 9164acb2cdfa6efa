"""SNDR, H2 and H3 of the tone driven by houvex_digital: the last 1024 words, read as tone_post.py reads.

Word n of the modulator is taken by the array on the rising edge of step steps[n]
(python/houvex/vectors.py) and read at the end of that step, 1 ps before the next one starts.
"""

import os
from pathlib import Path

import numpy as np

from houvex.levels import print_figure, read_record, sample
from houvex.patterns import PERIOD_PS
from houvex.sndr import MIN_LENGTH, harmonics_dbc, sndr_db

WORDS_FILE = Path("build/tone_rtl/din.npz")


def main():
    words = np.load(WORDS_FILE)
    steps = words["steps"][-MIN_LENGTH:]
    times, values = read_record(Path(os.environ["SIGNOFF_DIR"]) / "tone.txt")
    instants = PERIOD_PS * 1e-12 * (steps + 1) - 1e-12
    record = sample(times, values[:, 0], instants)
    h2, h3 = harmonics_dbc(record)
    print_figure("sndr_db", sndr_db(record))
    print_figure("h2_dbc", h2)
    print_figure("h3_dbc", h3)
    # the same words through the ideal modulator, for comparison
    print_figure("sqnr_ideal_db", sndr_db(words["y"][-MIN_LENGTH:] - 16))


if __name__ == "__main__":
    main()
