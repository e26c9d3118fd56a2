import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import rc_study  # noqa: E402

CAPACITANCE = (CASES / "rc_study_capacitance.txt").read_text()
RESISTANCE = (CASES / "rc_study_resistance.txt").read_text()


def outputs(text):
    return {bench: text for bench in rc_study.SHOWN}


def run(capacitance, resistance):
    return rc_study.compare(outputs(capacitance), outputs(resistance), "tt")


def with_figure(text, bench, name, value):
    """text with one figure of one bench's line set to value."""
    pattern = rf"^({bench} tt: (?:.*, )?{name}=)[^,\n]*"
    result, count = re.subn(pattern, rf"\g<1>{value}", text, flags=re.M)
    assert count == 1
    return result


def capacitance_value(figure):
    bench, name = figure.split(".")
    return rc_study.figures(CAPACITANCE, bench, "tt")[name]


def resistance_value(figure):
    bench, name = figure.split(".")
    return rc_study.figures(RESISTANCE, bench, "tt")[name]


# known answer
def test_known_pair():
    rows, failures = run(CAPACITANCE, RESISTANCE)
    assert failures == []
    changes = {figure: rc_study.change(figure, capacitance_value(figure), resistance_value(figure))
               for figure in rc_study.LIMITS}
    # 13.819 - 14.119 dB; (4.7907 - 4.8885) / 4.8885; (4.6935 - 4.8879) / 4.8879; 0.51 - 0.00042636
    assert changes["sp.s21_db"] == Decimal("-0.300")
    assert float(changes["sp.core_ma"]) == pytest.approx(-2.000614, abs=1e-6)
    assert float(changes["power.core_ma"]) == pytest.approx(-3.977168, abs=1e-6)
    assert changes["atest.track_error_pct"] == Decimal("0.50957364")
    verdicts = {row[0]: (row[3], row[5]) for row in rows}
    assert verdicts["sp.s21_db"] == ("-0.3 dB", "ok")
    assert verdicts["sp.core_ma"] == ("-2.00 %", "ok")
    assert verdicts["sp.k_min"] == ("+0", "")


def test_every_figure_is_shown():
    rows, _ = run(CAPACITANCE, RESISTANCE)
    figures = [row[0] for row in rows]
    assert figures[0] == "sp.core_ma"
    assert {"startup.settle_ns", "power.total_mw", "atest.atest_mv"} <= set(figures)
    assert len(figures) == 13 + 5 + 13 + 3


def test_the_real_old_core_fails():
    resistance = with_figure(RESISTANCE, "sp", "s21_db", "-10.692")
    resistance = with_figure(resistance, "sp", "core_ma", "1.1982")
    _, failures = run(CAPACITANCE, resistance)
    assert failures == ["sp.core_ma moved -75.49 %, more than 5 %", "sp.s21_db moved -24.811 dB, more than 0.5 dB"]


# limits, in both directions
def shifted(figure, step):
    """the capacitance-only value moved by step: in percent for a ratio limit, else in the figure's unit."""
    value = capacitance_value(figure)
    if rc_study.LIMITS[figure][0] == "ratio":
        return value * (1 + Decimal(step) / 100)
    return value + Decimal(step)


@pytest.mark.parametrize("figure, inside, outside", [
    ("sp.s21_db", "0.49", "0.51"),
    ("sp.core_ma", "4.9", "5.1"),
    ("power.core_ma", "4.9", "5.1"),
    ("atest.track_error_pct", "0.99", "1.01"),
])
@pytest.mark.parametrize("sign", ["", "-"])
def test_limits(figure, inside, outside, sign):
    bench, name = figure.split(".")
    for step, fails in ((inside, False), (outside, True)):
        resistance = with_figure(CAPACITANCE, bench, name, shifted(figure, sign + step))
        _, failures = run(CAPACITANCE, resistance)
        assert bool(failures) == fails, (step, failures)
        if fails:
            assert failures[0].startswith(f"{figure} moved {sign or '+'}")


def test_change_at_the_limit_passes():
    resistance = with_figure(CAPACITANCE, "sp", "s21_db", "13.619")
    assert run(CAPACITANCE, resistance)[1] == []


def test_only_limited_figures_gate():
    resistance = with_figure(RESISTANCE, "startup", "settle_ns", "150")
    assert run(CAPACITANCE, resistance)[1] == []


# a check that cannot run fails
@pytest.mark.parametrize("value", ["", "14.1x9", "nan", "inf"])
def test_unparsed_figure_fails(value):
    _, failures = run(CAPACITANCE, with_figure(RESISTANCE, "sp", "s21_db", value))
    assert failures == ["sp.s21_db is missing or unparsed with resistance"]


def test_missing_figure_fails():
    capacitance = CAPACITANCE.replace("track_error_pct=0.00042636", "")
    capacitance = capacitance.replace("atest_mv=14.402, ", "atest_mv=14.402")
    _, failures = run(capacitance, RESISTANCE)
    assert failures == ["atest.track_error_pct is missing or unparsed capacitance only"]


def test_failed_run_fails():
    line = next(line for line in RESISTANCE.splitlines() if line.startswith("power tt: "))
    failed = RESISTANCE.replace(line, "power tt: ngspice: Error: unknown subckt: xdut rf_in rf_out, Simulation "
                                      "interrupted due to error! and 1 more; see build/run.log")
    rows, failures = run(CAPACITANCE, failed)
    assert failures[0].startswith("with resistance, power: run failed")
    assert "power.core_ma is missing or unparsed with resistance" in failures
    assert ("power.core_ma", "4.8879", "missing", "", "5 %", "FAIL") in rows


def test_missing_line_fails():
    lines = [line for line in RESISTANCE.splitlines() if not line.startswith("sp tt: ")]
    _, failures = run(CAPACITANCE, "\n".join(lines))
    assert "with resistance, sp: 0 figure lines for tt, want one" in failures
    assert "sp.s21_db is missing or unparsed with resistance" in failures


def test_run_without_output_fails():
    resistance = outputs(RESISTANCE)
    resistance["atest"] = None
    _, failures = rc_study.compare(outputs(CAPACITANCE), resistance, "tt")
    assert "atest.track_error_pct is missing or unparsed with resistance" in failures


def test_zero_current_has_no_ratio():
    _, failures = run(with_figure(CAPACITANCE, "power", "core_ma", "0"), RESISTANCE)
    assert failures == ["power.core_ma is 0 with capacitance only, so it has no relative change"]


def compare_files(capacitance, resistance, pending="rc_study_pending_none.txt"):
    return rc_study.main(["--compare", str(capacitance), str(resistance), "--pending", str(CASES / pending)])


def test_command_line(tmp_path, capsys):
    resistance = tmp_path / "resistance.txt"
    resistance.write_text(with_figure(RESISTANCE, "atest", "track_error_pct", "2281.4"))
    assert compare_files(CASES / "rc_study_capacitance.txt", resistance) == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "RC STUDY FAIL at tt"
    assert "atest.track_error_pct moved +2281.4 points, more than 1 point" in out
    assert compare_files(CASES / "rc_study_capacitance.txt", CASES / "rc_study_resistance.txt") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "RC STUDY PASS at tt"
    assert compare_files(CASES / "rc_study_capacitance.txt", tmp_path / "absent") == 1


# misses listed in signoff/pending
def test_listed_miss_is_open(tmp_path, capsys):
    resistance = tmp_path / "resistance.txt"
    resistance.write_text(with_figure(RESISTANCE, "atest", "track_error_pct", "1.92"))
    assert compare_files(CASES / "rc_study_capacitance.txt", resistance, "rc_study_pending_atest.txt") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "RC STUDY OPEN at tt"
    assert "atest.track_error_pct moved +1.9196 points, more than 1 point (listed in signoff/pending)" in out[-2]


def test_listing_excuses_no_other_figure(tmp_path, capsys):
    resistance = with_figure(RESISTANCE, "atest", "track_error_pct", "1.92")
    resistance = with_figure(resistance, "sp", "s21_db", "13.0")
    (tmp_path / "resistance.txt").write_text(resistance)
    assert compare_files(CASES / "rc_study_capacitance.txt", tmp_path / "resistance.txt",
                         "rc_study_pending_atest.txt") == 1
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "RC STUDY FAIL at tt"
    assert "  sp.s21_db moved -1.119 dB, more than 0.5 dB\n" in out


def test_listed_figure_that_did_not_run_fails(tmp_path, capsys):
    (tmp_path / "resistance.txt").write_text(with_figure(RESISTANCE, "atest", "track_error_pct", "nan"))
    assert compare_files(CASES / "rc_study_capacitance.txt", tmp_path / "resistance.txt",
                         "rc_study_pending_atest.txt") == 1
    assert "atest.track_error_pct is missing or unparsed with resistance" in capsys.readouterr().out


def test_listed_figure_that_passes_fails(capsys):
    assert compare_files(CASES / "rc_study_capacitance.txt", CASES / "rc_study_resistance.txt",
                         "rc_study_pending_atest.txt") == 1
    out = capsys.readouterr().out
    assert "atest.track_error_pct is listed in signoff/pending but did not miss: remove its row" in out


@pytest.mark.parametrize("row", ["rc_study.atest.atest_mv  not a limited figure", "rc_study.sp.s21_db"])
def test_garbled_listing_fails(row):
    with pytest.raises(rc_study.StudyError):
        rc_study.listed_misses(row + "\n")


def test_listings_are_read():
    listed = rc_study.listed_misses((CASES / "rc_study_pending_atest.txt").read_text())
    assert listed == {"atest.track_error_pct": "the test pin's wiring, three recorded attempts"}
    assert rc_study.listed_misses((CASES / "rc_study_pending_none.txt").read_text()) == {}


# configuration with resistance
def test_copy_of_the_project_configuration():
    text = (ROOT / "signoff" / "despike_lna.toml").read_text()
    original, copy = tomllib.loads(text), tomllib.loads(rc_study.resistance_config(text))
    assert [cell.get("parasitics") for cell in copy["cell"]] == ["rc"] * len(original["cell"])
    assert {cell["name"] for cell in copy["cell"]} == {"lna_core", "lna_bias"}
    for cell in copy["cell"]:
        del cell["parasitics"]
    assert copy == original


def test_copy_replaces_parasitics_and_skips_undrawn_cells():
    text = "\n".join([
        'include = "signoff/x.limits.toml"', "", "[library]", 'cells = ["a", "b", "c"]', 'parasitics = "c"', "",
        "[[cell]]", 'name = "a"', 'parasitics = "c"', 'layout = "build/a.gds"', "",
        "[[cell]]", 'name = "b"', 'layout = ""', "",
        "[[cell]]", 'name = "c"', 'layout = "build/c.gds"', "",
        "[spice]", 'options = "reltol=1e-4"', "",
    ])
    copy = tomllib.loads(rc_study.resistance_config(text))
    assert [cell.get("parasitics") for cell in copy["cell"]] == ["rc", None, "rc"]
    assert copy["library"]["parasitics"] == "c"
    assert copy["include"] == "signoff/x.limits.toml"


def test_copy_without_drawn_cells_fails():
    with pytest.raises(rc_study.StudyError):
        rc_study.resistance_config('[library]\ncells = ["a"]\n')
