"""Tests of the shipped top levels in one chip netlist."""

import os
import re

import pytest

from layout.tub import tub
from model.characterise import MAGIC_TUB_FARAD_PER_UM2
from simulation.ngspice import run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")

# Top level, drawn cell's schematic and GDS of each clamp, and its instance in the deck
CLAMPS = {
    "arlclamp": ("spice/arlclamp.spice", "build/arlclamp_core.spice", "build/layout/arlclamp_core.gds", "x18"),
    "arlclamp5v": ("spice/arlclamp5v.spice", "build/arlclamp5v_core.spice", "build/layout/arlclamp5v_core.gds", "x5"),
}
BUILT = ["build/models/junctions.spice", "build/layout/tub.spice", "build/layout/tub5v.spice"]

# The tub junction's bottom diode, its sidewall diode and Magic's share taken back out
JUNCTION = "xtub.dsky130_fd_pr__model__parasitic__diode_pw2dn"


def tub_deck(order):
    """Both top levels, with their drawn cells' schematics, included in the given order."""
    lines = ["arlclamp and arlclamp5v in one netlist", f".lib {KIT} tt"]
    lines += [f".include {ROOT}/{CLAMPS[name][0]}" for name in order]
    lines += [f".include {ROOT}/{CLAMPS[name][1]}" for name in order]
    lines += ["Vdd vdd 0 0"]
    lines += [f"{CLAMPS[name][3]} vdd 0 {name}" for name in order]
    lines += [".control", "op"]
    for name in order:
        instance = CLAMPS[name][3]
        lines += [f"print @d.{instance}.{JUNCTION}[area] @d.{instance}.{JUNCTION}[pj]",
                  f"print @d.{instance}.xtub.dsidewall[area] @c.{instance}.ctub_magic[capacitance]"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed(log, vector):
    """The one value that ngspice printed for a vector."""
    with open(log, encoding="utf-8") as stream:
        text = stream.read()
    found = re.findall(rf"^{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"{log}: {len(found)} values printed for {vector}"
    return float(found[0])


@pytest.mark.parametrize("order", [("arlclamp", "arlclamp5v"), ("arlclamp5v", "arlclamp")])
def test_each_clamp_takes_its_own_tub_in_one_netlist(tmp_path, order):
    print(f"top levels: {' then '.join(order)} in one netlist, tt")
    missing = [path for path in BUILT + [CLAMPS[name][i] for name in CLAMPS for i in (1, 2)]
               if not os.path.exists(os.path.join(ROOT, path))]
    assert not missing, f"not built (make netlists layout): {' '.join(missing)}"
    log = run(str(tmp_path), "tubs", tub_deck(order))
    for name in order:
        gds = CLAMPS[name][2]
        area, perimeter = tub(os.path.join(ROOT, gds), f"{name}_core")
        instance = CLAMPS[name][3]
        got = (printed(log, f"@d.{instance}.{JUNCTION}[area]"), printed(log, f"@d.{instance}.{JUNCTION}[pj]"),
               printed(log, f"@d.{instance}.xtub.dsidewall[area]"), printed(log, f"@c.{instance}.ctub_magic[capacitance]"))
        print(f"{name}: {area:.3f} um2 and {perimeter:.3f} um in {gds}; junction {got[0]:.3f} um2, "
              f"edge {got[1]:.3f} um, sidewall {got[2]:.3f} um, Magic's share {got[3] * 1e15:.2f} fF")
        assert got[0] == pytest.approx(area, abs=1e-3), f"{name}'s tub junction is not the area of its own tub"
        assert got[1] == pytest.approx(perimeter, abs=1e-3), f"{name}'s tub junction is not the edge of its own tub"
        assert got[2] == pytest.approx(perimeter, abs=1e-3), f"{name}'s tub sidewall is not the edge of its own tub"
        assert got[3] == pytest.approx(-MAGIC_TUB_FARAD_PER_UM2 * area, rel=1e-5), \
            f"{name} takes out Magic's share of a tub that is not its own"
