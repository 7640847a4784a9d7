"""The TE comparator's device groups: their cases, their edge dummies and what cannot be drawn."""
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GROUPS = ROOT / "blocks" / "te_comparator" / "groups.tcl"
SIZES = ROOT / "blocks" / "te_comparator" / "sizes.tcl"
CASE_DIR = ROOT / "tests" / "cases" / "primitives"
NETLIST = ROOT / "build" / "blocks" / "te_comparator" / "te_comparator.spice"


# tclsh reading standard input goes on after an error, so the script is run from a file.
def tcl(script):
    path = ROOT / "build" / "test_groups_script.tcl"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"source {GROUPS}\n{script}\n")
    done = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


def check(changes):
    path = ROOT / "build" / "test_groups_sizes.tcl"
    path.parent.mkdir(exist_ok=True)
    text = SIZES.read_text()
    for name, value in changes.items():
        text, count = re.subn(rf"(variable {name}) \S+", rf"\g<1> {value}", text)
        assert count == 1, name
    path.write_text(text)
    return tcl(f"groups::check [groups::read_sizes {path}]")


def test_committed_cases_are_the_generators_output(tmp_path):
    done = subprocess.run(["tclsh", str(GROUPS), "--write", str(tmp_path)], capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    written = sorted(path.name for path in tmp_path.glob("*.tcl"))
    assert written == sorted(path.name for path in CASE_DIR.glob("*_te_*.tcl"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASE_DIR / name).read_text(), name


def edge_dummies(netlist):
    """(type, net, gate, w, l) of every device with both diffusions on one net and its gate on the bulk."""
    found = Counter()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("X") or not words[5].startswith("sg13_lv_"):
            continue
        drain, gate, source, bulk, model = words[1:6]
        if drain == source and gate == bulk:
            w = float(re.search(r"\bw=(\S+)u", line)[1])
            l = float(re.search(r"\bl=(\S+)u", line)[1])
            found[(model.removeprefix("sg13_lv_"), drain, gate, f"{w:g}", f"{l:g}")] += 1
    return found


def listed_dummies(script=""):
    code, out, err = tcl(f"{script}\nforeach dummy [groups::dummies [groups::read_sizes {SIZES}]] {{ puts $dummy }}")
    assert code == 0, err
    return Counter((kind, drain, gate, f"{float(w):g}", f"{float(l):g}")
                   for kind, drain, gate, w, l, cell in map(str.split, out.splitlines()))


def test_schematic_carries_exactly_the_edge_dummies_of_the_groups():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run make blocks first")
    assert edge_dummies(NETLIST.read_text()) == listed_dummies()


def test_a_dummy_missing_from_the_schematic_is_seen():
    # the input pair with the generator's edge dummies: four on X at the pair's finger size
    script = ("rename groups::cases groups::drawn\n"
              "proc groups::cases {sizes} {\n"
              "    set cases [groups::drawn $sizes]\n"
              "    dict set cases diffpair_te_input dummies edge\n"
              "    return $cases\n}")
    listed = listed_dummies(script)
    assert listed == Counter({("nmos", "X", "VSS", "0.75", "0.2"): 4})
    assert edge_dummies(NETLIST.read_text()) != listed
    extra = "XMEX1 X VSS X VSS sg13_lv_nmos w=0.75u l=0.2u ng=1 m=1\n"
    assert edge_dummies(NETLIST.read_text() + extra) != listed_dummies()


@pytest.mark.parametrize("changes, message", [
    ({"MD0_w": "1.0"}, "mosarray_te_clk1_n: MD0, MD2 differ in w"),
    ({"MD3_l": "0.15"}, "mosarray_te_clk1_p: MD1, MD3 differ in l"),
    ({"M1_w": "1.3"}, "crosspair_te_latch_p: M0, M1 differ in w"),
    ({"M5_nf": "2"}, "crosspair_te_latch_n: M4 and M5 differ in fingers"),
    ({"M9_l": "0.25"}, "diffpair_te_input: M8, M9 differ in l"),
    ({"M10_nf": "6"}, "6 fingers of M10-11 do not leave a quarter"),
    ({"M6_w": "0.145", "M7_w": "0.145"}, "mosarray_te_reset: mosarray:"),
    ({"M12_l": "0.125", "M13_l": "0.125"}, "mosarray_te_precharge: mosarray: l below"),
    ({"M8_nf": "3", "M9_nf": "3"}, "diffpair_te_input: mosarray: 3 fingers of A do not split over 4 places"),
])
def test_sizes_that_cannot_be_drawn_are_refused(changes, message):
    code, out, err = check(changes)
    assert code != 0 and message in err, err


def test_committed_sizes_can_be_drawn():
    code, out, err = check({})
    assert code == 0, err


def test_planted_half_width_can_still_be_drawn():
    code, out, err = check({"M8_nf": "4"})
    assert code == 0, err


@pytest.mark.parametrize("name, port, net", [
    ("diffpair_te_input", "S", "X"),
    ("diffpair_te_input", "GB", "INN"),
    ("crosspair_te_latch_p", "GA", "DN"),
    ("crosspair_te_latch_n", "DB", "DN"),
    ("mosarray_te_reset", "BP", "BP"),
])
def test_ports_map_to_block_nets(name, port, net):
    code, out, err = tcl(f"puts [groups::net {name} {port}]")
    assert code == 0 and out.strip() == net


def test_missing_or_garbled_sizes_fail(tmp_path):
    code, out, err = tcl(f"groups::read_sizes {tmp_path / 'absent.tcl'}")
    assert code != 0
    path = tmp_path / "sizes.tcl"
    path.write_text("namespace eval te_comparator {\n variable M0_w\n")
    code, out, err = tcl(f"groups::read_sizes {path}")
    assert code != 0
    path.write_text("namespace eval other { variable M0_w 1 }\n")
    code, out, err = tcl(f"groups::read_sizes {path}")
    assert code != 0 and "sets no te_comparator sizes" in err
    code, out, err = tcl("groups::cases {M0_w 1.0}")
    assert code != 0 and "the sizes have no" in err


def test_a_variable_without_a_value_fails(tmp_path):
    path = tmp_path / "sizes.tcl"
    path.write_text("namespace eval te_comparator {\n    variable M0_w\n    variable M0_l 0.13\n}\n")
    code, out, err = tcl(f"groups::read_sizes {path}")
    assert code != 0 and "declares M0_w without a value" in err
