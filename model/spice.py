"""Deck assembly, ngspice runs and log reading for the model's block simulations."""

import math
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    pass


def read_values(path, names=()):
    """Every 'name = number' line of an ngspice log, checked for the names wanted."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror or error}")
    except UnicodeDecodeError:
        raise SimulationError(f"{path} is not a text file")

    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise SimulationError(f"{name} in {path} is not a number: {word!r}")
        if not math.isfinite(number):
            raise SimulationError(f"{name} in {path} is {word}")
        if name in values and values[name] != number:
            raise SimulationError(f"{name} is printed twice in {path} with different values")
        values[name] = number

    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{path} has no {', '.join(missing)}")
    return values


def _deck_lines(path, seen):
    """A project deck with its own includes inlined, less what the corner header supplies."""
    path = pathlib.Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    seen = seen | {path}
    lines = []
    for line in path.read_text().splitlines():
        word = line.split(None, 1)[0].lower() if line.strip() else ""
        if word == ".lib" or word == ".temp" or word == ".end":
            continue
        if word == ".param" and re.search(r"\bvdd(_lv)?\s*=", line):
            continue
        if word == ".include":
            target = line.split(None, 1)[1].strip().strip('"')
            if target.startswith("$PDK_ROOT"):
                lines.append(".include " + os.path.expandvars(target))
                continue
            included = (path.parent / target).resolve()
            # leaf cells come from the netlist that sign-off hands over
            if included.parent == (ROOT / "build" / "xschem").resolve():
                continue
            lines.extend(_deck_lines(included, seen))
            continue
        lines.append(line)
    return lines


def compose(deck, header, netlist):
    """A deck of the project at sign-off's corner, on sign-off's netlist."""
    body = _deck_lines(deck, frozenset())
    title = body[0] if body and body[0].startswith("*") else "* " + pathlib.Path(deck).stem
    rest = body[1:] if body and body[0].startswith("*") else body
    header = pathlib.Path(header).resolve()
    netlist = pathlib.Path(netlist).resolve()
    return "\n".join([title, f".include {header}", f".include {netlist}", *rest, ".end", ""])


def run(text, folder, name, timeout=600):
    """Write a deck into folder, run it in ngspice and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not (folder / ".spiceinit").exists():
        shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with status {result.returncode} on {deck}")
    text = log.read_text(errors="replace")
    # A singular matrix that gmin stepping then clears is only a warning, so
    # it is left to the values that the caller requires.
    for marker in ("Error", "timestep too small", "stepping failed"):
        if marker in text:
            raise SimulationError(f"{log} reports '{marker}'")
    return log
