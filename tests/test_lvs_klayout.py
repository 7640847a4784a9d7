import importlib.util
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "checks" / "lvs_klayout.py"

spec = importlib.util.spec_from_file_location("lvs_klayout", SCRIPT)
lvs_klayout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lvs_klayout)

ROOT = SCRIPT.parent.parent
FIXTURES = ROOT / "tests" / "fixtures" / "lvs_klayout"
CASE_NETLIST = ROOT / "tests" / "cases" / "lvs_klayout" / "mosarray_n_w1_nf2.spice"
PRIMITIVES = ROOT / "build" / "primitives"
MERGED_NETLIST = PRIMITIVES / "primitives.spice"
CELL = "mosarray_n_w1_nf2"


# Helpers
def place(folder, log=None, report=None):
    """Lay captured kit output into folder under the names run_lvs.py gives it."""
    folder.mkdir(parents=True, exist_ok=True)
    if log:
        shutil.copy(FIXTURES / (log + ".log.txt"), folder / (CELL + ".log"))
    if report:
        shutil.copy(FIXTURES / (report + ".lvsdb.txt"), folder / (CELL + ".lvsdb"))
    return folder


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def built_gds():
    gds = PRIMITIVES / CELL / (CELL + ".gds")
    assert gds.is_file(), "%s is missing, run make primitives first" % gds
    assert MERGED_NETLIST.is_file(), "%s is missing, run make primitives first" % MERGED_NETLIST
    return gds


def fake_kit(tmp_path, body):
    script = tmp_path / "run_lvs.py"
    script.write_text("import sys, time\n" + body)
    return script


# Verdict from captured output
def test_match_passes(tmp_path):
    assert lvs_klayout.judge(place(tmp_path, "match", "match"), CELL) == (True, "")


def test_width_mismatch_fails_with_details(tmp_path):
    ok, reason = lvs_klayout.judge(place(tmp_path, "width", "width"), CELL)
    assert not ok
    assert reason.startswith("netlists do not match")
    assert "schematic device A1 sg13_lv_nmos L=0.13 W=2.5" in reason
    assert "layout device $1 sg13_lv_nmos L=0.13 W=2 " in reason


def test_missing_report_fails(tmp_path):
    ok, reason = lvs_klayout.judge(place(tmp_path, log="match"), CELL)
    assert not ok and reason.startswith("no report")


def test_missing_log_fails(tmp_path):
    ok, reason = lvs_klayout.judge(place(tmp_path, report="match"), CELL)
    assert not ok and reason.startswith("no log")


def test_garbled_report_fails(tmp_path):
    text = (FIXTURES / "match.lvsdb.txt").read_text()
    for name, garbled in (("junk", "not a report\n"), ("cut", text[:len(text) // 2]), ("empty", "")):
        folder = place(tmp_path / name, log="match")
        (folder / (CELL + ".lvsdb")).write_text(garbled)
        ok, reason = lvs_klayout.judge(folder, CELL)
        assert not ok, name
        assert "report" in reason, name


def test_garbled_log_fails(tmp_path):
    lines = (FIXTURES / "match.log.txt").read_text().splitlines(keepends=True)
    silent = [line for line in lines if "Netlists match" not in line]
    doubled = lines + [line.replace("INFO : Congratulations! Netlists match.", "ERROR : Netlists don't match")
                       for line in lines if "Netlists match" in line]
    for name, garbled in (("silent", silent), ("doubled", doubled), ("empty", [])):
        folder = place(tmp_path / name, report="match")
        (folder / (CELL + ".log")).write_text("".join(garbled))
        ok, reason = lvs_klayout.judge(folder, CELL)
        assert not ok, name
        assert "verdict" in reason, name


def test_log_and_report_disagree_fails(tmp_path):
    ok, reason = lvs_klayout.judge(place(tmp_path, "match", "width"), CELL)
    assert not ok and reason.startswith("log says match but report disagrees")


# Run handling with a stand-in for run_lvs.py
def test_kit_exit_code_fails(tmp_path):
    # The stand-in leaves a matching log and report, then exits non-zero
    kit = fake_kit(tmp_path, (
        "import shutil\n"
        "run_dir = sys.argv[sys.argv.index('--run_dir') + 1]\n"
        "shutil.copy(%r, run_dir + '/%s.log')\n"
        "shutil.copy(%r, run_dir + '/%s.lvsdb')\n"
        "sys.exit(3)\n") % (str(FIXTURES / "match.log.txt"), CELL, str(FIXTURES / "match.lvsdb.txt"), CELL))
    folder = tmp_path / "run"
    ok, reason = lvs_klayout.run_cell(kit, tmp_path / (CELL + ".gds"), CASE_NETLIST, folder)
    assert (folder / (CELL + ".log")).is_file()
    assert not ok and reason.startswith("run_lvs.py exited with 3")


def test_old_results_are_cleared(tmp_path):
    kit = fake_kit(tmp_path, "")
    folder = place(tmp_path / "run", "match", "match")
    ok, reason = lvs_klayout.run_cell(kit, tmp_path / (CELL + ".gds"), CASE_NETLIST, folder)
    assert not ok and reason.startswith("no log")


def test_timeout_fails(tmp_path):
    kit = fake_kit(tmp_path, "time.sleep(60)\n")
    start = time.monotonic()
    ok, reason = lvs_klayout.run_cell(kit, tmp_path / (CELL + ".gds"), CASE_NETLIST, tmp_path / "run", timeout=1)
    assert not ok and reason == "run_lvs.py timed out after 1 s"
    assert time.monotonic() - start < 30


# Command line
def test_missing_gds_fails(tmp_path):
    result = run_script("--netlist", CASE_NETLIST, "--out", tmp_path / "out", tmp_path / "absent.gds")
    assert result.returncode == 1
    assert result.stdout.splitlines() == [
        "fail absent: no GDS %s" % (tmp_path / "absent.gds"),
        "lvs-klayout: 0 of 1 cells match",
    ]


def test_no_gds_fails(tmp_path):
    result = run_script("--netlist", CASE_NETLIST, "--out", tmp_path / "out")
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "lvs-klayout: 0 of 0 cells match"


def test_missing_netlist_fails(tmp_path):
    gds = tmp_path / (CELL + ".gds")
    gds.write_bytes(b"")
    result = run_script("--netlist", tmp_path / "absent.spice", "--out", tmp_path / "out", gds)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0].startswith("fail %s: no netlist" % CELL)


# Real runs of the kit on a built cell
def test_small_cell_matches_merged_netlist(tmp_path):
    result = run_script("--netlist", MERGED_NETLIST, "--out", tmp_path, built_gds())
    assert result.stdout.splitlines() == ["pass " + CELL, "lvs-klayout: 1 of 1 cells match"], result.stdout
    assert result.returncode == 0


def test_small_cell_matches_case_netlist(tmp_path):
    result = run_script("--netlist", CASE_NETLIST, "--out", tmp_path, built_gds())
    assert result.stdout.splitlines() == ["pass " + CELL, "lvs-klayout: 1 of 1 cells match"], result.stdout
    assert result.returncode == 0


def test_width_change_in_merged_netlist_fails(tmp_path):
    gds = built_gds()
    lines = MERGED_NETLIST.read_text().splitlines(keepends=True)

    # Widen the first device of the small cell's subckt by 0.5 um
    inside = changed = False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", CELL]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and re.search(r"\bw=", line, re.IGNORECASE):
            lines[index] = re.sub(r"\b([wW])=([0-9.]+)u",
                                  lambda match: "%s=%gu" % (match.group(1), float(match.group(2)) + 0.5), line)
            changed = lines[index] != line
            break
    assert changed, "no device width found in subckt %s" % CELL

    netlist = tmp_path / "primitives.spice"
    netlist.write_text("".join(lines))
    result = run_script("--netlist", netlist, "--out", tmp_path / "out", gds)
    assert result.returncode == 1
    assert result.stdout.startswith("fail %s: netlists do not match" % CELL), result.stdout


# Schematic side in the runset's form
def test_kit_calls_become_mosfet_cards():
    text = (".subckt cell D G S B\n"
            "XA1 D G S B sg13_lv_nmos w=1.0u l=0.13u\n"
            "XB1 S G D B sg13_lv_pmos w=2.0u l=0.15u\n"
            "X0 D G S B other_cell\n"
            ".ends\n")
    assert lvs_klayout.kit_netlist(text).splitlines() == [
        ".subckt cell D G S B",
        "MA1 D G S B sg13_lv_nmos w=1.0u l=0.13u",
        "MB1 S G D B sg13_lv_pmos w=2.0u l=0.15u",
        "X0 D G S B other_cell",
        ".ends",
    ]


def test_only_devices_on_one_net_are_left_out():
    text = ("XDUMMYLEFT B B B B sg13_lv_nmos w=1u l=0.13u\n"
            "XHALF B B B D sg13_lv_nmos w=1u l=0.13u\n"
            "XHALF2 D B B B sg13_lv_nmos w=1u l=0.13u\n")
    assert [line.split()[0] for line in lvs_klayout.kit_netlist(text).splitlines()] == ["MHALF", "MHALF2"]


def test_continued_call_is_joined():
    text = "XA1 D G S B\n+ sg13_lv_nmos w=1u l=0.13u\n"
    assert lvs_klayout.kit_netlist(text).splitlines() == ["MA1 D G S B sg13_lv_nmos w=1u l=0.13u"]


@pytest.mark.parametrize("text", [
    "XA1 D G S sg13_lv_nmos w=1u l=0.13u\n",
    "XA1 D G S B C sg13_lv_nmos w=1u l=0.13u\n",
    "+ w=1u\n",
])
def test_garbled_kit_call_fails(text):
    with pytest.raises(lvs_klayout.ResultError):
        lvs_klayout.kit_netlist(text)


def test_cell_with_dummies_matches_merged_netlist(tmp_path):
    cell = "mosarray_p_abba_w1_nf4"
    gds = PRIMITIVES / cell / (cell + ".gds")
    assert gds.is_file(), "%s is missing: run make primitives first" % gds
    assert "XDUMMYLEFT B B B B" in MERGED_NETLIST.read_text()
    result = run_script("--netlist", MERGED_NETLIST, "--out", tmp_path, gds)
    assert result.stdout.splitlines() == ["pass " + cell, "lvs-klayout: 1 of 1 cells match"], result.stdout
