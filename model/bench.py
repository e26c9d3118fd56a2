"""Command bench: block simulations give the model its parameters, then the
model's S21 at 9.5 GHz is held against the transistor sp deck at the same corner."""

import os
import pathlib
import sys

from . import blocks, lna, parameters, spice
from .spice import ROOT, SimulationError

SP_NAMES = ("s21_db", "s11_max_db", "s22_db")


def transistor_figures(header, netlist, folder):
    deck = spice.compose(ROOT / "benches" / "sp.sp", header, netlist)
    return spice.read_values(spice.run(deck, folder, "sp"), SP_NAMES)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        values = blocks.parameters(header, netlist, folder, corner)
        parameters.save(values, folder / "model_parameters.json")
        model = lna.figures(parameters.load(folder / "model_parameters.json"))
        transistors = transistor_figures(header, netlist, folder)
    except (SimulationError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"s21_error_db = {abs(model['s21_db'] - transistors['s21_db']):.4f}")
    for name in ("s21_db", "nf_db", "s11_db", "s22_db"):
        print(f"{name} = {model[name]:.4f}")
    print(f"transistor_s21_db = {transistors['s21_db']:.4f}")
    print(f"transistor_s22_db = {transistors['s22_db']:.4f}")
    print(f"core_ma = {values['operating_point']['core_ma']:.4f}")
    print(f"unmodelled_elements = {len(values['unmodelled'])}")
    for name in values["unmodelled"]:
        print(f"model: {name} in lna_core has no place in the model", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
