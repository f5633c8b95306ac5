"""Device kinds of the 5 V clamp: every MOS and diode of the kit's thick-oxide set.

On a 5 V rail a thin-oxide device carries up to the rail across its gate oxide
or junction, which the kit's models do not flag: a thin Mn, Mnh or Mnd meets
every simulated row. This reads a netlist (the schematic netlist that LVS holds
the drawing to) and fails on any kit MOS or diode that is not of the kinds named.
"""

import argparse
import re
import sys

# The kit's devices rated for the 5 V rail, and the resistors, which have no oxide
THICK = {
    "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
    "sky130_fd_pr__diode_pw2nd_11v0", "sky130_fd_pr__diode_pd2nw_11v0",
}
KIT_DEVICE = re.compile(r"^sky130_fd_pr__(?:[np]fet|diode|esd|special)\w*$")
RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$")


class OxideError(Exception):
    pass


def devices(text):
    """(subcircuit, instance, model) of each kit device in a netlist, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, cell = [], None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            cell = fields[1] if len(fields) > 1 else None
        elif head == ".ends":
            cell = None
        elif head.startswith("x"):
            models = [field for field in fields[1:] if field.startswith("sky130_fd_pr__")]
            if len(models) > 1:
                raise OxideError(f"{fields[0]} names more than one kit device: {' '.join(models)}")
            if models:
                found.append((cell, fields[0], models[0]))
    return found


def check(text):
    """Lines that name each thin-oxide device, and the count of kit devices read."""
    found = devices(text)
    if not found:
        raise OxideError("the netlist names no kit device")
    thin = []
    for cell, name, model in found:
        if model in THICK or RESISTOR.match(model):
            continue
        if not KIT_DEVICE.match(model):
            raise OxideError(f"{name} in {cell} is {model}, which is no kit device this check knows")
        thin.append(f"{name} in {cell} is {model}, not of the 5 V kinds")
    return thin, len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="oxide", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist, encoding="utf-8") as stream:
            text = stream.read()
        thin, count = check(text)
    except (OSError, OxideError) as error:
        print(f"oxide: {args.netlist}: {error}", file=sys.stderr)
        return 1
    for line in thin:
        print(f"oxide: thin-oxide device: {line}")
    if thin:
        return 1
    print(f"oxide: {args.netlist}: {count} kit devices, every MOS and diode of the 5 V kinds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
