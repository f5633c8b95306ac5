"""Measurement scripts."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PROBE = CASES / "wrdata_probe.txt"
FIGURE = re.compile(r"(\w+) = (\S+)")

NS = 1e-9
US = 1e-6
MA = 1e-3


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    rows = zip(time, *columns.values())
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_current(path, time, current):
    return write_wrdata(path, time, {"i(vsense)": current})


def sampled(corners, step):
    times, levels = zip(*corners)
    grid = np.linspace(times[0], times[-1], int(round((times[-1] - times[0]) / step)) + 1)
    return grid, np.interp(grid, times, levels)


def run_measure(module, *args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    parsed = []
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"unparsed output line {line!r}"
        parsed.append((match[1], float(match[2])))
    return dict(parsed), [name for name, _ in parsed]


def assert_fails(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "error" in lines[0]
    for word in words:
        assert word in lines[0], lines[0]


# Reader against ngspice

def test_probe_matches_current_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "wrdata_probe.cir", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run([ngspice, "-b", "wrdata_probe.cir"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    fresh = (tmp_path / "wrdata_probe.txt").read_text().splitlines()
    kept = PROBE.read_text().splitlines()
    assert fresh[0].split() == kept[0].split() == ["time", "v(in)", "i(vsense)"]
    assert len(fresh) > 20

    result = run_measure("release", "wrdata_probe.txt", "--start", 1 * NS, signoff_dir=tmp_path)
    assert figures(result)[0]["release_us"] == pytest.approx(0.02096, rel=1e-4)


def test_probe_columns_are_found_by_name():
    # The kept record has v(in) = 2k * i(vsense) ahead of the current column
    result = run_measure("ripple", PROBE, "--from", 5 * NS, "--to", 15 * NS)
    values, _ = figures(result)
    assert values["i_mean_ma"] == pytest.approx(0.5, rel=1e-6)
    assert values["ripple_pct"] == pytest.approx(0.0, abs=1e-9)


TRIANGLE = [(0, 0), (1 * US, 0), (1.2 * US, 5 * MA), (1.4 * US, 0), (3 * US, 0)]


def test_header_case_is_ignored(tmp_path):
    time, current = sampled(TRIANGLE, 10 * NS)
    path = write_wrdata(tmp_path / "upper.dat", time, {"V(OUT)": current * 7, "I(VSENSE)": current})
    result = run_measure("release", path, "--start", 1 * US)
    assert figures(result)[0]["release_us"] == pytest.approx(0.3996, rel=1e-5)


def test_file_is_found_in_signoff_dir(tmp_path):
    write_current(tmp_path / "signoff_dir_probe.dat", *sampled(TRIANGLE, 10 * NS))
    found = run_measure("release", "signoff_dir_probe.dat", "--start", 1 * US, signoff_dir=tmp_path)
    assert figures(found)[0]["release_us"] == pytest.approx(0.3996, rel=1e-5)
    assert_fails(run_measure("release", "signoff_dir_probe.dat", "--start", 1 * US), "no such file")


# Input errors shared by every measure

GOOD_ARGS = {
    "release": ["--start", 0],
    "ripple": ["--from", 0, "--to", 3 * NS],
    "powergate": ["--period", 1 * NS, "--count", 2],
}

HEADER = " time            i(vsense)      \n"
ROWS = "".join(f" {index * 1e-9:.8e}  {1e-3 + index * 1e-4:.8e} \n" for index in range(5))

BAD_FILES = {
    "empty": ("", "empty"),
    "garbled row": (HEADER + ROWS.replace("2.00000000e-09", "2.0000X000e-09"), "line 4"),
    "missing column": (HEADER.replace("i(vsense)", "v(vdd)    ") + ROWS, "no column i(vsense)"),
}

# The reader is shared, so its rarer faults are run through one measure
ODD_FILES = {
    "blank": ("\n  \n", "empty"),
    "header only": (HEADER, "no data rows"),
    "one row": (HEADER + ROWS.splitlines(keepends=True)[0], "one data row"),
    "nan value": (HEADER + ROWS.replace("1.10000000e-03", "nan"), "not a number"),
    "short row": (HEADER + ROWS + " 5.00000000e-09\n", "line 7"),
    "no header": (ROWS, "wr_vecnames"),
    "time goes back": (HEADER + ROWS + ROWS.splitlines(keepends=True)[1], "goes back"),
    "not text": (None, "not a text file"),
}


def write_bad(path, text):
    if text is None:
        path.write_bytes(b"\xff\xfe\x00time\x00\x81\n")
    else:
        path.write_text(text)
    return path


@pytest.mark.parametrize("module", GOOD_ARGS)
def test_good_file_passes(tmp_path, module):
    path = tmp_path / "good.dat"
    path.write_text(HEADER + ROWS)
    assert figures(run_measure(module, path, *GOOD_ARGS[module]))[0]


@pytest.mark.parametrize("module", GOOD_ARGS)
def test_missing_file_fails(tmp_path, module):
    assert_fails(run_measure(module, tmp_path / "absent.dat", *GOOD_ARGS[module]), "no such file")


@pytest.mark.parametrize("case", BAD_FILES)
@pytest.mark.parametrize("module", GOOD_ARGS)
def test_bad_file_fails(tmp_path, module, case):
    text, message = BAD_FILES[case]
    path = write_bad(tmp_path / "bad.dat", text)
    assert_fails(run_measure(module, path, *GOOD_ARGS[module]), message)


@pytest.mark.parametrize("case", ODD_FILES)
def test_odd_file_fails(tmp_path, case):
    text, message = ODD_FILES[case]
    path = write_bad(tmp_path / "odd.dat", text)
    assert_fails(run_measure("release", path, *GOOD_ARGS["release"]), message)


# Release time

def pulse(start, level, hold=0.2 * US, fall=0.2 * US):
    return [(start, level), (start + hold, level), (start + hold + fall, 0.0)]


def record(*pulses, end=3 * US, step=10 * NS):
    corners = [(0.0, 0.0)]
    for shape in pulses:
        corners += [(shape[0][0] - step, 0.0), *shape]
    corners.append((end, corners[-1][1]))
    return sampled(corners, step)


@pytest.mark.parametrize("sign", [1, -1], ids=["into clamp", "out of clamp"])
def test_release_falling_edge(tmp_path, sign):
    # 5 mA falls to zero over 200 ns, so 10 uA is crossed 0.4 ns before 1.4 us
    path = write_current(tmp_path / "pulse.dat", *record(pulse(1 * US, sign * 5 * MA)))
    result = run_measure("release", path, "--start", 1 * US)
    values, names = figures(result)
    assert names == ["release_us"]
    assert values["release_us"] == pytest.approx(0.3996, rel=1e-5)


def test_release_threshold_option(tmp_path):
    path = write_current(tmp_path / "pulse.dat", *record(pulse(1 * US, 5 * MA)))
    result = run_measure("release", path, "--start", 1 * US, "--threshold", 1 * MA)
    assert figures(result)[0]["release_us"] == pytest.approx(0.36, rel=1e-5)


@pytest.mark.parametrize("first, second, expected", [
    (5 * MA, 1 * MA, 1.398),
    (1 * MA, 5 * MA, 1.3996),
    (5 * MA, -1 * MA, 1.398),
], ids=["large then small", "small then large", "second pulse negative"])
def test_release_takes_last_crossing(tmp_path, first, second, expected):
    path = write_current(tmp_path / "two.dat", *record(pulse(1 * US, first), pulse(2 * US, second)))
    result = run_measure("release", path, "--start", 1 * US)
    assert figures(result)[0]["release_us"] == pytest.approx(expected, rel=1e-5)


def test_release_sign_change_between_samples(tmp_path):
    # 50 uA to -5 uA in one 10 ns step crosses +10 uA at 8/11 of the step
    time = np.array([0, 1, 2, 3]) * 10 * NS
    path = write_current(tmp_path / "flip.dat", time, np.array([0, 50e-6, -5e-6, 0]))
    result = run_measure("release", path, "--start", 0)
    assert figures(result)[0]["release_us"] == pytest.approx((10 + 80 / 11) * 1e-3, rel=1e-5)


def test_release_never_above(tmp_path):
    time = np.linspace(0, 3 * US, 301)
    path = write_current(tmp_path / "quiet.dat", time, np.full_like(time, 9e-6))
    result = run_measure("release", path, "--start", 1 * US)
    assert figures(result)[0] == {"release_us": 0.0}
    assert "never exceeds" in result.stderr


def test_release_pulse_before_start(tmp_path):
    path = write_current(tmp_path / "early.dat", *record(pulse(1 * US, 5 * MA)))
    result = run_measure("release", path, "--start", 2 * US)
    assert figures(result)[0] == {"release_us": 0.0}


def test_release_not_released_at_end(tmp_path):
    corners = [(0, 0), (0.99 * US, 0), (1 * US, 5 * MA), (3 * US, 5 * MA)]
    path = write_current(tmp_path / "stuck.dat", *sampled(corners, 10 * NS))
    result = run_measure("release", path, "--start", 1 * US)
    assert figures(result)[0]["release_us"] == pytest.approx(2.0, rel=1e-6)
    assert "had not released" in result.stderr


@pytest.mark.parametrize("start", [-1 * US, 3 * US, 4 * US], ids=["before", "at end", "after"])
def test_release_start_outside_record(tmp_path, start):
    path = write_current(tmp_path / "pulse.dat", *record(pulse(1 * US, 5 * MA)))
    assert_fails(run_measure("release", path, f"--start={start}"), "outside the record")


@pytest.mark.parametrize("args, message", [
    (["--start", "soon"], "not a number"),
    (["--start", "nan"], "not a finite number"),
    ([], "required"),
], ids=["word", "nan", "missing"])
def test_release_bad_arguments(tmp_path, args, message):
    path = write_current(tmp_path / "pulse.dat", *record(pulse(1 * US, 5 * MA)))
    assert_fails(run_measure("release", path, *args), message)


def test_release_bad_threshold(tmp_path):
    path = write_current(tmp_path / "pulse.dat", *record(pulse(1 * US, 5 * MA)))
    assert_fails(run_measure("release", path, "--start", 1 * US, "--threshold", 0), "must be positive")


# On-time after the end of an event

def event_record(peak, tail_end, step=0.5 * NS):
    # The stimulus returns to 1.8 V at 1.014 us; the current holds 5 mA until
    # 1.02 us and falls to zero at tail_end, so 10 uA is crossed 0.04 ns before
    # tail_end for every 20 ns of fall
    stimulus = [(0, 1.8), (1 * US, 1.8), (1.002 * US, peak), (1.012 * US, peak), (1.014 * US, 1.8),
                (2 * US, 1.8)]
    current = [(0, 0), (1 * US, 0), (1.002 * US, 5 * MA), (1.02 * US, 5 * MA), (tail_end, 0), (2 * US, 0)]
    time, source = sampled(stimulus, step)
    return time, {"v(source)": source, "i(vsense)": np.interp(time, *zip(*current))}


@pytest.mark.parametrize("peak", [4.0, -1.0], ids=["event above", "event below"])
@pytest.mark.parametrize("tail_end, expected_ns", [
    (1.04 * US, 25.96),
    (1.06 * US, 45.92),
], ids=["short tail", "long tail"])
def test_release_after_stimulus(tmp_path, peak, tail_end, expected_ns):
    path = write_wrdata(tmp_path / "event.dat", *event_record(peak, tail_end))
    result = run_measure("release", path, "--stimulus", "v(source)", "--unit", "ns")
    values, names = figures(result)
    assert names == ["release_ns"]
    assert values["release_ns"] == pytest.approx(expected_ns, rel=1e-4)
    assert "settles at 1.014e-06 s" in result.stderr


def test_release_unit_scales_figure(tmp_path):
    path = write_wrdata(tmp_path / "event.dat", *event_record(4.0, 1.04 * US))
    result = run_measure("release", path, "--stimulus", "v(source)")
    assert figures(result)[0] == {"release_us": pytest.approx(0.02596, rel=1e-4)}
    result = run_measure("release", path, "--start", 1 * US, "--unit", "ns")
    assert figures(result)[0] == {"release_ns": pytest.approx(39.96, rel=1e-4)}


def test_release_stimulus_never_moves(tmp_path):
    time, columns = event_record(4.0, 1.04 * US)
    columns["v(source)"] = np.full_like(time, 1.8)
    path = write_wrdata(tmp_path / "flat.dat", time, columns)
    assert_fails(run_measure("release", path, "--stimulus", "v(source)"), "stays within")


@pytest.mark.parametrize("args, message", [
    (["--stimulus", "v(feed)"], "no column v(feed)"),
    (["--stimulus", "v(source)", "--start", 1 * US], "not allowed with"),
    (["--stimulus", "v(source)", "--tolerance", 0], "must be positive"),
    (["--stimulus", "v(source)", "--unit", "ms"], "invalid choice"),
], ids=["missing column", "both origins", "zero tolerance", "unknown unit"])
def test_release_bad_stimulus_arguments(tmp_path, args, message):
    path = write_wrdata(tmp_path / "event.dat", *event_record(4.0, 1.04 * US))
    assert_fails(run_measure("release", path, *args), message)


# Ripple

def hold_record(window_corners):
    # Put large, different currents outside the 50 to 100 ns window
    corners = [(0, 3 * MA), (45 * NS, 3 * MA), *window_corners, (105 * NS, 0.2 * MA), (150 * NS, 0.2 * MA)]
    return sampled(corners, 0.5 * NS)


def flat_with(events):
    corners = [(50 * NS, 1 * MA)]
    for center, level in events:
        corners += [(center - 5 * NS, 1 * MA), (center, level), (center + 5 * NS, 1 * MA)]
    return corners + [(100 * NS, 1 * MA)]


@pytest.mark.parametrize("window, expected_pct, expected_ma", [
    ([(50 * NS + 5 * NS * k, (0.9, 1.1)[k % 2] * MA) for k in range(11)], 20.0, 1.0),
    ([(50 * NS + 5 * NS * k, (1.1, 0.9)[k % 2] * MA) for k in range(11)], 20.0, 1.0),
    (flat_with([(60 * NS, 1.3 * MA), (90 * NS, 0.8 * MA)]), 50 / 1.01, 1.01),
    (flat_with([(60 * NS, 0.8 * MA), (90 * NS, 1.3 * MA)]), 50 / 1.01, 1.01),
    (flat_with([(75 * NS, -0.5 * MA)]), 150 / 0.85, 0.85),
], ids=["low first", "high first", "spike then dip", "dip then spike", "dip below zero"])
def test_ripple_known_window(tmp_path, window, expected_pct, expected_ma):
    path = write_current(tmp_path / "hold.dat", *hold_record(window))
    result = run_measure("ripple", path, "--from", 50 * NS, "--to", 100 * NS)
    values, names = figures(result)
    assert names == ["ripple_pct", "i_mean_ma"]
    assert values["ripple_pct"] == pytest.approx(expected_pct, rel=1e-5)
    assert values["i_mean_ma"] == pytest.approx(expected_ma, rel=1e-5)


def test_ripple_mean_is_time_weighted(tmp_path):
    # Two samples carry 8 ns at 2 mA, twenty carry 1.9 ns at 1 mA
    time = np.concatenate([[0, 8 * NS], np.linspace(8.1 * NS, 10 * NS, 20)])
    current = np.concatenate([[2 * MA, 2 * MA], np.full(20, 1 * MA)])
    path = write_current(tmp_path / "uneven.dat", time, current)
    values, _ = figures(run_measure("ripple", path, "--from", 0, "--to", 10 * NS))
    assert values["i_mean_ma"] == pytest.approx(1.805, rel=1e-5)
    assert values["ripple_pct"] == pytest.approx(100 / 1.805, rel=1e-5)


def test_ripple_window_ends_are_interpolated(tmp_path):
    time = np.arange(11) * NS
    path = write_current(tmp_path / "ramp.dat", time, time / NS * MA)
    values, _ = figures(run_measure("ripple", path, "--from", 2.5 * NS, "--to", 7.5 * NS))
    assert values["i_mean_ma"] == pytest.approx(5.0, rel=1e-6)
    assert values["ripple_pct"] == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("offset, swing", [(0.0, 0.0), (-1 * MA, 0.1 * MA)], ids=["zero", "negative"])
def test_ripple_not_conducting(tmp_path, offset, swing):
    time = np.linspace(0, 150 * NS, 151)
    path = write_current(tmp_path / "off.dat", time, offset + swing * np.sin(time / (10 * NS)))
    assert_fails(run_measure("ripple", path, "--from", 50 * NS, "--to", 100 * NS), "not conducting")


@pytest.mark.parametrize("start, stop, message", [
    (50 * NS, 200 * NS, "not inside the record"),
    (-10 * NS, 100 * NS, "not inside the record"),
    (100 * NS, 50 * NS, "must come before"),
    (50.1 * NS, 50.9 * NS, "fewer than 3"),
], ids=["past end", "before start", "reversed", "two samples"])
def test_ripple_bad_window(tmp_path, start, stop, message):
    path = write_current(tmp_path / "hold.dat", *hold_record(flat_with([])))
    assert_fails(run_measure("ripple", path, f"--from={start}", f"--to={stop}"), message)


# Power-gate peaks

PEAKS_RISING = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.80]


def switching(peaks, period=1 * US):
    # Each cycle has its peak 100 ns in and a larger outward spike 600 ns in
    corners = [(0.0, 0.0)]
    for cycle, peak in enumerate(peaks):
        begin = cycle * period
        corners += [(begin + 80 * NS, 0.0), (begin + 100 * NS, peak * MA), (begin + 120 * NS, 0.0),
                    (begin + 580 * NS, 0.0), (begin + 600 * NS, -2 * MA), (begin + 620 * NS, 0.0)]
    corners.append((len(peaks) * period, 0.0))
    return sampled(corners, 10 * NS)


@pytest.mark.parametrize("peaks", [PEAKS_RISING, PEAKS_RISING[::-1]], ids=["worst last", "worst first"])
def test_powergate_cycles(tmp_path, peaks):
    path = write_current(tmp_path / "gate.dat", *switching(peaks))
    values, names = figures(run_measure("powergate", path, "--period", 1 * US, "--count", 10))
    assert names == [f"cycle_{cycle}_peak_ma" for cycle in range(1, 11)] + ["i_peak_ma"]
    for cycle, peak in enumerate(peaks, 1):
        assert values[f"cycle_{cycle}_peak_ma"] == pytest.approx(peak, rel=1e-6)
    assert values["i_peak_ma"] == pytest.approx(0.80, rel=1e-6)


@pytest.mark.parametrize("peaks", [PEAKS_RISING, PEAKS_RISING[::-1]], ids=["rising", "falling"])
def test_powergate_first_edge_offset(tmp_path, peaks):
    # Cycles start halfway between edges, so cycle K holds the edge of cycle K + 1
    path = write_current(tmp_path / "gate.dat", *switching(peaks))
    result = run_measure("powergate", path, "--period", 1 * US, "--count", 9, "--first", 0.5 * US)
    values, _ = figures(result)
    for cycle in range(1, 10):
        assert values[f"cycle_{cycle}_peak_ma"] == pytest.approx(peaks[cycle], rel=1e-6)
    assert values["i_peak_ma"] == pytest.approx(max(peaks[1:]), rel=1e-6)


@pytest.mark.parametrize("args, message", [
    (["--period", 1 * US, "--count", 11], "not inside the record"),
    (["--period", 1 * US, "--count", 10, "--first", 0.5 * US], "not inside the record"),
    (["--period", 1 * US, "--count", 0], "at least 1"),
    ([f"--period={-1 * US}", "--count", 10], "must be positive"),
], ids=["too many cycles", "late first edge", "no cycles", "negative period"])
def test_powergate_bad_cycles(tmp_path, args, message):
    path = write_current(tmp_path / "gate.dat", *switching(PEAKS_RISING))
    assert_fails(run_measure("powergate", path, *args), message)


def test_powergate_boundary_sample_opens_next_cycle(tmp_path):
    # Binary fractions keep the cycle edges exact
    time = np.arange(9) * 0.125
    current = np.where(time == 0.25, 0.9, 0.1) * MA
    path = write_current(tmp_path / "edge.dat", time, current)
    values, _ = figures(run_measure("powergate", path, "--period", 0.25, "--count", 4))
    assert [values[f"cycle_{cycle}_peak_ma"] for cycle in range(1, 5)] == pytest.approx([0.1, 0.9, 0.1, 0.1])


def test_powergate_empty_cycle(tmp_path):
    time = np.array([0.0, 1.0, 2.0]) * US
    path = write_current(tmp_path / "sparse.dat", time, np.array([0.1, 0.2, 0.3]) * MA)
    assert_fails(run_measure("powergate", path, "--period", 0.3 * US, "--count", 5), "cycle 2")


def test_repeated_time_keeps_later_sample(tmp_path):
    # A breakpoint written twice: the second value at 4 ns wins
    path = tmp_path / "repeat.dat"
    path.write_text(HEADER + ROWS + f" {4e-9:.8e}  {5e-3:.8e} \n")
    values = figures(run_measure("ripple", path, "--from", 0, "--to", 4 * NS))[0]
    assert values["i_mean_ma"] == pytest.approx(1.65, rel=1e-6)
