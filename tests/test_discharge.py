"""HBM discharge waveform reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import discharge  # noqa: E402


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:e}" for value in row) + "\n" for row in rows))
    return path


def test_units(tmp_path):
    print("reading a two-vector wrdata file")
    path = write(tmp_path / "wave.dat", [(0, 0, 0, 0), (1e-6, 3.5, 1e-6, 0.2), (2e-6, 2.5, 2e-6, -0.01)])
    time, vdd, current = discharge.read_wave(path)
    assert list(time) == pytest.approx([0, 1, 2])
    assert list(vdd) == pytest.approx([0, 3.5, 2.5])
    assert list(current) == pytest.approx([0, 200, -10])


@pytest.mark.parametrize("rows", [[(0, 1, 0)], [(0, 1, 0, 0)], [(1e-6, 1, 1e-6, 0), (0, 1, 0, 0)]])
def test_refuses(tmp_path, rows):
    print("refusing a short, single or backward file")
    path = write(tmp_path / "wave.dat", rows)
    with pytest.raises(SystemExit):
        discharge.read_wave(path)


def test_missing(tmp_path):
    print("refusing a missing file")
    with pytest.raises(SystemExit):
        discharge.read_wave(tmp_path / "none.dat")


def test_garbled(tmp_path):
    print("refusing a garbled file")
    path = tmp_path / "wave.dat"
    path.write_text("time vdd\n0 x 0 0\n")
    with pytest.raises(SystemExit):
        discharge.read_wave(path)
