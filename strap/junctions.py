"""Kit junction copies at rs = 0."""

import argparse
import os
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                   "continuous", "models_diodes.spice")

# The kit writes rs as 600e-12 to 981e-12 and ngspice divides it by the area in
# um2, which leaves 1e-12 to 1e-11 ohm in series with each junction. A double
# resolves the current of such a branch only in steps of 1e-5 to 1e-4 A, so
# Newton cannot settle the rail current and ngspice stops or crawls. The copies
# keep every other parameter, so their charge is the kit's at every bias and corner.
COPIES = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "arlclamp_pw2dn",
    "sky130_fd_pr__diode_pw2nd_05v5": "arlclamp_pw2nd",
    "sky130_fd_pr__diode_pd2nw_05v5": "arlclamp_pd2nw",
}


class JunctionError(Exception):
    pass


def copy(text, source, name):
    """One kit subcircuit under a new name, with its diode model at rs = 0."""
    match = re.search(rf"^\.subckt\s+{source}\s.*?^\.ends\s+{source}\s*$", text, re.M | re.S)
    if match is None:
        raise JunctionError(f"{source} is not in the kit's diode models")
    body = re.sub(rf"\b{source}\b", name, match.group(0))
    models = re.findall(r"^\.model\s+(\S+)\s+d\b", body, re.M | re.I)
    if len(models) != 1:
        raise JunctionError(f"{source} holds {len(models)} diode models, not one")
    body = re.sub(rf"\b{models[0]}\b", f"{name}_junction", body)
    body, count = re.subn(r"^(\+\s*rs\s*=\s*).*$", r"\g<1>0", body, flags=re.M)
    if count != 1:
        raise JunctionError(f"{source} has {count} rs lines, not one")
    return f"* {name}: {source} at rs = 0, written by strap/junctions.py\n{body}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="junctions", description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--kit", default=KIT)
    args = parser.parse_args(argv)
    try:
        with open(args.kit, encoding="utf-8") as stream:
            text = stream.read()
        cards = []
        for source, name in COPIES.items():
            cards.append(copy(text, source, name))
            print(f"junctions: {name} from {source}")
    except (OSError, JunctionError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1

    # Write the copies
    with open(args.out, "w", encoding="utf-8") as stream:
        stream.write("\n".join(cards))
    print(f"junctions: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
