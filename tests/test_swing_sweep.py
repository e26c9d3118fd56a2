import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import swing_sweep as sweep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = sweep.TONE_HZ


def uneven_time(end=3.2e-9):
    steps = np.where(np.arange(4000) % 2, 0.6e-12, 1.0e-12)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= end]


# fundamental
def test_fundamental_known_sine_with_harmonic_and_offset():
    time = uneven_time()
    value = 0.5 + 0.3 * np.sin(2 * np.pi * F * time + 0.4) + 0.1 * np.cos(4 * np.pi * F * time)
    assert sweep.fundamental(time, value) == pytest.approx(0.3, rel=0.01)


def test_fundamental_ignores_the_settling_periods():
    time = uneven_time()
    amplitude = np.where(time < sweep.SETTLE_PERIODS / F, 2.0, 0.05)
    assert sweep.fundamental(time, amplitude * np.cos(2 * np.pi * F * time)) == pytest.approx(0.05, rel=0.02)


def test_fundamental_fails_on_a_short_run():
    time = uneven_time(end=2e-9)
    with pytest.raises(sweep.SweepError):
        sweep.fundamental(time, np.sin(2 * np.pi * F * time))


# saturated drive
DRIVES = [-10.0, -7.5, -5.0, -2.5, 0.0, 2.5]


def test_saturated_drive_is_the_first_of_the_flat_steps():
    amplitudes = [0.10, 0.13, 0.16, 0.20, 0.201, 0.2015]
    drive, growth = sweep.saturated_drive(DRIVES, amplitudes)
    assert drive == -2.5
    assert growth[0] == pytest.approx(20 * np.log10(1.3), rel=1e-6)


def test_saturated_drive_in_either_order():
    amplitudes = [0.10, 0.13, 0.16, 0.20, 0.201, 0.2015]
    drive, _ = sweep.saturated_drive(DRIVES[::-1], amplitudes[::-1])
    assert drive == -2.5


def test_a_single_flat_step_is_not_saturation():
    amplitudes = [0.10, 0.101, 0.13, 0.16, 0.1605, 0.1606]
    drive, _ = sweep.saturated_drive(DRIVES, amplitudes)
    assert drive == -2.5


def test_a_falling_output_counts_as_saturated():
    amplitudes = [0.10, 0.15, 0.20, 0.19, 0.18, 0.185]
    drive, _ = sweep.saturated_drive(DRIVES, amplitudes)
    assert drive == -5.0


def test_an_output_still_growing_fails():
    with pytest.raises(sweep.SweepError):
        sweep.saturated_drive(DRIVES, [0.1, 0.11, 0.12, 0.13, 0.14, 0.15])


def test_flat_only_at_the_last_step_fails():
    with pytest.raises(sweep.SweepError):
        sweep.saturated_drive(DRIVES, [0.1, 0.11, 0.12, 0.13, 0.14, 0.1401])


def test_a_missing_amplitude_fails():
    with pytest.raises(sweep.SweepError):
        sweep.saturated_drive(DRIVES[:2], [0.1, 0.11])


# inputs
def test_waveform_file_round_trip(tmp_path):
    time = uneven_time()
    columns = []
    for amplitude in (0.2, 0.05, 0.8):
        columns += [time, amplitude * np.sin(2 * np.pi * F * time)]
    np.savetxt(tmp_path / "swing_out.txt", np.column_stack(columns))
    waves = sweep.read_waveforms(tmp_path / "swing_out.txt")
    assert sweep.fundamental(*waves["rf_out"]) == pytest.approx(0.2, rel=0.01)
    assert sweep.fundamental(*waves["tank"]) == pytest.approx(0.8, rel=0.01)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError):
        sweep.read_waveforms(tmp_path / "swing_out.txt")


def test_garbled_waveform_file_fails():
    with pytest.raises(sweep.SweepError):
        sweep.read_waveforms(CASES / "swing_garbled.txt")


def test_corner_header_follows_the_limits_file(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\n'
                      'res = "wcs"\ncap = "wcs"\nhbt = "wcs"\nparams = {vdd_lv = 1.14}\n')
    text = sweep.header(sweep.corners(limits)["ss_cold"])
    assert "cornerHBT.lib hbt_wcs" in text and "cornerMOShv.lib mos_ss" in text
    assert ".temp -40" in text and "vdd=1.71" in text and "vdd_lv=1.14" in text


def test_limits_file_without_corners_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    with pytest.raises(sweep.SweepError):
        sweep.corners(limits)


def test_deck_without_drive_parameter_fails():
    with pytest.raises(sweep.SweepError):
        sweep.deck_for("* swing\n.end\n", {"process": "tt", "vdd": 1.8, "temp": 27}, 0.0, Path("/x"))


def test_drives_and_amplitudes_of_unequal_length_fail():
    with pytest.raises(sweep.SweepError):
        sweep.saturated_drive(DRIVES, [0.1, 0.11, 0.12])
