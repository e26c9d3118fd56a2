#!/usr/bin/env python3
"""Worst junction and terminal voltages of every npn13G2 and MOS device in a transient, and the clock edges that each transient holds."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

BEGIN, END = "soa-listing-begin", "soa-listing-end"
GROUND = {"0", "gnd", "vss!", "gnd!"}
MOS_TERMINALS = ("drain", "gate", "source", "bulk")


class SoaError(Exception):
    pass


# flattened netlist
def devices(log_text):
    """[(name, kind, nodes)] from the `listing e` that the deck prints between the markers."""
    if BEGIN not in log_text or END not in log_text:
        raise SoaError("no expanded listing between the markers in the log")
    block = log_text.split(BEGIN, 1)[1].split(END, 1)[0]
    found = []
    for line in block.splitlines():
        match = re.match(r"\s*\d+\s*:\s*([qn]\.\S+)\s+(.*)", line, re.I)
        if not match:
            continue
        name, words = match[1].lower(), match[2].split()
        if name.startswith("q.") and len(words) >= 6 and "npn13g2" in words[5].lower():
            found.append((name, "npn", words[:3]))
        elif name.startswith("n.") and len(words) >= 5:
            model = words[4].lower()
            kind = re.search(r"(lv|hv)_[np]mos", model)
            if kind:
                found.append((name, kind[1] + "_mos", words[:4]))
    if not found:
        raise SoaError("the listing holds no npn13G2 or MOS device")
    return found


# ngspice raw file
def read_raw(path):
    """{vector name in lower case: numpy array} of the first plot of a real raw file, binary or ASCII."""
    data = Path(path).read_bytes()
    header_end = None
    for marker in (b"Binary:\n", b"Values:\n"):
        at = data.find(marker)
        if at >= 0:
            header_end, binary = at + len(marker), marker.startswith(b"Binary")
            break
    if header_end is None:
        raise SoaError(f"{path}: not an ngspice raw file")
    header = data[:header_end].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and re.match(r"\s+\d+\s+\S+", line):
            names.append(line.split()[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise SoaError(f"{path}: header lacks its sizes") from error
    if "complex" in fields.get("flags", ""):
        raise SoaError(f"{path}: complex data, not a transient")
    if len(names) != count or points < 2:
        raise SoaError(f"{path}: {len(names)} names for {count} variables, {points} points")
    if binary:
        raw = np.frombuffer(data[header_end:], dtype="<f8")
        if raw.size < count * points:
            raise SoaError(f"{path}: {raw.size} values where {count * points} are needed")
        table = raw[: count * points].reshape(points, count)
    else:
        numbers = re.findall(r"[-+0-9.eE]+", data[header_end:].decode("ascii", "replace"))
        try:
            values = np.array([float(word) for word in numbers])
        except ValueError as error:
            raise SoaError(f"{path}: garbled values") from error
        if values.size < (count + 1) * points:
            raise SoaError(f"{path}: too few values")
        table = values[: (count + 1) * points].reshape(points, count + 1)[:, 1:]
    return {name: table[:, index] for index, name in enumerate(names)}


def points(vectors):
    """Number of time points of a transient's vectors; fewer than two is no transient."""
    length = len(vectors.get("time", []))
    if length < 2:
        raise SoaError("the raw file has no time vector")
    return length


def voltage(vectors, node, length):
    node = node.lower()
    if node in GROUND:
        return np.zeros(length)
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise SoaError(f"node {node} is not in the raw file (save all)")


# figures
def worst(log_text, vectors):
    """{figure: (value, device, terminals)}: the largest of each rating over every device and time.

    For a MOS, terminals names the two terminals and their nodes across which the value was seen.
    """
    length = points(vectors)
    result = {name: (-np.inf, "", "") for name in ("veb_reverse_v", "vce_v", "vcb_reverse_v", "lv_mos_v", "hv_mos_v")}

    def keep(figure, value, device, terminals=""):
        if value > result[figure][0]:
            result[figure] = (float(value), device, terminals)

    for name, kind, nodes in devices(log_text):
        v = [voltage(vectors, node, length) for node in nodes]
        if kind == "npn":
            collector, base, emitter = v
            keep("veb_reverse_v", np.max(emitter - base), name)
            keep("vce_v", np.max(np.abs(collector - emitter)), name)
            keep("vcb_reverse_v", np.max(collector - base), name)
        else:
            for i, j in ((i, j) for i in range(len(v)) for j in range(i + 1, len(v))):
                terminals = f"{MOS_TERMINALS[i]} {nodes[i]} and {MOS_TERMINALS[j]} {nodes[j]}"
                keep(kind + "_v", np.max(np.abs(v[i] - v[j])), name, terminals)
    return result


def clock_edges(vectors, clock, supply):
    """(falling, rising): crossings of the clock node through half the supply node's voltage."""
    length = points(vectors)
    high = voltage(vectors, clock, length) > 0.5 * voltage(vectors, supply, length)
    falling = int(np.count_nonzero(high[:-1] & ~high[1:]))
    rising = int(np.count_nonzero(~high[:-1] & high[1:]))
    return falling, rising


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output holding the expanded listing")
    parser.add_argument("raw", nargs="+", help="raw files of transients with every node saved")
    parser.add_argument("--clock", help="clock node whose edges each transient must hold")
    parser.add_argument("--supply", default="vdd_lv", help="supply node of the clock (default vdd_lv)")
    args = parser.parse_args(argv)
    edges = {}
    try:
        text = Path(args.log).read_text(errors="replace")
        figures = {}
        for raw in args.raw:
            vectors = read_raw(raw)
            for figure, found in worst(text, vectors).items():
                if figure not in figures or found[0] > figures[figure][0]:
                    figures[figure] = found
            if args.clock:
                edges[raw] = clock_edges(vectors, args.clock, args.supply)
    except (OSError, SoaError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    for raw, (falling, rising) in edges.items():
        print(f"  {Path(raw).name}: {falling} falling and {rising} rising edges of {args.clock}")
    if edges:
        for figure, index in (("clock_falls", 0), ("clock_rises", 1)):
            raw = min(edges, key=lambda name: edges[name][index])
            print(f"{figure} = {edges[raw][index]}")
            print(f"  fewest {figure}: {Path(raw).name}")
    for figure, (value, device, terminals) in figures.items():
        if device:
            print(f"{figure} = {value:.4f}")
            print(f"  worst {figure}: {device}")
            if terminals:
                print(f"  worst {figure} between {terminals}")
    missing = [figure for figure, (_, device, _) in figures.items() if not device and not figure.endswith("mos_v")]
    if missing:
        print(f"soa: no npn13G2 gave {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
