"""Known-answer tests of the strike recovery measurement."""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import envelope  # noqa: E402

FREQUENCY = 9.5e9
STRIKE = 3e-9
OFFSET = 0.8  # output sits at a DC level, which the demodulation must ignore


def tone(amplitude, end=8e-9, seed=1):
    """A tone on an uneven time grid like ngspice's, amplitude given as a function of time."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 6e-12, size=int(end / 2e-12) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= end]
    value = OFFSET + amplitude(time) * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    return time, value


def write(path, time, value, extra=None):
    columns = [time, value] if extra is None else [time, value, time, extra]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return str(path)


def recovery(path, capsys, *options):
    assert envelope.main([path, *options]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("recovery_ns = ")
    return float(lines[-1].split("=")[1])


def exponential(depth, tau):
    def amplitude(t):
        return 1.0 + np.where(t >= STRIKE, depth * np.exp(-(t - STRIKE) / tau), 0.0)
    return amplitude


def dips(*windows):
    def amplitude(t):
        result = np.ones_like(t)
        for start, stop in windows:
            result[(t >= start) & (t < stop)] = 0.5
        return result
    return amplitude


def test_dip_recovers_at_known_time(tmp_path, capsys):
    # 1 - 0.5 exp(-t/tau) is back within 10 % after tau ln 5
    tau = 0.4e-9
    path = write(tmp_path / "dip.txt", *tone(exponential(-0.5, tau)))
    assert recovery(path, capsys) == pytest.approx(tau * math.log(5) * 1e9, abs=0.05)


def test_rise_recovers_at_known_time(tmp_path, capsys):
    tau = 0.4e-9
    path = write(tmp_path / "rise.txt", *tone(exponential(0.5, tau)))
    assert recovery(path, capsys) == pytest.approx(tau * math.log(5) * 1e9, abs=0.05)


def test_no_strike_effect_gives_zero(tmp_path, capsys):
    path = write(tmp_path / "flat.txt", *tone(lambda t: np.ones_like(t)))
    assert recovery(path, capsys) == 0.0


@pytest.mark.parametrize("windows, expected", [
    (((3.0e-9, 3.6e-9), (5.0e-9, 5.2e-9)), 2.2),
    (((3.0e-9, 3.2e-9), (5.0e-9, 5.6e-9)), 2.6),
])
def test_later_excursion_wins(tmp_path, capsys, windows, expected):
    path = write(tmp_path / "two.txt", *tone(dips(*windows)))
    assert recovery(path, capsys) == pytest.approx(expected, abs=0.05)


def test_strike_time_option(tmp_path, capsys):
    amplitude = dips((4.0e-9, 4.5e-9))
    path = write(tmp_path / "late.txt", *tone(amplitude))
    assert recovery(path, capsys, "--strike", "4e-9") == pytest.approx(0.5, abs=0.05)


def test_first_column_pair_is_used(tmp_path, capsys):
    time, value = tone(exponential(-0.5, 0.4e-9))
    path = write(tmp_path / "pairs.txt", time, value, extra=np.zeros_like(time))
    assert recovery(path, capsys) == pytest.approx(0.4 * math.log(5), abs=0.05)


def test_frequency_option(tmp_path, capsys):
    time = np.arange(0, 8e-9, 4e-12)
    value = np.sin(2 * np.pi * 5e9 * time) * dips((3.0e-9, 3.5e-9))(time)
    path = write(tmp_path / "five.txt", time, value)
    # The one-period window is centred, so a step back to full amplitude at 3.5 ns
    # is within 10 % once 80 % of the window has passed it: 0.3 periods later.
    assert recovery(path, capsys, "--frequency", "5e9") == pytest.approx(0.5 + 0.3 / 5e9 * 1e9, abs=0.02)


def test_short_record_fails(tmp_path):
    # last excursion ends at 3.8 ns and the record at 5 ns
    path = write(tmp_path / "short.txt", *tone(dips((3.0e-9, 3.8e-9)), end=5e-9))
    assert envelope.main([path]) != 0


def test_missing_file_fails(tmp_path):
    assert envelope.main([str(tmp_path / "absent.txt")]) != 0


def test_garbled_file_fails():
    assert envelope.main([str(ROOT / "tests" / "cases" / "envelope_garbled.txt")]) != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert envelope.main([str(path)]) != 0


def test_too_few_points_fail(tmp_path):
    path = write(tmp_path / "few.txt", np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.0, 0.0]))
    assert envelope.main([path]) != 0


def test_coarse_time_step_fails(tmp_path):
    time = np.arange(0, 8e-9, 30e-12)
    value = np.sin(2 * np.pi * FREQUENCY * time)
    assert envelope.main([write(tmp_path / "coarse.txt", time, value)]) != 0


def test_command_line(tmp_path):
    path = write(tmp_path / "dip.txt", *tone(exponential(-0.5, 0.4e-9)))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "envelope.py"), path],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("recovery_ns = ")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "envelope.py"),
                             str(tmp_path / "absent.txt")],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0


def figures(path, capsys, *options):
    assert envelope.main([path, *options]) == 0
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def steps(*windows):
    """Amplitude 1 with (start, stop, level) windows."""
    def amplitude(t):
        result = np.ones_like(t)
        for start, stop, level in windows:
            result[(t >= start) & (t < stop)] = level
        return result
    return amplitude


@pytest.mark.parametrize("windows", [
    ((3.0e-9, 3.6e-9, 0.5), (4.0e-9, 4.6e-9, 1.3)),
    ((3.0e-9, 3.6e-9, 1.3), (4.0e-9, 4.6e-9, 0.5)),
    ((3.0e-9, 3.6e-9, 1.5), (4.0e-9, 4.6e-9, 0.7)),
])
def test_disturbance_is_the_largest_deviation(tmp_path, capsys, windows):
    path = write(tmp_path / "steps.txt", *tone(steps(*windows)))
    result = figures(path, capsys)
    assert result["disturbance_mv"] == pytest.approx(500, rel=0.01)
    assert result["disturbance_pct"] == pytest.approx(50, rel=0.01)
    assert "excursion_mv" not in result


def twin_pair(struck_amplitude, twin_amplitude, pulse=0.0):
    """A struck record and its unstruck twin on one time grid, with a DC pulse on the struck one."""
    time, twin = tone(twin_amplitude)
    _, struck = tone(struck_amplitude)
    struck = struck + np.where((time >= STRIKE) & (time < STRIKE + 0.3e-9), pulse, 0.0)
    return time, struck, twin


def test_twin_gives_excursion(tmp_path, capsys):
    time, struck, twin = twin_pair(steps((3.0e-9, 3.6e-9, 0.5)), lambda t: np.ones_like(t), 0.2)
    path = write(tmp_path / "twin.txt", time, struck, twin)
    result = figures(path, capsys, "--twin")
    # -0.5 sin + 0.2 peaks at 0.7 V inside the pulse
    assert result["excursion_mv"] == pytest.approx(700, rel=0.01)
    assert result["disturbance_mv"] == pytest.approx(500, rel=0.02)
    assert result["recovery_ns"] == pytest.approx(0.6, abs=0.05)


def test_twin_cancels_a_drift_of_both(tmp_path, capsys):
    # Both copies sag by 30 % after the strike time, as an unsettled tone would:
    # only the twin comparison sees no strike effect.
    sag = steps((3.0e-9, 8.1e-9, 0.7))
    time, struck, twin = twin_pair(sag, sag)
    path = write(tmp_path / "drift.txt", time, struck, twin)
    assert figures(path, capsys, "--twin")["disturbance_mv"] < 1
    assert envelope.main([path]) != 0


def test_twin_on_another_grid_fails(tmp_path):
    time, struck, twin = twin_pair(steps((3.0e-9, 3.6e-9, 0.5)), lambda t: np.ones_like(t))
    columns = np.column_stack([time, struck, time * 1.001, twin])
    path = tmp_path / "grids.txt"
    np.savetxt(path, columns, fmt="%.9e")
    assert envelope.main([str(path), "--twin"]) != 0


def test_twin_missing_fails(tmp_path):
    path = write(tmp_path / "alone.txt", *tone(steps((3.0e-9, 3.6e-9, 0.5))))
    assert envelope.main([path, "--twin"]) != 0
