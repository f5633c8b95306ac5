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


TUB = """.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Dsky130_fd_pr__model__parasitic__diode_pw2dn a c diodeint area = {area} pj = {perim}
.model diodeint d
+ level = 3
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
+ cjsw = {3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw = 0.23357
+ php = 0.5348
+ cta = 0.0016157
+ ctp = 0.0008
+ tpb = 0.0025003
+ tphp = 0.001675
+ js = 1.4693e-017
+ jsw = 7.41e-018
+ rs = {900*1e-12}
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
"""


def test_tub_copy_carries_its_sidewall_as_a_second_diode():
    text = junctions.copy(TUB, "sky130_fd_pr__model__parasitic__diode_pw2dn", "arlclamp_pw2dn")
    bottom = text[text.index(".model arlclamp_pw2dn_junction"):text.index(".model arlclamp_pw2dn_sidewall")]
    sidewall = text[text.index(".model arlclamp_pw2dn_sidewall"):text.index(".ends")]
    assert "Dsidewall a c arlclamp_pw2dn_sidewall area = {perim}" in text
    assert "+ cj = {sw_pw_dnw_cj*1e-12}" in bottom and "+ cjsw = 0" in bottom and "+ jsw = 0" in bottom
    for line in ("+ cj = {3.743e-010*1e-6*sw_func_pw_dnw_cj}", "+ mj = 0.23357", "+ pb = 0.5348",
                 "+ cta = 0.0008", "+ tpb = 0.001675", "+ js = 7.41e-018", "+ cjsw = 0", "+ jsw = 0",
                 "+ rs = 0"):
        assert line in sidewall.splitlines(), line
    assert "+ mj = 0.33982" in bottom and "+ pb = 0.58758" in bottom


@pytest.mark.parametrize("source,name", [("sky130_fd_pr__diode_pw2nd_11v0", "arlclamp_pw2nd_11v0"),
                                         ("sky130_fd_pr__diode_pd2nw_11v0", "arlclamp_pd2nw_11v0")])
def test_5v_diodes_carry_their_sidewall_as_a_second_diode(source, name):
    with open(junctions.KIT, encoding="utf-8") as stream:
        text = junctions.copy(stream.read(), source, name)
    assert junctions.COPIES[source] == name
    assert f"Dsidewall a c {name}_sidewall area = {{perim}}" in text
    bottom = text[text.index(f".model {name}_junction"):text.index(f".model {name}_sidewall")]
    assert "+ cjsw = 0" in bottom.splitlines() and "+ rs = 0" in bottom.splitlines()
