#!/usr/bin/env python3
"""Generates the datasheet plots in doc/ from the runs of make datasheet-plots."""

import argparse
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import envelope  # noqa: E402
import noise_figure  # noqa: E402
import touchstone  # noqa: E402

FREQUENCY = 9.5e9
STRIKE = 3e-9
STYLE = {"tt": ("tab:blue", "-"), "ss_hot": ("tab:red", "--"), "ss_cold": ("tab:red", "--")}


class PlotError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}")
    if header[:len(names)] != list(names) or data.shape[1] < len(names) or data.shape[0] < 2:
        raise PlotError(f"{path} has columns {' '.join(header)}, expected {' '.join(names)}")
    if not np.all(np.isfinite(data[:, :len(names)])):
        raise PlotError(f"{path} holds non-finite values")
    return [data[:, index] for index in range(len(names))]


def footer(figure, text):
    width = int(figure.get_figwidth() * 19)
    figure.text(0.01, 0.01, textwrap.fill(text, width), fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = pathlib.Path(path).stat().st_size
    print(f"{path}: {size // 1024} kB")


# S21, S11 and S22

def sparameters(curves, corners, source, target):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in corners:
        frequency, s = touchstone.read_sp_curves(curves / f"sp_curves.{corner}.txt")
        ghz = frequency / 1e9
        band = (ghz >= 2) & (ghz <= 20)
        colour, line = STYLE[corner]
        gain.plot(ghz[band], 20 * np.log10(np.abs(s[band, 1, 0])), color=colour, ls=line, label=corner)
        match.plot(ghz[band], 20 * np.log10(np.abs(s[band, 0, 0])), color=colour, ls=line,
                   label=f"S11 {corner}")
        match.plot(ghz[band], 20 * np.log10(np.abs(s[band, 1, 1])), color=colour, ls=line, alpha=0.45,
                   label=f"S22 {corner}")

    gain.plot([FREQUENCY / 1e9], [9], "kv", ms=5, label="limit 9 dB")
    gain.set_title("S21", fontsize=9)
    match.hlines(-8, 9.25, 9.75, color="k", lw=2, label="S11 limit")
    match.set_title("S11 and S22", fontsize=9)
    for axis in (gain, match):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("dB")
        axis.grid(alpha=0.3)
        axis.axvline(FREQUENCY / 1e9, color="0.6", lw=0.8)
        axis.legend(fontsize=7)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)


# noise figure from the output noise, with the 290 K source added as in the noise bench

def noise(curves, corners, source, target):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in corners:
        frequency, total, load, gain = read_table(
            curves / f"noise_curves.{corner}.txt", ("frequency", "noise_total", "noise_load", "noise_gain"))
        nf = [noise_figure.noise_figure(t, l, g, 50.0)[0] for t, l, g in zip(total, load, gain)]
        colour, line = STYLE[corner]
        axis.plot(frequency / 1e9, nf, color=colour, ls=line, label=corner)
    axis.plot([FREQUENCY / 1e9], [4.5], "k^", ms=5, label="limit 4.5 dB")
    axis.set_ylim(0, 8)
    axis.set_xlim(2, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(alpha=0.3)
    axis.axvline(FREQUENCY / 1e9, color="0.6", lw=0.8)
    axis.legend(fontsize=7)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, target)


# strike envelope of the inverse-mode core and of the forward-mode copy

def strike(records, corner, source, target):
    figure, (level, deviation) = plt.subplots(1, 2, figsize=(8, 3.4))
    for name, colour in (("inverse", "tab:blue"), ("forward", "tab:orange")):
        time, struck, twin = envelope.load_wrdata(records / f"{name}_{corner}.txt", pairs=2)
        centre, amplitude = envelope.envelope(time, struck, FREQUENCY)
        _, reference = envelope.envelope(time, twin, FREQUENCY)
        window = (centre >= 2e-9) & (centre <= 5e-9)
        label = "inverse mode, struck at mid" if name == "inverse" else "forward mode, struck at tank"
        level.plot(centre[window] * 1e9, amplitude[window] * 1e3, color=colour, label=label)
        level.plot(centre[window] * 1e9, reference[window] * 1e3, color=colour, ls=":", lw=0.8)
        deviation.plot(centre[window] * 1e9, (amplitude - reference)[window] * 1e3, color=colour, label=label)
    level.set_ylabel("output envelope (mV)")
    level.set_title(f"struck (solid) and unstruck twin (dotted), {corner}", fontsize=9)
    deviation.set_ylabel("struck less unstruck (mV)")
    deviation.set_title("envelope disturbance", fontsize=9)
    for axis in (level, deviation):
        axis.set_xlabel("time (ns)")
        axis.axvline(STRIKE * 1e9, color="0.6", lw=0.8)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)


# core current after power-down release

def startup(curves, corners, source, target):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner in corners:
        time, current, pd, _ = read_table(
            curves / f"startup_curves.{corner}.txt", ("time", "core_ma", "pd_v", "vcas_v"))
        colour, line = STYLE[corner]
        axis.plot(time * 1e9, current, color=colour, ls=line, label=f"core current, {corner}")
    axis.plot(time * 1e9, pd * 5, color="0.5", lw=0.8, label="pd, V times 5")
    axis.axvline(250, color="k", lw=0.8, ls=":", label="release + 200 ns")
    axis.set_xlabel("time (ns), pd released at 50 ns")
    axis.set_ylabel("mA")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", required=True, type=pathlib.Path, help="folder of make curves")
    parser.add_argument("--strike", required=True, type=pathlib.Path, help="folder of make strike-compare")
    parser.add_argument("--circuits", required=True, help="commit of the circuits that were simulated")
    parser.add_argument("--doc", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)

    source = (f"generated by tools/datasheet_plots.py (make datasheet-plots), circuits of {args.circuits}, "
              f"lna_core and lna_bias extracted")
    try:
        sparameters(args.curves, ("tt", "ss_hot"), source, args.doc / "datasheet_sparameters.png")
        noise(args.curves, ("tt", "ss_hot"), source, args.doc / "datasheet_noise.png")
        strike(args.strike, "tt", source, args.doc / "datasheet_strike.png")
        startup(args.curves, ("tt", "ss_cold"), source, args.doc / "datasheet_startup.png")
    except (PlotError, touchstone.TouchstoneError, envelope.EnvelopeError, noise_figure.NoiseError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
