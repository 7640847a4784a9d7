"""Wiring capacitance by net from an extracted netlist."""
import json
import subprocess
import sys
from pathlib import Path

import pytest
import wiring_cap
from spice_lines import SpiceError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "checks" / "wiring_cap.py"
PAIR = ROOT / "tests" / "cases" / "wiring_cap" / "pair.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_pieces_count_as_their_net_and_a_net_to_itself_is_left_out():
    ports, pairs = wiring_cap.read(PAIR.read_text(), "pair")
    assert ports == ["DA", "DB", "S", "B"]
    assert pairs == {("DA", "S"): pytest.approx(2.0), ("DB", "S"): pytest.approx(1.0),
                     ("B", "DB"): pytest.approx(0.25), ("B", "S"): pytest.approx(0.1)}
    by_net = wiring_cap.totals(pairs)
    assert by_net == {"DA": pytest.approx(2.0), "DB": pytest.approx(1.25),
                      "S": pytest.approx(3.1), "B": pytest.approx(0.35)}


def test_report_lists_the_larger_part_first_in_either_order(tmp_path):
    text = PAIR.read_text()
    swapped = text.replace("Cw1 DA S 0.5f", "Cw1 DA S 0.5f\nCw6 DB S 3f")
    for netlist in (text, swapped):
        path = tmp_path / "pair.spice"
        path.write_text(netlist)
        done = run(path, "--nets", "S", "--json", tmp_path / "out.json")
        assert done.returncode == 0, done.stderr
        line = done.stdout.splitlines()[1].split(None, 2)
        first, second = line[2].split(", ")[:2]
        larger = "DB" if "Cw6" in netlist else "DA"
        assert first.startswith(larger), line
        figures = json.loads((tmp_path / "out.json").read_text())
        assert figures["nets"]["S"] == pytest.approx(6.1 if "Cw6" in netlist else 3.1)


@pytest.mark.parametrize("text, message", [
    ("", "no whole .subckt"),
    (".subckt pair A B\nC1 A B 1f\n", "no whole .subckt"),
    (".subckt pair A B\nC1 A B one\n.ends\n", "not a number"),
    (".subckt pair A B\nC1 A 1f\n.ends\n", "two nodes and a value"),
    (".subckt pair A B\nD1 A B diode\n.ends\n", "unexpected card D1"),
    ("C1 A B 1f\n.subckt pair A B\n.ends\n", "outside the subcircuit"),
    (".subckt pair A B\n.ends\n.subckt other A\n.ends\n", "a second .subckt"),
    (".subckt other A B\n.ends\n", "not pair"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        wiring_cap.read(text, "pair")


def test_command_fails_on_a_missing_file_or_net(tmp_path):
    done = run(tmp_path / "absent.spice")
    assert done.returncode != 0 and "FAIL" in done.stderr
    done = run(PAIR, "--nets", "DA,X")
    assert done.returncode != 0 and "no net X" in done.stderr


def test_command_reports_every_port_by_default():
    done = run(PAIR, "--cell", "pair")
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()[1:]] == ["DA", "DB", "S", "B"]
