"""The logic bench's figures on the sequencer and on stand-ins with known answers."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Outputs checked at each of the reset test's 94 checks: sel_det and pass are unknown at every one
UNRESET_UNKNOWN = 2 * 94

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def run(tmp_path, rtl=None):
    environment = dict(os.environ, LOGIC_OUT=str(tmp_path))
    if rtl is not None:
        environment["SELFTEST_RTL"] = str(rtl)
    result = subprocess.run(["sh", str(ROOT / "tests" / "logic" / "run.sh")], env=environment,
                            capture_output=True, text=True)
    figures = dict((name, int(value)) for name, value in
                   re.findall(r"^(failures|reset_unknown_outputs) = (\d+)$", result.stdout, re.M))
    return result.returncode, figures


def test_sequencer(tmp_path):
    status, figures = run(tmp_path)
    assert status == 0
    assert figures == {"failures": 0, "reset_unknown_outputs": 0}


def test_unknown_outputs_counted_at_every_check(tmp_path):
    status, figures = run(tmp_path, CASES / "selftest_seq_unreset.sv")
    assert status == 0
    assert figures["reset_unknown_outputs"] == UNRESET_UNKNOWN
    assert figures["failures"] > 0


def test_missing_figure_fails(tmp_path):
    status, figures = run(tmp_path, CASES / "selftest_seq_stops.sv")
    assert status != 0
    assert figures == {}
