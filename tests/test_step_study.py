"""Known-answer tests of the step-convergence study's amplitude reading."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import step_study  # noqa: E402


def write_case(folder, inverse_mv, forward_mv, missing=None):
    time = np.arange(0, 3e-9, 0.5e-12)
    for step in step_study.STEPS:
        if step == missing:
            continue
        columns = []
        for amplitude in (inverse_mv, forward_mv):
            columns += [time, 1.8 + amplitude * 1e-3 * np.sin(2 * np.pi * 9.5e9 * time)]
        np.savetxt(folder / f"step_{step}", np.column_stack(columns), fmt="%.9e")
    log = folder / "run.log"
    log.write_text("ac_inverse_ohm = 1.0e+02\nac_forward_ohm = 5.0e+01\n")
    return log


def test_amplitudes(tmp_path, capsys):
    log = write_case(tmp_path, 9.0, 4.0)
    assert step_study.main(str(tmp_path), str(log)) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert rows[0] == ["AC", "10.0000", "5.0000"]
    for row in rows[1:]:
        assert float(row[1]) == pytest.approx(9.0, rel=1e-3)
        assert float(row[2]) == pytest.approx(4.0, rel=1e-3)


def test_missing_record_fails(tmp_path):
    log = write_case(tmp_path, 9.0, 4.0, missing="0.5p")
    with pytest.raises(Exception):
        step_study.main(str(tmp_path), str(log))


def test_missing_ac_value_fails(tmp_path):
    log = write_case(tmp_path, 9.0, 4.0)
    log.write_text("ac_inverse_ohm = 1.0e+02\n")
    with pytest.raises(Exception):
        step_study.main(str(tmp_path), str(log))
