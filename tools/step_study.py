#!/usr/bin/env python3
"""Tone amplitude at each step limit of the step-convergence study, against AC."""

import re
import sys

import numpy as np

import envelope

FREQUENCY = 9.5e9
I_TONE = 0.1e-3
STEPS = ("2p", "1p", "0.5p", "0.25p", "0.1p")


def main(folder, log):
    text = open(log).read()
    ac = {}
    for mode in ("inverse", "forward"):
        match = re.search(rf"ac_{mode}_ohm\s*=\s*(\S+)", text)
        if match is None:
            raise ValueError(f"{log} has no ac_{mode}_ohm")
        ac[mode] = float(match.group(1))
    print(f"{'step':>8} {'inverse mV':>11} {'forward mV':>11}")
    print(f"{'AC':>8} {1e3 * I_TONE * ac['inverse']:11.4f} {1e3 * I_TONE * ac['forward']:11.4f}")
    for step in STEPS:
        time, inverse, forward = envelope.load_wrdata(f"{folder}/step_{step}", pairs=2)
        amplitudes = []
        for value in (inverse, forward):
            centre, amplitude = envelope.envelope(time, value, FREQUENCY)
            amplitudes.append(np.mean(amplitude[centre >= 2e-9]))
        print(f"{step:>8} {1e3 * amplitudes[0]:11.4f} {1e3 * amplitudes[1]:11.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
