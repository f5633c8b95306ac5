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
    # arlclamp5v's coupling and reverse diodes
    "sky130_fd_pr__diode_pw2nd_11v0": "arlclamp_pw2nd_11v0",
    "sky130_fd_pr__diode_pd2nw_11v0": "arlclamp_pd2nw_11v0",
}

# Past 0.1 V forward, ngspice-45 takes a diode's sidewall charge with the bottom
# junction's terms, so the charge steps and the reversed pulse stalls where the
# coupling diodes pass that point. Their sidewall grades with mjsw = 0.0009, flat
# within 0.3 % to 3 V reverse, so it becomes a linear capacitor of the same value.
LINEAR_SIDEWALL = {"sky130_fd_pr__diode_pw2nd_05v5"}

# The tub's sidewall grades (mjsw = 0.23), so it becomes a diode of its own over
# the perimeter, with the kit's sidewall terms as its bottom terms, and both
# parts keep a charge that is continuous past forward bias.
# The 11v0 diodes' sidewalls grade too (mjsw = 0.038 and 0.25), and the reversed
# pulse stalled on arlclamp5v's recovery with them in the model, so they are
# treated the same way.
OWN_SIDEWALL = {"sky130_fd_pr__model__parasitic__diode_pw2dn", "sky130_fd_pr__diode_pw2nd_11v0",
                "sky130_fd_pr__diode_pd2nw_11v0"}
SIDEWALL_TERMS = {"cj": "cjsw", "mj": "mjsw", "pb": "php", "cta": "ctp", "tpb": "tphp", "js": "jsw"}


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
    note = "at rs = 0"
    if source in LINEAR_SIDEWALL:
        body, note = linear_sidewall(body, source), "at rs = 0, sidewall as a capacitor"
    elif source in OWN_SIDEWALL:
        body, note = own_sidewall(body, source, name), "at rs = 0, sidewall as a diode of its own"
    return f"* {name}: {source} {note}, written by strap/junctions.py\n{body}\n"


def linear_sidewall(body, source):
    """The sidewall charge moved from the diode model to a capacitor over the perimeter."""
    found = re.findall(r"^\+\s*cjsw\s*=\s*\{(.+)\}\s*$", body, re.M)
    if len(found) != 1:
        raise JunctionError(f"{source} has {len(found)} cjsw lines, not one")
    body = re.sub(r"^(\+\s*cjsw\s*=\s*).*$", r"\g<1>0", body, flags=re.M)
    device = re.compile(r"^(D\S+\s+a\s+c\s)", re.M)
    if len(device.findall(body)) != 1:
        raise JunctionError(f"{source} has no single diode from a to c")
    return device.sub(lambda match: f"Csidewall a c {{{found[0]}*perim}}\n{match.group(1)}", body)


def term(model, key):
    found = re.findall(rf"^\+\s*{key}\s*=\s*(.+?)\s*$", model, re.M)
    if len(found) != 1:
        raise JunctionError(f"the model has {len(found)} {key} lines, not one")
    return found[0]


def with_term(model, key, value):
    return re.sub(rf"^(\+\s*{key}\s*=\s*).*$", lambda match: match.group(1) + value, model, flags=re.M)


def own_sidewall(body, source, name):
    """The sidewall taken out of the diode model into a second diode over the perimeter."""
    start = body.index(".model")
    end = body.index(".ends")
    model = body[start:end]
    sidewall = model.replace(f".model {name}_junction ", f".model {name}_sidewall ")
    for bottom, side in SIDEWALL_TERMS.items():
        sidewall = with_term(sidewall, bottom, term(model, side))
    for key in ("cjsw", "jsw"):
        sidewall = with_term(sidewall, key, "0")
        model = with_term(model, key, "0")
    device = re.compile(r"^(D\S+\s+a\s+c\s.*)$", re.M)
    if len(device.findall(body[:start])) != 1:
        raise JunctionError(f"{source} has no single diode from a to c")
    head = device.sub(lambda match: f"{match.group(1)}\nDsidewall a c {name}_sidewall area = {{perim}}",
                      body[:start])
    return head + model + sidewall + body[end:]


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
