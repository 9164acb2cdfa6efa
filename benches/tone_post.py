"""SNDR, H2 and H3 of the tone bench's last 1024 words, sampled once a clock period."""

import os
from pathlib import Path

import numpy as np

from houvex.levels import print_figure, read_record, sample
from houvex.patterns import PERIOD_PS
from houvex.sndr import MIN_LENGTH, harmonics_dbc, sndr_db

WORDS_FILE = Path("build/patterns/tone.npz")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, values = read_record(folder / "tone.txt")
    words = len(np.load(WORDS_FILE)["y"])
    period = PERIOD_PS * 1e-12
    # each word's settled value, read at the end of its period
    instants = period * np.arange(words - MIN_LENGTH + 1, words + 1) - 1e-12
    record = sample(times, values[:, 0], instants)
    h2, h3 = harmonics_dbc(record)
    print_figure("sndr_db", sndr_db(record))
    print_figure("h2_dbc", h2)
    print_figure("h3_dbc", h3)


if __name__ == "__main__":
    main()
