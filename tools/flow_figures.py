#!/usr/bin/env python3
"""Figures of the sequencer's OpenROAD flow, read from its final reports."""

import argparse
import json
import re
import sys

CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# The corner report and the flow's own metric round differently
AGREEMENT_NS = 0.002


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise FlowError(f"{path} is not a text file")


def read_json(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def metric(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number for {key}")
    return value


def corner_slacks(path):
    """Setup and hold slack in ns for each corner of the report."""
    pattern = re.compile(rf"^corner (\S+) setup ({NUMBER}) hold ({NUMBER})$")
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"{path}: cannot read line '{line.strip()}'")
        corner = match.group(1)
        if corner in slacks:
            raise FlowError(f"{path}: corner {corner} is listed twice")
        slacks[corner] = (float(match.group(2)), float(match.group(3)))
    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"{path}: no slack for corner {corner}")
    extra = sorted(set(slacks) - set(CORNERS))
    if extra:
        raise FlowError(f"{path}: unexpected corner {', '.join(extra)}")
    return slacks


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router; its report and its metric must agree."""
    count = metric(read_json(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise FlowError(f"{metrics_path}: route violations {count} is not a count")
    markers = sum(1 for line in read_text(drc_path).splitlines()
                  if line.strip().startswith("violation type"))
    if markers != count:
        raise FlowError(f"{drc_path} lists {markers} violations, {metrics_path} says {int(count)}")
    return int(count)


def total_power_mw(path):
    """Total of an OpenROAD report_power table, in mW."""
    pattern = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$")
    totals = [pattern.match(line.strip()) for line in read_text(path).splitlines()
              if line.strip().startswith("Total")]
    if len(totals) != 1 or totals[0] is None:
        raise FlowError(f"{path}: expected one readable Total line, found {len(totals)}")
    internal, switching, leakage, total = (float(group) for group in totals[0].groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise FlowError(f"{path}: the Total line does not add up")
    return total * 1e3


def figures(corners_path, finish_path, route_path, drc_path, power_path):
    slacks = corner_slacks(corners_path)
    setup = min(slacks[corner][0] for corner in CORNERS)
    hold = min(slacks[corner][1] for corner in CORNERS)

    finish = read_json(finish_path)
    for name, worst, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        flow_worst = metric(finish, key, finish_path)
        if abs(flow_worst - worst) > AGREEMENT_NS:
            raise FlowError(f"worst {name} slack {worst:.4f} ns of {corners_path} differs from "
                            f"{flow_worst:.4f} ns in {finish_path}")

    result = {
        "route_violations": route_violations(route_path, drc_path),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slacks[corner][0]
        result[f"hold_slack_{corner}_ns"] = slacks[corner][1]
    result["power_mw"] = total_power_mw(power_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", required=True, help="per-corner slack report")
    parser.add_argument("--finish", required=True, help="metrics of the flow's final report")
    parser.add_argument("--route", required=True, help="metrics of detailed routing")
    parser.add_argument("--drc", required=True, help="detailed routing's violation report")
    parser.add_argument("--power", required=True, help="report_power at the typical corner")
    args = parser.parse_args(argv)
    try:
        result = figures(args.corners, args.finish, args.route, args.drc, args.power)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
