import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from houvex import patterns
from houvex.dwa import dwa
from houvex.modulator import modulate, sine_words

PERIOD = 50_000
EDGE = 200
VDD = 1.8


def read_include(path):
    """Sources of an include file: {name: (node, [(time_ps, volts), ...])} and resistors."""
    statements = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    sources, resistors = {}, {}
    for statement in statements:
        source = re.fullmatch(r"V(\w+) (\w+) 0 PWL\((.*)\)", statement.strip())
        resistor = re.fullmatch(r"R(\w+) (\w+) (\w+) (\S+)", statement.strip())
        if source:
            tokens = source.group(3).split()
            assert len(tokens) % 2 == 0
            points = []
            for time, value in zip(tokens[0::2], tokens[1::2]):
                assert time.endswith("p") and value in ("0", "{vdd}")
                points.append((int(time[:-1]), VDD if value == "{vdd}" else 0.0))
            sources[source.group(1)] = (source.group(2), points)
        elif resistor:
            resistors[resistor.group(1)] = resistor.groups()[1:]
        else:
            raise AssertionError(f"unexpected statement: {statement}")
    return sources, resistors


def level(points, time_ps):
    times, volts = zip(*points)
    return float(np.interp(time_ps, times, volts))


def lines_at(sources, times_ps):
    """(len(times), 32) logic levels of the data lines at the given times."""
    return np.array([[level(sources[f"d{j}"][1], t) > VDD / 2 for j in range(32)]
                     for t in times_ps], dtype=np.uint8)


def check_structure(path):
    sources, resistors = read_include(path)
    names = ["clk"] + [f"d{j}" for j in range(32)]
    assert sorted(sources) == sorted(names)
    assert sorted(resistors) == sorted(names)
    for name in names:
        node, points = sources[name]
        assert node == f"{name}_src"
        assert resistors[name] == (f"{name}_src", f"{name}_in", "50")
        times = [time for time, _ in points]
        assert times[0] == 0
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            assert v0 == v1 or t1 - t0 == EDGE
    return sources


def edges(points):
    """(start time, rising) of every transition."""
    return [(t0, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def test_midscale_file(tmp_path):
    path = tmp_path / "midscale.inc"
    patterns.write_midscale(path, 40)
    sources = check_structure(path)

    clock = edges(sources["clk"][1])
    assert clock[0::2] == [(k * PERIOD + PERIOD // 2, True) for k in range(40)]
    assert clock[1::2] == [((k + 1) * PERIOD, False) for k in range(40)]

    for _, points in list(sources.values())[1:]:
        assert all(start % PERIOD == 0 for start, _ in edges(points))

    rises = [patterns.start_ps(k) + PERIOD // 2 for k in range(40)]
    assert np.array_equal(lines_at(sources, rises), dwa(np.full(40, 16)))


def test_only_changes_are_written(tmp_path):
    path = tmp_path / "midscale.inc"
    patterns.write_midscale(path, 10)
    _, points = read_include(path)[0]["d0"]
    assert len(points) == 1 + 2 * 9


def test_tone_file_reproduces_modulator(tmp_path):
    hold, cycles = 40, 300
    path = tmp_path / "tone.inc"
    patterns.write_tone(path, hold, cycles)
    sources = check_structure(path)
    words = np.load(patterns.words_path(path))

    din = np.concatenate([np.zeros(hold, dtype=np.int64), sine_words(cycles - hold)])
    enable = np.arange(cycles) >= hold
    y = modulate(din, enable).y
    assert np.array_equal(words["y"], y)
    assert np.array_equal(words["din"], din)
    assert np.all(y[:hold] == 16)
    assert words["din"][hold] == 0 and words["din"][hold + 5] > 0

    rises = [patterns.clock_rise_time(k) * 1e12 for k in range(cycles)]
    taken = lines_at(sources, np.round(rises))
    assert np.array_equal(taken, dwa(y))
    assert np.array_equal(taken.sum(axis=1), y)


def test_tone_pointer_runs_through_the_hold():
    lines, y, _, _ = patterns.tone(3, 8)
    assert np.array_equal(lines, dwa(y))
    assert lines[3, 16] == 1 and lines[3, 0] == 0


def test_static_file(tmp_path):
    settle = 5
    path = tmp_path / "static.inc"
    patterns.write_static(path, settle)
    sources = check_structure(path)

    clock = edges(sources["clk"][1])
    lead = patterns.LEAD_STEPS
    assert len(clock) == 2 * (1 + 33)
    loaded = patterns.start_ps(4, settle)
    assert loaded >= patterns.RAMP_PS > patterns.start_ps(3, settle)
    assert clock[:2] == [(loaded + PERIOD // 2, True), (loaded + PERIOD, False)]
    starts = [patterns.start_ps(k + lead, settle) for k in range(33)]
    assert clock[2::2] == [(start + PERIOD // 2, True) for start in starts]
    assert clock[3::2] == [(start + PERIOD, False) for start in starts]
    assert lines_at(sources, [loaded + PERIOD // 2]).sum() == 0

    after_pulse = [start + PERIOD + EDGE for start in starts]
    end_of_step = [start + settle * PERIOD - 1 for start in starts]
    for times in (after_pulse, end_of_step):
        taken = lines_at(sources, times)
        assert taken.sum(axis=1).tolist() == list(range(33))
        assert all(np.flatnonzero(row).tolist() == list(range(k)) for k, row in enumerate(taken))


def test_onehot_file(tmp_path):
    path = tmp_path / "onehot.inc"
    patterns.write_onehot(path)
    sources = check_structure(path)
    lead = patterns.LEAD_STEPS
    times = [patterns.start_ps(k + lead, patterns.DEFAULT_SETTLE) + PERIOD for k in range(33)]
    taken = lines_at(sources, times)
    assert np.array_equal(taken[:32], np.eye(32, dtype=np.uint8))
    assert np.array_equal(taken[32], taken[0])


def test_lead_must_outlast_the_ramp(tmp_path):
    with pytest.raises(ValueError):
        patterns.write_static(tmp_path / "static.inc", 1)


@pytest.mark.parametrize("deck", ["unit.sp", "inl.sp"])
def test_static_benches_follow_the_patterns(deck):
    text = (Path(__file__).parents[1] / "benches" / deck).read_text()
    step_ns = patterns.DEFAULT_SETTLE * PERIOD // 1000
    steps = patterns.LEAD_STEPS + 33
    assert f".tran 1n {steps * step_ns // 1000}u " in text
    assert f"let k = {patterns.LEAD_STEPS}\n" in text and f"while k < {steps}\n" in text
    assert f"k * {step_ns}e-9" in text


def test_step_times():
    assert patterns.start_time(3) == pytest.approx(150e-9)
    assert patterns.start_time(2, 20) == pytest.approx(2e-6)
    assert patterns.clock_rise_time(2, 20) == pytest.approx(2.025e-6)


def test_words_path_is_beside_the_include(tmp_path):
    assert patterns.words_path(tmp_path / "tone.inc") == tmp_path / "tone.npz"
    with pytest.raises(ValueError):
        patterns.words_path(tmp_path / "tone.npz")


def test_command_line(tmp_path):
    path = tmp_path / "mid.inc"
    subprocess.run([sys.executable, "-m", "houvex.patterns", "midscale", "--cycles", "8",
                    "--out", str(path)], check=True,
                   env={"PYTHONPATH": str(Path(patterns.__file__).parents[1])})
    check_structure(path)

    patterns.main(["tone", "--hold", "4", "--cycles", "20", "--out", str(tmp_path / "t.inc")])
    assert np.load(tmp_path / "t.npz")["y"].size == 20


@pytest.mark.parametrize("argv", [["tone", "--hold", "30", "--cycles", "20", "--out", "x.inc"],
                                  ["midscale", "--cycles", "0", "--out", "x.inc"],
                                  ["static", "--settle", "-1", "--out", "x.inc"],
                                  ["sweep", "--out", "x.inc"]])
def test_bad_command_lines_fail(argv):
    with pytest.raises(SystemExit):
        patterns.main(argv)


def test_line_skews_cover_the_spread_once_each():
    skews = patterns.line_skews_ps(2000)
    assert sorted(skews) == [round(2000 * rank / 31) for rank in range(32)]
    assert skews[0] == 0 and max(skews) == 2000


def test_midscale_lines_are_skewed(tmp_path):
    path = tmp_path / "skew.inc"
    patterns.write_midscale(path, 6, skew_ps=20000)
    sources = check_structure(path)
    skews = patterns.line_skews_ps(20000)
    for j in (1, 5, 30):
        first = edges(sources[f"d{j}"][1])[0][0]
        assert first == patterns.start_ps(1) + skews[j]
    assert edges(sources["clk"][1])[0][0] == PERIOD // 2
