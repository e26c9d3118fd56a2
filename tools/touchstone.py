#!/usr/bin/env python3
"""Touchstone 1.0 file of a two-port from the sp_curves bench's wrdata output."""

import argparse
import sys
import warnings

import numpy as np

COLUMNS = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im",
           "s12_re", "s12_im", "s22_re", "s22_im")
OPTION_LINE = "# GHz S RI R 50"


class TouchstoneError(Exception):
    pass


def read_sp_curves(path):
    """Frequency in Hz and S as an (n, 2, 2) complex array, S[:, 1, 0] being S21."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2, skiprows=1)
    except OSError as error:
        raise TouchstoneError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise TouchstoneError(f"{path} is not a text file")
    except ValueError as error:
        raise TouchstoneError(f"{path} is not a numeric table: {error}")

    if tuple(names) != COLUMNS:
        raise TouchstoneError(f"{path} has columns {' '.join(names) or '(none)'}, "
                              f"expected {' '.join(COLUMNS)}")
    if data.size == 0:
        raise TouchstoneError(f"{path} holds no data")
    if data.shape[1] != len(COLUMNS):
        raise TouchstoneError(f"{path} has {data.shape[1]} columns, expected {len(COLUMNS)}")
    if not np.all(np.isfinite(data)):
        raise TouchstoneError(f"{path} holds non-finite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"frequency in {path} is not positive and rising")

    pairs = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return frequency, s


def touchstone_text(frequency, s, comments=()):
    """Touchstone 1.0 text: frequency in GHz, then S11 S21 S12 S22 as real and imaginary parts."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (frequency.size, 2, 2):
        raise TouchstoneError(f"S has shape {s.shape}, expected ({frequency.size}, 2, 2)")
    lines = [f"! {comment}" for comment in comments]
    lines.append(OPTION_LINE)

    # Version 1.0 lists a two-port column by column: S11, S21, S12, S22.
    for f, matrix in zip(frequency, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        parts = " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in values)
        lines.append(f"{f / 1e9:.6f} {parts}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", help="wrdata file of the sp_curves bench")
    parser.add_argument("output", help="the .s2p file to write")
    parser.add_argument("--comment", action="append", default=[], help="a comment line, repeatable")
    args = parser.parse_args(argv)

    try:
        frequency, s = read_sp_curves(args.curves)
        text = touchstone_text(frequency, s, args.comment)
    except TouchstoneError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    index = int(np.argmin(np.abs(frequency - 9.5e9)))
    print(f"{args.output}: {frequency.size} points, S21 {20 * np.log10(abs(s[index, 1, 0])):.3f} dB "
          f"at {frequency[index] / 1e9:.3f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
