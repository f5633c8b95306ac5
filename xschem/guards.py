"""Guard schematic of arlclamp."""

import argparse
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

GUARD = {
    "name": "guard",
    "title": "arlclamp guard",
    "stack": {"model": "pfet_g5v0d10v5", "w": 0.42, "l": 8, "count": 2, "nodes": ["mid"]},
    "sink": {"model": "nfet_03v3_nvt", "w": 0.42, "l": 0.9, "count": 2, "nodes": ["tail"]},
    "sense": {"model": "nfet_g5v0d10v5", "w": 2, "l": 0.5, "nf": 2},
    "notes": [
        ("""Diode-connected thick-oxide pfets, each in its
own n-well with the body on its source, so the stack
has no body effect. Long and narrow, so each drops
about 1 V at tens of nA and the stack draws about
35 nA at 1.98 V at ff_hot""", 300, -420),
        ("""Native nfets in series with their gates on VSS sink
a few nA (ss_cold) to about 0.3 uA (ff_hot). The sink
rises with the corners that lower the stack's drop, so
the level stays near 3.0 to 3.4 V at every corner.
The upper device runs at negative Vgs, which trims the
sink most where the native is strongest""", 300, 20),
        ("""Pulls pgate once the stack outruns the sink and
SENSE rises. Thick oxide, because its steeper turn-on
at -40 C keeps it under 1 uA at the 0.9 V that a
switch-on to 1.98 V leaves on SENSE, where the sink
takes microseconds to drain it, and SENSE can pass
2 V on a stiff rail. Two fingers of 1 um draw the
40 uA that fires the stage near 1.2 V""", 700, -200),
    ],
}

def text(body, x, y, size=0.25):
    return f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}\n"


def mos(symbol, name, x, y, w, l, model, nf=1):
    # Junctions of nf fingers with the drain stripes inside, as drawn
    finger = w / nf
    drains, sources = (nf + 1) // 2, nf // 2 + 1
    squares = round(0.29 / w, 4)
    fields = [f"name={name}", f"L={l:g}", f"W={w:g}", f"nf={nf}",
              f"ad={round(drains * finger * 0.29, 4):g}", f"as={round(sources * finger * 0.29, 4):g}",
              f"pd={round(2 * drains * (finger + 0.29), 4):g}", f"ps={round(2 * sources * (finger + 0.29), 4):g}",
              f"nrd={squares:g}", f"nrs={squares:g}",
              "sa=0", "sb=0", "sd=0", "mult=1", f"model={model}", "spiceprefix=X"]
    return f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{" + "\n".join(fields) + "}\n"


class Labels:
    def __init__(self):
        self.count = 0

    def pin(self, x, y, label, left=False):
        self.count += 1
        flip = 0 if left else 1
        return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count} lab={label}}}\n"

    def device(self, drain, gate, source, body, x, y):
        """Labels on a MOS symbol's drain, gate, source and body pins."""
        if drain is None:
            return ""
        return "".join([self.pin(x + 20, y - 30, drain), self.pin(x - 20, y, gate, left=True),
                        self.pin(x + 20, y + 30, source), self.pin(x + 20, y, body)])


def schematic(guard):
    out = HEADER + text(guard["title"], 20, -560, 0.35)
    out += text("Written by xschem/guards.py; edit the script, not this file", 20, -520, 0.2)
    for note, x, y in guard["notes"]:
        out += text(note, x, y)
    for index, port in enumerate(["VDD", "PGATE", "VSS"]):
        out += f"C {{devices/iopin.sym}} 0 {-480 + 40 * index} 0 1 {{name=p{index + 1} lab={port}}}\n"
    labels = Labels()

    # Stack: each pfet's source and body on the node above, gate and drain on the node below
    stack = guard["stack"]
    nodes = ["VDD"] + stack["nodes"] + ["SENSE"]
    for index in range(stack["count"]):
        x, y = 200, -330 + 160 * index
        out += mos(stack["model"], f"MP{index + 1}", x, y, stack["w"], stack["l"], stack["model"])
        above, below = nodes[index], nodes[index + 1]
        out += (labels.pin(x + 20, y + 30, below) + labels.pin(x - 20, y, below, left=True)
                + labels.pin(x + 20, y - 30, above) + labels.pin(x + 20, y, above))

    # Sink: natives in series from SENSE to VSS, gates on VSS
    sink = guard["sink"]
    nodes = ["SENSE"] + sink["nodes"] + ["VSS"]
    top = -330 + 160 * stack["count"] + 70
    for index in range(sink["count"]):
        x, y = 200, top + 160 * index
        out += mos(sink["model"], f"MS{index + 1}", x, y, sink["w"], sink["l"], sink["model"])
        out += labels.device(nodes[index], "VSS", nodes[index + 1], "VSS", x, y)

    # Sense device on pgate
    sense = guard["sense"]
    out += mos(sense["model"], "MG", 600, -60, sense["w"], sense["l"], sense["model"], sense.get("nf", 1))
    out += labels.device("PGATE", "SENSE", "VSS", "VSS", 600, -60)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args(argv)
    path = Path(args.folder) / f"{GUARD['name']}.sch"
    path.write_text(schematic(GUARD))
    print(f"guards: wrote {path}")


if __name__ == "__main__":
    main()
