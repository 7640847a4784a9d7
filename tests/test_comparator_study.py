"""doc/comparator_study.py on the small inputs in tests/cases/study."""
import csv
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "study"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load(ROOT / "doc" / "comparator_study.py")
StudyError = study.StudyError


def place(work, cell, vdd, text):
    folder = study.run_folder(work, cell, vdd)
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def figure_lines(vdd, delays, energies):
    lines = []
    for vcm, delay, energy in zip(study.vcm_grid(vdd), delays, energies):
        values = [vcm, delay, 0.99, energy, 11.35, 150.3, 0.67]
        lines += [f"{name} = {value:.6e}" for name, value in zip(study.FIGURES, values)]
    return "\n".join(lines) + "\n"


def signoff_copy(tmp_path, cell):
    folder = tmp_path / "signoff" / cell
    shutil.copytree(CASES / "signoff" / "te_comparator", folder)
    report = json.loads((folder / "report.json").read_text())
    report["name"] = cell
    (folder / "report.json").write_text(json.dumps(report))
    return folder


# Worst over Vcm

@pytest.mark.parametrize("log, delay, delay_vcm, energy, energy_vcm", [
    ("rising.log", 217, 1.1, 141, 0.7),
    ("falling.log", 260, 0.7, 126, 0.9),
])
def test_worst_over_vcm_is_the_highest_in_either_order(tmp_path, log, delay, delay_vcm, energy, energy_vcm):
    folder = place(tmp_path, "te_comparator", 1.2, (CASES / log).read_text())
    rows = study.parse_log(folder, 1.2)
    assert len(rows) == 7
    assert study.worst(rows, "delay_ps")["delay_ps"] == pytest.approx(delay)
    assert study.worst(rows, "delay_ps")["vcm_v"] == pytest.approx(delay_vcm, abs=1e-6)
    assert study.worst(rows, "energy_fj")["energy_fj"] == pytest.approx(energy)
    assert study.worst(rows, "energy_fj")["vcm_v"] == pytest.approx(energy_vcm, abs=1e-6)


def test_lost_measures_the_bench_expects_pass(tmp_path):
    folder = place(tmp_path, "te_comparator", 1.2, (CASES / "rising.log").read_text())
    assert "Error: measure  tbp" in (folder / "run.log").read_text()
    study.parse_log(folder, 1.2)


# Runs that must fail

def test_missing_run_fails(tmp_path):
    place(tmp_path, "te_comparator", 1.2, (CASES / "rising.log").read_text())
    with pytest.raises(StudyError, match=r"dt_comparator/vdd_1v20 is missing"):
        study.read_runs(tmp_path, supplies=[1.2])


def test_garbled_figure_line_fails(tmp_path):
    folder = place(tmp_path, "te_comparator", 1.2, (CASES / "garbled.log").read_text())
    with pytest.raises(StudyError, match="garbled figure line: delay_ps = nan"):
        study.parse_log(folder, 1.2)


@pytest.mark.parametrize("old, new, message", [
    ("energy_fj = 1.370000e+02", "energy_fj = 1.370000e+02 fJ", "garbled figure line"),
    ("energy_fj = 1.370000e+02\n", "", "energy_clk_fj where energy_fj was due"),
    ("Note: Simulation executed", "Error: no such vector xdut.bp\nNote: Simulation executed",
     "ngspice reported an error"),
    (" meas tran tbp when", " meas tran tclk1 when", "ngspice reported an error"),
])
def test_damaged_log_fails(tmp_path, old, new, message):
    text = (CASES / "rising.log").read_text()
    assert old in text
    folder = place(tmp_path, "te_comparator", 1.2, text.replace(old, new, 1))
    with pytest.raises(StudyError, match=message):
        study.parse_log(folder, 1.2)


def test_log_of_another_vcm_grid_fails(tmp_path):
    folder = place(tmp_path, "te_comparator", 1.08, (CASES / "rising.log").read_text())
    with pytest.raises(StudyError, match="Vcm 0.766667 V printed where 0.7467 V was due"):
        study.parse_log(folder, 1.08)


# Sign-off reports

def test_report_figures_by_corner():
    signoff = study.read_signoff(CASES / "signoff" / "te_comparator", "te_comparator")
    assert signoff["corners"] == ["tt_1v20_27", "ss_1v08_125"]
    assert study.corner_figure(signoff, "delay", "ss_1v08_125") == pytest.approx(318.66)
    assert study.corner_figure(signoff, "sign", "ss_1v08_125") == pytest.approx(0.75345666667)
    assert study.corner_figure(signoff, "offset_3sigma", "tt_1v20_27") == pytest.approx((-19.0971, 20.6726), abs=1e-3)
    assert study.corner_figure(signoff, "leakage", "tt_1v20_27") is None
    assert study.offset_sigma(signoff) == ("tt_1v20_27", pytest.approx(6.6283, abs=1e-4))
    assert signoff["samples"] == 30
    assert signoff["limits"]["delay"] == "at most 350"


def test_report_without_spec_section_fails(tmp_path):
    folder = signoff_copy(tmp_path, "te_comparator")
    report = json.loads((folder / "report.json").read_text())
    del report["checks"]["spec"]
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(StudyError, match="no spec section"):
        study.read_signoff(folder, "te_comparator")


def test_report_without_offset_rows_fails(tmp_path):
    folder = signoff_copy(tmp_path, "te_comparator")
    values = folder / "spec" / "values.csv"
    kept = [line for line in values.read_text().splitlines(True) if not line.startswith("offset_sigma,")]
    values.write_text("".join(kept))
    with pytest.raises(StudyError, match="no offset_sigma on the schematic"):
        study.read_signoff(folder, "te_comparator")


def test_report_whose_figure_is_not_in_its_values_fails(tmp_path):
    folder = signoff_copy(tmp_path, "te_comparator")
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.delay.schematic"] = 290.0
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(StudyError, match="spec.delay.schematic = 290.0 is none of the values"):
        study.read_signoff(folder, "te_comparator")


def test_report_of_another_cell_fails():
    with pytest.raises(StudyError, match="report of 'te_comparator', not dt_comparator"):
        study.read_signoff(CASES / "signoff" / "te_comparator", "dt_comparator")


def test_report_of_an_older_netlist_fails(tmp_path):
    signoff = study.read_signoff(CASES / "signoff" / "te_comparator", "te_comparator")
    with pytest.raises(StudyError, match="te_comparator.spice is missing"):
        study.check_inputs(signoff, "te_comparator", root=tmp_path)
    for relative in ("build/blocks/te_comparator/te_comparator.spice", "build/benches/te_comparator/transient.spice"):
        (tmp_path / relative).parent.mkdir(parents=True)
        (tmp_path / relative).write_text("* netlist\n")
    with pytest.raises(StudyError, match="was made from another build/blocks/te_comparator/te_comparator.spice"):
        study.check_inputs(signoff, "te_comparator", root=tmp_path)


def test_missing_gm_eff_summary_fails(tmp_path):
    with pytest.raises(StudyError, match="g_m,eff summary .*summary.json is missing"):
        study.read_gm_eff(tmp_path / "summary.json", tmp_path / "gm_eff.png")


# Power at 500 MHz

def test_power_at_500_mhz():
    assert study.power_uw(140) == pytest.approx(70, rel=1e-3)


def test_document_holds_the_power_and_the_commit(tmp_path):
    work = tmp_path / "study"
    for vdd in study.SUPPLIES:
        place(work, "te_comparator", vdd, figure_lines(vdd, [200] * 7, [130, 135, 140, 138, 136, 134, 132]))
        place(work, "dt_comparator", vdd, figure_lines(vdd, [400] * 7, [280] * 7))
    runs = study.read_runs(work)
    signoffs = {cell: study.read_signoff(signoff_copy(tmp_path, cell), cell) for cell in study.CELLS}
    plot = tmp_path / "gm_eff.png"
    plot.write_bytes(b"")
    gm_eff = study.read_gm_eff(CASES / "gm_eff_summary.json", plot)
    text = study.document(runs, signoffs, gm_eff, work, tmp_path / "plots", plot, tmp_path / "study.md", "abc1234")
    assert "| power at 500 MHz (uW) | 276.62 | 72.2 | 140 | 70 |" in text
    assert "| energy per comparison (fJ) |  |  | 280 | 140 |" in text
    assert "doc/comparator_study.py at commit abc1234" in text
    assert "| 1.20 | 200 | 2 | 140 | 2 |" in text


def test_gm_eff_summary_lacking_a_figure_fails(tmp_path):
    summary = json.loads((CASES / "gm_eff_summary.json").read_text())
    del summary["dt"]["from_growth_us"]
    broken = tmp_path / "summary.json"
    broken.write_text(json.dumps(summary))
    plot = tmp_path / "gm_eff.png"
    plot.write_bytes(b"")
    with pytest.raises(StudyError, match="dt.from_growth_us"):
        study.read_gm_eff(broken, plot)


def test_latch_width_from_sizes(tmp_path):
    folder = tmp_path / "blocks" / "dt_comparator"
    folder.mkdir(parents=True)
    (folder / "sizes.tcl").write_text("namespace eval dt_comparator {\n    variable M0_w 3.6\n    variable M0_nf 1\n"
                                      "    variable M2_w 0.6\n    variable M2_nf 2\n}\n")
    assert study.latch_width("dt_comparator", root=tmp_path) == pytest.approx(4.8)
    (folder / "sizes.tcl").write_text("namespace eval dt_comparator {\n    variable M0_w 3.6\n}\n")
    with pytest.raises(StudyError, match="M0"):
        study.latch_width("dt_comparator", root=tmp_path)
