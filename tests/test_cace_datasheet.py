"""The CACE datasheet writer on small run folders built in tmp_path."""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "cace" / "te_comparator.yaml"
# written by make cace-forms from cace/te_comparator.yaml and cace/dt_comparator.changes.yaml
DT_DATASHEET = ROOT / "build" / "cace" / "dt_comparator" / "dt_comparator.yaml"


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load(ROOT / "cace" / "datasheet.py")
DatasheetError = datasheet.DatasheetError

RUN_NAME = "RUN_2026-12-26_03-53-31"
CONDITIONS = [("tt", "1.2", "27"), ("ss", "1.08", "125")]
TT = ("tt", 1.2, 27.0)
SS = ("ss", 1.08, 125.0)
PLOTS = ["delay_vs_vcm", "energy_vs_vdd", "offset_histogram", "kickback_waveform", "leakage_vs_temperature"]
TRANSIENT_COLUMNS = ["vcm", "delay", "sign", "energy", "energy_clk", "t_window", "b_diff"]

# vcm delay sign energy energy_clk t_window b_diff
TRANSIENT = {
    "tt": "0.7 1.9e-10 0.99 140 11 1.5e-10 6e-4\n1.1 2.1e-10 0.98 142 11 1.4e-10 2e-3\n",
    "ss": "0.7 3.0e-10 0.95 120 10 1.2e-10 5e-4\n0.98 2.8e-10 0.97 118 10 1.1e-10 1e-3\n",
}
# vcm idd idd_clk_high
LEAKAGE = {
    "tt": "0.7 2e-8 3e-6\n1.1 3e-8 4e-6\n",
    "ss": "0.7 2e-7 2e-6\n0.98 3e-7 3e-6\n",
}
SUMMARY = """\
# CACE summary for te_comparator

| Parameter | Tool | Result | Min Limit | Min Value | Typ Target | Typ Value | Max Limit | Max Value | Status |
| :-------- | :--- | :----- | --------: | --------: | ---------: | --------: | --------: | --------: | :----: |
| Delay | ngspice | delay | \u200b | \u200b | \u200b | \u200b | 350 ps | 300 ps | Pass \u2705 |
"""


# Run folder
def simulation(folder, conditions, data_name, data):
    folder.mkdir(parents=True)
    (folder / "conditions.yaml").write_text(yaml.safe_dump(conditions))
    (folder / data_name).write_text(data)
    return folder


def waveform(kick):
    lines = []
    for t in (18e-9, 20e-9, 25e-9, 30e-9, 36e-9):
        lines.append(f"{t:.4e} {kick:.4e} {t:.4e} {-kick:.4e} {t:.4e} 1.2")
    return "\n".join(lines) + "\n"


def make_run(tmp_path, kick_ss=5e-3, cell="te_comparator"):
    """A finished run at tt 1.2 V 27 C and ss 1.08 V 125 C; returns the run path holding it."""
    runs = tmp_path / "runs"
    run = runs / RUN_NAME
    run.mkdir(parents=True)
    (run / "summary.md").write_text(SUMMARY.replace("te_comparator", cell))
    parameters = run / "parameters"

    for n, (corner, vdd, temperature) in enumerate(CONDITIONS):
        base = {"corner": corner, "temperature": temperature, "vdd": vdd, "iterations": "1"}
        for name in ("delay", "energy"):
            simulation(parameters / name / f"run_{n}", base, f"transient_{n}.data", TRANSIENT[corner])

        points = (("0.3", 5e-10), ("0.5", 2e-10), (vdd, 2e-10))
        cmr = "".join(f"{vcm} {delay} 0.9 0 0 0 0\n" for vcm, delay in points)
        simulation(parameters / "common_mode_range" / f"run_{n}", base, f"transient_{n}.data", cmr)

        for name in ("leakage", "supply_current"):
            simulation(parameters / name / f"run_{n}", base, f"leakage_{n}.data", LEAKAGE[corner])

        kick = kick_ss if corner == "ss" else 4e-3
        folder = simulation(parameters / "kickback" / f"run_{n}", base, f"kickback_{n}.data",
                            f"0.7 {kick} 1e-3\n1.1 3e-3 1e-3\n")
        (folder / "kickback_0.txt").write_text(waveform(kick))
        (folder / "kickback_1.txt").write_text(waveform(3e-3))

        for seed in range(1, 31):
            sample = dict(base, vcm="1.1", iterations=float(seed))
            simulation(parameters / "offset" / f"run_{n}" / f"run_{seed - 1}", sample,
                       f"offset_{seed - 1}.data", f"{(seed - 15.5) * 1e-4:.6e}\n")
    return runs


def found(condition, rows, seed=None):
    entry = dict(zip(("corner", "vdd", "temperature"), condition))
    if seed is not None:
        entry["seed"] = seed
    return {"folder": None, "condition": entry, "rows": rows}


# Worst row of a condition
@pytest.mark.parametrize("order", [1, -1])
def test_per_condition_keeps_largest_delay(order):
    rows = [{"vcm": 0.7, "delay": 3e-10}, {"vcm": 1.1, "delay": 2e-10}][::order]
    value, vcm = datasheet.per_condition([found(TT, rows)], "delay", max)[TT]
    assert value == pytest.approx(300)
    assert vcm == 0.7


@pytest.mark.parametrize("order", [1, -1])
def test_per_condition_keeps_smallest_sign(order):
    rows = [{"vcm": 0.7, "sign": 0.9}, {"vcm": 1.1, "sign": 0.6}][::order]
    assert datasheet.per_condition([found(TT, rows)], "sign", min)[TT] == (0.6, 1.1)


def test_per_condition_tie_keeps_first():
    rows = [{"vcm": 0.9, "delay": 2e-10}, {"vcm": 0.7, "delay": 2e-10}]
    assert datasheet.per_condition([found(TT, rows)], "delay", max)[TT][1] == 0.9


def test_per_condition_separates_conditions():
    result = datasheet.per_condition([found(TT, [{"vcm": 0.7, "delay": 2e-10}]),
                                      found(SS, [{"vcm": 0.9, "delay": 3e-10}])], "delay", max)
    assert result[TT] == (pytest.approx(200), 0.7)
    assert result[SS] == (pytest.approx(300), 0.9)


# Worst condition and verdict
@pytest.mark.parametrize("order", [1, -1])
def test_worst_line_largest_over_conditions(order):
    values = dict([(TT, (200.0, 1.1)), (SS, (300.0, 0.7))][::order])
    line, verdict, _ = datasheet.worst_line("delay", ("max", 350), values, max)
    assert line == "| delay | at most 350 ps | 300 ps | ss 1.08 V 125 C, Vcm 0.7 V | met |"
    assert verdict == "met"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_line_smallest_over_conditions(order):
    values = dict([(TT, (0.98, 1.1)), (SS, (0.4, 0.7))][::order])
    line, verdict, miss = datasheet.worst_line("sign", ("min", 0.5), values, min)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells == ["sign at 2 mV", "at least 0.5", "0.4", "ss 1.08 V 125 C, Vcm 0.7 V", "missed"]
    assert verdict == "missed"
    assert miss.startswith("sign at 2 mV 0.4")
    assert miss.endswith("at ss 1.08 V 125 C, Vcm 0.7 V (at least 0.5)")


@pytest.mark.parametrize("name,limit,value,verdict", [
    ("delay", ("max", 350), 350.1, "missed"),
    ("delay", ("max", 350), 350.0, "met"),
    ("sign", ("min", 0.5), 0.499, "missed"),
    ("sign", ("min", 0.5), 0.5, "met"),
    ("kickback", ("max", 10), 10.01, "missed"),
    ("t_window", None, 1.0, "printed"),
])
def test_worst_line_verdict(name, limit, value, verdict):
    line = datasheet.worst_line(name, limit, {TT: (value, 0.7)}, max)
    assert line[1] == verdict
    assert line[0].endswith(f"| {verdict} |")


def test_worst_line_without_vcm():
    line = datasheet.worst_line("offset_sigma", ("max", 8), {TT: (2.5, None)}, max)[0]
    assert "| tt 1.20 V 27 C |" in line


def test_worst_line_needs_values():
    with pytest.raises(DatasheetError, match="no value of delay"):
        datasheet.worst_line("delay", ("max", 350), {}, max)


# Offset statistics
def test_offset_statistics_by_hand():
    # 15 samples at 1 mV and 15 at 5 mV: mean 3 mV, squared deviations 30 * 4 = 120 mV^2 over n - 1 = 29
    values = [1] * 15 + [5] * 15
    samples = [found(TT, [{"offset": value * 1e-3}], seed) for seed, value in enumerate(values, 1)]
    entry = datasheet.offset_statistics(samples)[TT]
    sigma = math.sqrt(120 / 29)
    assert entry["mean"] == pytest.approx(3)
    assert entry["sigma"] == pytest.approx(sigma)
    assert entry["low"] == pytest.approx(3 - 3 * sigma)
    assert entry["high"] == pytest.approx(3 + 3 * sigma)


def test_offset_statistics_seed_gap():
    seeds = list(range(1, 30)) + [31]
    samples = [found(TT, [{"offset": 1e-3 * seed}], seed) for seed in seeds]
    with pytest.raises(DatasheetError, match="seeds"):
        datasheet.offset_statistics(samples)


def test_offset_statistics_single_sample():
    with pytest.raises(DatasheetError):
        datasheet.offset_statistics([found(TT, [{"offset": 1e-3}], 1)])


def test_offset_statistics_needs_thirty_samples():
    samples = [found(TT, [{"offset": 1e-3 * seed}], seed) for seed in range(1, 30)]
    with pytest.raises(DatasheetError, match="29 offset samples"):
        datasheet.offset_statistics(samples)


# Simulation folders
def transient_run(tmp_path, data=None, **conditions):
    folder = tmp_path / RUN_NAME / "parameters" / "delay" / "run_0"
    base = {"corner": "tt", "temperature": "27", "vdd": "1.2", "iterations": "1", "vcm_points": "5"}
    base.update(conditions)
    simulation(folder, {key: value for key, value in base.items() if value is not None},
               "transient_0.data", TRANSIENT["tt"] if data is None else data)
    return tmp_path / RUN_NAME, folder


def test_simulations_reads_rows(tmp_path):
    run, folder = transient_run(tmp_path)
    [entry] = datasheet.simulations(run, "delay", TRANSIENT_COLUMNS)
    assert entry["folder"] == folder
    assert entry["condition"] == {"corner": "tt", "vdd": 1.2, "temperature": 27.0, "seed": 1}
    assert entry["rows"][1]["delay"] == 2.1e-10
    assert len(entry["rows"]) == 2


def test_simulations_skips_null_columns(tmp_path):
    run, _ = transient_run(tmp_path)
    [entry] = datasheet.simulations(run, "delay", ["vcm", "delay", "sign", None, None, None, None])
    assert set(entry["rows"][0]) == {"vcm", "delay", "sign"}


def test_simulations_reads_collated_samples(tmp_path):
    folder = tmp_path / RUN_NAME / "parameters" / "offset" / "run_0" / "run_5"
    conditions = {"corner": "tt", "temperature": "27", "vdd": "1.2", "iterations": 6.0}
    simulation(folder, conditions, "offset_5.data", "1.5e-3\n")
    [entry] = datasheet.simulations(tmp_path / RUN_NAME, "offset", ["offset"])
    assert entry["condition"]["seed"] == 6
    assert entry["rows"] == [{"offset": 1.5e-3}]


@pytest.mark.parametrize("data,message", [
    ("0.7 1.9e-10 0.99 14O 11 1.5e-10 6e-4\n", "is not a number"),
    ("0.7 1.9e-10 nan 140 11 1.5e-10 6e-4\n", "not finite"),
    ("0.7 1.9e-10 0.99 140 11 1.5e-10\n", "6 values for 7 variables"),
    ("", "no data row"),
    ("\n\n", "no data row"),
])
def test_simulations_bad_data(tmp_path, data, message):
    run, _ = transient_run(tmp_path, data)
    with pytest.raises(DatasheetError, match=message):
        datasheet.simulations(run, "delay", TRANSIENT_COLUMNS)


def test_simulations_missing_data_file(tmp_path):
    run, folder = transient_run(tmp_path)
    (folder / "transient_0.data").unlink()
    with pytest.raises(DatasheetError, match="0 data files"):
        datasheet.simulations(run, "delay", TRANSIENT_COLUMNS)


def test_simulations_two_data_files(tmp_path):
    run, folder = transient_run(tmp_path)
    (folder / "transient_1.data").write_text(TRANSIENT["tt"])
    with pytest.raises(DatasheetError, match="2 data files"):
        datasheet.simulations(run, "delay", TRANSIENT_COLUMNS)


@pytest.mark.parametrize("conditions,message", [
    ({"vdd": None}, "no corner, vdd or temperature"),
    ({"corner": None}, "no corner, vdd or temperature"),
    ({"temperature": "hot"}, "no corner, vdd or temperature"),
    ({"corner": "nokit"}, "corner nokit"),
])
def test_simulations_bad_conditions(tmp_path, conditions, message):
    run, _ = transient_run(tmp_path, **conditions)
    with pytest.raises(DatasheetError, match=message):
        datasheet.simulations(run, "delay", TRANSIENT_COLUMNS)


def test_simulations_missing_parameter(tmp_path):
    run, _ = transient_run(tmp_path)
    with pytest.raises(DatasheetError, match="no simulation of kickback"):
        datasheet.simulations(run, "kickback", ["vcm", "kickback", "kickback_diff"])


# Run folder and summary
def test_only_run(tmp_path):
    (tmp_path / RUN_NAME).mkdir()
    assert datasheet.only_run(tmp_path) == tmp_path / RUN_NAME


@pytest.mark.parametrize("names", [[], [RUN_NAME, "RUN_2026-12-27_08-00-00"]])
def test_only_run_needs_one(tmp_path, names):
    for name in names:
        (tmp_path / name).mkdir()
    with pytest.raises(DatasheetError, match=f"holds {len(names)} CACE runs"):
        datasheet.only_run(tmp_path)


def test_summary_table_cleans_cells(tmp_path):
    (tmp_path / "summary.md").write_text(SUMMARY)
    table = datasheet.summary_table(tmp_path)
    assert table.count("\n") == 3
    assert "| Delay | ngspice | delay |  |  |  |  | 350 ps | 300 ps | Pass |" in table
    assert "\u200b" not in table and "\u2705" not in table


@pytest.mark.parametrize("title,cell", [
    ("# CACE summary for te_comparator", "te_comparator"),
    ("# CACE Summary for dt_comparator", "dt_comparator"),
])
def test_run_cell(tmp_path, title, cell):
    (tmp_path / "summary.md").write_text(f"\n{title}\n\n**netlist source**: schematic\n")
    assert datasheet.run_cell(tmp_path) == cell


def test_run_cell_without_title(tmp_path):
    (tmp_path / "summary.md").write_text(SUMMARY.replace("# CACE summary for te_comparator", "# Summary"))
    with pytest.raises(DatasheetError, match="no title naming the cell"):
        datasheet.run_cell(tmp_path)


def test_summary_table_missing(tmp_path):
    with pytest.raises(DatasheetError, match="CACE did not finish"):
        datasheet.summary_table(tmp_path)


def test_summary_table_without_table(tmp_path):
    (tmp_path / "summary.md").write_text("# CACE summary\n\nNo parameters were run.\n| one line |\n")
    with pytest.raises(DatasheetError, match="no summary table"):
        datasheet.summary_table(tmp_path)


# Kick waveform
def test_kick_waveform(tmp_path):
    path = tmp_path / "kickback_0.txt"
    path.write_text("2e-08 1e-3 2e-08 -2e-3 2e-08 1.2\n\n")
    assert datasheet.kick_waveform(path) == [(2e-8, 1e-3, -2e-3, 1.2)]


def test_kick_waveform_five_columns(tmp_path):
    path = tmp_path / "kickback_0.txt"
    path.write_text(waveform(1e-3) + "3.6e-08 1e-3 3.6e-08 -1e-3 3.6e-08\n")
    with pytest.raises(DatasheetError, match="line 6: 5 columns"):
        datasheet.kick_waveform(path)


def test_kick_waveform_empty(tmp_path):
    path = tmp_path / "kickback_0.txt"
    path.write_text("")
    with pytest.raises(DatasheetError, match="is empty"):
        datasheet.kick_waveform(path)


# Whole datasheet
def test_build_writes_datasheet(tmp_path):
    out = tmp_path / "doc" / "te_comparator.md"
    misses = datasheet.build(make_run(tmp_path), DATASHEET, out, "make datasheet", "0123abc")
    assert misses == []
    for plot in PLOTS:
        assert (tmp_path / "doc" / "te_comparator" / f"{plot}.png").stat().st_size > 0

    text = out.read_text()
    assert f"one CACE run, {RUN_NAME}, of the sources at commit 0123abc" in text
    assert "made by `make datasheet`" in text
    assert "| delay | at most 350 ps | 300 ps | ss 1.08 V 125 C, Vcm 0.7 V | met |" in text
    assert "](te_comparator/offset_histogram.png)" in text
    assert "Missed at this run" not in text


def test_build_names_the_te_comparator(tmp_path):
    out = tmp_path / "te_comparator.md"
    datasheet.build(make_run(tmp_path), DATASHEET, out, "make datasheet", "0123abc")
    text = out.read_text()
    assert text.startswith("# TE comparator datasheet\n")
    assert ("the transconductance-enhanced comparator (blocks/te_comparator) on its schematic netlist, "
            "although") in text
    assert "assembled from its extracted group cells" in text
    assert "CLK is driven through two sg13g2_inv_4 in series" in text
    assert "rising edge of CLK1" in text
    assert "dt_comparator" not in text and "double-tail" not in text.lower()


def test_build_names_the_dt_comparator(tmp_path):
    out = tmp_path / "doc" / "dt_comparator.md"
    misses = datasheet.build(make_run(tmp_path, cell="dt_comparator"), DT_DATASHEET, out,
                             "make datasheet-dt", "0123abc")
    assert misses == []
    for plot in PLOTS:
        assert (tmp_path / "doc" / "dt_comparator" / f"{plot}.png").stat().st_size > 0

    text = out.read_text()
    assert text.startswith("# Double-tail comparator datasheet\n")
    assert "the double-tail comparator (blocks/dt_comparator) on its schematic netlist. The schematic was" in text
    assert "extracted group cells" not in text
    assert "with the double-tail symbol in place of the TE one." in text
    assert "CLK1 is the latch clock, CLK inverted" in text
    assert "| CLK1 window |" in text
    assert "made by `make datasheet-dt`" in text
    assert "](dt_comparator/delay_vs_vcm.png)" in text
    assert "te_comparator" not in text and "transconductance" not in text


@pytest.mark.parametrize("cell,sheet", [("dt_comparator", DATASHEET), ("te_comparator", DT_DATASHEET)])
def test_build_run_of_another_cell(tmp_path, cell, sheet):
    out = tmp_path / "comparator.md"
    with pytest.raises(DatasheetError, match=f"a run of {cell}, and {sheet} names"):
        datasheet.build(make_run(tmp_path, cell=cell), sheet, out, "make datasheet", "0123abc")
    assert not out.exists()


def test_build_unknown_cell(tmp_path):
    sheet = tmp_path / "other_comparator.yaml"
    sheet.write_text(DATASHEET.read_text().replace("name:           te_comparator", "name: other_comparator"))
    with pytest.raises(DatasheetError, match="other_comparator is not one of the comparators"):
        datasheet.build(make_run(tmp_path, cell="other_comparator"), sheet, tmp_path / "other.md",
                        "make datasheet", "0123abc")


def test_build_reports_a_miss(tmp_path):
    out = tmp_path / "te_comparator.md"
    misses = datasheet.build(make_run(tmp_path, kick_ss=12e-3), DATASHEET, out, "make datasheet", "0123abc")
    miss = "kickback 12 mV at ss 1.08 V 125 C, Vcm 0.7 V (at most 10 mV)"
    assert misses == [miss]
    assert f"Missed at this run: {miss}." in out.read_text()


def test_build_needs_delay(tmp_path):
    runs = make_run(tmp_path)
    shutil.rmtree(runs / RUN_NAME / "parameters" / "delay")
    with pytest.raises(DatasheetError, match="no simulation of delay"):
        datasheet.build(runs, DATASHEET, tmp_path / "te_comparator.md", "make datasheet", "0123abc")


def test_main_missing_run(tmp_path, monkeypatch, capsys):
    out = tmp_path / "te_comparator.md"
    monkeypatch.setattr(sys, "argv", ["datasheet.py", "--run", str(tmp_path / "runs"), "--datasheet",
                                      str(DATASHEET), "--out", str(out), "--command", "make datasheet",
                                      "--commit", "0123abc"])
    assert datasheet.main() == 1
    assert "datasheet.py:" in capsys.readouterr().err
    assert not out.exists()
