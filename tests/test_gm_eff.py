"""The g_m,eff check on the synthetic runs of tests/cases/gm_eff and on one run of the bench."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import gm_eff
from gm_eff import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gm_eff"
DECKS = ROOT / "build" / "benches"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TOLERANCE = gm_eff.TOLERANCE

sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def runs(tmp_path):
    folders = {}
    for key in ("te", "dt"):
        folder = tmp_path / key
        folder.mkdir()
        shutil.copy(CASES / f"{key}_gm_eff.txt", folder / "gm_eff.txt")
        shutil.copy(CASES / f"{key}_log.txt", folder / "run.log")
        folders[key] = folder
    return folders


def edit(folder, change):
    """Rewrites gm_eff.txt with change(header, rows) applied to its fields."""
    path = folder / "gm_eff.txt"
    lines = path.read_text().splitlines()
    header, rows = lines[0].split(), [line.split() for line in lines[1:]]
    header, rows = change(header, rows)
    path.write_text("\n".join(" ".join(fields) for fields in [header] + rows) + "\n")


def set_column(folder, name, value):
    """Sets one vector to value(row fields, header) on every row."""
    def change(header, rows):
        index = header.index(name)
        for fields in rows:
            fields[index] = f"{value(fields, header):.10g}"
        return header, rows
    edit(folder, change)


def scale_latch_gm(folder, key, factor):
    form = gm_eff.FORMS[key]
    for device in form.nmos + form.pmos:
        name = form.column(device, "gm")
        set_column(folder, name, lambda fields, header, name=name: factor * float(fields[header.index(name)]))


def run_main(folders, tmp_path, capsys):
    summary = tmp_path / "summary.json"
    code = gm_eff.main(["--te", str(folders["te"]), "--dt", str(folders["dt"]), "--summary", str(summary)])
    out, err = capsys.readouterr()
    return code, out, err, summary


# Good runs

def test_synthetic_runs_pass(tmp_path, capsys):
    code, out, err, summary = run_main(runs(tmp_path), tmp_path, capsys)
    assert code == 0, err
    assert len(re.findall(r"ratio 1\.0000, pass;", out)) == 2
    results = json.loads(summary.read_text())
    assert results["tolerance"] == TOLERANCE
    for key in ("te", "dt"):
        assert results[key]["ratio"] == pytest.approx(1, abs=1e-6)


def test_double_tail_figure_by_hand(tmp_path):
    # C_out = 20 fF load + drain junctions of M0, M2 and M8 (0.5 fF each) + the M0-1 gate-drain
    # overlaps (0.25 fF each), which span OUTP and OUTN and count twice: 22.5 fF.
    # gm 150 + 60 uS less gds 10 + 5 + 2 uS leaves 193 uS, so tau = 22.5 fF / 193 uS = 116.58 ps.
    results = gm_eff.check(runs(tmp_path))["dt"]
    assert results["c_out_ff"] == pytest.approx(22.5, rel=1e-6)
    assert results["tau_ps"] == pytest.approx(116.58, rel=1e-4)
    assert results["c_out_ff"] / results["tau_ps"] * 1e3 == pytest.approx(193.0, rel=1e-4)
    assert results["from_growth_us"] == pytest.approx(210.0, rel=1e-4)
    assert results["expression_us"] == pytest.approx(210.0, rel=1e-6)


def test_te_figure_by_hand(tmp_path):
    # OUT node 20 + 2*0.5 + 2*0.2 fF and D node 3*0.5 + 2*0.2 fF, the D node at 0.6 of OUT:
    # 22.54 fF. gm 150 + 0.6*200 uS less gds 15 + 0.6*(8 + 1) uS leaves 249.6 uS: tau 90.30 ps.
    results = gm_eff.check(runs(tmp_path))["te"]
    assert results["d_to_out"] == pytest.approx(0.6, rel=1e-6)
    assert results["c_out_ff"] == pytest.approx(22.54, rel=1e-6)
    assert results["tau_ps"] == pytest.approx(90.30, rel=1e-4)
    assert results["from_gm_us"] == pytest.approx(270.0, rel=1e-6)
    assert results["expression_us"] == pytest.approx(350.0, rel=1e-6)


def test_cases_match_their_generator(tmp_path):
    make_cases.main(tmp_path)
    for name in ("te_gm_eff.txt", "te_log.txt", "dt_gm_eff.txt", "dt_log.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# Disagreements

@pytest.mark.parametrize("key", ["te", "dt"])
@pytest.mark.parametrize("ratio, passes", [
    (1 + TOLERANCE + 0.005, False), (1 - TOLERANCE - 0.005, False),
    (1 + TOLERANCE - 0.005, True), (1 - TOLERANCE + 0.005, True),
])
def test_tolerance_edges(tmp_path, capsys, key, ratio, passes):
    folders = runs(tmp_path)
    scale_latch_gm(folders[key], key, 1 / ratio)
    code, out, err, summary = run_main(folders, tmp_path, capsys)
    assert json.loads(summary.read_text())[key]["ratio"] == pytest.approx(ratio, rel=1e-6)
    if passes:
        assert code == 0, err
    else:
        assert code == 1
        assert f"differ by more than {TOLERANCE:.0%} for {gm_eff.FORMS[key].title}" in err


@pytest.mark.parametrize("key", ["te", "dt"])
def test_factor_two_fails(tmp_path, capsys, key):
    folders = runs(tmp_path)
    scale_latch_gm(folders[key], key, 2)
    code, out, err, _ = run_main(folders, tmp_path, capsys)
    assert code == 1 and "differ by more than" in err


@pytest.mark.parametrize("key", ["te", "dt"])
def test_nmos_read_as_pmos_fails(tmp_path, capsys, key):
    form = gm_eff.FORMS[key]
    folders = runs(tmp_path)
    for nmos, pmos in zip(form.nmos, form.pmos):
        source = form.column(nmos, "gm")
        set_column(folders[key], form.column(pmos, "gm"),
                   lambda fields, header, source=source: float(fields[header.index(source)]))
    code, out, err, _ = run_main(folders, tmp_path, capsys)
    assert code == 1 and "differ by more than" in err


# Runs the check cannot use

def test_missing_file(tmp_path, capsys):
    folders = runs(tmp_path)
    (folders["te"] / "gm_eff.txt").unlink()
    code, out, err, _ = run_main(folders, tmp_path, capsys)
    assert code == 1 and "gm_eff.txt is missing" in err


def test_missing_log(tmp_path):
    folders = runs(tmp_path)
    (folders["dt"] / "run.log").unlink()
    with pytest.raises(CheckError, match="run.log is missing"):
        gm_eff.check(folders)


def test_garbled_field(tmp_path):
    folders = runs(tmp_path)

    def change(header, rows):
        rows[40][3] = "0.6.1"
        return header, rows
    edit(folders["dt"], change)
    with pytest.raises(CheckError, match=r"gm_eff.txt:42: a field is not a number"):
        gm_eff.check(folders)


def test_short_line(tmp_path):
    folders = runs(tmp_path)

    def change(header, rows):
        rows[10] = rows[10][:-1]
        return header, rows
    edit(folders["te"], change)
    with pytest.raises(CheckError, match=r"gm_eff.txt:12: \d+ fields for \d+ vectors"):
        gm_eff.check(folders)


def test_missing_vector(tmp_path):
    folders = runs(tmp_path)
    name = gm_eff.FORMS["te"].column("m4", "gm")

    def change(header, rows):
        index = header.index(name)
        return header[:index] + header[index + 1:], [fields[:index] + fields[index + 1:] for fields in rows]
    edit(folders["te"], change)
    with pytest.raises(CheckError, match=re.escape(f"lacks 1 vectors, first {name}")):
        gm_eff.check(folders)


@pytest.mark.parametrize("key", ["te", "dt"])
def test_no_growth(tmp_path, key):
    folders = runs(tmp_path)
    set_column(folders[key], "v(outp)", lambda fields, header: 0.601)
    set_column(folders[key], "v(outn)", lambda fields, header: 0.599)
    with pytest.raises(CheckError, match="no growth found"):
        gm_eff.check(folders)


def test_ngspice_error_in_log(tmp_path):
    folders = runs(tmp_path)
    with open(folders["te"] / "run.log", "a") as log:
        log.write("Error: no such vector xdut.dp\n")
    with pytest.raises(CheckError, match="ngspice reports"):
        gm_eff.check(folders)


def test_swapped_folders(tmp_path):
    folders = runs(tmp_path)
    with pytest.raises(CheckError, match="not of the TE comparator"):
        gm_eff.check({"te": folders["dt"], "dt": folders["te"]})


# The bench itself

def test_bench_runs_agree(tmp_path):
    processes = {}
    for key, block in (("te", "te_comparator"), ("dt", "dt_comparator")):
        deck = DECKS / block / "gm_eff.spice"
        if not deck.exists():
            pytest.fail(f"{deck.relative_to(ROOT)} is missing: run make benches first")
        folder = tmp_path / block
        folder.mkdir()
        shutil.copy(deck, folder)
        shutil.copy(KIT / ".spiceinit", folder)
        # PDK names another kit on this machine, and the kit's .spiceinit reads it.
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        log = open(folder / "run.log", "w")
        processes[key] = (folder, log, subprocess.Popen(["ngspice", "-b", "gm_eff.spice"], cwd=folder,
                                                         env=env, stdout=log, stderr=subprocess.STDOUT))
    try:
        for key, (folder, log, process) in processes.items():
            assert process.wait(timeout=120) == 0, f"ngspice failed in {folder}"
    finally:
        for folder, log, process in processes.values():
            if process.poll() is None:
                process.kill()
            log.close()
    for folder, _, _ in processes.values():
        text = (folder / "run.log").read_text()
        assert re.search(r"^decided = 1\.0+e\+00$", text, re.M), f"{folder}: no decision"
    results = gm_eff.check({key: folder for key, (folder, _, _) in processes.items()})
    for key in ("te", "dt"):
        assert abs(results[key]["ratio"] - 1) <= TOLERANCE, results[key]
