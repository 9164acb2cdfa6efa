"""The model's block runs: write the two decks from their templates, run ngspice, read the figures."""

import os
import subprocess
from pathlib import Path

from houvex.model import read_blocks

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("blocks", "comparator")
# the comparator's bisection spans +-5.12 mV; an answer at its last step is outside it
WINDOW_MV = 5.12 - 0.08


def write_deck(template, path):
    """A template deck with the run's header, netlist and the project's root filled in."""
    text = (ROOT / "benches" / template).read_text()
    for name, value in (("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"]),
                        ("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"]), ("$ROOT", str(ROOT))):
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


def block_runs(folder):
    """Run the block decks in `folder` and return the model's parameters."""
    folder = Path(folder)
    for name in DECKS:
        write_deck(f"model_{name}.sp", folder / f"{name}.sp")
        run_deck(folder, name)
    blocks = read_blocks(folder)
    if max(abs(c) for c in blocks.comparator) > 1e-3 * WINDOW_MV:
        raise RuntimeError(f"a comparator trip point lies outside +-{WINDOW_MV} mV: {blocks.comparator}")
    return blocks
