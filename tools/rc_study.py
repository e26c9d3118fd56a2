#!/usr/bin/env python3
"""The drawn blocks extracted with wire resistance against capacitance only, on sp, startup, power and atest."""

import argparse
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from decimal import Decimal, InvalidOperation
from pathlib import Path

import net_resistance

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/despike_lna.toml"
PENDING = "signoff/pending"
LISTED = "rc_study."
BENCHES = ("power", "startup", "atest", "sp")
SHOWN = ("sp", "startup", "power", "atest")

# largest change allowed from capacitance only to resistance
LIMITS = {
    "sp.s21_db": ("difference", Decimal("0.5"), "dB", "0.5 dB"),
    "sp.core_ma": ("ratio", Decimal("5"), "%", "5 %"),
    "power.core_ma": ("ratio", Decimal("5"), "%", "5 %"),
    "atest.track_error_pct": ("difference", Decimal("1"), "points", "1 point"),
}
SIDES = {"c": "capacitance only", "rc": "with resistance"}


class StudyError(Exception):
    pass


# configuration with resistance
def drawn_cells(config):
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def resistance_config(text):
    """The configuration's text with parasitics = "rc" in every [[cell]] entry that has a layout."""
    try:
        original = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"configuration: {error}") from None
    drawn = drawn_cells(original)
    if not drawn:
        raise StudyError("configuration: no [[cell]] entry with a layout")

    lines, table, cell_index = [], None, -1
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            table = stripped
            if stripped == "[[cell]]":
                cell_index += 1
                lines.append(line)
                if original["cell"][cell_index].get("layout"):
                    lines.append('parasitics = "rc"')
                continue
        elif table == "[[cell]]" and original["cell"][cell_index].get("layout") \
                and stripped.split("=")[0].strip() == "parasitics":
            continue
        lines.append(line)
    copy = "\n".join(lines) + "\n"

    # The copy must differ from the original in those entries' parasitics alone.
    expected = dict(original)
    expected["cell"] = [dict(cell, parasitics="rc") if cell.get("layout") else cell for cell in original["cell"]]
    if tomllib.loads(copy) != expected:
        raise StudyError("configuration: the copy with resistance differs in more than parasitics")
    return copy


# signoff sim output
def figures(text, bench, corner):
    """{name: Decimal or None} from the figure line that signoff sim prints for one run."""
    prefix = f"{bench} {corner}: "
    found = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(found) != 1:
        raise StudyError(f"{bench}: {len(found)} figure lines for {corner}, want one")
    result = {}
    for item in found[0].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not name.isidentifier():
            raise StudyError(f"{bench}: run failed or its line is garbled: {found[0][:200]}")
        if name in result:
            raise StudyError(f"{bench}: {name} printed twice")
        try:
            number = Decimal(value)
        except InvalidOperation:
            number = None
        result[name] = number if number is not None and number.is_finite() else None
    return result


def change(figure, capacitance, resistance):
    """The judged change of a limited figure: a difference, or a ratio in percent."""
    kind = LIMITS[figure][0]
    if kind == "difference":
        return resistance - capacitance
    if capacitance == 0:
        raise StudyError(f"{figure} is 0 with capacitance only, so it has no relative change")
    return (resistance - capacitance) / capacitance * 100


def judge(figure, capacitance, resistance):
    """(change shown, failure or None) of one limited figure."""
    kind, limit, unit, limit_text = LIMITS[figure]
    if capacitance is None or resistance is None:
        side = SIDES["c"] if capacitance is None else SIDES["rc"]
        return "", f"{figure} is missing or unparsed {side}"
    try:
        moved = change(figure, capacitance, resistance)
    except StudyError as error:
        return "", str(error)
    shown = f"{float(moved):+.5g} {unit}" if kind == "difference" else f"{moved:+.2f} {unit}"
    return shown, f"{figure} moved {shown}, more than {limit_text}" if abs(moved) > limit else None


def compare(capacitance, resistance, corner):
    """Table rows and failures from {bench: signoff sim output} on each side; None stands for a failed run."""
    rows, failures = [], []
    for bench in SHOWN:
        sides = {}
        for side, outputs in (("c", capacitance), ("rc", resistance)):
            text = outputs.get(bench)
            try:
                if text is None:
                    raise StudyError(f"{bench}: no output")
                sides[side] = figures(text, bench, corner)
            except StudyError as error:
                failures.append(f"{SIDES[side]}, {error}")
                sides[side] = {}
        names = list(sides["c"]) + [name for name in sides["rc"] if name not in sides["c"]]
        names += [figure.split(".")[1] for figure in LIMITS
                  if figure.startswith(bench + ".") and figure.split(".")[1] not in names]
        for name in names:
            figure = f"{bench}.{name}"
            before, after = sides["c"].get(name), sides["rc"].get(name)
            if figure in LIMITS:
                moved, failure = judge(figure, before, after)
                limit = LIMITS[figure][3]
                verdict = "FAIL" if failure else "ok"
                if failure:
                    failures.append(failure)
            else:
                moved = f"{float(after - before):+.5g}" if before is not None and after is not None else ""
                limit = verdict = ""
            rows.append((figure, show(before), show(after), moved, limit, verdict))
    return rows, failures


def show(value):
    return "missing" if value is None else f"{float(value):.6g}"


def table(rows, corner):
    header = ("figure", SIDES["c"], SIDES["rc"], "change", "limit", "")
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    lines = [f"RC study at {corner}: the drawn blocks extracted with capacitance only and with resistance"]
    for row in [header, *rows]:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


# runs
def simulate(config, bench, corner, folder):
    """signoff sim's output of one bench at one corner, its own folder and one ngspice thread."""
    start = time.monotonic()
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder / bench)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    (folder / f"{bench}.out").write_text(result.stdout)
    (folder / f"{bench}.err").write_text(result.stderr)
    # signoff sim exits 1 when a row misses, which the copy with resistance may, so
    # the figure line decides; any other code is a run that did not happen.
    if result.returncode not in (0, 1):
        message = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:] or ["no output"]
        return None, f"signoff sim exited {result.returncode}: {message[0]}", time.monotonic() - start
    return result.stdout, None, time.monotonic() - start


def resistance_tables(config, cells):
    result = subprocess.run(["signoff", "extract", config, *cells], cwd=ROOT, capture_output=True, text=True,
                            check=False)
    if result.returncode != 0:
        raise StudyError(f"signoff extract failed: {(result.stderr or result.stdout).strip()[-500:]}")
    tables = []
    for cell in cells:
        try:
            results = net_resistance.analyse_file(ROOT / "build" / "extracted" / f"{cell}.spice")
        except net_resistance.NetlistError as error:
            raise StudyError(f"{cell}: {error}") from None
        tables.append(net_resistance.table(cell, results))
    return tables


def study(corner, jobs, config_path):
    folder = ROOT / "build" / "rc-study" / corner
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / config_path).read_text()
    copy = folder / (Path(config_path).stem + "_rc.toml")
    copy.write_text(resistance_config(text))
    configs = {"c": config_path, "rc": str(copy.relative_to(ROOT))}
    failures = []

    # per-net resistance
    try:
        for cell_table in resistance_tables(configs["rc"], drawn_cells(tomllib.loads(text))):
            print(cell_table)
            print()
    except StudyError as error:
        failures.append(str(error))

    # benches, longest first
    outputs = {"c": {}, "rc": {}}
    work = [(side, bench) for bench in BENCHES for side in ("c", "rc")]
    for side in outputs:
        (folder / side).mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, configs[side], bench, corner, folder / side): (side, bench)
                   for side, bench in work}
        for future, (side, bench) in futures.items():
            output, error, seconds = future.result()
            print(f"{bench}, {SIDES[side]}: {seconds:.0f} s" + (f", {error}" if error else ""))
            outputs[side][bench] = output
            if error:
                failures.append(f"{bench}, {SIDES[side]}: {error}")
    print()

    rows, judged = compare(outputs["c"], outputs["rc"], corner)
    print(table(rows, corner))
    return failures + judged


# misses listed in signoff/pending
def listed_misses(text):
    """{figure: reason} of the rows keyed rc_study.FIGURE in the pending list."""
    result = {}
    for line in text.splitlines():
        key, _, reason = line.strip().partition(" ")
        if not key.startswith(LISTED):
            continue
        figure = key[len(LISTED):]
        if figure not in LIMITS:
            raise StudyError(f"pending: {key} names no limited figure")
        if not reason.strip():
            raise StudyError(f"pending: {key} gives no reason")
        result[figure] = reason.strip()
    return result


def sort_failures(failures, listed):
    """(failures that fail the study, listed misses). Only a figure that ran and moved too far can be
    a listed miss; a listed figure that did not miss fails, so that its row is removed."""
    failing, misses = [], []
    for failure in failures:
        figure = failure.split(" ", 1)[0]
        if figure in listed and failure.startswith(f"{figure} moved "):
            misses.append(failure)
        else:
            failing.append(failure)
    for figure in listed:
        if not any(failure.split(" ", 1)[0] == figure for failure in failures):
            failing.append(f"{figure} is listed in {PENDING} but did not miss: remove its row")
    return failing, misses


def verdict(failures, corner, listed=None):
    failing, misses = sort_failures(failures, listed or {})
    for failure in failing:
        print(f"  {failure}")
    for miss in misses:
        print(f"  {miss} (listed in {PENDING})")
    if failing:
        print(f"RC STUDY FAIL at {corner}")
        return 1
    print(f"RC STUDY {'OPEN' if misses else 'PASS'} at {corner}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING, help="the pending list, for misses that are listed")
    parser.add_argument("--compare", nargs=2, metavar=("CAPACITANCE", "RESISTANCE"),
                        help="only compare two saved outputs of signoff sim, each holding every bench")
    args = parser.parse_args(argv)

    try:
        listed = listed_misses((ROOT / args.pending).read_text())
    except (OSError, StudyError) as error:
        print(f"rc_study: {error}", file=sys.stderr)
        return 1

    if args.compare:
        try:
            texts = [Path(path).read_text() for path in args.compare]
        except OSError as error:
            print(f"rc_study: {error}", file=sys.stderr)
            return 1
        rows, failures = compare(*({bench: text for bench in SHOWN} for text in texts), args.corner)
        print(table(rows, args.corner))
        return verdict(failures, args.corner, listed)

    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        failures = study(args.corner, args.jobs, args.config)
    except (OSError, StudyError) as error:
        print(f"rc_study: {error}", file=sys.stderr)
        return 1
    return verdict(failures, args.corner, listed)


if __name__ == "__main__":
    sys.exit(main())
