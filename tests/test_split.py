"""Straps split out of the extracted rails."""

import pytest

from strap import bench, split

NETLIST = """* arlclamp_core, extracted by Magic
.subckt arlclamp_core VDD VSS BODY
X0 gate VSS VSS sky130_fd_pr__res_high_po w=1 l=12
X1 VSS gate VDD BODY sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.2
X2 VDD gate VSS BODY sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.2
X3 VSS BODY BODY VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 BODY VDD sky130_fd_pr__diode_pw2nd_05v5 perim=41 area=100
X5 VSS VDD sky130_fd_pr__diode_pd2nw_05v5 perim=78 area=108
X6 gate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15
Cw0 VDD VSS 3e-13
.ends arlclamp_core
"""

STRAPS = {"strap_drain": 0.66, "strap_source": 0.62, "strap_anode": 0.36, "strap_cathode": 0.64,
          "strap_well": 0.82}


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


def test_fingers_and_diode_move_behind_their_straps():
    text, fingers, diodes = split.split(NETLIST, STRAPS)
    assert (fingers, diodes) == (2, 1)
    assert device(text, "X1")[1:5] == ["bigfet_source", "gate", "bigfet_drain", "BODY"]
    assert device(text, "X2")[1:5] == ["bigfet_drain", "gate", "bigfet_source", "BODY"]
    assert device(text, "X5")[1:4] == ["reverse_anode", "reverse_well", "arlclamp_pd2nw"]

    # Mnd, the coupling diode, Mp and the wiring stay on the pins
    assert device(text, "X3")[1:5] == ["VSS", "BODY", "BODY", "VSS"]
    assert device(text, "X4")[1:4] == ["BODY", "VDD", "arlclamp_pw2nd"]
    assert device(text, "X6")[3:5] == ["VDD", "VDD"]
    assert device(text, "Cw0")[1:3] == ["VDD", "VSS"]


def test_straps_have_their_own_values_inside_the_cell():
    text, _, _ = split.split(NETLIST, STRAPS)
    assert device(text, "Rstrap_drain") == ["Rstrap_drain", "VDD", "bigfet_drain", "0.66"]
    assert device(text, "Rstrap_source") == ["Rstrap_source", "bigfet_source", "VSS", "0.62"]
    assert device(text, "Rstrap_anode") == ["Rstrap_anode", "VSS", "reverse_anode", "0.36"]
    assert device(text, "Rstrap_cathode") == ["Rstrap_cathode", "reverse_cathode", "VDD", "0.64"]
    assert device(text, "Rstrap_well") == ["Rstrap_well", "reverse_well", "reverse_cathode", "0.82"]
    assert text.index("Rstrap_well") < text.index(".ends")


def test_a_netlist_without_fingers_fails():
    plain = "\n".join(line for line in NETLIST.splitlines() if "w=4 l=0.2" not in line)
    with pytest.raises(split.SplitError, match="no BigFET finger"):
        split.split(plain, STRAPS)


def test_a_netlist_without_the_reverse_diode_fails():
    plain = NETLIST.replace("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")
    with pytest.raises(split.SplitError, match="no reverse diode"):
        split.split(plain, STRAPS)


def test_another_cell_fails():
    with pytest.raises(split.SplitError, match="no .subckt arlclamp_core"):
        split.split(NETLIST.replace("arlclamp_core", "other"), STRAPS)


def test_strap_file_is_read(tmp_path):
    path = tmp_path / "straps.spice"
    path.write_text("* straps\n.param strap_drain=0.6606 strap_source=0.6153 strap_anode=0.3629 strap_cathode=0.6393"
                    " strap_well=0.8163\n")
    assert split.read_straps(path) == {"strap_drain": 0.6606, "strap_source": 0.6153,
                                       "strap_anode": 0.3629, "strap_cathode": 0.6393, "strap_well": 0.8163}


@pytest.mark.parametrize("text", [
    ".param strap_drain=0.66 strap_source=0.62 strap_anode=0.36\n",
    ".param strap_drain=0.66 strap_source=0.62 strap_anode=0.36 strap_cathode=0.64\n",
    ".param strap_drain=0.66 strap_source=0 strap_anode=0.36 strap_cathode=0.64\n",
    ".param strap_drain=0.66 strap_source=x strap_anode=0.36 strap_cathode=0.64\n",
    "",
])
def test_a_missing_or_bad_strap_value_fails(tmp_path, text):
    path = tmp_path / "straps.spice"
    path.write_text(text)
    with pytest.raises(split.SplitError):
        split.read_straps(path)


def test_a_missing_strap_file_fails(tmp_path):
    with pytest.raises(split.SplitError, match="cannot read"):
        split.read_straps(tmp_path / "none.spice")


def write_deck(tmp_path, text):
    deck = tmp_path / "tlp.sp"
    deck.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* tt level=9.0\n.option seed=1\n.param vdd=1.8\n.param level=9.0\n")
    return str(deck), str(header)


def test_deck_takes_the_strapped_cell(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp tlp\n.include spice/arlclamp.spice\nxdut clamp 0 arlclamp\n.end\n")
    text = bench.strapped_deck(deck, header, "/run/cells.spice", "/root")
    assert text.splitlines()[:4] == ["arlclamp tlp", f".include {header}",
                                     ".include /run/cells.spice", ".include /root/spice/arlclamp.spice"]


def test_header_parameters_replace_the_deck_defaults(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp stress\n.include spice/arlclamp.spice\n"
                              ".param level=4\n.param rise=2n level=4 width=100n\nxdut clamp 0 arlclamp\n.end\n")
    lines = bench.strapped_deck(deck, header, "/run/cells.spice", "/root").splitlines()
    assert ".param level=4" not in lines
    assert ".param rise=2n width=100n" in lines


def test_bench_overrides_replace_the_deck_defaults(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp ramp\n.include spice/arlclamp.spice\n"
                              ".param ramp_time=20e-9 source_res=1\nxdut clamp 0 arlclamp\n.end\n")
    lines = bench.strapped_deck(deck, header, "/run/cells.spice", "/root",
                                bench.overrides_of(["ramp_time=10e-9"])).splitlines()
    assert ".param ramp_time=10e-9 source_res=1" in lines
    assert ".param ramp_time=20e-9 source_res=1" not in lines


def test_override_of_an_unknown_or_header_parameter_fails(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp ramp\n.include spice/arlclamp.spice\n"
                              ".param ramp_time=20e-9 level=4\nxdut clamp 0 arlclamp\n.end\n")
    with pytest.raises(bench.SimulationError, match="no .param default of rise_time"):
        bench.strapped_deck(deck, header, "/run/cells.spice", "/root", {"rise_time": "10e-9"})
    with pytest.raises(bench.SimulationError, match="both by the bench and by the header"):
        bench.strapped_deck(deck, header, "/run/cells.spice", "/root", {"level": "5"})


@pytest.mark.parametrize("words", [["ramp_time"], ["ramp_time="], ["=1"], ["a=1", "A=2"]])
def test_garbled_overrides_fail(words):
    with pytest.raises(bench.SimulationError):
        bench.overrides_of(words)


def test_deck_without_the_top_level_fails(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp tlp\nxdut clamp 0 arlclamp\n.end\n")
    with pytest.raises(bench.SimulationError):
        bench.strapped_deck(deck, header, "/run/cells.spice", "/root")


def test_failed_measures_are_left_out(tmp_path):
    log = tmp_path / "tlp.log"
    log.write_text("vdd_max_v           =  2.770786e+00 at=  6.634049e-08\n"
                   "t_200ma_s           =  failed\n")
    assert bench.results(str(log), ["vdd_max_v", "t_200ma_s"]) == [("vdd_max_v", "2.77079")]
    with pytest.raises(bench.SimulationError):
        bench.results(str(log), ["t_200ma_s"])


def test_deck_runs_on_the_5v_clamp_by_its_top_level(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp tlp\n.include spice/arlclamp.spice\n"
                              ".param level=13\nxdut clamp 0 arlclamp\n.end\n")
    lines = bench.strapped_deck(deck, header, "/run/cells.spice", "/root", None, "arlclamp5v").splitlines()
    assert ".include /root/spice/arlclamp5v.spice" in lines
    assert ".include /root/spice/arlclamp.spice" not in lines
    assert "xdut clamp 0 arlclamp5v" in lines


def test_5v_clamp_needs_an_instance_of_arlclamp(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp tlp\n.include spice/arlclamp.spice\nxdut clamp 0 other\n.end\n")
    with pytest.raises(bench.SimulationError, match="no instance of arlclamp"):
        bench.strapped_deck(deck, header, "/run/cells.spice", "/root", None, "arlclamp5v")


def test_deck_written_for_the_5v_clamp_keeps_its_instances(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp5v symbol\n.include spice/arlclamp5v.spice\n"
                              "xdut clamp 0 arlclamp5v\n.end\n")
    lines = bench.strapped_deck(deck, header, "/run/cells.spice", "/root", None, "arlclamp5v").splitlines()
    assert lines[1:4] == [f".include {header}", ".include /run/cells.spice", ".include /root/spice/arlclamp5v.spice"]
    assert "xdut clamp 0 arlclamp5v" in lines


def test_deck_written_for_the_5v_clamp_fails_on_arlclamp(tmp_path):
    deck, header = write_deck(tmp_path, "arlclamp5v symbol\n.include spice/arlclamp5v.spice\n"
                              "xdut clamp 0 arlclamp5v\n.end\n")
    with pytest.raises(bench.SimulationError, match="needs exactly one"):
        bench.strapped_deck(deck, header, "/run/cells.spice", "/root")


NETLIST5V = """* arlclamp5v_core, extracted by Magic
.subckt arlclamp5v_core VDD VSS BODY
X0 VSS gate VDD BODY sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 VDD gate VSS BODY sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 VDD gate VSS BODY sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 BODY gate VSS BODY sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X4 BODY VDD sky130_fd_pr__diode_pw2nd_11v0 perim=49 area=150
X5 VSS VDD sky130_fd_pr__diode_pd2nw_11v0 perim=103 area=75
X6 VSS VDD sky130_fd_pr__diode_pd2nw_11v0 perim=103 area=75
X7 VSS BODY VSS sky130_fd_pr__res_high_po_5p73 l=15.3
.ends arlclamp5v_core
"""


def test_5v_fingers_and_diodes_move_behind_their_straps():
    text, fingers, diodes = split.split(NETLIST5V, STRAPS, "arlclamp5v")
    assert (fingers, diodes) == (3, 2)
    assert device(text, "X0")[1:5] == ["bigfet_source", "gate", "bigfet_drain", "BODY"]
    assert device(text, "X1")[1:5] == ["bigfet_drain", "gate", "bigfet_source", "BODY"]
    # The hold shunt shares the gate but not the rails, so it stays on the pins
    assert device(text, "X3")[1:5] == ["BODY", "gate", "VSS", "BODY"]
    assert device(text, "X5")[1:4] == ["reverse_anode", "reverse_well", "arlclamp_pd2nw_11v0"]
    assert device(text, "X4")[3] == "arlclamp_pw2nd_11v0"
    assert "Rstrap_well reverse_well reverse_cathode 0.82" in text


def test_5v_netlist_split_as_the_1v8_clamp_fails():
    with pytest.raises(split.SplitError):
        split.split(NETLIST5V, STRAPS)
    with pytest.raises(split.SplitError, match="no .subckt arlclamp5v_core"):
        split.split(NETLIST, STRAPS, "arlclamp5v")
