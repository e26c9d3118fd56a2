#!/usr/bin/env python3
"""Noise figure with a 290 K source, from the noise powers that a .noise deck prints."""

import argparse
import math
import re
import sys

BOLTZMANN = 1.380649e-23
T0 = 290.0

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_values(path):
    """Every 'name = number' line of an ngspice log; a name printed twice must agree."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise NoiseError(f"{path} is not a text file")

    values = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            raise NoiseError(f"{name} in {path} is not a number: {text!r}")
        if not math.isfinite(number):
            raise NoiseError(f"{name} in {path} is {text}")
        if name in values and values[name] != number:
            raise NoiseError(f"{name} is printed twice in {path} with different values")
        values[name] = number
    return values


def noise_figure(total, load, gain, source_ohms):
    """NF in dB and the two-port's output noise, both in V^2/Hz at the output.

    total: all output noise with the source resistor noiseless; load: the load
    resistor's share, which belongs to the next stage; gain: |v_out / v_source|^2.
    """
    if gain <= 0:
        raise NoiseError(f"source-to-output power gain {gain:g} is not positive")
    if total <= 0 or load < 0:
        raise NoiseError(f"output noise {total:g} or load noise {load:g} is out of range")
    if load >= total:
        raise NoiseError(f"load noise {load:g} is not below the total {total:g}")
    source = 4 * BOLTZMANN * T0 * source_ohms * gain
    amplifier = total - load + source
    return 10 * math.log10(amplifier / source), amplifier, source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output with noise_total, noise_load and noise_gain")
    parser.add_argument("--source-ohms", type=float, default=50.0)
    args = parser.parse_args(argv)

    try:
        if args.source_ohms <= 0:
            raise NoiseError("source resistance must be positive")
        values = read_values(args.log)
        missing = [name for name in ("noise_total", "noise_load", "noise_gain") if name not in values]
        if missing:
            raise NoiseError(f"{args.log} has no {', '.join(missing)}")
        nf_db, amplifier, source = noise_figure(values["noise_total"], values["noise_load"],
                                                values["noise_gain"], args.source_ohms)
    except NoiseError as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {nf_db:.4f}")

    # shares of the two-port's output noise, source included
    print(f"pct_source = {100 * source / amplifier:.3f}")
    for name in sorted(values):
        if name.startswith("c_"):
            print(f"pct_{name[2:]} = {100 * values[name] / amplifier:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
