"""Known-answer tests of the noise figure measurement."""

import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import noise_figure  # noqa: E402

# A matched pad of loss L at T has F = 1 + (L - 1) T / T0: 3.075 dB at 27 C.
PAD_LOSS = 10 ** 0.3
PAD_NF_DB = 10 * math.log10(1 + (PAD_LOSS - 1) * 300.15 / 290)


def run_nf(log, capsys):
    status = noise_figure.main([str(log)])
    out = capsys.readouterr()
    return status, out.out, out.err


def simulate(deck, folder):
    """Run a case deck in ngspice and return its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                       stderr=subprocess.STDOUT, check=True, timeout=120)
    return log


def nf_of(out):
    lines = [line for line in out.splitlines() if line.startswith("nf_db = ")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


def pad_reads_right(log, capsys):
    status, out, _ = run_nf(log, capsys)
    return status == 0 and abs(nf_of(out) - 3.08) <= 0.02


def test_formula_is_the_pad_answer():
    assert PAD_NF_DB == pytest.approx(3.0753, abs=1e-3)


def test_matched_pad(tmp_path, capsys):
    log = simulate(CASES / "noise_pad_3db.sp", tmp_path)
    assert pad_reads_right(log, capsys)
    status, out, _ = run_nf(log, capsys)
    assert nf_of(out) == pytest.approx(PAD_NF_DB, abs=0.005)


def test_pad_with_a_317k_source_fails(tmp_path, capsys):
    log = simulate(CASES / "noise_pad_3db_source_317k.sp", tmp_path)
    assert not pad_reads_right(log, capsys)


def test_known_numbers():
    # source term 4 k T0 R |A|^2 with |A|^2 = 0.25; an amplifier that doubles it reads 3.01 dB
    source = 4 * noise_figure.BOLTZMANN * 290 * 50 * 0.25
    nf_db, amplifier, term = noise_figure.noise_figure(source + 1e-20, 1e-20, 0.25, 50)
    assert term == pytest.approx(source)
    assert nf_db == pytest.approx(10 * math.log10(2), abs=1e-9)

    # a factor of 2 in the gain moves the answer by more than a dB
    half, _, _ = noise_figure.noise_figure(source + 1e-20, 1e-20, 0.125, 50)
    assert half - nf_db > 1


def test_load_and_total_swapped():
    with pytest.raises(noise_figure.NoiseError):
        noise_figure.noise_figure(1e-20, 2e-18, 0.25, 50)


def test_shares(tmp_path, capsys):
    log = tmp_path / "run.log"
    source = 4 * noise_figure.BOLTZMANN * 290 * 50
    log.write_text(f"noise_total = {2 * source:.9e}\nnoise_load = {source / 2:.9e}\n"
                   f"noise_gain = 1\nc_big = {source / 4:.9e}\nc_small = {source / 8:.9e}\n")
    status, out, _ = run_nf(log, capsys)
    assert status == 0
    shares = dict(line.split(" = ") for line in out.splitlines())
    # two-port output noise is 2.5 source terms
    assert float(shares["pct_source"]) == pytest.approx(40, abs=0.01)
    assert float(shares["pct_big"]) == pytest.approx(10, abs=0.01)
    assert float(shares["pct_small"]) == pytest.approx(5, abs=0.01)


def test_missing_value(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise_total = 1e-18\nnoise_gain = 1\n")
    status, _, err = run_nf(log, capsys)
    assert status == 1 and "noise_load" in err


def test_garbled_value(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise_total = 1e-18x\nnoise_load = 1e-19\nnoise_gain = 1\n")
    status, _, err = run_nf(log, capsys)
    assert status == 1 and "noise_total" in err


def test_non_finite_value(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise_total = nan\nnoise_load = 1e-19\nnoise_gain = 1\n")
    assert run_nf(log, capsys)[0] == 1


def test_conflicting_repeat(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("noise_total = 1e-18\nnoise_load = 1e-19\nnoise_gain = 1\nnoise_gain = 2\n")
    assert run_nf(log, capsys)[0] == 1


def test_missing_file(tmp_path, capsys):
    assert run_nf(tmp_path / "absent.log", capsys)[0] == 1
