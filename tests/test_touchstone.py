"""Touchstone writer: a known two-point file, and inputs that must be refused."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import touchstone  # noqa: E402

HEADER = " ".join(touchstone.COLUMNS)


def test_known_file(tmp_path):
    target = tmp_path / "known.s2p"
    assert touchstone.main([str(CASES / "sp_curves_two_points.txt"), str(target),
                            "--comment", "two points"]) == 0
    lines = target.read_text().splitlines()
    assert lines[0] == "! two points"
    assert lines[1] == "# GHz S RI R 50"

    # S11, S21, S12, S22 in that order, so a swapped S21 and S12 shows
    first = [float(word) for word in lines[2].split()]
    assert first == pytest.approx([9.5, 0.1, -0.2, 3.0, 4.0, 1e-3, 2e-3, -0.5, 0.6], rel=1e-12)
    second = [float(word) for word in lines[3].split()]
    assert second[0] == pytest.approx(10.0)
    assert second[3:5] == pytest.approx([-3.0, -4.0])
    assert len(lines) == 4


def test_matrix_layout():
    frequency, s = touchstone.read_sp_curves(CASES / "sp_curves_two_points.txt")
    assert frequency == pytest.approx([9.5e9, 10e9])
    assert s[0, 1, 0] == pytest.approx(3 + 4j)
    assert s[0, 0, 1] == pytest.approx(1e-3 + 2e-3j)
    assert 20 * np.log10(abs(s[0, 1, 0])) == pytest.approx(13.979, abs=1e-3)


def test_garbled_file_fails(tmp_path, capsys):
    assert touchstone.main([str(CASES / "sp_curves_garbled.txt"), str(tmp_path / "x.s2p")]) == 1
    assert "touchstone:" in capsys.readouterr().err
    assert not (tmp_path / "x.s2p").exists()


@pytest.mark.parametrize("body", [
    "",
    "frequency s11_re s11_im s21_re s21_im s22_re s22_im s12_re s12_im\n1e9 0 0 0 0 0 0 0 0\n",
    f"{HEADER}\n1e9 0 0 0 0 0 0 0 0 0\n",
    f"{HEADER}\n2e9 0 0 0 0 0 0 0 0\n1e9 0 0 0 0 0 0 0 0\n",
    f"{HEADER}\n1e9 0 0 0 0 0 0 0 x\n",
    f"{HEADER}\n",
])
def test_bad_input_is_refused(tmp_path, body):
    source = tmp_path / "curves.txt"
    source.write_text(body)
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_sp_curves(source)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(touchstone.TouchstoneError):
        touchstone.read_sp_curves(tmp_path / "absent.txt")
