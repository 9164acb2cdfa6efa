"""SNDR, H2 and H3 of the tone bench's last 1024 words, sampled once a clock period."""

import os
from pathlib import Path

import numpy as np

from houvex.levels import print_figure, read_record, sample
from houvex.patterns import PERIOD_PS
from houvex.sndr import MIN_LENGTH, harmonics_dbc, sndr_db

WORDS_FILE = Path("build/patterns/tone.npz")


def tone_record(folder):
    """The last 1024 words of a tone run, each read at the end of its clock period."""
    times, values = read_record(Path(folder) / "tone.txt")
    words = len(np.load(WORDS_FILE)["y"])
    instants = PERIOD_PS * 1e-12 * np.arange(words - MIN_LENGTH + 1, words + 1) - 1e-12
    return sample(times, values[:, 0], instants)


def main():
    record = tone_record(os.environ["SIGNOFF_DIR"])
    h2, h3 = harmonics_dbc(record)
    print_figure("sndr_db", sndr_db(record))
    print_figure("h2_dbc", h2)
    print_figure("h3_dbc", h3)


if __name__ == "__main__":
    main()
