"""Drawn straps in the extracted clamp."""

import re

from strap.junctions import COPIES

CELL = "arlclamp_core"
BIGFET = "sky130_fd_pr__nfet_01v8"
REVERSE = "sky130_fd_pr__diode_pd2nw_05v5"
COUPLING = "sky130_fd_pr__diode_pw2nd_05v5"
# The drawn cell and the kit's devices of each clamp's BigFET, reverse and coupling diodes
DEVICES = {
    "arlclamp": (CELL, BIGFET, REVERSE, COUPLING),
    "arlclamp5v": ("arlclamp5v_core", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__diode_pd2nw_11v0",
                   "sky130_fd_pr__diode_pw2nd_11v0"),
}
STRAPS = ("strap_drain", "strap_source", "strap_anode", "strap_cathode", "strap_well")


class SplitError(Exception):
    pass


def read_parameters(path, names):
    """Positive values of named .param entries in a parameter file, one value each."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise SplitError(f"{path}: cannot read ({error})") from None
    values = {}
    for name in names:
        found = re.findall(rf"\b{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise SplitError(f"{path}: needs one value for {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SplitError(f"{path}: {name} is not a number: {found[0]}") from None
        if not values[name] > 0:
            raise SplitError(f"{path}: {name} must be above zero")
    return values


def read_straps(path):
    """Strap values in ohm from the parameter file that layout/straps.py writes."""
    return read_parameters(path, STRAPS)


def split(netlist, straps, clamp="arlclamp"):
    """Put the BigFET and the reverse diode behind their straps, the rest on the pins, and
    the drawn junctions on the copies at rs = 0.

    The reverse diode's cathode reaches its contacts through the n-well's spreading
    resistance, which the copy at rs = 0 no longer carries."""
    cell, bigfet, reverse, coupling = DEVICES[clamp]
    lines = netlist.splitlines()
    inside = False
    fingers = diodes = 0
    ends = None
    out = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif head == ".ends" and inside:
            inside = False
            ends = len(out)
        elif inside and head.startswith("x") and bigfet in fields:
            drain, gate, source = fields[1], fields[2], fields[3]
            if gate == "gate" and {drain, source} == {"VDD", "VSS"}:
                names = {"VDD": "bigfet_drain", "VSS": "bigfet_source"}
                fields[1], fields[3] = names[drain], names[source]
                line = " ".join(fields)
                fingers += 1
        elif inside and head.startswith("x") and reverse in fields:
            if fields[1:3] != ["VSS", "VDD"]:
                raise SplitError(f"reverse diode not from VSS to VDD: {line}")
            fields[1], fields[2] = "reverse_anode", "reverse_well"
            fields[fields.index(reverse)] = COPIES[reverse]
            line = " ".join(fields)
            diodes += 1
        elif inside and head.startswith("x") and coupling in fields:
            fields[fields.index(coupling)] = COPIES[coupling]
            line = " ".join(fields)
        out.append(line)
    if ends is None:
        raise SplitError(f"the netlist has no .subckt {cell}")
    if not fingers:
        raise SplitError(f"no BigFET finger between VDD and VSS in {cell}")
    if not diodes:
        raise SplitError(f"no reverse diode in {cell}")

    # Add the straps as lumped resistors
    out[ends:ends] = [
        f"* drawn straps, contacts and n-well: {fingers} BigFET fingers, {diodes} reverse diodes",
        f"Rstrap_drain VDD bigfet_drain {straps['strap_drain']:.6g}",
        f"Rstrap_source bigfet_source VSS {straps['strap_source']:.6g}",
        f"Rstrap_anode VSS reverse_anode {straps['strap_anode']:.6g}",
        f"Rstrap_cathode reverse_cathode VDD {straps['strap_cathode']:.6g}",
        f"Rstrap_well reverse_well reverse_cathode {straps['strap_well']:.6g}",
    ]
    return "\n".join(out) + "\n", fingers, diodes
