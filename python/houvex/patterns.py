"""Clock and data sources of the transistor benches, written as a SPICE include file."""

import argparse
from pathlib import Path

import numpy as np

from houvex.dwa import ELEMENTS, dwa, thermometer
from houvex.modulator import MID_SCALE, modulate, sine_words

PERIOD_PS = 50_000
EDGE_PS = 200
SOURCE_OHMS = 50
DEFAULT_SETTLE = 10
# eleven of 500 ns: the start-up settles with vbn's 0.26 us and leaves the level 0.3 uV off after 5 us
LEAD_STEPS = 11
# the static benches ramp the supply over their first microsecond
RAMP_PS = 1_000_000
POINTS_PER_LINE = 6


def start_ps(k, periods=1):
    """Start of step k in picoseconds, each step lasting `periods` clock periods of 50 ns."""
    return k * periods * PERIOD_PS


def start_time(k, periods=1):
    """Start of step k in seconds.

    The data lines of step k begin their 200 ps edge here and a running clock falls here. The
    clock rises T/2 later, where the array's latches take the data.
    """
    return start_ps(k, periods) * 1e-12


def clock_rise_time(k, periods=1):
    """Time in seconds at which the clock starts to rise in step k, taking its data."""
    return (start_ps(k, periods) + PERIOD_PS // 2) * 1e-12


def data_points(bits, periods=1, delay_ps=0):
    """PWL breakpoints (time in ps, level 0/1) of one data line, only where it changes."""
    points = [(0, int(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = start_ps(k, periods) + delay_ps
            points.append((start, int(bits[k - 1])))
            points.append((start + EDGE_PS, int(bits[k])))
    return points


def clock_points(steps, periods=1, pulsed=None):
    """PWL breakpoints of the clock: one pulse a step, high from T/2 to T into the step.

    With one period a step this is the running clock. The static kinds hold each code for
    `settle` periods after their single pulse, so nothing switches while the output settles.
    `pulsed` names the steps that get a pulse, all of them by default.
    """
    points = [(0, 0)]
    for k in range(steps) if pulsed is None else pulsed:
        rise = start_ps(k, periods) + PERIOD_PS // 2
        fall = start_ps(k, periods) + PERIOD_PS
        points += [(rise, 0), (rise + EDGE_PS, 1), (fall, 1), (fall + EDGE_PS, 0)]
    return points


def pwl_source(name, node, points):
    values = [f"{time}p {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(values[i:i + POINTS_PER_LINE]) for i in range(0, len(values), POINTS_PER_LINE)]
    body = "\n+ ".join(rows)
    return f"V{name} {node}_src 0 PWL(\n+ {body} )\nR{name} {node}_src {node}_in {SOURCE_OHMS}\n"


def line_skews_ps(spread_ps):
    """Fixed delays of the 32 data lines, scattered over 0..spread_ps as routed lines would be."""
    order = (np.arange(ELEMENTS) * 13) % ELEMENTS
    return [int(round(spread_ps * rank / (ELEMENTS - 1))) for rank in order]


def write_include(path, lines, periods=1, note="", skews_ps=None, pulsed=None):
    """Write the clock and the 32 data lines, one step a row of `lines` (N, 32).

    Each line is a PWL source between 0 and {vdd} behind 50 ohm, from node <name>_src to
    <name>_in, with linear 200 ps edges starting at the stated times.
    """
    lines = np.asarray(lines)
    if lines.ndim != 2 or lines.shape[1] != ELEMENTS or lines.shape[0] == 0:
        raise ValueError(f"lines must be (N, {ELEMENTS}) with N > 0, got shape {lines.shape}")
    text = [f"* {note}\n" if note else ""]
    text.append(pwl_source("clk", "clk", clock_points(lines.shape[0], periods, pulsed)))
    for j in range(ELEMENTS):
        delay = skews_ps[j] if skews_ps else 0
        text.append(pwl_source(f"d{j}", f"d{j}", data_points(lines[:, j], periods, delay)))
    Path(path).write_text("".join(text))


def words_path(path):
    """The file beside the include file that holds the tone's words."""
    words = Path(path).with_suffix(".npz")
    if words == Path(path):
        raise ValueError(f"the include file {path} must not end in .npz")
    return words


def midscale(cycles):
    """DWA at y = 16 from reset: the two halves alternate."""
    return dwa(np.full(cycles, MID_SCALE, dtype=np.int64))


def tone(hold, cycles):
    """Modulator held at mid-scale for `hold` words, then the -3 dBFS tone at bin 41 of 1024.

    Returns (lines, y, din, enable) for all `cycles` words; the DWA pointer runs through.
    """
    if not 0 <= hold < cycles:
        raise ValueError(f"hold {hold} must lie in 0..cycles-1 = {cycles - 1}")
    din = np.zeros(cycles, dtype=np.int64)
    din[hold:] = sine_words(cycles - hold)
    enable = np.arange(cycles) >= hold
    y = modulate(din, enable).y
    return dwa(y), y, din, enable


def static_codes():
    """The 33 thermometer codes 0..32, code k turning on elements 0..k-1."""
    return thermometer(np.arange(ELEMENTS + 1))


def onehot():
    """33 steps, step i turning on element i alone, then element 0 again.

    The last step reads element 0 a second time, 32 steps after the first: the difference of the
    two readings shows the simulator's floor and any drift inside one run.
    """
    return np.vstack([np.eye(ELEMENTS, dtype=np.uint8), np.eye(ELEMENTS, dtype=np.uint8)[:1]])


def write_midscale(path, cycles, skew_ps=0):
    write_include(path, midscale(cycles), skews_ps=line_skews_ps(skew_ps),
                  note=f"midscale, {cycles} cycles, data lines skewed over {skew_ps} ps")


def write_tone(path, hold, cycles):
    lines, y, din, enable = tone(hold, cycles)
    write_include(path, lines, note=f"tone, hold {hold}, {cycles} cycles")
    np.savez(words_path(path), y=y, din=din, enable=enable, lines=lines, hold=hold,
             period_ps=PERIOD_PS)


def with_lead(steps):
    """The steps after LEAD_STEPS repeats of the first, which the bench spends on start-up."""
    return np.vstack([steps[:1]] * LEAD_STEPS + [steps])


def write_lead_include(path, steps, settle, note):
    """The static kinds' include file: the lead, then `steps`, each `settle` periods long.

    The clock pulses once a step as clock_points does, but only once in the lead, in its first step
    after the supply ramp, which takes the first code; more lead pulses would take the same code
    again and only cost simulation time.
    """
    lines = with_lead(steps)
    loaded = -(-RAMP_PS // start_ps(1, settle))
    if loaded >= LEAD_STEPS:
        raise ValueError(f"a lead of {LEAD_STEPS} steps of {settle} periods ends within the supply ramp")
    write_include(path, lines, settle, note, pulsed=[loaded, *range(LEAD_STEPS, len(lines))])


def write_static(path, settle=DEFAULT_SETTLE):
    write_lead_include(path, static_codes(), settle,
                       note=f"static codes 0..32 after {LEAD_STEPS} lead steps, {settle} periods each")


def write_onehot(path, settle=DEFAULT_SETTLE):
    write_lead_include(path, onehot(), settle,
                       note=f"one element at a time, element 0 again last, after {LEAD_STEPS} lead "
                       f"steps, {settle} periods each")


def positive(text):
    value = int(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive integer")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m houvex.patterns",
                                     description="Write the benches' clock and data sources.")
    kinds = parser.add_subparsers(dest="kind", required=True)

    kind = kinds.add_parser("midscale", help="DWA at mid-scale, running clock")
    kind.add_argument("--cycles", type=positive, required=True)
    kind.add_argument("--skew", type=int, default=0, help="spread of the data lines' delays, ps")
    kind.add_argument("--out", required=True)

    kind = kinds.add_parser("tone", help="mid-scale hold, then the -3 dBFS tone")
    kind.add_argument("--hold", type=int, required=True)
    kind.add_argument("--cycles", type=positive, required=True)
    kind.add_argument("--out", required=True)

    for name, text in (("static", "33 thermometer codes"), ("onehot", "one element at a time")):
        kind = kinds.add_parser(name, help=f"{text}, one clock pulse a code")
        kind.add_argument("--settle", type=positive, default=DEFAULT_SETTLE)
        kind.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    if args.kind == "midscale":
        if not 0 <= args.skew < PERIOD_PS // 2:
            parser.error(f"--skew must lie in 0..{PERIOD_PS // 2 - 1} ps")
        write_midscale(args.out, args.cycles, args.skew)
    elif args.kind == "tone":
        if not 0 <= args.hold < args.cycles:
            parser.error(f"--hold must lie in 0..{args.cycles - 1}")
        write_tone(args.out, args.hold, args.cycles)
    elif args.kind == "static":
        write_static(args.out, args.settle)
    else:
        write_onehot(args.out, args.settle)


if __name__ == "__main__":
    main()
