"""Static levels of the transistor benches: reading ngspice records, INL and unit matching."""

import math
from pathlib import Path

import numpy as np

CODES = 33
ELEMENTS = 32


def read_record(path):
    """Time and value columns of an ngspice wrdata file written with wr_singlescale.

    A missing, empty or garbled file raises ValueError, so a bench that did not simulate fails.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line[:60]!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows, a record needs at least 2")
    widths = {len(row) for row in rows}
    if len(widths) != 1 or widths.pop() < 2:
        raise ValueError(f"{path}: rows of unequal or too small width")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: non-finite values or time running backwards")
    return table[:, 0], table[:, 1:]


def sample(times, values, at):
    """Linear interpolation of one column at the given instants, all inside the record."""
    at = np.asarray(at, dtype=float)
    if at.min() < times[0] or at.max() > times[-1]:
        raise ValueError(f"instants {at.min():.4g}..{at.max():.4g} s lie outside the record "
                         f"{times[0]:.4g}..{times[-1]:.4g} s")
    return np.interp(at, times, values)


def inl_lsb(levels):
    """Largest deviation from the line through the end codes, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need {CODES} finite levels, got shape {levels.shape}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("levels do not rise from code 0 to code 32")
    line = levels[0] + lsb * np.arange(CODES)
    return float(np.max(np.abs(levels - line)) / lsb)


def one_hot_levels(levels):
    """The 32 one-element levels as an array, and their mean, which must be negative."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (ELEMENTS,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"need {ELEMENTS} finite levels, got shape {levels.shape}")
    mean = float(np.mean(levels))
    if mean >= 0:
        raise ValueError("one element on the positive side must give a negative level")
    return levels, mean


def unit_sigma_pct(levels):
    """Spread of the 32 unit currents over their mean, in percent, from one-element levels.

    With element k alone on the positive side, Vd_k = R2 (2 I_k - S) for a sum S of all units,
    so Vd_k = R2 S (-15/16 + e_k/16) for I_k = (S/32)(1 + e_k): the relative spread is
    15 std(Vd) / |mean(Vd)|. The filter's offset moves the mean by under 1 % of itself.
    """
    levels, mean = one_hot_levels(levels)
    return 100 * 15 * float(np.std(levels, ddof=1)) / abs(mean)


def unit_repeat_pct(levels, first, again):
    """Difference of two readings of one element's level, in percent of a unit current.

    On the scale of unit_sigma_pct, a change dV of one element's level is 15 dV / |mean(Vd)|.
    """
    _, mean = one_hot_levels(levels)
    if not (math.isfinite(first) and math.isfinite(again)):
        raise ValueError("the two readings must be finite")
    return 100 * 15 * abs(again - first) / abs(mean)


def step_ends(steps, period, settle, lead=0, before=1e-9):
    """Instants just before each step's data change, where the static levels are read."""
    return np.array([(k + 1 + lead) * settle * period - before for k in range(steps)])


def print_figure(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
