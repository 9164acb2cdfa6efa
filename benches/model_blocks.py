"""The model's block runs: write the decks from their templates, run ngspice, read the figures."""

import os
import subprocess
from pathlib import Path

import numpy as np

from houvex.dwa import ELEMENTS
from houvex.model import figure, parse_figures, read_blocks
from houvex.patterns import write_include

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("blocks", "comparator")
# the comparator's bisection spans +-5.12 mV; an answer at its last step is outside it
WINDOW_MV = 5.12 - 0.08
# the switches' block run, one step of 50 ns each (benches/model_switches.sp): elements 0..15 on
# clocked in, then the five transitions that houvex.model.COUNTS names
LOW_HALF = np.arange(ELEMENTS) < ELEMENTS // 2
SWITCH_STEPS = np.array([LOW_HALF, ~LOW_HALF, ~LOW_HALF, LOW_HALF, np.ones(ELEMENTS, bool), LOW_HALF],
                        dtype=np.uint8)


def write_deck(template, path, fields=()):
    """A template deck with the run's header, netlist, the project's root and `fields` filled in."""
    text = (ROOT / "benches" / template).read_text()
    for name, value in (("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"]),
                        ("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"]), ("$ROOT", str(ROOT)),
                        *fields):
        text = text.replace(name, value)
    Path(path).write_text(text)


def run_deck(folder, name):
    """Run one deck in `folder`; its log is name.log. Fails on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    # the benches' include files name the project's root as $ROOT, which ngspice reads from the environment
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)}).returncode
    text = log.read_text()
    if status != 0 or "Error" in text or "error:" in text.lower():
        raise RuntimeError(f"ngspice failed on {deck} (status {status}); see {log}")


def switches_run(folder):
    """The switches' transitions at the summing nodes' voltage that the block deck read."""
    x_cm = figure(parse_figures((folder / "blocks.log").read_text()), "x_cm_v")
    write_include(folder / "switches_steps.inc", SWITCH_STEPS,
                  note="elements 0..15 on, then 16..31, the same, 0..15, all 32, 0..15")
    write_deck("model_switches.sp", folder / "switches.sp", (("$X_CM", f"{x_cm:.6g}"),))
    run_deck(folder, "switches")


def block_runs(folder, transitions=False):
    """Run the block decks in `folder` and return the model's parameters; with `transitions` the
    switches' deck too, whose transitions the tone then carries."""
    folder = Path(folder)
    for name in DECKS:
        write_deck(f"model_{name}.sp", folder / f"{name}.sp")
        run_deck(folder, name)
    if transitions:
        switches_run(folder)
    blocks = read_blocks(folder, transitions)
    if max(abs(c) for c in blocks.comparator) > 1e-3 * WINDOW_MV:
        raise RuntimeError(f"a comparator trip point lies outside +-{WINDOW_MV} mV: {blocks.comparator}")
    return blocks
