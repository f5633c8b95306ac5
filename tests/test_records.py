"""Model records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import records  # noqa: E402
from simulation.ngspice import SimulationError, measures  # noqa: E402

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


# Level bench on the model

BENCH = """arlclamp level: rail raised from 0 to 6 V in 10 us through 1 kohm
.include spice/arlclamp.spice
.param level_top=6 level_time=10e-6
Vsource source 0 PWL(0 0 {level_time} {level_top})
Rsource source vdd 1k
Vsense vdd clamp 0
xdut clamp 0 arlclamp
.tran 1n {level_time} 0 2n
.meas tran level_v find v(vdd) when i(vsense)=1m rise=1
.end
"""


def test_model_deck_puts_the_model_in_place_of_the_clamp(tmp_path):
    path = tmp_path / "level.sp"
    path.write_text(BENCH)
    lines = records.model_deck(str(path), "/run/header.spice", "/run/arlclamp_fit.spice", "/b/arlclamp.osdi").splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/arlclamp_fit.spice"]
    assert "Nmodel clamp 0 arlclamp_fit" in lines and "xdut clamp 0 arlclamp" not in lines
    assert lines[-5:] == [".control", "pre_osdi /b/arlclamp.osdi", "run", ".endc", ".end"]
    assert ".meas tran level_v find v(vdd) when i(vsense)=1m rise=1" in lines


@pytest.mark.parametrize("old, new, message", [
    (".include spice/arlclamp.spice\n", "", "needs one"),
    ("xdut clamp 0 arlclamp\n", "", "needs one"),
    (".end\n", "", "needs one"),
    (".tran", ".control\nrun\n.endc\n.tran", "a .control block of its own"),
])
def test_model_deck_of_a_deck_it_cannot_rewrite_fails(tmp_path, old, new, message):
    path = tmp_path / "level.sp"
    path.write_text(BENCH.replace(old, new))
    with pytest.raises(SimulationError, match=message):
        records.model_deck(str(path), "h.spice", "p.spice", "m.osdi")


def test_model_deck_of_a_missing_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        records.model_deck(str(tmp_path / "absent.sp"), "h.spice", "p.spice", "m.osdi")


def test_the_level_bench_is_one_the_model_can_run():
    text = records.model_deck(records.LEVEL_BENCH, "h.spice", "p.spice", "m.osdi")
    assert "Nmodel clamp 0 arlclamp_fit" in text


LEVEL_LOG = """  Measurements for Transient Analysis
vdd_max_v           =  5.993545e+00 at=  1.200000e-05
Error: measure  level_v  find(AT) : out of interval
 .meas tran level_v find v(vdd) when i(vsense)=1m rise=1 failed!
"""


def test_a_failed_level_measure_gives_none(tmp_path):
    path = tmp_path / "level.log"
    path.write_text(LEVEL_LOG)
    assert measures(str(path), ["level_v", "vdd_max_v"], may_fail=True) == {"level_v": None, "vdd_max_v": 5.993545}


def test_a_passed_level_measure_gives_its_value(tmp_path):
    path = tmp_path / "level.log"
    path.write_text("level_v             =  3.143002e+00\nvdd_max_v           =  3.368331e+00 at=  1.05e-05\n")
    assert measures(str(path), ["level_v", "vdd_max_v"], may_fail=True) == {"level_v": 3.143002, "vdd_max_v": 3.368331}


def test_a_missing_or_garbled_level_measure_fails(tmp_path):
    path = tmp_path / "level.log"
    path.write_text("vdd_max_v = 5.99\n")
    with pytest.raises(SimulationError, match="no measure level_v"):
        measures(str(path), ["level_v"], may_fail=True)
    path.write_text("level_v = 3.1x\n")
    with pytest.raises(SimulationError, match="not a number"):
        measures(str(path), ["level_v"], may_fail=True)
    with pytest.raises(SimulationError, match="cannot read"):
        measures(str(tmp_path / "absent.log"), ["level_v"], may_fail=True)


def test_difference_of_a_missing_figure_is_not_a_number():
    assert np.isnan(records.difference_pct(None, 3.14))
    assert np.isnan(records.difference_pct(3.16, None))
    assert records.difference_pct(3.157, 3.143) == pytest.approx(100 * 0.014 / 3.143)
    assert records.figure_text(None, "V") == "not reached"
    assert records.figure_text(3.143, "V") == "3.143 V"
    assert records.difference_text(float("nan")) == "n/a"
    assert records.difference_text(-2.14) == "-2.1 %"
