#!/usr/bin/env python3
"""Strike recovery and disturbance of a tone envelope from an ngspice wrdata file."""

import argparse
import sys
import warnings

import numpy as np

SAMPLES_PER_PERIOD = 32
MIN_RAW_PER_PERIOD = 8


class EnvelopeError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_wrdata(path, pairs=1):
    """Time and the values of the first column pairs, which must share one time column."""
    try:
        with open(path) as handle:
            first = handle.readline().split()
        # A line of vector names comes first when wr_vecnames is set
        header = bool(first) and not _is_number(first[0])
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2, skiprows=1 if header else 0)
    except OSError as error:
        raise EnvelopeError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise EnvelopeError(f"{path} is not a text file")
    except ValueError as error:
        raise EnvelopeError(f"{path} is not a numeric table: {error}")
    if data.size == 0:
        raise EnvelopeError(f"{path} is empty")
    if data.shape[1] < 2 * pairs:
        raise EnvelopeError(f"{path} has {data.shape[1]} columns, expected {pairs} time and value pairs")
    if not np.all(np.isfinite(data[:, :2 * pairs])):
        raise EnvelopeError(f"{path} holds non-finite values")
    time = data[:, 0]
    for pair in range(1, pairs):
        if not np.array_equal(data[:, 2 * pair], time):
            raise EnvelopeError(f"column pair {pair + 1} of {path} has another time column")
    if np.any(np.diff(time) < 0):
        raise EnvelopeError(f"time in {path} is not monotonic")

    # ngspice repeats a time point at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    values = [data[keep, 2 * pair + 1] for pair in range(pairs)]
    return (time[keep], *values)


def envelope(time, value, frequency):
    """Tone amplitude by I/Q demodulation, averaged over one whole period.

    Returns the centre times and amplitudes of a sliding one-period window on a
    uniform grid.
    """
    period = 1.0 / frequency
    step = period / SAMPLES_PER_PERIOD
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 2 * SAMPLES_PER_PERIOD:
        raise EnvelopeError("record is shorter than two tone periods")
    samples = np.interp(grid, time, value)

    phase = 2 * np.pi * frequency * grid
    in_phase = np.convolve(samples * np.cos(phase), np.ones(SAMPLES_PER_PERIOD), "valid")
    quadrature = np.convolve(samples * np.sin(phase), np.ones(SAMPLES_PER_PERIOD), "valid")
    amplitude = 2.0 / SAMPLES_PER_PERIOD * np.hypot(in_phase, quadrature)
    centre = grid[: amplitude.size] + (SAMPLES_PER_PERIOD - 1) * step / 2
    return centre, amplitude


def strike_figures(time, value, frequency, strike, reference, band, settle, twin=None):
    """Recovery, pre-strike level and disturbance of a struck tone.

    With an unstruck twin of the same run, the envelope is compared with the
    twin's at each instant; without one, with the struck record's own level
    before the strike. Returns a dict in seconds and volts.
    """
    if time.size < 16:
        raise EnvelopeError(f"only {time.size} points in the record")
    period = 1.0 / frequency
    if strike - reference < time[0] or strike + settle > time[-1]:
        raise EnvelopeError(
            f"record {time[0]*1e9:.3g} to {time[-1]*1e9:.3g} ns does not cover "
            f"{reference*1e9:.3g} ns before and {settle*1e9:.3g} ns after the strike")

    # The interpolated tone is only trusted if ngspice resolved every period
    span = (time >= strike - reference - period) & (time <= time[-1])
    largest_step = np.max(np.diff(time[span])) if np.count_nonzero(span) > 1 else np.inf
    if largest_step > period / MIN_RAW_PER_PERIOD:
        raise EnvelopeError(
            f"time step up to {largest_step*1e12:.3g} ps, more than a {MIN_RAW_PER_PERIOD}th "
            f"of the tone period")

    centre, amplitude = envelope(time, value, frequency)

    # Pre-strike level over whole periods that end before the strike
    before = (centre - period / 2 >= strike - reference) & (centre + period / 2 <= strike)
    if not np.any(before):
        raise EnvelopeError("no whole tone period before the strike")
    level = np.mean(amplitude[before])
    if level <= 0:
        raise EnvelopeError("no tone before the strike")

    if twin is None:
        deviation = amplitude - level
        excursion = None
    else:
        _, twin_amplitude = envelope(time, twin, frequency)
        deviation = amplitude - twin_amplitude
        struck = time >= strike
        excursion = np.max(np.abs(value[struck] - twin[struck]))

    after = centre >= strike
    disturbance = np.max(np.abs(deviation[after]))
    outside = after & (np.abs(deviation) > band * level)
    if not np.any(outside):
        last = strike
        recovery = 0.0
    else:
        index = np.flatnonzero(outside)[-1]
        last = centre[index]
        if index + 1 >= centre.size:
            raise EnvelopeError("envelope is still outside the band at the end of the record")
        recovery = centre[index + 1] - strike
    if time[-1] - last < settle:
        raise EnvelopeError(
            f"record ends {(time[-1] - last)*1e9:.3g} ns after the last excursion, "
            f"less than {settle*1e9:.3g} ns")
    return {"recovery": recovery, "level": level, "disturbance": disturbance,
            "excursion": excursion}


def recovery_time(time, value, frequency, strike, reference, band, settle):
    """Time after the strike from which the envelope stays in the band, in seconds."""
    figures = strike_figures(time, value, frequency, strike, reference, band, settle)
    return figures["recovery"], figures["level"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="ngspice wrdata file (time, value columns)")
    parser.add_argument("--frequency", type=float, default=9.5e9, help="tone frequency in Hz")
    parser.add_argument("--strike", type=float, default=3e-9, help="strike time in s")
    parser.add_argument("--reference", type=float, default=1e-9,
                        help="pre-strike window for the reference level, in s")
    parser.add_argument("--band", type=float, default=0.1, help="relative band around the reference")
    parser.add_argument("--settle", type=float, default=2e-9,
                        help="record needed after the last excursion, in s")
    parser.add_argument("--twin", action="store_true",
                        help="the second column pair is an unstruck twin of the same run")
    args = parser.parse_args(argv)

    try:
        if args.frequency <= 0 or args.reference <= 0 or args.band <= 0 or args.settle <= 0:
            raise EnvelopeError("frequency, reference, band and settle must be positive")
        if args.twin:
            time, value, twin = load_wrdata(args.wrdata, pairs=2)
        else:
            (time, value), twin = load_wrdata(args.wrdata), None
        figures = strike_figures(time, value, args.frequency, args.strike, args.reference,
                                 args.band, args.settle, twin)
    except EnvelopeError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1

    level = figures["level"]
    print(f"prestrike_amplitude = {level:.6g}")
    print(f"disturbance_mv = {figures['disturbance'] * 1e3:.4f}")
    print(f"disturbance_pct = {100 * figures['disturbance'] / level:.3f}")
    if figures["excursion"] is not None:
        print(f"excursion_mv = {figures['excursion'] * 1e3:.4f}")
    print(f"recovery_ns = {figures['recovery'] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
