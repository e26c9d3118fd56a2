#!/usr/bin/env python3
"""Series wire resistance of every net in a flat netlist that Magic extracted with resistance."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# terminal names by model; other models get the terminal's position
PINS = {
    "npn13g2": ("c", "b", "e", "sub"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "rppd": ("1", "2", "body"),
    "rhigh": ("1", "2", "body"),
    "rsil": ("1", "2", "body"),
}

# Magic puts npn13G2 terminals on the net's port node, with no wiring resistance
UNWIRED_MODELS = {"npn13g2"}

# A resistor's body terminal reaches vss only through the substrate (kilo-ohms), so it
# is checked for a path but kept out of the figures.
SUBSTRATE_PINS = {"body"}


class NetlistError(Exception):
    pass


@dataclass
class Terminal:
    device: str
    model: str
    pin: str
    node: str

    def label(self):
        return f"{self.device} {self.pin} ({self.model})"


@dataclass
class Net:
    name: str
    resistors: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


@dataclass
class NetResult:
    name: str
    terminals: int
    farthest: Terminal | None
    farthest_ohm: float
    joined_ohm: float
    at_port: list
    bodies: int


def net_name(node):
    return node.split("__", 1)[0]


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise NetlistError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise NetlistError(f"{where}: {word!r} is not a finite number")
    return value


# netlist
def parse(text, source="netlist"):
    """{net name: Net} from the flat extracted netlist."""
    nets = {}
    subcircuits = 0

    def net(node):
        name = net_name(node)
        return nets.setdefault(name, Net(name))

    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            subcircuits += 1
            continue
        if head in (".ends", ".end"):
            continue
        if head.startswith("rw"):
            if len(words) != 4:
                raise NetlistError(f"{where}: a wire resistor needs two nodes and a value: {line.strip()}")
            _, first, second, value = words
            ohm = number(value, where)
            if ohm <= 0:
                raise NetlistError(f"{where}: wire resistor of {value} ohm")
            if net_name(first) != net_name(second):
                raise NetlistError(f"{where}: wire resistor joins nets {net_name(first)} and {net_name(second)}")
            net(first).resistors.append((first, second, ohm))
            continue
        if head.startswith("rfloat") and len(words) == 4 and words[2] == "0":
            # tie of a floating node to ground, no wiring
            number(words[3], where)
            continue
        if head.startswith("cw") and len(words) == 4:
            number(words[3], where)
            continue
        if head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2 or any("=" not in word for word in words[1 + len(positional):]):
                raise NetlistError(f"{where}: unreadable device line: {line.strip()}")
            model = positional[-1].lower()
            pins = PINS.get(model, ())
            for index, node in enumerate(positional[:-1]):
                pin = pins[index] if index < len(pins) else str(index + 1)
                net(node).terminals.append(Terminal(words[0], model, pin, node))
            continue
        raise NetlistError(f"{where}: unparsed line: {line.strip()}")

    if subcircuits != 1:
        raise NetlistError(f"{source}: {subcircuits} .subckt lines, where one flat subcircuit is expected")
    if not any(net.resistors for net in nets.values()):
        raise NetlistError(f"{source}: no wire resistors; was it extracted with resistance?")
    return nets


# effective resistance
def reach(root, resistors):
    """Nodes joined to root through the resistors."""
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    seen, todo = {root}, [root]
    while todo:
        for node in neighbours.get(todo.pop(), ()):
            if node not in seen:
                seen.add(node)
                todo.append(node)
    return seen


def resistances(root, resistors, targets):
    """Effective resistance from root to each target node alone, and to all of them joined."""
    group = "\0joined"
    results = {}
    for joined in (False, True):
        merge = (lambda node: group if node in targets else node) if joined else (lambda node: node)
        nodes = sorted({merge(node) for edge in resistors for node in edge[:2]} | {merge(root)})
        if merge(root) == group:
            results[group] = 0.0
            continue
        index = {node: position for position, node in enumerate(node for node in nodes if node != root)}
        laplacian = np.zeros((len(index), len(index)))
        for first, second, ohm in resistors:
            first, second = merge(first), merge(second)
            if first == second:
                continue
            conductance = 1.0 / ohm
            for node in (first, second):
                if node != root:
                    laplacian[index[node], index[node]] += conductance
            if first != root and second != root:
                laplacian[index[first], index[second]] -= conductance
                laplacian[index[second], index[first]] -= conductance
        inverse = np.linalg.inv(laplacian) if index else np.zeros((0, 0))
        if joined:
            results[group] = float(inverse[index[group], index[group]])
        else:
            for node in targets:
                results[node] = 0.0 if node == root else float(inverse[index[node], index[node]])
    return {node: value for node, value in results.items() if node != group}, results[group]


def analyse(net):
    """NetResult of one net; a terminal that the wiring does not join to the port node is an error."""
    at_port = [terminal for terminal in net.terminals if terminal.node == net.name]
    away = [terminal for terminal in net.terminals if terminal.node != net.name]
    wired = [terminal for terminal in away if terminal.pin not in SUBSTRATE_PINS]
    bodies = len(away) - len(wired)
    reached = reach(net.name, net.resistors)
    stranded = [terminal for terminal in away if terminal.node not in reached]
    if stranded:
        names = ", ".join(f"{terminal.label()} on {terminal.node}" for terminal in stranded[:4])
        raise NetlistError(f"net {net.name}: terminals not reached from the port node: {names}")
    if not wired:
        return NetResult(net.name, len(net.terminals), None, 0.0, 0.0, at_port, bodies)

    resistors = [edge for edge in net.resistors if edge[0] in reached]
    single, joined = resistances(net.name, resistors, {terminal.node for terminal in wired})
    farthest = max(wired, key=lambda terminal: single[terminal.node])
    return NetResult(net.name, len(net.terminals), farthest, single[farthest.node], joined, at_port, bodies)


def analyse_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    nets = parse(text, str(path))
    results = [analyse(net) for net in nets.values() if net.terminals]
    return sorted(results, key=lambda result: (-result.farthest_ohm, result.name))


# report
def table(cell, results):
    rows = [("net", "terminals", "farthest terminal", "to it (ohm)", "to all wired, joined (ohm)", "on the port node")]
    for result in results:
        farthest = result.farthest.label() if result.farthest else "none wired"
        at_port = ", ".join(f"{terminal.device} {terminal.pin}" for terminal in result.at_port) or "-"
        rows.append((result.name, str(result.terminals), farthest, f"{result.farthest_ohm:.3f}",
                     f"{result.joined_ohm:.3f}", at_port))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = [f"{cell}: series wire resistance from each net's port node"]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    bodies = sum(result.bodies for result in results)
    if bodies:
        lines.append(f"The {bodies} resistor body terminals, which reach vss through the substrate, are left out.")
    unwired = sorted({terminal.model for result in results for terminal in result.at_port} & UNWIRED_MODELS)
    if unwired:
        lines.append(f"Terminals on the port node read 0 ohm. Magic extracts no wiring resistance for "
                     f"{', '.join(unwired)}, so those devices always sit there and their own wiring is not counted.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="build/extracted/CELL.spice from signoff extract with rc")
    args = parser.parse_args(argv)
    status = 0
    for path in args.netlists:
        try:
            results = analyse_file(path)
        except NetlistError as error:
            print(f"net_resistance: {error}", file=sys.stderr)
            status = 1
            continue
        print(table(Path(path).stem, results))
        print()
    return status


if __name__ == "__main__":
    sys.exit(main())
