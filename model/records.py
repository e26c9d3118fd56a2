"""Records from the model, outside CI: S21 and NF at 9.5 GHz against the core
current at tt, and against temperature with the blocks simulated again at each."""

import argparse
import pathlib
import re
import sys

from . import blocks, lna, parameters
from .spice import ROOT, SimulationError

RUN = ROOT / "build" / "signoff" / "despike_lna.sim.model" / "spec" / "model" / "tt"
SCALES = (0.6, 0.8, 1.0, 1.2, 1.4)
TEMPERATURES = (-40.0, 27.0, 85.0)


def table(title, heading, rows):
    lines = [title, "", "| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="folder of a bench model run at tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_records"))
    args = parser.parse_args(argv)
    run, out = pathlib.Path(args.run), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        base = parameters.load(run / "model_parameters.json")
        rows = []
        for scale in SCALES:
            figures = lna.figures(base, current_scale=scale)
            rows.append([f"{scale * base['operating_point']['core_ma']:.2f}", f"{figures['s21_db']:.2f}",
                         f"{figures['nf_db']:.2f}", f"{figures['s11_db']:.2f}"])
        text = table("Model, tt, 27 C: against core current (device currents scaled)",
                     ["core mA", "S21 dB", "NF dB", "S11 dB"], rows)

        rows = []
        header = (run / "header.spice").read_text()
        for temperature in TEMPERATURES:
            folder = out / f"tt_{temperature:g}"
            folder.mkdir(parents=True, exist_ok=True)
            changed = re.sub(r"(?m)^\.temp .*$", f".temp {temperature:g}", header)
            (folder / "header.spice").write_text(changed)
            values = blocks.parameters(folder / "header.spice", run / "cells.spice", folder, "tt", temperature)
            figures = lna.figures(parameters.check(values))
            rows.append([f"{temperature:g}", f"{values['operating_point']['core_ma']:.2f}",
                         f"{figures['s21_db']:.2f}", f"{figures['nf_db']:.2f}"])
        text += "\n" + table("Model, tt process, 1.8 V: against temperature (blocks simulated at each)",
                             ["temp C", "core mA", "S21 dB", "NF dB"], rows)
    except (SimulationError, parameters.ParameterError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    (out / "records.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
