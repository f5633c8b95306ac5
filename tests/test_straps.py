"""Strap resistance of the drawn BigFET and reverse diode."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

UM = 1000
CELL = "arlclamp_core"


def box(cell, layout, name, x1, y1, x2, y2):
    layer, datatype = straps.LAYERS[name]
    index = layout.layer(layer, datatype)
    cell.shapes(index).insert(db.Box(int(x1 * UM), int(y1 * UM), int(x2 * UM), int(y2 * UM)))


def cuts(cell, layout, name, x, y_start, number, pitch=0.4, size=0.17):
    for step in range(number):
        y = y_start + step * pitch
        box(cell, layout, name, x - size / 2, y, x + size / 2, y + size)


def row(cell, layout, name, x_start, y, number, pitch=0.4, size=0.17):
    for step in range(number):
        x = x_start + step * pitch
        box(cell, layout, name, x, y, x + size, y + size)


def draw_reverse(cell, layout, anode, cathode):
    """One p+ stripe at y = 20 with an n+ tap row on either side.

    anode holds the licon, mcon, via1, via2 and via3 counts of the stripe,
    cathode the licon, mcon, via1 and via2 counts of each tap row.
    """
    box(cell, layout, "nwell", -6, 17, 6, 24)

    # Anode up to the metal4 plane
    for name in ("diff", "pplus", "diode"):
        box(cell, layout, name, -4, 19.5, 4, 20.5)
    for name in ("li", "metal1", "metal2", "metal3"):
        box(cell, layout, name, -4, 19.6, 4, 20.4)
    box(cell, layout, "metal4", -5, 19.5, 5, 20.5)
    for name, number in zip(("licon", "mcon", "via1", "via2", "via3"), anode):
        row(cell, layout, name, -3.8, 19.9, number)

    # Cathode taps up to the metal3 plane, each row within a micron of the stripe
    for bottom in (18.7, 21.0):
        for name in ("tap", "nplus"):
            box(cell, layout, name, -4.5, bottom, 4.5, bottom + 0.3)
        for name in ("li", "metal1", "metal2"):
            box(cell, layout, name, -4.5, bottom, 4.5, bottom + 0.3)
        box(cell, layout, "metal3", -5, bottom - 0.2, 5, bottom + 0.5)
        for name, number in zip(("licon", "mcon", "via1", "via2"), cathode):
            row(cell, layout, name, -3.8, bottom + 0.065, number)

    # A tap row too far from the stripe to count
    for name in ("tap", "nplus", "li"):
        box(cell, layout, name, -4.5, 22.5, 4.5, 22.8)
    row(cell, layout, "licon", -4.3, 22.565, 20)


def write_finger(path, licon=10, mcon=8, via1_drain=4, via1_source=2, via2=20, via3=30,
                 anode=(12, 9, 7, 6, 5), cathode=(8, 11, 3, 4)):
    """One gate between a drain (left) and a source (right), 4 um tall, and a diode above."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    if anode:
        draw_reverse(cell, layout, anode, cathode)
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
    regions, dbu = straps.load(str(path), CELL)
    result = straps.straps(regions, dbu)
    assert result["drains"] == 1 and result["sources"] == 1
    drain_band = 3 * 0.32 + 0.15
    source_band = 0.32 + 0.15
    vdd = expected_piece(10, 8, 4, drain_band) + straps.CUT["via2"] / 20
    vss = expected_piece(10, 8, 2, source_band) + straps.CUT["via2"] / 20 + straps.CUT["via3"] / 30
    assert result["vdd_ohm"] == pytest.approx(vdd, rel=1e-6)
    assert result["vss_ohm"] == pytest.approx(vss, rel=1e-6)
    assert result["total_ohm"] == pytest.approx(vdd + vss, rel=1e-6)


def add_piece(path, x):
    """A second gate with its drain up to the upper bar, at x."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(CELL)
    box(cell, layout, "diff", x - 1.0, -2.0, x + 1.0, 2.0)
    box(cell, layout, "poly", x - 0.1, -2.5, x + 0.1, 2.5)
    cuts(cell, layout, "licon", x - 0.55, -1.9, 10, pitch=0.38)
    cuts(cell, layout, "mcon", x - 0.55, -1.9, 8, pitch=0.46)
    cuts(cell, layout, "via1", x - 0.55, 0.3, 4, pitch=0.32, size=0.15)
    layout.write(str(path))


def test_span_leaves_out_a_device_beside_the_bigfet(tmp_path):
    path = tmp_path / "finger.gds"
    write_finger(path)
    alone = straps.straps(*straps.load(str(path), CELL))
    add_piece(path, 5.0)
    both = straps.straps(*straps.load(str(path), CELL))
    assert both["drains"] == 2
    spanned = straps.straps(*straps.load(str(path), CELL), span=(-9.0, 2.0))
    assert spanned["drains"] == 1 and spanned["sources"] == 1
    assert spanned["vdd_ohm"] == pytest.approx(alone["vdd_ohm"], rel=1e-6)
    assert both["vdd_ohm"] < alone["vdd_ohm"]


def test_a_span_outside_the_tub_fails(tmp_path):
    path = tmp_path / "finger.gds"
    write_finger(path)
    with pytest.raises(straps.StrapError, match="not inside the deep n-well"):
        straps.straps(*straps.load(str(path), CELL), span=(-12.0, 2.0))


def test_fingers_shorter_than_the_height_are_not_the_bigfet(tmp_path):
    path = tmp_path / "finger.gds"
    write_finger(path)
    with pytest.raises(straps.StrapError, match="no BigFET drains or sources"):
        straps.straps(*straps.load(str(path), CELL), height=10.0)


def test_contacts_set_the_figure(tmp_path):
    few, many = tmp_path / "few.gds", tmp_path / "many.gds"
    write_finger(few, licon=5)
    write_finger(many, licon=10)
    low = straps.straps(*straps.load(str(many), CELL))["vdd_ohm"]
    high = straps.straps(*straps.load(str(few), CELL))["vdd_ohm"]
    assert high - low == pytest.approx(straps.CUT["licon"] / 5 - straps.CUT["licon"] / 10, rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(straps.StrapError):
        straps.load(str(tmp_path / "none.gds"), CELL)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(straps.StrapError):
        straps.load(str(path), CELL)


def test_no_tub_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(CELL)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(straps.StrapError, match="deep n-well"):
        straps.straps(*straps.load(str(path), CELL))


def test_main_reports_failure(tmp_path, capsys):
    assert straps.main([str(tmp_path / "none.gds")]) == 1
    assert "straps:" in capsys.readouterr().err


def test_reverse_diode(tmp_path):
    path = tmp_path / "reverse.gds"
    write_finger(path)
    result = straps.reverse(*straps.load(str(path), CELL))
    assert result["reverse_stripes"] == 1
    assert result["anode_cuts"] == {"licon": 12, "mcon": 9, "via1": 7, "via2": 6, "via3": 5}
    assert result["cathode_cuts"] == {"licon": 16, "mcon": 22, "via1": 6, "via2": 8}
    anode = (straps.CUT["licon_pdiff"] / 12 + straps.CUT["mcon"] / 9 + straps.CUT["via1"] / 7
             + straps.CUT["via2"] / 6 + straps.CUT["via3"] / 5)
    cathode = (straps.CUT["licon"] / 16 + straps.CUT["mcon"] / 22 + straps.CUT["via1"] / 6
               + straps.CUT["via2"] / 8)
    assert result["reverse_anode_ohm"] == pytest.approx(anode, rel=1e-6)
    assert result["reverse_cathode_ohm"] == pytest.approx(cathode, rel=1e-6)


def test_no_reverse_diode_fails(tmp_path, capsys):
    path, spice = tmp_path / "bare.gds", tmp_path / "straps.spice"
    write_finger(path, anode=None)
    with pytest.raises(straps.StrapError, match="no reverse diode"):
        straps.reverse(*straps.load(str(path), CELL))
    assert straps.main([str(path), "--spice", str(spice)]) == 1
    assert "reverse diode" in capsys.readouterr().err
    assert not spice.exists()


def test_reverse_diode_without_via3_fails(tmp_path):
    path = tmp_path / "open.gds"
    write_finger(path, anode=(12, 9, 7, 6, 0))
    with pytest.raises(straps.StrapError, match="anode has no via3"):
        straps.reverse(*straps.load(str(path), CELL))


def test_spice_file(tmp_path, capsys):
    path, spice = tmp_path / "finger.gds", tmp_path / "straps.spice"
    write_finger(path)
    assert straps.main([str(path), "--spice", str(spice)]) == 0
    regions, dbu = straps.load(str(path), CELL)
    result = straps.straps(regions, dbu)
    result.update(straps.reverse(regions, dbu))
    result.update(straps.well(regions, dbu))
    lines = spice.read_text().splitlines()
    assert lines == [
        f"* straps of {CELL}, measured from GDS by layout/straps.py",
        f".param strap_drain={result['vdd_ohm']:.4f} strap_source={result['vss_ohm']:.4f}"
        f" strap_anode={result['reverse_anode_ohm']:.4f}"
        f" strap_cathode={result['reverse_cathode_ohm']:.4f}"
        f" strap_well={result['reverse_well_ohm']:.4f}",
    ]
    printed = capsys.readouterr().out
    assert f"reverse_anode_ohm = {result['reverse_anode_ohm']:.4f}" in printed
    assert f"reverse_cathode_ohm = {result['reverse_cathode_ohm']:.4f}" in printed
    assert f"reverse_well_ohm = {result['reverse_well_ohm']:.4f}" in printed
    order = [printed.index(key) for key in ("drop_v", "reverse_anode_ohm", "reverse_cathode_ohm",
                                            "reverse_well_ohm")]
    assert order == sorted(order)


# n-well spreading under the reverse diode
def write_stripes(path, width=1.0, length=8.0, gaps=(0.5, 0.5), stripes=1, pitch=None):
    """Horizontal p+ stripes in one n-well, each with a tap row at the given gaps below and above."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    pitch = pitch or width + 3.0
    box(cell, layout, "nwell", -10, -5, 10, 5 + stripes * pitch)
    for index in range(stripes):
        bottom = index * pitch
        for name in ("diff", "pplus", "diode"):
            box(cell, layout, name, -length / 2, bottom, length / 2, bottom + width)
        for side, distance in zip((-1, 1), gaps):
            if distance is None:
                continue
            y = bottom - distance - 0.3 if side < 0 else bottom + width + distance
            for name in ("tap", "nplus"):
                box(cell, layout, name, -length / 2, y, length / 2, y + 0.3)
    layout.write(str(path))
    return straps.load(str(path), CELL)


def test_spreading_with_taps_on_both_sides(tmp_path):
    result = straps.well(*write_stripes(tmp_path / "both.gds"), rs_area=1.0)
    expected = straps.NWELL_SHEET * (1.0 / 12 + 0.5 / 2) / 8.0
    assert result["well_geometry_ohm"] == pytest.approx(expected, rel=1e-6)
    assert result["reverse_well_ohm"] == pytest.approx(expected, rel=1e-6)
    assert result["well_area_um2"] == pytest.approx(8.0)


def test_one_sided_taps_spread_further(tmp_path):
    both = straps.well(*write_stripes(tmp_path / "both.gds"), rs_area=1.0)["well_geometry_ohm"]
    below = straps.well(*write_stripes(tmp_path / "below.gds", gaps=(0.5, None)), rs_area=1.0)
    above = straps.well(*write_stripes(tmp_path / "above.gds", gaps=(None, 0.5)), rs_area=1.0)
    one = straps.NWELL_SHEET * (1.0 / 3 + 0.5) / 8.0
    assert below["well_geometry_ohm"] == pytest.approx(one, rel=1e-6)
    assert above["well_geometry_ohm"] == pytest.approx(one, rel=1e-6)
    assert one > 2 * both


def test_unequal_gaps_in_either_order(tmp_path):
    near_first = straps.well(*write_stripes(tmp_path / "a.gds", gaps=(0.3, 1.2)), rs_area=1.0)
    far_first = straps.well(*write_stripes(tmp_path / "b.gds", gaps=(1.2, 0.3)), rs_area=1.0)
    one = straps.NWELL_SHEET * (1.0 / 6 + 0.3) / 8.0
    two = straps.NWELL_SHEET * (1.0 / 6 + 1.2) / 8.0
    expected = one * two / (one + two)
    assert near_first["well_geometry_ohm"] == pytest.approx(expected, rel=1e-6)
    assert far_first["well_geometry_ohm"] == pytest.approx(expected, rel=1e-6)


def test_stripes_in_parallel(tmp_path):
    one = straps.well(*write_stripes(tmp_path / "one.gds"), rs_area=1.0)["well_geometry_ohm"]
    three = straps.well(*write_stripes(tmp_path / "three.gds", stripes=3), rs_area=1.0)
    assert three["well_geometry_ohm"] == pytest.approx(one / 3, rel=1e-6)
    assert three["well_area_um2"] == pytest.approx(24.0)


def test_kit_figure_is_the_floor(tmp_path):
    regions = write_stripes(tmp_path / "both.gds")
    geometry = straps.well(*regions, rs_area=1.0)["well_geometry_ohm"]
    result = straps.well(*regions, rs_area=600.0)
    assert result["well_kit_ohm"] == pytest.approx(600.0 / 8.0)
    assert result["reverse_well_ohm"] == pytest.approx(600.0 / 8.0)
    assert result["reverse_well_ohm"] > geometry


def test_a_stripe_without_taps_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="no n\\+ tap"):
        straps.well(*write_stripes(tmp_path / "bare.gds", gaps=(None, None)), rs_area=1.0)


def test_a_short_tap_row_does_not_count(tmp_path):
    regions, dbu = write_stripes(tmp_path / "short.gds", gaps=(0.5, None))
    short = db.Region(db.Box(-1000, 1500, 1000, 1800))
    regions["tap"] = (regions["tap"] + short).merged()
    regions["nplus"] = (regions["nplus"] + short).merged()
    result = straps.well(regions, dbu, rs_area=1.0)
    assert result["well_geometry_ohm"] == pytest.approx(straps.NWELL_SHEET * (1.0 / 3 + 0.5) / 8.0, rel=1e-6)


def test_kit_series_resistance_is_read(tmp_path):
    path = tmp_path / "diodes.spice"
    path.write_text(".subckt sky130_fd_pr__diode_pd2nw_05v5 a c mult=1\n.param  rs_int = {600*1e-12}\n"
                    "D1 a c pdiode area = {area}\n.ends sky130_fd_pr__diode_pd2nw_05v5\n")
    assert straps.kit_series(str(path)) == pytest.approx(600.0)


@pytest.mark.parametrize("text", [
    "",
    ".subckt sky130_fd_pr__diode_pd2nw_05v5 a c\n.param rs_int = {0*1e-12}\n.ends\n",
    ".subckt sky130_fd_pr__diode_pd2nw_05v5 a c\n.param rs_int = 600e-12\n.ends\n",
    ".subckt sky130_fd_pr__diode_pw2nd_05v5 a c\n.param rs_int = {600*1e-12}\n.ends\n",
])
def test_a_missing_or_garbled_kit_figure_fails(tmp_path, text):
    path = tmp_path / "diodes.spice"
    path.write_text(text)
    with pytest.raises(straps.StrapError):
        straps.kit_series(str(path))


def test_a_missing_kit_file_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="cannot read"):
        straps.kit_series(str(tmp_path / "none.spice"))
