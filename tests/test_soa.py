import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import soa  # noqa: E402

TIME = np.linspace(0, 2e-9, 401)


def write_raw(path, vectors):
    names = ["time", *vectors]
    lines = ["Title: soa case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([TIME, *vectors.values()])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def listing(*lines):
    body = "\n".join(f"  {100 + index} : {line}" for index, line in enumerate(lines))
    return f"noise before\n{soa.BEGIN}\n{body}\n{soa.END}\n"


def npn(name, c, b, e):
    return f"q.{name}.qnpn13g2 {c} {b} {e} {name}.s1 {name}.t {name}:npn13g2_nx_vbic dtemp=0 m=1"


def mos(name, kind, d, g, s, b):
    return f"n.{name}.n{kind} {d} {g} {s} {b} {name}:sg13g2_{kind}_psp w=1e-06 l=1.3e-07"


def printed_figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def run(tmp_path, text, vectors, capsys):
    (tmp_path / "run.log").write_text(text)
    write_raw(tmp_path / "soa.raw", vectors)
    code = soa.main([str(tmp_path / "run.log"), str(tmp_path / "soa.raw")])
    out = capsys.readouterr().out
    figures = printed_figures(out)
    return code, figures, out


def test_inverse_cascode_known_answer(tmp_path, capsys):
    # emitter swings 1.8 V +- 0.1 V over a 1.7 V base: 0.2 V reverse, not 0.1 or 0.4
    tank = 1.8 + 0.1 * np.sin(2 * np.pi * 2e9 * TIME)
    vectors = {"v(tank)": tank, "v(vcas)": np.full_like(TIME, 1.7), "v(mid)": np.full_like(TIME, 0.8)}
    code, figures, _ = run(tmp_path, listing(npn("xq2", "mid", "vcas", "tank")), vectors, capsys)
    assert code == 0
    assert figures["veb_reverse_v"] == pytest.approx(0.2, abs=2e-3)
    assert figures["vce_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["vcb_reverse_v"] == pytest.approx(-0.9, abs=2e-3)


def test_forward_device_sign(tmp_path, capsys):
    # collector 0.6 V above the base is a reverse-biased collector-base junction
    vectors = {"v(c)": np.full_like(TIME, 1.5), "v(b)": np.full_like(TIME, 0.9)}
    code, figures, _ = run(tmp_path, listing(npn("xq1", "c", "b", "0")), vectors, capsys)
    assert code == 0
    assert figures["vcb_reverse_v"] == pytest.approx(0.6)
    assert figures["veb_reverse_v"] == pytest.approx(-0.9)


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_worst_wins_in_either_order(tmp_path, capsys, order):
    bases = {"xa": 1.5, "xb": 1.3}
    vectors = {"v(e)": np.full_like(TIME, 1.8), **{f"v({name}b)": np.full_like(TIME, bases[name]) for name in bases}}
    text = listing(*(npn(name, "0", f"{name}b", "e") for name in order))
    code, figures, out = run(tmp_path, text, vectors, capsys)
    assert code == 0
    assert figures["veb_reverse_v"] == pytest.approx(0.5)
    assert "worst veb_reverse_v: q.xb.qnpn13g2" in out


def test_mos_kinds_kept_apart(tmp_path, capsys):
    vectors = {"v(a)": np.full_like(TIME, 1.0), "v(h)": np.full_like(TIME, 2.5), "v(q1c)": np.full_like(TIME, 0.5)}
    text = listing(npn("xq", "q1c", "0", "0"), mos("xm1", "lv_nmos", "a", "0", "0", "0"),
                   mos("xm2", "hv_pmos", "h", "0", "h", "h"))
    code, figures, _ = run(tmp_path, text, vectors, capsys)
    assert code == 0
    assert figures["lv_mos_v"] == pytest.approx(1.0)
    assert figures["hv_mos_v"] == pytest.approx(2.5)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text(listing(npn("xq", "c", "b", "0")))
    assert soa.main([str(tmp_path / "run.log"), str(tmp_path / "absent.raw")]) == 1


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "run.log").write_text(listing(npn("xq", "c", "b", "0")))
    (tmp_path / "soa.raw").write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    assert soa.main([str(tmp_path / "run.log"), str(tmp_path / "soa.raw")]) == 1


def test_listing_without_markers_fails(tmp_path, capsys):
    write_raw(tmp_path / "soa.raw", {"v(c)": TIME})
    (tmp_path / "run.log").write_text(npn("xq", "c", "b", "0"))
    assert soa.main([str(tmp_path / "run.log"), str(tmp_path / "soa.raw")]) == 1


def test_unsaved_node_fails(tmp_path, capsys):
    code, _, _ = run(tmp_path, listing(npn("xq", "c", "b", "0")), {"v(c)": TIME}, capsys)
    assert code == 1


def test_worst_over_several_runs(tmp_path, capsys):
    (tmp_path / "run.log").write_text(listing(npn("xq", "0", "b", "e")))
    write_raw(tmp_path / "awake.raw", {"v(e)": np.full_like(TIME, 1.0), "v(b)": np.full_like(TIME, 0.7)})
    write_raw(tmp_path / "off.raw", {"v(e)": np.full_like(TIME, 1.0), "v(b)": np.full_like(TIME, 0.2)})
    for raws in (["awake.raw", "off.raw"], ["off.raw", "awake.raw"]):
        assert soa.main([str(tmp_path / "run.log"), *(str(tmp_path / raw) for raw in raws)]) == 0
        assert "veb_reverse_v = 0.8000" in capsys.readouterr().out


def test_worst_mos_terminals_known_answer(tmp_path, capsys):
    # drain 1.1 V, gate 0.4 V, source 0.1 V, bulk on ground: 1.1 V from drain to bulk, not 1.0 to the source
    vectors = {"v(x1.d)": np.full_like(TIME, 1.1), "v(x1.g)": np.full_like(TIME, 0.4), "v(x1.s)": np.full_like(TIME, 0.1),
               "v(q1c)": np.full_like(TIME, 0.5)}
    text = listing(npn("xq", "q1c", "0", "0"), mos("xm1", "lv_nmos", "x1.d", "x1.g", "x1.s", "0"))
    code, figures, out = run(tmp_path, text, vectors, capsys)
    assert code == 0
    assert figures["lv_mos_v"] == pytest.approx(1.1)
    assert "  worst lv_mos_v between drain x1.d and bulk 0" in out.splitlines()


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_worst_mos_terminals_in_either_order(tmp_path, capsys, order):
    # xa peaks at 1.25 V gate to source late in the run, xb holds 1.2 V drain to source
    late = np.where(TIME > 1.5e-9, 1.25, 0.3)
    vectors = {"v(ga)": late, "v(da)": np.full_like(TIME, 0.5), "v(db)": np.full_like(TIME, 1.2),
               "v(gb)": np.full_like(TIME, 0.6), "v(hv)": np.full_like(TIME, 2.0), "v(q1c)": np.full_like(TIME, 0.5)}
    devices = {"xa": mos("xa", "lv_nmos", "da", "ga", "0", "0"), "xb": mos("xb", "lv_pmos", "db", "gb", "0", "db")}
    text = listing(npn("xq", "q1c", "0", "0"), *(devices[name] for name in order), mos("xh", "hv_nmos", "hv", "0", "0", "0"))
    code, figures, out = run(tmp_path, text, vectors, capsys)
    assert code == 0
    assert figures["lv_mos_v"] == pytest.approx(1.25)
    lines = out.splitlines()
    assert "  worst lv_mos_v: n.xa.nlv_nmos" in lines
    assert "  worst lv_mos_v between gate ga and source 0" in lines
    assert "  worst hv_mos_v between drain hv and gate 0" in lines
    assert not any("between" in line and ("vce" in line or "veb" in line) for line in lines)


def clock_case(tmp_path, name, clock):
    # one npn so that the ratings have a device; the supply of the clock is 1.2 V
    write_raw(tmp_path / name, {"v(clk)": clock, "v(vdd_lv)": np.full_like(TIME, 1.2),
                                "v(c)": np.full_like(TIME, 1.0), "v(b)": np.full_like(TIME, 0.8)})
    return str(tmp_path / name)


def clock_run(tmp_path, capsys, raws, extra=("--clock", "clk")):
    (tmp_path / "run.log").write_text(listing(npn("xq", "c", "b", "0")))
    code = soa.main([str(tmp_path / "run.log"), *raws, *extra])
    out = capsys.readouterr().out
    figures = printed_figures(out)
    return code, figures, out


def test_clock_edges_known_answer(tmp_path, capsys):
    # 1.2 V, down to 0.4 V, up to 0.8 V, down to 0 V: two falls and one rise through 0.6 V.
    # A threshold of half or twice 0.6 V, or swapped edges, gives other counts.
    levels = np.select([TIME < 0.5e-9, TIME < 1e-9, TIME < 1.5e-9], [1.2, 0.4, 0.8], 0.0)
    code, figures, _ = clock_run(tmp_path, capsys, [clock_case(tmp_path, "a.raw", levels)])
    assert code == 0
    assert figures["clock_falls"] == 2
    assert figures["clock_rises"] == 1


@pytest.mark.parametrize("order", [("awake.raw", "off.raw"), ("off.raw", "awake.raw")])
def test_clock_edges_fewest_state_in_either_order(tmp_path, capsys, order):
    # awake: high, low, high, low (two falls, one rise); off: low, high, low, high (one fall, two rises)
    phase = np.minimum(TIME // 0.5e-9, 3).astype(int) % 2
    clocks = {"awake.raw": np.where(phase == 0, 1.2, 0.0), "off.raw": np.where(phase == 0, 0.0, 1.2)}
    raws = [clock_case(tmp_path, name, clocks[name]) for name in order]
    code, figures, out = clock_run(tmp_path, capsys, raws)
    assert code == 0
    assert figures["clock_falls"] == 1
    assert figures["clock_rises"] == 1
    lines = out.splitlines()
    assert "  fewest clock_falls: off.raw" in lines
    assert "  fewest clock_rises: awake.raw" in lines
    assert "  off.raw: 1 falling and 2 rising edges of clk" in lines


def test_clock_node_missing_fails(tmp_path, capsys):
    raw = clock_case(tmp_path, "a.raw", np.full_like(TIME, 1.2))
    code, figures, _ = clock_run(tmp_path, capsys, [raw], ("--clock", "clk_absent"))
    assert code == 1
    assert "clock_falls" not in figures


def test_clock_edges_not_printed_without_clock(tmp_path, capsys):
    code, figures, _ = clock_run(tmp_path, capsys, [clock_case(tmp_path, "a.raw", TIME)], ())
    assert code == 0
    assert "clock_falls" not in figures and "clock_rises" not in figures
