"""Model records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import records  # noqa: E402
from simulation.ngspice import SimulationError  # noqa: E402

NS = 1e-9


def write_pulse(path, level, current_start, current_end, end=110 * NS):
    """A 2 ns, 100 ns TLP pulse, sampled unevenly, with a spike on the rising edge."""
    time = np.unique(np.concatenate([np.linspace(0, 10 * NS, 401), np.linspace(10 * NS, end, 137)]))
    flat = (time >= 2 * NS) & (time <= 102 * NS)
    voltage = np.where(flat, 2.6, 0.0)
    voltage = voltage + np.where(np.abs(time - 3 * NS) < 0.5 * NS, 6.0, 0.0)
    current = np.where(flat, current_start + (current_end - current_start) * (time - 2 * NS) / (100 * NS), 0.0)
    sign = 1 if level > 0 else -1
    lines = [" time v(vdd) i(vsense)"]
    lines += [f" {t:.9e} {sign * v:.9e} {sign * i:.9e}" for t, v, i in zip(time, voltage, current)]
    path.write_text("\n".join(lines) + "\n")
    return path


# TLP window

def test_window_is_70_to_90_percent_of_the_flat_top():
    start, stop = records.tlp_window()
    assert start == pytest.approx(72 * NS)
    assert stop == pytest.approx(92 * NS)


def test_tlp_point_averages_the_window(tmp_path):
    # Current rises from 190 to 210 mA over the flat top, so its window mean is its value at 82 ns
    voltage, current = records.tlp_point(write_pulse(tmp_path / "pulse.dat", 13, 0.190, 0.210))
    assert voltage == pytest.approx(2.6, rel=1e-6)
    assert current == pytest.approx(0.206, rel=1e-6)


def test_tlp_point_keeps_the_sign_of_a_reversed_pulse(tmp_path):
    voltage, current = records.tlp_point(write_pulse(tmp_path / "pulse.dat", -13, 0.190, 0.210))
    assert voltage == pytest.approx(-2.6, rel=1e-6)
    assert current == pytest.approx(-0.206, rel=1e-6)


def test_window_mean_of_a_line_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0, 9.0, 10.0])
    assert records.window_mean(time, 3 * time, 2.0, 8.0) == pytest.approx(15.0)


# Edge threshold

RISES = [2, 3, 4, 5, 7, 10, 14]
PEAKS = [106e-3, 105e-3, 100e-3, 47e-3, 0.24e-3, 0.17e-3, 0.12e-3]


def test_threshold_is_the_slowest_conducting_rise():
    assert records.threshold(RISES, PEAKS, 1e-3) == 5


def test_threshold_in_reverse_order():
    assert records.threshold(RISES[::-1], PEAKS[::-1], 1e-3) == 5


def test_threshold_takes_a_slower_rise_that_conducts_again():
    peaks = [106e-3, 0.5e-3, 2e-3, 0.1e-3]
    assert records.threshold([2, 5, 10, 20], peaks, 1e-3) == 10
    assert records.threshold([20, 10, 5, 2], peaks[::-1], 1e-3) == 10


def test_threshold_none_when_nothing_conducts():
    assert records.threshold(RISES, [1e-3] * len(RISES), 1e-3) is None


def test_threshold_needs_one_peak_per_rise():
    with pytest.raises(ValueError):
        records.threshold(RISES, PEAKS[:-1], 1e-3)


def test_ramp_limit_from_the_limits_file():
    assert records.ramp_limit(ROOT / "signoff" / "arlclamp.limits.toml") == pytest.approx(1e-3)


def test_ramp_limit_missing_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "leakage"\nmax = 200\nunit = "nA"\n')
    with pytest.raises(SimulationError, match="no ramp row"):
        records.ramp_limit(path)


# Missing and garbled tables

def test_missing_table(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        records.tlp_point(tmp_path / "absent.dat")


def test_garbled_table(tmp_path):
    path = write_pulse(tmp_path / "pulse.dat", 13, 0.2, 0.2)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="line 51: a value is not a number"):
        records.tlp_point(path)


def test_table_without_names(tmp_path):
    path = write_pulse(tmp_path / "pulse.dat", 13, 0.2, 0.2)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(SimulationError, match="not vector names"):
        records.tlp_point(path)


def test_table_that_stops_before_the_window(tmp_path):
    path = write_pulse(tmp_path / "pulse.dat", 13, 0.2, 0.2, end=80 * NS)
    with pytest.raises(SimulationError, match="does not cover"):
        records.tlp_point(path)


def test_missing_bench_run_fails(tmp_path, capsys):
    code = records.main([str(tmp_path / "absent"), str(tmp_path / "records"), str(tmp_path)])
    assert code == 1
    error = capsys.readouterr().err
    assert error.startswith("records: error:") and "arlclamp_fit.json" in error
