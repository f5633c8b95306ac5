"""Device kinds of the 5 V clamp."""

import pytest

from simulation import oxide

LEAVES = """* two leaves
.subckt control5v VDD BODY GATE VSS
XRN pgate VDD VSS sky130_fd_pr__res_high_po W=1 L=29 mult=1 m=1
XMN pgate BODY VSS BODY sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=20 nf=2 ad=6.5 as=13
+ mult=1 m=1
XMP GATE pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=8
.ends
.subckt reverse5v VDD VSS
XDR1 VSS VDD sky130_fd_pr__diode_pd2nw_11v0 area=600 perim=824
.ends
"""


def test_thick_devices_pass_with_their_count():
    thin, count = oxide.check(LEAVES)
    assert (thin, count) == ([], 4)


def test_a_thin_mn_is_named_with_its_leaf():
    text = LEAVES.replace("BODY sky130_fd_pr__nfet_g5v0d10v5 L=0.5", "BODY sky130_fd_pr__nfet_01v8 L=0.15")
    thin, count = oxide.check(text)
    assert count == 4
    assert thin == ["XMN in control5v is sky130_fd_pr__nfet_01v8, not of the 5 V kinds"]


def test_a_thin_diode_is_named():
    thin, _ = oxide.check(LEAVES.replace("diode_pd2nw_11v0", "diode_pd2nw_05v5"))
    assert thin == ["XDR1 in reverse5v is sky130_fd_pr__diode_pd2nw_05v5, not of the 5 V kinds"]


def test_a_model_on_a_continuation_line_is_read():
    text = ".subckt a VDD VSS\nXM1 VDD g VSS VSS\n+ sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n"
    thin, count = oxide.check(text)
    assert count == 1 and thin == ["XM1 in a is sky130_fd_pr__nfet_01v8, not of the 5 V kinds"]


@pytest.mark.parametrize("text", ["", "* nothing\n.subckt a VDD VSS\n.ends\n"])
def test_a_netlist_without_kit_devices_fails(text):
    with pytest.raises(oxide.OxideError, match="no kit device"):
        oxide.check(text)


def test_an_unknown_kit_device_fails():
    with pytest.raises(oxide.OxideError, match="no kit device this check knows"):
        oxide.check(".subckt a VDD VSS\nXC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends\n")


def test_main_fails_on_a_thin_device_and_on_a_missing_file(tmp_path, capsys):
    good = tmp_path / "good.spice"
    good.write_text(LEAVES)
    assert oxide.main([str(good)]) == 0
    bad = tmp_path / "bad.spice"
    bad.write_text(LEAVES.replace("pfet_g5v0d10v5", "pfet_01v8"))
    assert oxide.main([str(bad)]) == 1
    assert "XMP in control5v is sky130_fd_pr__pfet_01v8" in capsys.readouterr().out
    assert oxide.main([str(tmp_path / "missing.spice")]) == 1
