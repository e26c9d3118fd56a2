"""The model's parameter file: reading and checking it."""

import json
import math
import pathlib

DEVICE_KEYS = ("rb", "g_pi", "g_mu", "c_mu", "gm", "gm_delay", "g_o", "c_o", "c_sub_b", "c_sub_c",
               "c_sub_e", "tau_f", "c_je", "ib", "ic", "count")
COIL_KEYS = ("l", "r")
ELEMENTS = {
    "c_in": ("c", "r"), "c_be": ("c", "r"), "c_out": ("c", "r"), "c_tap": ("c", "r"), "c_dsh": ("c", "r"),
    "c_osh": ("c", "r"), "c_feed": ("c", "r"), "r_b": ("r",), "r_e": ("r",), "r_sh": ("r",),
    "r_osh": ("r",), "r_feed": ("r",), "d_in": ("g", "c"), "clamp": ("g", "c"), "m_pd": ("g", "c"),
    "detector": ("g", "c"),
}
POSITIVE = {"rb", "gm", "ib", "ic", "count", "l", "r"}


class ParameterError(Exception):
    pass


def _number(where, value, positive):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive: {value!r}")
    return float(value)


def check(parameters):
    """Raise ParameterError unless every value the model uses is there and finite."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a table")
    for section in ("devices", "coils", "elements", "wiring", "rf_ground", "temperature_c"):
        if section not in parameters:
            raise ParameterError(f"no {section}")
    _number("temperature_c", parameters["temperature_c"], False)
    for name in ("q1", "q2"):
        device = parameters["devices"].get(name)
        if not isinstance(device, dict):
            raise ParameterError(f"no device {name}")
        for key in DEVICE_KEYS:
            if key not in device:
                raise ParameterError(f"{name} has no {key}")
            _number(f"{name}.{key}", device[key], key in POSITIVE)
    for name in ("lb", "le", "lc"):
        coil = parameters["coils"].get(name)
        if not isinstance(coil, dict):
            raise ParameterError(f"no coil {name}")
        for key in COIL_KEYS:
            if key not in coil:
                raise ParameterError(f"coil {name} has no {key}")
            _number(f"{name}.{key}", coil[key], True)
    for name, keys in ELEMENTS.items():
        element = parameters["elements"].get(name)
        if not isinstance(element, dict):
            raise ParameterError(f"no element {name}")
        for key in keys:
            if key not in element:
                raise ParameterError(f"element {name} has no {key}")
            _number(f"{name}.{key}", element[key], key == "r" and name.startswith("r_"))
    if not isinstance(parameters["wiring"], dict):
        raise ParameterError("wiring is not a table")
    for pair, value in parameters["wiring"].items():
        _number(f"wiring {pair}", value, False)
    return parameters


def load(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror or error}")
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}")
    return check(parameters)


def save(parameters, path):
    check(parameters)
    pathlib.Path(path).write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
