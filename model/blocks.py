"""Block simulations that give the model its parameters at one corner.

The operating point of the RF path sets the bias of every device fixture. The
fixtures then measure each npn13G2 group, the kit passives and coils of the core
and the detector's input, all in one AC run at 1 and 9.5 GHz.
"""

import pathlib
import re

import numpy as np

from . import spice
from .spice import ROOT, SimulationError

F_LOW = 1e9
F0 = 9.5e9
FREQUENCIES = (F_LOW, F0)

OP_NAMES = ("op_vcc", "op_in", "op_bias", "op_emit", "op_mid", "op_vcas", "op_tank", "op_feed",
            "op_det_rf", "op_idet", "op_pd_gate", "op_core_ma", "op_emitter_ma")

# npn13G2 groups by their (collector, base, emitter) nets, and the role each
# terminal plays in the hybrid-pi: the cascode works in inverse mode.
DEVICES = {
    ("mid", "bias", "emit"): ("q1", {"c": "c", "b": "b", "e": "e"}),
    ("mid", "vcas", "tank"): ("q2", {"c": "e", "b": "b", "e": "c"}),
}
ONE_PORT_NPN = {
    ("feed", "tank", "tank"): "clamp",
    ("bias", "emit", "emit"): "d_in",
}

# kit passives by model and nets, with the net that the fixture drives
PASSIVES = {
    ("cap_cmim", frozenset({"in", "bias"})): ("c_in", "in"),
    ("cap_cmim", frozenset({"bias", "emit"})): ("c_be", "bias"),
    ("cap_cmim", frozenset({"tank", "out"})): ("c_out", "tank"),
    ("cap_cmim", frozenset({"tank", "det_rf"})): ("c_tap", "tank"),
    ("cap_cmim", frozenset({"det_rf", "vss"})): ("c_dsh", "det_rf"),
    ("cap_cmim", frozenset({"out", "osh"})): ("c_osh", "out"),
    ("rppd", frozenset({"bias", "ref"})): ("r_b", "bias"),
    ("rppd", frozenset({"esense", "vss"})): ("r_e", "esense"),
    ("rppd", frozenset({"out", "vss"})): ("r_sh", "out"),
    ("rsil", frozenset({"osh", "vss"})): ("r_osh", "osh"),
    ("cap_cmim", frozenset({"feed", "vss"})): ("c_feed", "feed"),
    ("rppd", frozenset({"vcc", "feed"})): ("r_feed", "feed"),
}

# Decoupling and DC-only parts: the model holds these nets at RF ground.
RF_GROUND = ("vss", "vcc", "vcas", "feed", "ref", "pd_gate", "pd_lv")
# The tank's return through the feed MIMs is modelled, because their 6 ohm
# shorten Lc by about an eighth; feed is RF ground for every other node.
DC_ONLY = {
    ("cap_cmim", frozenset({"vcas", "vss"})),
    ("cap_cmim", frozenset({"ref", "vss"})),
    ("cap_cmim", frozenset({"pd_gate", "vss"})),
    ("rppd", frozenset({"pd_lv", "pd_gate"})),
}

COILS = {"xlb": "lb", "xle": "le", "xlc": "lc"}


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """A SPICE number with its scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def _lines(text):
    """Netlist lines with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subcircuit(netlist, name):
    """Ports, instances (name, model, nets, parameters) and capacitors of one subcircuit."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {netlist}: {error.strerror or error}")
    ports, instances, capacitors, inside = None, [], [], False
    for line in _lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:] if "=" not in word], True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            parameters = " ".join(word for word in words[1:] if "=" in word)
            instances.append((words[0], fields[-1].lower(), [net.lower() for net in fields[:-1]], parameters))
        elif keyword.startswith("c") and len(words) >= 4:
            value = spice_number(words[3])
            if value is None:
                raise SimulationError(f"capacitor {words[0]} in {netlist} has no value: {words[3]!r}")
            capacitors.append((words[1].lower(), words[2].lower(), value))
    if ports is None:
        raise SimulationError(f"{netlist} has no subcircuit {name}")
    return ports, instances, capacitors


def internal_nets(instances):
    """The core's inner nets by what they connect, since extraction names them
    after the schematic only when LVS matches."""
    names = {}
    for name, model, nets, parameters in instances:
        if model == "npn13g2" and nets[0] == "mid" and nets[2] == "emit":
            names.setdefault("bias", nets[1])
        elif model == "sg13_hv_nmos" and "in" in nets:
            names.setdefault("pd_gate", nets[1])
        elif model == "rsil" and "vss" in nets[:2]:
            names.setdefault("osh", next(net for net in nets[:2] if net != "vss"))
    missing = [net for net in ("bias", "pd_gate", "osh") if net not in names]
    if missing:
        raise SimulationError(f"the core has no net {', '.join(missing)}")
    return names


def rename(instances, capacitors, names):
    """Instances and capacitors with the inner nets under their schematic names."""
    back = {actual: wanted for wanted, actual in names.items()}
    instances = [(name, model, [back.get(net, net) for net in nets], parameters)
                 for name, model, nets, parameters in instances]
    capacitors = [(back.get(first, first), back.get(second, second), value)
                  for first, second, value in capacitors]
    return instances, capacitors


def classify(instances):
    """Group the core's instances by the role the model gives them."""
    groups = {"devices": {}, "one_port_npn": {}, "passives": {}, "switch": [], "dc_only": [], "unknown": []}
    for name, model, nets, parameters in instances:
        if model == "npn13g2":
            key = tuple(nets[:3])
            if key in DEVICES:
                groups["devices"].setdefault(DEVICES[key][0], []).append((name, nets, parameters))
            elif key in ONE_PORT_NPN:
                groups["one_port_npn"].setdefault(ONE_PORT_NPN[key], []).append((name, nets, parameters))
            else:
                groups["unknown"].append(name)
        elif model in ("cap_cmim", "rppd", "rsil"):
            key = (model, frozenset(nets[:2]))
            if key in PASSIVES:
                groups["passives"].setdefault(PASSIVES[key][0], []).append((name, model, nets, parameters))
            elif key in DC_ONLY:
                groups["dc_only"].append(name)
            else:
                groups["unknown"].append(name)
        elif model == "sg13_hv_nmos" and "in" in nets:
            groups["switch"].append((name, nets, parameters))
        else:
            groups["unknown"].append(name)
    for required in ("q1", "q2"):
        if required not in groups["devices"]:
            raise SimulationError(f"the core has no {required}")
    return groups


def wiring(capacitors):
    """Extracted wiring capacitance summed for each pair of nets."""
    pairs = {}
    for first, second, value in capacitors:
        key = " ".join(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def coil_lines():
    """The coil instances of lna_rf, as written there."""
    coils = {}
    for line in (ROOT / "spice" / "lna_rf.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in COILS:
            coils[COILS[words[0].lower()]] = " ".join(words[3:])
    if set(coils) != set(COILS.values()):
        raise SimulationError("lna_rf does not hold the three coils xlb, xle and xlc")
    return coils


class Fixture:
    """Text of the fixture deck, with the names of what it prints."""

    def __init__(self):
        self.lines = []
        self.currents = []
        self.admittances = []

    def source(self, name, node, volts, drive):
        self.lines.append(f"v{name} {node} 0 dc {volts:.9g} ac {1 if drive else 0}")
        return f"v{name}"

    def npn(self, key, nets, parameters, volts, drive_terminals):
        """One npn13G2 copy for each driven terminal, terminals held at their volts."""
        for drive in drive_terminals:
            nodes = {}
            for terminal in "cbe":
                nodes[terminal] = f"n_{key}_{drive}_{terminal}"
            for terminal in "cbe":
                self.source(f"_{key}_{drive}_{terminal}", nodes[terminal], volts[terminal], terminal == drive)
                self.admittances.append((f"y_{key}_{drive}_{terminal}", f"v_{key}_{drive}_{terminal}"))
            self.lines.append(f"x_{key}_{drive} {nodes['c']} {nodes['b']} {nodes['e']} 0 npn13G2 {parameters}")
        drive = drive_terminals[0]
        for terminal in "cbe":
            self.currents.append((f"dc_{key}_{terminal}", f"v_{key}_{drive}_{terminal}"))

    def one_port(self, key, volts):
        node = f"n_{key}"
        self.source(f"_{key}", node, volts, True)
        self.admittances.append((f"y_{key}", f"v_{key}"))
        return node

    def text(self, header, netlist, body):
        control = ["set num_threads=1", "op"]
        for name, source in self.currents:
            control.append(f"let {name} = -i({source})")
        control += [f"print {name}" for name, _ in self.currents]
        control.append(f"ac lin 3 {F_LOW:g} {F0:g}")
        for name, source in self.admittances:
            # ngspice's lin sweep needs three points to reach both ends
            for index, point in ((0, 0), (1, 2)):
                control.append(f"let {name}_r{index} = -real(i({source})[{point}])")
                control.append(f"let {name}_i{index} = -imag(i({source})[{point}])")
                control.append(f"print {name}_r{index} {name}_i{index}")
        return "\n".join(["* model fixtures: devices, passives and coils at the corner",
                          f".include {pathlib.Path(header).resolve()}",
                          f".include {pathlib.Path(netlist).resolve()}",
                          *body, *self.lines, ".control", *control, ".endc", ".end", ""])

    def names(self):
        names = [name for name, _ in self.currents]
        for name, _ in self.admittances:
            names += [f"{name}_{part}{index}" for part in "ri" for index in (0, 1)]
        return names


def fixture_deck(header, netlist, op, groups, detector_ports, step_volts=0.01):
    """The fixture deck for one corner and operating point."""
    fixture = Fixture()
    net_volts = {"vss": 0.0, "vcc": op["op_vcc"], "in": op["op_in"], "bias": op["op_bias"],
                 "emit": op["op_emit"], "mid": op["op_mid"], "vcas": op["op_vcas"], "tank": op["op_tank"],
                 "feed": op["op_feed"], "det_rf": op["op_det_rf"], "pd_gate": op["op_pd_gate"]}

    # Q1 and Q2 at their bias, and once more with the forward junction 10 mV lower
    for key, members in groups["devices"].items():
        _, nets, parameters = members[0]
        volts = dict(zip("cbe", (net_volts[net] for net in nets[:3])))
        fixture.npn(key, nets, parameters, volts, "bce")
        lower = dict(volts)
        if key == "q1":
            lower["b"] -= step_volts
        else:
            lower["b"] -= step_volts
            lower["e"] -= step_volts
        fixture.npn(key + "_low", nets, parameters, lower, "bce")

    # clamps seen from the tank, the limiter diode from Q1's base
    for key, members in groups["one_port_npn"].items():
        _, nets, parameters = members[0]
        if key == "clamp":
            node = fixture.one_port(key, net_volts["tank"])
            fixture.source(f"_{key}_c", f"n_{key}_c", net_volts["feed"], False)
            lines = [f"x_{key}_{index} n_{key}_c {node} {node} 0 npn13G2 {parameters}"
                     for index in range(len(members))]
        else:
            node = fixture.one_port(key, net_volts["bias"])
            fixture.source(f"_{key}_e", f"n_{key}_e", net_volts["emit"], False)
            lines = [f"x_{key}_{index} {node} n_{key}_e n_{key}_e 0 npn13G2 {parameters}"
                     for index in range(len(members))]
        fixture.lines += lines

    # power-down switch fingers on in, gate at its own bias
    if groups["switch"]:
        node = fixture.one_port("m_pd", net_volts["in"])
        fixture.source("_m_pd_g", "n_m_pd_g", net_volts["pd_gate"], False)
        for index, (name, nets, parameters) in enumerate(groups["switch"]):
            mapped = [node if net == "in" else "n_m_pd_g" if net == "pd_gate" else "0" for net in nets]
            fixture.lines.append(f"x_m_pd_{index} {' '.join(mapped)} sg13_hv_nmos {parameters}")

    # kit passives, each group driven from its signal net
    for role, members in groups["passives"].items():
        node = fixture.one_port(role, 0.0)
        driven = next(net for (model, nets), (name, net) in PASSIVES.items() if name == role)
        for index, (name, model, nets, parameters) in enumerate(members):
            mapped = [node if net == driven else "0" for net in nets]
            fixture.lines.append(f"x_{role}_{index} {' '.join(mapped)} {model} {parameters}")

    # coils as lna_rf writes them
    for role, rest in coil_lines().items():
        node = fixture.one_port(role, 0.0)
        fixture.lines.append(f"x_{role} {node} 0 {rest}")

    # the detector's input at its bias, supplies and idet held at theirs
    node = fixture.one_port("detector", net_volts["det_rf"])
    pins = {"vcc": "n_det_vcc", "vss": "0", "vcas": "n_det_vcas", "rf": node, "idet": "n_det_idet"}
    fixture.source("_det_vcc", "n_det_vcc", op["op_vcc"], False)
    fixture.source("_det_vcas", "n_det_vcas", op["op_vcas"], False)
    fixture.source("_det_idet", "n_det_idet", op["op_idet"], False)
    fixture.lines.append("x_detector " + " ".join(pins.get(pin, f"n_det_{pin}") for pin in detector_ports)
                         + " lna_det")

    body = spice._deck_lines(ROOT / "spice" / "lna_rf.sp", frozenset())
    return fixture.text(header, netlist, body), fixture.names()


def admittance(values, name):
    """A measured admittance at the two fixture frequencies."""
    return np.array([values[f"{name}_r{index}"] + 1j * values[f"{name}_i{index}"] for index in (0, 1)])


def device_matrix(values, key):
    """3 x 3 admittance (c, b, e of the device) at both frequencies: Y[f, terminal, drive]."""
    matrix = np.zeros((2, 3, 3), dtype=complex)
    for column, drive in enumerate("cbe"):
        for row, terminal in enumerate("cbe"):
            matrix[:, row, column] = admittance(values, f"y_{key}_{drive}_{terminal}")
    return matrix


def fit_hybrid_pi(matrix, roles):
    """Hybrid-pi elements that give the measured Y exactly at 9.5 GHz.

    matrix is ordered c, b, e of the device; roles maps each to the hybrid-pi
    terminal it plays. Shunts to ground (substrate, mostly) are split off first.
    rb is the value for which the input conductance is the same at 1 and 9.5 GHz.
    """
    order = ["cbe".index(device) for device in sorted("cbe", key=lambda t: "bce".index(roles[t]))]
    y3 = matrix[:, order][:, :, order]
    to_ground = y3.sum(axis=2)
    indefinite = y3 - np.einsum("fi,ij->fij", to_ground, np.eye(3))
    y = indefinite[:, :2, :2]
    w = 2 * np.pi * np.array(FREQUENCIES)

    h11 = 1 / y[:, 0, 0]

    def mismatch(rb):
        conductance = (1 / (h11 - rb)).real
        return conductance[1] - conductance[0]

    high = h11[1].real * 0.999
    if mismatch(0.0) * mismatch(high) > 0:
        raise SimulationError("no base resistance fits the device's input at 1 and 9.5 GHz")
    low = 0.0
    for _ in range(80):
        middle = (low + high) / 2
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    rb = (low + high) / 2

    y11, y12, y21, y22 = y[1, 0, 0], y[1, 0, 1], y[1, 1, 0], y[1, 1, 1]
    y_in = 1 / (h11[1] - rb)
    scale = 1 + rb * y_in
    y_mu = -y12 * scale
    y_pi = y_in - y_mu
    gm = y21 * scale + y_mu
    h22 = y22 - y12 * y21 / y11
    y_o = h22 - y_mu - (gm - y_mu) * y_mu / (y_pi + y_mu)
    return {
        "rb": float(rb),
        "g_pi": float(y_pi.real),
        "c_pi": float(y_pi.imag / w[1]),
        "g_mu": float(y_mu.real),
        "c_mu": float(y_mu.imag / w[1]),
        "gm": float(abs(gm)),
        "gm_delay": float(-np.angle(gm) / w[1]),
        "g_o": float(y_o.real),
        "c_o": float(y_o.imag / w[1]),
        "c_sub_b": float(to_ground[1, 0].imag / w[1]),
        "c_sub_c": float(to_ground[1, 1].imag / w[1]),
        "c_sub_e": float(to_ground[1, 2].imag / w[1]),
    }


def device_parameters(values, key, roles, count):
    """Hybrid-pi of one device group, with C_pi split into junction and transit parts."""
    nominal = fit_hybrid_pi(device_matrix(values, key), roles)
    lower = fit_hybrid_pi(device_matrix(values, key + "_low"), roles)
    if nominal["gm"] <= lower["gm"]:
        raise SimulationError(f"{key}: gm does not grow with bias ({lower['gm']:g} to {nominal['gm']:g} S)")
    tau_f = (nominal["c_pi"] - lower["c_pi"]) / (nominal["gm"] - lower["gm"])
    device = dict(nominal)
    device["tau_f"] = tau_f
    device["c_je"] = nominal["c_pi"] - tau_f * nominal["gm"]
    del device["c_pi"]

    # DC currents by role, for shot noise
    currents = {terminal: values[f"dc_{key}_{terminal}"] for terminal in "cbe"}
    role_current = {roles[terminal]: abs(current) for terminal, current in currents.items()}
    device["ib"] = role_current["b"]
    device["ic"] = role_current["c"]
    device["count"] = count
    return device


def one_port(values, name):
    """A measured one-port at 9.5 GHz as parallel G and C."""
    y = admittance(values, f"y_{name}")[1]
    return {"g": float(y.real), "c": float(y.imag / (2 * np.pi * F0))}


def series_element(values, name, kind):
    """A measured kit capacitor (C and series R) or resistor (R) at 9.5 GHz."""
    z = 1 / admittance(values, f"y_{name}")[1]
    if kind == "c":
        return {"c": float(-1 / (2 * np.pi * F0 * z.imag)), "r": float(z.real)}
    return {"r": float(z.real)}


def parameters(header, netlist, folder, corner="", temperature_c=None):
    """Run the block simulations and return the model's parameters at this corner."""
    folder = pathlib.Path(folder)
    _, instances, capacitors = read_subcircuit(netlist, "lna_core")
    names = internal_nets(instances)
    instances, capacitors = rename(instances, capacitors, names)
    groups = classify(instances)

    deck = spice.compose(ROOT / "benches" / "model_op.sp", header, netlist)
    for net in ("bias", "pd_gate"):
        deck = deck.replace(f"xrf.xcore.{net})", f"xrf.xcore.{names[net]})")
    op = spice.read_values(spice.run(deck, folder, "model_op"), OP_NAMES)

    detector_ports, _, _ = read_subcircuit(netlist, "lna_det")
    text, names = fixture_deck(header, netlist, op, groups, detector_ports)
    values = spice.read_values(spice.run(text, folder, "model_fixtures"), names)

    if temperature_c is None:
        temperature_c = header_temperature(header)
    result = {
        "corner": corner,
        "temperature_c": temperature_c,
        "operating_point": {name[3:]: op[name] for name in OP_NAMES},
        "devices": {},
        "coils": {},
        "elements": {},
        "wiring": wiring(capacitors),
        "rf_ground": list(RF_GROUND),
        "unmodelled": sorted(groups["unknown"]),
    }
    for key, (name, roles) in ((name, (name, roles)) for name, roles in DEVICES.values()):
        result["devices"][key] = device_parameters(values, key, roles, len(groups["devices"][key]))
    for role in coil_lines():
        z = 1 / admittance(values, f"y_{role}")[1]
        result["coils"][role] = {"l": float(z.imag / (2 * np.pi * F0)), "r": float(z.real)}
    for role in groups["passives"]:
        result["elements"][role] = series_element(values, role, role[0])
    for role in list(groups["one_port_npn"]) + (["m_pd"] if groups["switch"] else []) + ["detector"]:
        result["elements"][role] = one_port(values, role)
    return result


def header_temperature(header):
    for line in pathlib.Path(header).read_text().splitlines():
        match = re.match(r"^\s*\.temp\s+(\S+)", line, re.IGNORECASE)
        if match:
            return float(match.group(1))
    raise SimulationError(f"{header} sets no temperature")
