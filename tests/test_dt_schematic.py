"""The double-tail schematic against the script that types it out, and its netlist."""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "blocks" / "dt_comparator"


def test_schematic_is_the_script_output():
    typed = subprocess.run(["sh", "schematic.sh"], cwd=FOLDER, capture_output=True, text=True, check=True).stdout
    assert typed == (FOLDER / "dt_comparator.sch").read_text()


def test_netlist_connections():
    netlist = (ROOT / "build" / "blocks" / "dt_comparator" / "dt_comparator.spice").read_text()
    devices = {name: nodes.split() for name, nodes in re.findall(r"^X(M\w+) (\S+ \S+ \S+ \S+) sg13_lv_", netlist, re.M)}
    expected = {
        "M0": "OUTP OUTN T VDD", "M1": "OUTN OUTP T VDD", "M2": "OUTP OUTN VSS VSS", "M3": "OUTN OUTP VSS VSS",
        "M4": "BP CLK VDD VDD", "M5": "BN CLK VDD VDD", "M6": "BP INP X VSS", "M7": "BN INN X VSS",
        "M8": "OUTP BP VSS VSS", "M9": "OUTN BN VSS VSS", "M10": "X CLK VSS VSS", "M11": "T CLK1 VDD VDD",
        "MD0": "CLK1 CLK VSS VSS", "MD1": "CLK1 CLK VDD VDD",
    }
    assert devices == {name: nodes.split() for name, nodes in expected.items()}
    assert re.search(r"^\.subckt dt_comparator VDD VSS CLK INP INN OUTP OUTN$", netlist, re.M)
