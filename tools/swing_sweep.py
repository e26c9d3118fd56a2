#!/usr/bin/env python3
"""Output swing of the RF path against input drive, and the drive at which it saturates."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

TONE_HZ = 9.5e9
SETTLE_PERIODS = 10
MEASURE_PERIODS = 20
# saturated: the next two steps of the sweep each grow the output fundamental by less than this
GROWTH_LIMIT_DB = 0.1
FLAT_STEPS = 2
SIGNALS = ("rf_out", "det_rf", "tank")


class SweepError(Exception):
    pass


# waveform
def read_waveforms(path):
    """{signal: (time, value)} from an ngspice wrdata file with a time column before each signal."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SweepError(f"{path}: {error}") from error
    if table.shape[1] != 2 * len(SIGNALS) or table.shape[0] < 10:
        raise SweepError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                         f"want time and value for {len(SIGNALS)} signals")
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: values that are not numbers")
    return {name: (table[:, 2 * i], table[:, 2 * i + 1]) for i, name in enumerate(SIGNALS)}


def fundamental(time, value, frequency=TONE_HZ, start=SETTLE_PERIODS, periods=MEASURE_PERIODS):
    """Peak amplitude of the tone in value over whole periods, by trapezoidal Fourier integrals."""
    t0 = start / frequency
    t1 = (start + periods) / frequency
    if time[0] > t0 or time[-1] < t1 * (1 - 1e-9):
        raise SweepError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not {t0:.3g} to {t1:.3g} s")
    inside = (time >= t0) & (time <= t1)
    t, v = time[inside], value[inside]
    if t.size < 8 * periods:
        raise SweepError(f"{t.size} points for {periods} periods")
    phase = 2 * math.pi * frequency * t
    span = t[-1] - t[0]
    in_phase = 2 / span * np.trapezoid(v * np.cos(phase), t)
    quadrature = 2 / span * np.trapezoid(v * np.sin(phase), t)
    return float(math.hypot(in_phase, quadrature))


def saturated_drive(drives, amplitudes, limit_db=GROWTH_LIMIT_DB, steps=FLAT_STEPS):
    """Lowest drive from which each of the next steps grows the amplitude by less than limit_db."""
    if len(drives) != len(amplitudes) or len(drives) < steps + 1:
        raise SweepError(f"need at least {steps + 1} drives with one amplitude each")
    order = np.argsort(drives)
    drives = np.asarray(drives, float)[order]
    amplitudes = np.asarray(amplitudes, float)[order]
    if np.any(amplitudes <= 0):
        raise SweepError("an amplitude is zero or negative")
    growth = 20 * np.log10(amplitudes[1:] / amplitudes[:-1])
    for index in range(len(growth) - steps + 1):
        if np.all(growth[index:index + steps] < limit_db):
            return float(drives[index]), growth
    raise SweepError(f"the output still grows by {growth[-1]:.3f} dB at the highest drive")


# runs
def corners(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    found = {entry["name"]: entry for entry in data.get("corner", [])}
    if not found:
        raise SweepError(f"{limits_path}: no [[corner]] entries")
    return found


def header(corner):
    """Model sections, temperature and supplies of one corner, as the specification sets them."""
    models = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
    process = corner["process"]
    hbt, res, cap = (corner.get(key, "typ") for key in ("hbt", "res", "cap"))
    params = {"vdd": corner["vdd"], **corner.get("params", {})}
    lines = [
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
    ]
    return "\n".join(lines)


def deck_for(template, corner, drive_dbm, root):
    """The swing deck with the corner's models and supplies and one drive, paths made absolute."""
    out = []
    for line in template.splitlines():
        word = line.strip().lower()
        if word.startswith(".lib") or word.startswith(".param vdd="):
            continue
        if word.startswith(".param drive_dbm="):
            out.append(header(corner))
            out.append(f".param drive_dbm={drive_dbm}")
            continue
        out.append(line.replace("../spice/", f"{root}/spice/"))
    if not any(line.startswith(".param drive_dbm=") for line in out):
        raise SweepError("the deck has no .param drive_dbm line")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join(out).replace("$PDK_ROOT", pdk_root) + "\n"


def run(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_text)
    output = folder / "swing_out.txt"
    output.unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    failed = ("aborted", "timestep too small", "no such vector")
    if status.returncode != 0 or any(word in text.lower() for word in failed):
        raise SweepError(f"{folder}: ngspice failed, see run.log")
    return read_waveforms(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ff_cold,ss_cold")
    parser.add_argument("--drives", default="-20:15:2.5", help="first:last:step in dBm")
    parser.add_argument("--deck", default="benches/swing.sp")
    parser.add_argument("--limits", default="signoff/despike_lna.limits.toml")
    parser.add_argument("--out", default="build/swing")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        first, last, step = (float(x) for x in args.drives.split(":"))
        drives = [round(x, 3) for x in np.arange(first, last + step / 2, step)]
        known = corners(args.limits)
        template = Path(args.deck).read_text()
        report = []
        saturation = {}
        for name in args.corners.split(","):
            if name not in known:
                raise SweepError(f"corner {name} is not in {args.limits}")
            rows = []
            for drive in drives:
                waves = run(deck_for(template, known[name], drive, root), Path(args.out) / name / f"{drive:+.1f}")
                amplitude = {signal: fundamental(*waves[signal]) for signal in SIGNALS}
                rows.append((drive, amplitude))
            outputs = [amplitude["rf_out"] for _, amplitude in rows]
            drive_sat, growth = saturated_drive(drives, outputs)
            saturation[name] = drive_sat
            creep = 20 * math.log10(outputs[-1] / outputs[drives.index(drive_sat)])
            report.append(f"corner {name}: output saturates at {drive_sat:+.1f} dBm, "
                          f"and grows {creep:+.2f} dB from there to {drives[-1]:+.1f} dBm")
            report.append("| drive dBm | rf_out mV | output dBm | gain dB | growth dB | tank mV | det_rf mV |")
            report.append("|---|---|---|---|---|---|---|")
            for index, (drive, amplitude) in enumerate(rows):
                out = amplitude["rf_out"]
                power = 10 * math.log10(out ** 2 / 100 / 1e-3)
                gain = power - drive
                step_growth = f"{growth[index]:.3f}" if index < len(growth) else ""
                report.append(f"| {drive:+.1f} | {1e3 * out:.1f} | {power:.2f} | {gain:.2f} | {step_growth} "
                              f"| {1e3 * amplitude['tank']:.1f} | {1e3 * amplitude['det_rf']:.1f} |")
            report.append("")
    except (OSError, SweepError, KeyError, ValueError) as error:
        print(f"swing_sweep: {error}", file=sys.stderr)
        return 1
    worst = max(saturation.values())
    report.append(f"saturated drive, highest over the corners: {worst:+.1f} dBm")
    text = "\n".join(report)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "swing_sweep.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
