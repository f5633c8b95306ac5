"""Kit junction copies."""

import pytest

from strap import junctions

KIT = """* kit diodes
.subckt  sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
.param  rs_int = {981*1e-12}

Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}

.model ndiode d
+ level = 3
+ cj = {sw_nsd_pw_cj*1e-12}
+ cjsw = {3.6001e-011*1e-6*sw_func_nsd_pw_cj}
+ rs = {rs_int}
+ bv = 11.7
.ends sky130_fd_pr__diode_pw2nd_05v5

.subckt  sky130_fd_pr__diode_pd2nw_05v5 a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__diode_pd2nw_05v5 a c pdiode area = {area} pj = {perim}
.model pdiode d
+ level = 3
+ cjsw = {9.88e-011*1e-6*sw_func_psd_nw_cj}
+ rs = {600*1e-12}
.ends sky130_fd_pr__diode_pd2nw_05v5
"""


def test_copy_is_renamed_with_rs_at_zero():
    text = junctions.copy(KIT, "sky130_fd_pr__diode_pd2nw_05v5", "arlclamp_pd2nw")
    assert ".subckt  arlclamp_pd2nw a c mult=1" in text
    assert ".ends arlclamp_pd2nw" in text
    assert ".model arlclamp_pd2nw_junction d" in text
    assert "+ rs = 0" in text and "600*1e-12" not in text
    assert "+ cjsw = {9.88e-011*1e-6*sw_func_psd_nw_cj}" in text
    assert "pw2nd" not in text


def test_coupling_copy_carries_its_sidewall_as_a_capacitor():
    text = junctions.copy(KIT, "sky130_fd_pr__diode_pw2nd_05v5", "arlclamp_pw2nd")
    lines = text.splitlines()
    capacitor = lines.index("Csidewall a c {3.6001e-011*1e-6*sw_func_nsd_pw_cj*perim}")
    assert lines[capacitor + 1].startswith("Dsky130_fd_pr__diode_pw2nd_05v5 a c arlclamp_pw2nd_junction")
    assert "+ cjsw = 0" in lines
    assert "+ cj = {sw_nsd_pw_cj*1e-12}" in lines
    assert "+ rs = 0" in lines


def test_missing_subcircuit_fails():
    with pytest.raises(junctions.JunctionError, match="not in the kit"):
        junctions.copy(KIT, "sky130_fd_pr__model__parasitic__diode_pw2dn", "arlclamp_pw2dn")


def test_two_rs_lines_fail():
    kit = KIT.replace("+ bv = 11.7", "+ rs = 1")
    with pytest.raises(junctions.JunctionError, match="2 rs lines"):
        junctions.copy(kit, "sky130_fd_pr__diode_pw2nd_05v5", "arlclamp_pw2nd")


def test_missing_kit_file_fails(tmp_path):
    assert junctions.main([str(tmp_path / "out.spice"), "--kit", str(tmp_path / "none.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
