"""Known-answer tests of the LNA model, its parameter file and the bench's log reading."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, blocks, lna, parameters, spice, twoport  # noqa: E402

FREQUENCY = np.array([1e9, 9.5e9])


def pad(loss_db, kelvin=None):
    """A matched resistive tee between 50 ohm ports."""
    k = 10 ** (loss_db / 20)
    arm = 50 * (k - 1) / (k + 1)
    leg = 2 * 50 * k / (k * k - 1)
    return (twoport.series(FREQUENCY, arm, kelvin) ** twoport.shunt(FREQUENCY, 1 / leg, kelvin)
            ** twoport.series(FREQUENCY, arm, kelvin))


def transformer(ratio):
    """An ideal transformer, V2 = ratio V1."""
    abcd = np.tile(np.array([[1 / ratio, 0], [0, ratio]], dtype=complex), (len(FREQUENCY), 1, 1))
    return twoport.TwoPort(FREQUENCY, abcd)


def db(value):
    return 20 * np.log10(np.abs(value))


def test_matched_pad():
    s = pad(6.0).s
    assert db(s[:, 1, 0]) == pytest.approx([-6.0, -6.0], abs=1e-9)
    assert np.all(np.abs(s[:, 0, 0]) < 1e-9)
    assert np.all(np.abs(s[:, 1, 1]) < 1e-9)


def test_pad_noise_at_t0_is_its_loss():
    assert pad(6.0, twoport.T0).noise_figure_db() == pytest.approx([6.0, 6.0], abs=1e-6)
    # at 300.15 K: F = 1 + (L - 1) T / T0
    loss = 10 ** 0.6
    expected = 10 * math.log10(1 + (loss - 1) * 300.15 / twoport.T0)
    assert pad(6.0, 300.15).noise_figure_db() == pytest.approx([expected] * 2, abs=1e-6)


def test_pad_arm_doubled_is_caught():
    k = 10 ** 0.3
    arm = 2 * 50 * (k - 1) / (k + 1)
    leg = 2 * 50 * k / (k * k - 1)
    wrong = (twoport.series(FREQUENCY, arm) ** twoport.shunt(FREQUENCY, 1 / leg)
             ** twoport.series(FREQUENCY, arm))
    assert abs(db(wrong.s[1, 1, 0]) + 6.0) > 0.5


def test_ideal_transformer():
    # 50 ohm seen as 12.5 ohm: S11 = -0.6, S22 = +0.6, |S21|^2 = 0.64
    s = transformer(2.0).s
    assert s[1, 0, 0] == pytest.approx(-0.6, abs=1e-9)
    assert s[1, 1, 1] == pytest.approx(0.6, abs=1e-9)
    assert abs(s[1, 1, 0]) ** 2 == pytest.approx(0.64, abs=1e-9)


def test_cascade_order():
    # the transformer ahead of a 6 dB pad and behind it differ only in which port mismatches
    ahead = (transformer(2.0) ** pad(6.0)).s[1]
    behind = (pad(6.0) ** transformer(2.0)).s[1]
    assert abs(ahead[0, 0]) == pytest.approx(0.6, abs=1e-9)
    assert abs(ahead[1, 1]) == pytest.approx(0.6 / 10 ** 0.6, abs=1e-9)
    assert abs(behind[1, 1]) == pytest.approx(0.6, abs=1e-9)
    assert abs(behind[0, 0]) == pytest.approx(0.6 / 10 ** 0.6, abs=1e-9)


KNOWN_DEVICE = {"rb": 7.5, "g_pi": 2e-4, "g_mu": 0.0, "c_mu": 18e-15, "gm": 0.11, "gm_delay": 0.2e-12,
                "g_o": 2e-5, "c_o": 0.0, "c_je": 27e-15, "tau_f": 0.23e-12, "ib": 7e-6, "ic": 5e-3}


def measured(device, scale=1.0):
    """Device Y as the fixtures give it: (f, terminal c b e, drive c b e)."""
    y, _ = lna.hybrid_pi(np.array(blocks.FREQUENCIES), device, scale)
    order = [1, 0, 2]
    return y[:, order][:, :, order]


def test_hybrid_pi_fit_returns_its_elements():
    fitted = blocks.fit_hybrid_pi(measured(KNOWN_DEVICE), {"c": "c", "b": "b", "e": "e"})
    assert fitted["rb"] == pytest.approx(7.5, rel=1e-6)
    assert fitted["gm"] == pytest.approx(0.11, rel=1e-6)
    assert fitted["c_mu"] == pytest.approx(18e-15, rel=1e-6, abs=0)
    assert fitted["c_pi"] == pytest.approx(27e-15 + 0.23e-12 * 0.11, rel=1e-6, abs=0)
    assert fitted["g_pi"] == pytest.approx(2e-4, rel=1e-6, abs=0)
    assert fitted["c_sub_c"] == pytest.approx(0, abs=1e-20)


def test_hybrid_pi_fit_in_inverse_roles():
    # the device's emitter plays the collector: its matrix is the same with c and e swapped
    matrix = measured(KNOWN_DEVICE)[:, [2, 1, 0]][:, :, [2, 1, 0]]
    fitted = blocks.fit_hybrid_pi(matrix, {"c": "e", "b": "b", "e": "c"})
    assert fitted["gm"] == pytest.approx(0.11, rel=1e-6)
    assert fitted["rb"] == pytest.approx(7.5, rel=1e-6)
    swapped = blocks.fit_hybrid_pi(matrix, {"c": "c", "b": "b", "e": "e"})
    assert swapped["c_mu"] != pytest.approx(18e-15, rel=0.1, abs=0)
    assert swapped["g_o"] > 100 * KNOWN_DEVICE["g_o"]


def test_tt_parameters_give_the_recorded_figures():
    figures = lna.figures(parameters.load(CASES / "model_parameters_tt.json"))
    # bench model at tt: the transistors gave 14.598 dB
    assert figures["s21_db"] == pytest.approx(14.589, abs=0.01)
    assert figures["s11_db"] == pytest.approx(-14.784, abs=0.01)


def test_tt_gain_doubled_gm_moves_s21():
    values = parameters.load(CASES / "model_parameters_tt.json")
    values["devices"]["q1"]["gm"] *= 2
    assert abs(lna.figures(values)["s21_db"] - 14.589) > 1


@pytest.mark.parametrize("case", ["model_parameters_no_rb.json", "model_parameters_garbled.json",
                                  "model_parameters_absent.json"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(parameters.ParameterError):
        parameters.load(CASES / case)


def test_non_finite_parameter_fails(tmp_path):
    values = json.loads((CASES / "model_parameters_tt.json").read_text())
    values["coils"]["lc"]["l"] = float("nan")
    path = tmp_path / "nan.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_sp_log_garbled_fails():
    with pytest.raises(spice.SimulationError, match="s22_db"):
        spice.read_values(CASES / "model_sp_garbled.log", bench.SP_NAMES)


def test_sp_log_without_a_figure_fails():
    with pytest.raises(spice.SimulationError, match="s22_db"):
        spice.read_values(CASES / "model_sp_no_s22.log", bench.SP_NAMES)


def test_sp_log_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_values(tmp_path / "sp.log", bench.SP_NAMES)


def test_sp_log_read(tmp_path):
    log = tmp_path / "sp.log"
    log.write_text("s21_db = 1.459848e+01\ns11_max_db = -1.438609e+01\ns22_db = -9.947600e+00\n")
    values = spice.read_values(log, bench.SP_NAMES)
    assert values["s21_db"] == pytest.approx(14.59848)


def test_bench_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() != 0


def test_netlist_without_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_bias a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        blocks.read_subcircuit(netlist, "lna_core")


def test_spice_numbers():
    assert blocks.spice_number("5f") == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert blocks.spice_number("2.4502e-16") == pytest.approx(2.4502e-16, rel=1e-9, abs=0)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("x5") is None
