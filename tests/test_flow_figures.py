"""Known-answer tests of the figures read from the sequencer's flow reports."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow_figures  # noqa: E402


def run(capsys, corners="flow_corners.rpt", finish="flow_finish.json", route="flow_route.json",
        drc="flow_route_drc.rpt", power="flow_power_typ.rpt"):
    status = flow_figures.main([
        "--corners", str(CASES / corners), "--finish", str(CASES / finish),
        "--route", str(CASES / route), "--drc", str(CASES / drc), "--power", str(CASES / power)])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, captured.err


def test_known_answer(capsys):
    status, values, _ = run(capsys)
    assert status == 0
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(2.1391, abs=1e-3)
    assert values["hold_slack_ns"] == pytest.approx(0.0636, abs=1e-4)
    assert values["power_mw"] == pytest.approx(0.0949, abs=1e-4)


def test_worst_corner_either_way(capsys):
    # Setup is worst at slow and hold at fast in one case, the other way round in the other
    _, values, _ = run(capsys)
    assert values["setup_slack_ns"] == values["setup_slack_slow_ns"]
    assert values["hold_slack_ns"] == values["hold_slack_fast_ns"]

    status, values, _ = run(capsys, corners="flow_corners_swapped.rpt", finish="flow_finish_swapped.json")
    assert status == 0
    assert values["setup_slack_ns"] == pytest.approx(1.8)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


def test_route_violations_counted(capsys):
    status, values, _ = run(capsys, route="flow_route_two.json", drc="flow_route_drc_two.rpt")
    assert status == 0
    assert values["route_violations"] == 2


@pytest.mark.parametrize("changes, message", [
    ({"corners": "flow_corners_garbled.rpt"}, "cannot read line"),
    ({"corners": "flow_corners_one.rpt"}, "no slack for corner fast"),
    ({"corners": "missing.rpt"}, "cannot read"),
    ({"finish": "flow_finish_swapped.json"}, "differs from"),
    ({"finish": "flow_corners.rpt"}, "is not JSON"),
    ({"route": "flow_route_two.json"}, "lists 0 violations"),
    ({"drc": "missing.rpt"}, "cannot read"),
    ({"power": "flow_power_garbled.rpt"}, "one readable Total line"),
    ({"power": "flow_corners.rpt"}, "one readable Total line"),
])
def test_bad_reports_fail(capsys, changes, message):
    status, values, error = run(capsys, **changes)
    assert status == 1
    assert values == {}
    assert message in error
