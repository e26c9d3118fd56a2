import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import net_resistance  # noqa: E402

BRIDGE = (CASES / "net_bridge.spice").read_text()


def results(text, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return {result.name: result for result in net_resistance.analyse_file(path)}


# Net a is a bridge from port a to X1 at a__t: a-n1 1, a-n2 10, n1-n2 1, n1-t 10, n2-t 1 ohm.
# By symmetry n1 sits at 20/31 and n2 at 11/31 of the drive, so 13/31 flows in: 31/13 ohm.
# X2 at n2, with t left open, sees 10 in parallel with 1 + 1 || 11: 230/143 ohm.
# n2 and t joined are 10 in parallel with 1 + 1 || 10: 210/131 ohm.
def test_bridge_known_answer():
    a = {result.name: result for result in net_resistance.analyse_file(CASES / "net_bridge.spice")}["a"]
    assert a.farthest.device == "X1" and a.farthest.pin == "top"
    assert a.farthest_ohm == pytest.approx(31 / 13, rel=1e-9)
    assert a.joined_ohm == pytest.approx(210 / 131, rel=1e-9)
    assert a.terminals == 4
    assert [(terminal.device, terminal.pin) for terminal in a.at_port] == [("XQ1", "b"), ("XQ1", "e")]


def test_single_terminal_of_the_bridge(tmp_path):
    # without X1 the farthest terminal is X2 at n2
    a = results(BRIDGE.replace("X1 a__t", "X1 vss__t1"), tmp_path)["a"]
    assert a.farthest.device == "X2"
    assert a.farthest_ohm == pytest.approx(230 / 143, rel=1e-9)
    assert a.joined_ohm == pytest.approx(230 / 143, rel=1e-9)


def test_resistor_body_is_left_out():
    # X2's body sits 3000 ohm beyond vss__t1, through the substrate
    vss = {result.name: result for result in net_resistance.analyse_file(CASES / "net_bridge.spice")}["vss"]
    assert vss.farthest_ohm == pytest.approx(0.5)
    assert vss.bodies == 1


def test_table_names_the_unwired_npn(capsys):
    assert net_resistance.main([str(CASES / "net_bridge.spice")]) == 0
    out = capsys.readouterr().out
    row = next(line for line in out.splitlines() if line.startswith("a "))
    assert row.split()[:6] == ["a", "4", "X1", "top", "(cap_cmim)", "2.385"]
    assert row.endswith("XQ1 b, XQ1 e")
    assert "no wiring resistance for npn13g2" in out


def test_terminal_not_reached_fails(tmp_path):
    with pytest.raises(net_resistance.NetlistError, match="not reached"):
        results(BRIDGE.replace("Rw3 a__n1 a__t 10\n", "").replace("Rw4 a__n2 a__t 1\n", ""), tmp_path)


def test_port_node_absent_fails(tmp_path):
    with pytest.raises(net_resistance.NetlistError, match="net vss"):
        results(BRIDGE.replace("Rw5 vss vss__t1 0.5", "Rw5 vss__t0 vss__t1 0.5"), tmp_path)


# garbled netlists
@pytest.mark.parametrize("old, new", [
    ("Rw2 a__n1 a__n2 1", "Rw2 a__n1 1"),
    ("Rw2 a__n1 a__n2 1", "Rw2 a__n1 a__n2 1k"),
    ("Rw2 a__n1 a__n2 1", "Rw2 a__n1 a__n2 nan"),
    ("Rw2 a__n1 a__n2 1", "Rw2 a__n1 a__n2 0"),
    ("Rw2 a__n1 a__n2 1", "Rw2 a__n1 vss__t1 1"),
    ("X1 a__t vss__t1 cap_cmim l=10u w=10u", "X1 l=10u w=10u"),
    ("Cw0 a__t vss 1e-15", "Cw0 a__t 1e-15"),
    (".subckt bridge a vss", "* no subcircuit"),
])
def test_garbled_line_fails(tmp_path, old, new):
    assert old in BRIDGE
    with pytest.raises(net_resistance.NetlistError):
        results(BRIDGE.replace(old, new), tmp_path)


def test_unparsed_line_fails(capsys):
    assert net_resistance.main([str(CASES / "net_garbled.spice")]) == 1
    assert "unparsed line: L1" in capsys.readouterr().err


def test_netlist_without_wire_resistors_fails(tmp_path):
    text = "\n".join(line for line in BRIDGE.splitlines() if not line.startswith("Rw"))
    with pytest.raises(net_resistance.NetlistError, match="no wire resistors"):
        results(text, tmp_path)


def test_missing_file_fails(tmp_path):
    assert net_resistance.main([str(tmp_path / "absent.spice")]) == 1
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "net_resistance.py"), str(tmp_path / "absent.spice")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "absent.spice" in result.stderr
