"""Strap resistance of the drawn BigFET."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

UM = 1000


def box(cell, layout, name, x1, y1, x2, y2):
    layer, datatype = straps.LAYERS[name]
    index = layout.layer(layer, datatype)
    cell.shapes(index).insert(db.Box(int(x1 * UM), int(y1 * UM), int(x2 * UM), int(y2 * UM)))


def cuts(cell, layout, name, x, y_start, number, pitch=0.4, size=0.17):
    for step in range(number):
        y = y_start + step * pitch
        box(cell, layout, name, x - size / 2, y, x + size / 2, y + size)


def write_finger(path, licon=10, mcon=8, via1_drain=4, via1_source=2, via2=20, via3=30):
    """One gate between a drain (left) and a source (right), 4 um tall."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("arlclamp")
    box(cell, layout, "dnwell", -10, -8, 10, 8)
    box(cell, layout, "diff", -1.0, -2.0, 1.0, 2.0)
    box(cell, layout, "poly", -0.1, -2.5, 0.1, 2.5)
    for x, via1, y_via in ((-0.55, via1_drain, 0.3), (0.55, via1_source, -1.8)):
        cuts(cell, layout, "licon", x, -1.9, licon, pitch=0.38)
        cuts(cell, layout, "mcon", x, -1.9, mcon, pitch=0.46)
        cuts(cell, layout, "via1", x, y_via, via1, pitch=0.32, size=0.15)
    for step in range(via2):
        box(cell, layout, "via2", -8 + step * 0.4, 0.5, -7.8 + step * 0.4, 0.7)
        box(cell, layout, "via2", -8 + step * 0.4, -0.7, -7.8 + step * 0.4, -0.5)
    for step in range(via3):
        box(cell, layout, "via3", -8 + step * 0.4, -1.2, -7.8 + step * 0.4, -1.0)
    layout.write(str(path))


def expected_piece(licon, mcon, via1, band):
    reach = (4.0 - band) / 2
    return (straps.CUT["licon"] / licon + straps.CUT["mcon"] / mcon + straps.CUT["via1"] / via1
            + straps.SHEET["metal1"] * reach / 0.9)


def test_one_finger(tmp_path):
    path = tmp_path / "finger.gds"
    write_finger(path)
    regions, dbu = straps.load(str(path), "arlclamp")
    result = straps.straps(regions, dbu)
    assert result["drains"] == 1 and result["sources"] == 1
    drain_band = 3 * 0.32 + 0.15
    source_band = 0.32 + 0.15
    vdd = expected_piece(10, 8, 4, drain_band) + straps.CUT["via2"] / 20
    vss = expected_piece(10, 8, 2, source_band) + straps.CUT["via2"] / 20 + straps.CUT["via3"] / 30
    assert result["vdd_ohm"] == pytest.approx(vdd, rel=1e-6)
    assert result["vss_ohm"] == pytest.approx(vss, rel=1e-6)
    assert result["total_ohm"] == pytest.approx(vdd + vss, rel=1e-6)


def test_contacts_set_the_figure(tmp_path):
    few, many = tmp_path / "few.gds", tmp_path / "many.gds"
    write_finger(few, licon=5)
    write_finger(many, licon=10)
    low = straps.straps(*straps.load(str(many), "arlclamp"))["vdd_ohm"]
    high = straps.straps(*straps.load(str(few), "arlclamp"))["vdd_ohm"]
    assert high - low == pytest.approx(straps.CUT["licon"] / 5 - straps.CUT["licon"] / 10, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(straps.StrapError):
        straps.load(str(tmp_path / "none.gds"), "arlclamp")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(straps.StrapError):
        straps.load(str(path), "arlclamp")


def test_no_tub_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("arlclamp")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(straps.StrapError, match="deep n-well"):
        straps.straps(*straps.load(str(path), "arlclamp"))


def test_main_reports_failure(tmp_path, capsys):
    assert straps.main([str(tmp_path / "none.gds")]) == 1
    assert "straps:" in capsys.readouterr().err
