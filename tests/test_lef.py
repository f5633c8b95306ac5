"""LEF abstract of a drawn cell, and the abutment test cell's rows."""

import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import abut  # noqa: E402
import lef  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UM = 1000
CELL = "block"


def draw(path, shapes, labels):
    """A one-cell GDS: shapes are (layer, datatype, x1, y1, x2, y2) in um, labels (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    for layer, datatype, x1, y1, x2, y2 in shapes:
        box = db.Box(round(x1 * UM), round(y1 * UM), round(x2 * UM), round(y2 * UM))
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(layer, 5)).insert(db.Text(text, db.Trans(round(x * UM), round(y * UM))))
    CASES.mkdir(exist_ok=True)
    layout.write(str(path))
    return path


# Deep n-well 10 um square, VDD on metal3 and VSS on metal4 over it, a loose metal3 piece
TUB = [(64, 18, 0, 0, 10, 10), (64, 20, -1, -1, 11, 11)]
METAL = [(70, 20, 0, 0, 4, 10), (70, 20, 6, 0, 10, 2), (71, 20, 0, 0, 10, 3), (68, 20, 1, 1, 2, 2)]
LABELS = [("VDD", 70, 2, 5), ("VSS", 71, 5, 1)]


def test_outline_holds_the_deep_nwell_keepout():
    print("lef: outline of a 10 um tub")
    gds = draw(CASES / "lef_tub.gds", TUB + METAL, LABELS)
    result = lef.abstract(gds, CELL, ["VDD", "VSS"])

    # 6.3 um round the tub is 22.6 um, grown to 50 sites and 9 rows
    assert result["outline"] == pytest.approx((-6.5, -7.24, 16.5, 17.24))
    assert set(result["setters"].values()) == {"64/18"}


@pytest.mark.parametrize("side", [-1, 1])
def test_outline_side_set_by_the_farther_layer(side):
    print(f"lef: metal4 reaching out on the {'left' if side < 0 else 'right'}")
    wide = (71, 20, -20, 4, 10, 5) if side < 0 else (71, 20, 0, 4, 30, 5)
    gds = draw(CASES / "lef_wide.gds", TUB + METAL + [wide], LABELS)
    result = lef.abstract(gds, CELL, ["VDD", "VSS"])
    x1, _, x2, _ = result["outline"]
    setters = result["setters"]
    if side < 0:
        assert setters["left"] == "71/20" and setters["right"] == "64/18"
        assert x1 <= -20.54 < x1 + 0.46 and x2 >= 16.3
    else:
        assert setters["right"] == "71/20" and setters["left"] == "64/18"
        assert x2 - 0.46 < 30.54 <= x2 and x1 <= -6.3
    assert round((x2 - x1) / 0.46, 6) == int(round((x2 - x1) / 0.46))


def test_outline_holds_a_thick_oxide_nwell_farther_out():
    print("lef: a thick-oxide n-well with a native device's markers left of the tub")
    guard = [(64, 20, -14, 2, -12, 4), (75, 20, -14, 2, -12, 4), (125, 20, -13.5, 2.5, -12.5, 3.5),
             (81, 60, -13.2, 2.8, -12.8, 3.2)]
    gds = draw(CASES / "lef_thick.gds", TUB + METAL + guard, LABELS)
    result = lef.abstract(gds, CELL, ["VDD", "VSS"])
    x1 = result["outline"][0]

    # 2.0 um (nwell.8) and the overhang, not the 1.27 um between plain n-wells
    assert result["setters"]["left"] == "64/20"
    assert x1 <= -16.24 < x1 + 0.46


def test_pins_and_obstruction():
    print("lef: pins on their label's metal, the rest as obstruction")
    gds = draw(CASES / "lef_tub.gds", TUB + METAL, LABELS)
    result = lef.abstract(gds, CELL, ["VDD", "VSS"])
    assert result["pins"]["VDD"] == ("met3", [(0.0, 0.0, 4.0, 10.0)])
    assert result["pins"]["VSS"] == ("met4", [(0.0, 0.0, 10.0, 3.0)])
    assert result["obstruction"] == {"met1": [(1.0, 1.0, 2.0, 2.0)], "met3": [(6.0, 0.0, 10.0, 2.0)]}


def test_body_pin_on_metal1(tmp_path):
    print("lef: BODY on metal1 beside VDD and VSS, as both clamps label it")
    body = [(68, 20, 5, 5, 6, 8)]
    gds = draw(CASES / "lef_body.gds", TUB + METAL + body, LABELS + [("BODY", 68, 5.5, 6)])
    result = lef.abstract(gds, CELL, ["VDD", "VSS", "BODY"])
    assert result["pins"]["BODY"] == ("met1", [(5.0, 5.0, 6.0, 8.0)])
    assert result["obstruction"]["met1"] == [(1.0, 1.0, 2.0, 2.0)]
    out = tmp_path / "block.lef"
    assert lef.main([str(gds), str(out), "--cell", CELL, "--pins", "VDD", "VSS", "BODY"]) == 0
    text = out.read_text()
    assert "  PIN BODY\n    DIRECTION INOUT ;\n    USE ANALOG ;\n    PORT\n      LAYER met1 ;" in text


def test_written_abstract(tmp_path):
    print("lef: the written file")
    gds = draw(CASES / "lef_tub.gds", TUB + METAL, LABELS)
    out = tmp_path / "block.lef"
    assert lef.main([str(gds), str(out), "--cell", CELL]) == 0
    text = out.read_text()
    assert "CLASS BLOCK ;" in text
    assert "ORIGIN 6.500 7.240 ;" in text
    assert "SIZE 23.000 BY 24.480 ;" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    assert abut.read_lef(out) == (CELL, (6.5, 7.24), (23.0, 24.48))


def test_pin_above_the_top_metal_fails():
    print("lef: a VDD label on metal5")
    gds = draw(CASES / "lef_high.gds", TUB + METAL + [(72, 20, 0, 0, 10, 10)],
               [("VDD", 72, 2, 5), ("VSS", 71, 5, 1)])
    with pytest.raises(lef.LefError, match="above met4"):
        lef.abstract(gds, CELL, ["VDD", "VSS"])


def test_missing_label_fails():
    print("lef: no VSS label")
    gds = draw(CASES / "lef_nolabel.gds", TUB + METAL, LABELS[:1])
    with pytest.raises(lef.LefError, match="no label VSS"):
        lef.abstract(gds, CELL, ["VDD", "VSS"])


def test_label_off_its_metal_fails():
    print("lef: a VSS label beside its metal")
    gds = draw(CASES / "lef_offmetal.gds", TUB + METAL, [("VDD", 70, 2, 5), ("VSS", 71, 5, 8)])
    with pytest.raises(lef.LefError, match="lies on no met4"):
        lef.abstract(gds, CELL, ["VDD", "VSS"])


def test_layer_with_no_keepout_fails():
    print("lef: a drawn layer the writer does not know")
    gds = draw(CASES / "lef_unknown.gds", TUB + METAL + [(89, 44, 0, 0, 1, 1)], LABELS)
    with pytest.raises(lef.LefError, match="89/44 has no keep-out"):
        lef.abstract(gds, CELL, ["VDD", "VSS"])


def test_garbled_or_missing_input_fails(tmp_path, capsys):
    print("lef: a garbled GDS, a missing one and a missing cell")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    assert lef.main([str(garbled), str(tmp_path / "out.lef")]) == 1
    assert lef.main([str(tmp_path / "none.gds"), str(tmp_path / "out.lef")]) == 1
    gds = draw(CASES / "lef_tub.gds", TUB + METAL, LABELS)
    assert lef.main([str(gds), str(tmp_path / "out.lef"), "--cell", "other"]) == 1
    assert "no cell other" in capsys.readouterr().err
    assert not (tmp_path / "out.lef").exists()


def test_garbled_lef_fails(tmp_path):
    print("abut: a LEF with no SIZE")
    broken = tmp_path / "broken.lef"
    broken.write_text("MACRO block\n  ORIGIN 1 2 ;\nEND block\n")
    with pytest.raises(abut.AbutError, match="no MACRO with ORIGIN and SIZE"):
        abut.read_lef(broken)
    with pytest.raises(abut.AbutError):
        abut.read_lef(tmp_path / "none.lef")


def test_row_fill():
    print("abut: a row of 26 sites")
    widths = {"tap": 1, "logic": 3, "decap": 8, "fill_1": 1}
    cells = abut.fill(26, ["tap", "logic", "decap"], widths)
    assert cells == ["tap", "logic", "decap", "tap", "logic", "decap", "tap", "fill_1"]
    assert sum(widths[name] for name in cells) == 26


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def test_abutment_named_for_its_clamp(tmp_path):
    print("abut: two blocks in rows of the kit's cells, the test cell named for them")
    gds = draw(CASES / "lef_tub.gds", TUB + METAL, LABELS)
    lef_path = tmp_path / "block.lef"
    assert lef.main([str(gds), str(lef_path), "--cell", CELL]) == 0
    cells = KIT / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    symbols = KIT / "libs.tech" / "xschem" / "sky130_stdcells"
    assert abut.main([str(gds), str(lef_path), str(cells), str(symbols), str(tmp_path),
                      "--name", "block_abut", "--symbol", "block.sym"]) == 0

    # Two blocks one outline apart, 23 um, on the outline's origin
    layout = db.Layout()
    layout.read(str(tmp_path / "block_abut.gds"))
    top = layout.cell("block_abut")
    assert top is not None and layout.top_cells() == [top]
    placed = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in top.each_inst()
                    if instance.cell.name == CELL)
    assert placed == [(6500, 7240), (29500, 7240)]
    lines = (tmp_path / "block_abut.sch").read_text().splitlines()
    assert len([line for line in lines if line.startswith("C {block.sym} ")]) == 2
