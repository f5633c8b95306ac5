"""Model bench: characterise, fit, compare with the extracted clamp."""

import json
import os
import sys

from model import fit
from model.characterise import Characterisation, deck, model_card, strapped, wire_capacitance
from simulation.ngspice import SimulationError, measures, run
from strap.split import SplitError, read_straps, split

STRAPS = os.path.join("build", "layout", "straps.spice")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set (run this under signoff)")
    return value


def main():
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
        straps = read_straps(os.path.join(root, STRAPS))
        with open(netlist, encoding="utf-8") as stream:
            text, fingers, diodes = split(stream.read(), straps)
        cells = os.path.join(directory, "cells_strapped.spice")
        with open(cells, "w", encoding="utf-8") as stream:
            stream.write(text)
        print(f"model: {fingers} fingers behind {straps['strap_drain']:.4g} and {straps['strap_source']:.4g} ohm, "
              f"{diodes} reverse diodes behind {straps['strap_anode']:.4g} and {straps['strap_cathode']:.4g} ohm "
              f"and {straps['strap_well']:.4g} ohm of n-well", flush=True)

        # Characterise the blocks and fit the model
        study = Characterisation(directory, header, root, temperature)
        parameters = strapped(study.all(wire_capacitance(netlist)), straps)

        # Write the model card
        card = os.path.join(directory, "arlclamp_fit.spice")
        with open(card, "w", encoding="utf-8") as stream:
            stream.write(model_card(parameters))
        with open(os.path.join(directory, "arlclamp_fit.json"), "w", encoding="utf-8") as stream:
            json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "temperature": temperature,
                       "parameters": parameters, "straps": straps, "leakage": study.leakage_points}, stream, indent=1)

        # Run the 13 V pulse on both
        log = run(directory, "pulse_model", deck("pulse_model", {"HEADER": header, "PARAMETERS": card, "OSDI": osdi}))
        modelled = measures(log, ["vdd_max"])["vdd_max"]
        log = run(directory, "pulse_extracted", deck("pulse_extracted", {"HEADER": header, "NETLIST": cells,
                                                                         "ROOT": root}))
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
