"""Model bench: characterise, fit, compare with the extracted clamp."""

import argparse
import json
import os
import sys

from model import fit
from model.characterise import CLAMPS, Characterisation, deck, model_card, strapped, wire_capacitance
from simulation.ngspice import SimulationError, measures, run
from strap.split import SplitError, read_straps, split


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set (run this under signoff)")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description=__doc__)
    parser.add_argument("--clamp", choices=sorted(CLAMPS), default="arlclamp",
                        help="clamp whose leaves are characterised and whose extraction is compared (default arlclamp)")
    args = parser.parse_args(argv)
    clamp = CLAMPS[args.clamp]
    try:
        directory = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        temperature = float(environment("SIGNOFF_TEMP"))
        root = os.getcwd()
        osdi = os.path.join(root, "build", "model", "arlclamp.osdi")
        if not os.path.isfile(osdi):
            raise SimulationError(f"{osdi} is missing (make osdi)")

        # Split the extracted rails at the drawn straps
        straps = read_straps(os.path.join(root, clamp.straps))
        with open(netlist, encoding="utf-8") as stream:
            text, fingers, diodes = split(stream.read(), straps, clamp.name)
        cells = os.path.join(directory, "cells_strapped.spice")
        with open(cells, "w", encoding="utf-8") as stream:
            stream.write(text)
        print(f"model: {clamp.name}: {fingers} fingers behind {straps['strap_drain']:.4g} and "
              f"{straps['strap_source']:.4g} ohm, {diodes} reverse diodes behind {straps['strap_anode']:.4g} and "
              f"{straps['strap_cathode']:.4g} ohm and {straps['strap_well']:.4g} ohm of n-well", flush=True)

        # Characterise the blocks and fit the model
        study = Characterisation(directory, header, root, temperature, clamp)
        parameters = strapped(study.all(wire_capacitance(netlist, clamp.cell)), straps)

        # Write the model card
        name = f"{clamp.name}_fit"
        card = os.path.join(directory, f"{name}.spice")
        with open(card, "w", encoding="utf-8") as stream:
            stream.write(model_card(parameters, name))
        with open(os.path.join(directory, f"{name}.json"), "w", encoding="utf-8") as stream:
            json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "temperature": temperature,
                       "parameters": parameters, "straps": straps, "leakage": study.leakage_points}, stream, indent=1)

        # Run the pulse on both
        level = f"{clamp.pulse_level:g}"
        print(f"model: {level} V pulse on the model and on the extracted clamp", flush=True)
        log = run(directory, "pulse_model", deck("pulse_model", {"HEADER": header, "PARAMETERS": card, "OSDI": osdi,
                                                                 "LEVEL": level, "MODEL": name}))
        modelled = measures(log, ["vdd_max"])["vdd_max"]
        log = run(directory, "pulse_extracted", deck("pulse_extracted", {"HEADER": header, "NETLIST": cells,
                                                                         "ROOT": root, "LEVEL": level,
                                                                         "CLAMP": clamp.name}))
        extracted = measures(log, ["vdd_max"])["vdd_max"]
    except (SimulationError, SplitError, fit.FitError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    figures = dict(study.figures)
    figures.update(vdd_peak_extracted_v=extracted, vdd_peak_model_v=modelled,
                   vdd_peak_error_pct=100 * abs(modelled - extracted) / extracted)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
