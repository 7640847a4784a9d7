import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE = ROOT / "blocks" / "te_comparator" / "size.tcl"
CASES = ROOT / "tests" / "cases" / "size"
START = CASES / "start.tcl"
START_DRAWN = CASES / "start_drawn.tcl"
FAKE = CASES / "fake_transient.spice"

# Relative bands around 1, each well inside a factor of 2. At L = 0.13 um the square law of (8)
# reads about a quarter above the kit's gm, so its band is wider.
T0_TOLERANCE = 0.25
GM_EFF_TOLERANCE = 0.2
SATURATION_TOLERANCE = 0.35


def tcl(script):
    """Runs script after sourcing size.tcl; returns stdout, fails on a Tcl error."""
    done = subprocess.run(["tclsh"], input=f"source {SIZE}\n{script}\n", capture_output=True,
                          text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return done.stdout


def tcl_error(script):
    """Runs script and returns the Tcl error message it must raise."""
    output = tcl(f"if {{[catch {{{script}}} message]}} {{puts \"ERROR $message\"}} else {{puts OK}}")
    assert output.startswith("ERROR "), f"no error from: {script}\n{output}"
    return output[len("ERROR "):]


def size(*arguments):
    return subprocess.run(["tclsh", str(SIZE), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def record(corner, value, vcm="0.7", seed="", name="delay_ps", bench="transient", run="r"):
    return (f"[dict create bench {bench} corner {corner} seed {{{seed}}} vcm {{{vcm}}} analysis 1 "
            f"occurrence 1 name {name} value {{{value}}} run {run}]")


def judge(row, records, **changes):
    """Judges one row of size.tcl; changes override row fields (for example corners)."""
    edits = "".join(f" dict set row {key} {{{value}}};" for key, value in changes.items())
    output = tcl(f"set row [dict get $size::rows {row}];{edits}\n"
                 f"set result [size::judge_row $row [list {' '.join(records)}]]\n"
                 "dict for {key value} $result {puts \"$key\\t$value\"}")
    result = dict(line.split("\t", 1) for line in output.splitlines())
    return result


# Rows: a case just past each bound

@pytest.mark.parametrize("row,name,corner,below,above,lower_is_better", [
    ("delay", "delay_ps", "ss_1v08_125", 349.99, 350.01, True),
    ("energy", "energy_fj", "tt_1v20_27", 149.99, 150.01, True),
    ("leakage", "idd_ua", "ff_1v32_125", 0.999, 1.001, True),
    ("kickback", "kickback_mv", "ff_1v32_m40", 9.99, 10.01, True),
    ("sign", "sign_ratio", "ss_1v08_125", 0.4999, 0.5001, False),
    ("t_window", "t_window_ps", "fs_1v08_m40", -0.01, 0.01, False),
])
def test_row_limit(row, name, corner, below, above, lower_is_better):
    bench = {"leakage": "leakage", "kickback": "kickback"}.get(row, "transient")
    results = {value: judge(row, [record(corner, value, name=name, bench=bench)], corners=corner)
               for value in (below, above)}
    passing, failing = (below, above) if lower_is_better else (above, below)
    assert results[failing]["status"] == "misses limit"
    assert float(results[failing]["margin_limit"]) < 0
    assert results[passing]["status"] != "misses limit"
    assert float(results[passing]["margin_limit"]) > 0


@pytest.mark.parametrize("row,name,corner,target,lower_is_better", [
    ("delay", "delay_ps", "ss_1v08_m40", 315, True),
    ("energy", "energy_fj", "tt_1v20_27", 140, True),
    ("sign", "sign_ratio", "ss_1v08_125", 0.6, False),
    ("t_window", "t_window_ps", "tt_1v08_m40", 20, False),
])
def test_row_target(row, name, corner, target, lower_is_better):
    step = 0.001 * target
    below = judge(row, [record(corner, target - step, name=name)], corners=corner)
    above = judge(row, [record(corner, target + step, name=name)], corners=corner)
    meets, misses = (below, above) if lower_is_better else (above, below)
    assert meets["status"] == "meets target"
    assert misses["status"] == "misses target"


def test_window_at_zero_misses():
    result = judge("t_window", [record("fs_1v08_m40", 0, name="t_window_ps")], corners="fs_1v08_m40")
    assert result["status"] == "misses limit"


def offset_records(corner, values):
    return [record(corner, value, seed=seed, name="offset_mv", bench="offset", run=f"o/{corner}/s{seed}")
            for seed, value in enumerate(values, start=1)]


def spread(sigma, mean=0.0):
    """Two samples with exactly this sample sigma and mean."""
    half = sigma / 2 ** 0.5
    return [mean - half, mean + half]


def test_offset_sigma_limit():
    for sigma, status in [(7.99, "misses target"), (8.01, "misses limit"), (6.99, "meets target")]:
        result = judge("offset_sigma", offset_records("tt_1v20_27", spread(sigma)), corners="tt_1v20_27")
        assert result["status"] == status, sigma
        assert float(result["worst"]) == pytest.approx(sigma)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_3sigma_limit(sign):
    sigma = 6.0
    for mean, status in [(5.99, "meets target"), (6.01, "misses limit")]:
        result = judge("offset_3sigma", offset_records("tt_1v20_27", spread(sigma, sign * mean)),
                       corners="tt_1v20_27")
        assert result["status"] == status, (sign, mean)
        assert float(result["worst"]) == pytest.approx(sign * (mean + 3 * sigma))


# Rows: the worst of unequal figures, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_delay_worst_corner(order):
    records = [record("ss_1v08_m40", 340), record("ss_1v08_125", 330, run="hot")][::order]
    result = judge("delay", records, corners="ss_1v08_m40 ss_1v08_125")
    assert float(result["worst"]) == 340
    assert result["crossing"].startswith("ss_1v08_m40")


@pytest.mark.parametrize("order", [1, -1])
def test_delay_worst_vcm(order):
    records = [record("ss_1v08_m40", 300, vcm="0.7"), record("ss_1v08_m40", 310, vcm="0.98"),
               record("ss_1v08_125", 200)][::order]
    result = judge("delay", records, corners="ss_1v08_m40 ss_1v08_125")
    assert float(result["worst"]) == 310
    assert result["crossing"] == "ss_1v08_m40, Vcm 0.98 V"


@pytest.mark.parametrize("order", [1, -1])
def test_sign_worst_is_smallest(order):
    records = [record("ss_1v08_125", 0.7, vcm="0.7", name="sign_ratio"),
               record("ss_1v08_m40", 0.55, vcm="0.84", name="sign_ratio"),
               record("tt_1v20_27", 0.9, vcm="1.1", name="sign_ratio")][::order]
    result = judge("sign", records, corners="ss_1v08_125 ss_1v08_m40 tt_1v20_27")
    assert float(result["worst"]) == 0.55
    assert "ss_1v08_m40" in result["crossing"] and "Vcm 0.84 V" in result["crossing"]


@pytest.mark.parametrize("order", [1, -1])
def test_offset_sigma_worst_corner(order):
    corners = ["tt_1v20_27", "ss_1v08_125"]
    records = offset_records("tt_1v20_27", spread(5.0)) + offset_records("ss_1v08_125", spread(7.5))
    result = judge("offset_sigma", records[::order], corners=" ".join(corners[::order]))
    assert float(result["worst"]) == pytest.approx(7.5)
    assert result["crossing"].startswith("ss_1v08_125")
    assert result["run"] == "o/ss_1v08_125"


# Rows: missing or garbled input

def test_row_missing_corner_fails():
    message = tcl_error(f"size::judge_row [dict get $size::rows delay] [list {record('ss_1v08_m40', 300)}]")
    assert "ss_1v08_125" in message


def test_row_garbled_value_fails():
    records = " ".join([record("ss_1v08_m40", "3.0e2x"), record("ss_1v08_125", 300)])
    message = tcl_error(f"size::judge_row [dict get $size::rows delay] [list {records}]")
    assert "3.0e2x" in message


def test_offset_single_sample_fails():
    records = " ".join(offset_records("tt_1v20_27", [3.0]))
    tcl_error(f"set row [dict get $size::rows offset_sigma]; dict set row corners tt_1v20_27\n"
              f"size::judge_row $row [list {records}]")


def test_offset_repeated_seed_fails():
    records = " ".join(offset_records("tt_1v20_27", [3.0, 4.0]) + offset_records("tt_1v20_27", [5.0]))
    message = tcl_error(f"set row [dict get $size::rows offset_sigma]; dict set row corners tt_1v20_27\n"
                        f"size::judge_row $row [list {records}]")
    assert "seed 1" in message


@pytest.mark.parametrize("order", [1, -1])
def test_choose_prefers_target_then_margin(order):
    judged = [("1", "qualifies 0 within 1 score 0.5 limit_score 0.5"),
              ("2", "qualifies 1 within 1 score 0.01 limit_score 0.6"),
              ("3", "qualifies 1 within 1 score 0.2 limit_score 0.1")]
    text = " ".join(f"{index} {{{fields}}}" for index, fields in judged[::order])
    assert tcl(f"puts [size::choose [dict create {text}]]").strip() == "3"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_prefers_limits_then_limit_margin(order):
    judged = [("1", "qualifies 0 within 0 score -0.05 limit_score -0.01"),
              ("2", "qualifies 0 within 1 score -0.2 limit_score 0.001"),
              ("3", "qualifies 0 within 1 score -0.4 limit_score 0.03")]
    text = " ".join(f"{index} {{{fields}}}" for index, fields in judged[::order])
    assert tcl(f"puts [size::choose [dict create {text}]]").strip() == "3"


# Logs

def parse(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return tcl(f"foreach figure [size::parse_log {tmp_path}] {{puts [dict get $figure name]=[dict get $figure value]@[dict get $figure vcm]}}")


def test_log_figures_and_vcm(tmp_path):
    log = ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
           "cm     0.84\nvdd    1.08\n\n"
           "delay_ps = 3.1e+02\ncharge   =  -1.38869e-13 from=  2.20384e-08 to=  2.40385e-08\n")
    assert parse(tmp_path, log).split() == ["delay_ps=310.0@0.84", "charge=-1.38869e-13@0.84"]


@pytest.mark.parametrize("line", ["delay_ps = 3.0e2.5", "delay_ps = nan", "delay_ps =", "delay_ps = 300 ps"])
def test_log_garbled_line_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"energy_fj = 130\n{line}\n")
    assert str(tmp_path) in tcl_error(f"size::parse_log {tmp_path}")


def test_log_tolerates_lost_b_fall_only(tmp_path):
    log = ("delay_ps = 300\nError: measure  tbn  when(WHEN) : out of interval\n"
           " meas tran tbn when v(xdut.bn)=0.4 fall=1 from=2.0e-08 to=2.1e-08 failed!\n"
           "t_window_ps = 40\n")
    assert parse(tmp_path, log).split() == ["delay_ps=300.0@", "t_window_ps=40.0@"]


# A lost decision is tolerated because the bench then prints the half period as the delay.
def test_log_tolerates_lost_decision(tmp_path):
    log = ("Error: measure  tdec  when(WHEN) : out of interval\n"
           " meas tran tdec when v(dout)=0.6 rise=1 from=2.0e-08 to=2.1e-08 failed!\n"
           "delay_ps = 1000\n")
    assert parse(tmp_path, log).split() == ["delay_ps=1000.0@"]


@pytest.mark.parametrize("line", ["Error: measure  tclk1  :  (WHEN) : out of interval",
                                  " meas tran tclk1 when v(xdut.clk1)=0.6 rise=1 failed!",
                                  "doAnalyses: TRAN:  Timestep too small; time = 2e-08"])
def test_log_error_line_fails(tmp_path, line):
    (tmp_path / "run.log").write_text(f"delay_ps = 300\n{line}\n")
    assert str(tmp_path) in tcl_error(f"size::parse_log {tmp_path}")


def test_crossing_interpolation():
    output = tcl("puts [size::crossing_time {0 1 2 3} {1.2 1.0 0.6 0.2} 0.8 fall]\n"
                 "puts [size::crossing_time {0 1 2 3} {0 0.6 0 0.6} 0.3 rise 1.5]\n"
                 "puts [size::value_at {0 1 2} {0 1 3} 1.5]")
    assert [float(value) for value in output.split()] == pytest.approx([1.5, 2.5, 2.0])
    tcl_error("size::crossing_time {0 1 2} {0 0.1 0.2} 0.5 rise")


# Decks

def test_bench_body_drops_models_vdd_and_cell():
    body = tcl(f"puts [join [size::bench_body {FAKE}] \\n]")
    assert not re.search(r"^\s*\.(lib|include)\b", body, re.M)
    assert "vdd=1.5" not in body and ".param vcm_step=0" in body
    assert "vcm={0.7 + 0.2*vcm_step}" in body
    assert "Rshort" not in body and "xdut VDD VSS" in body
    assert body.rstrip().endswith(".end")


def test_header_corner_and_mismatch(tmp_path):
    nominal = tcl(f"puts [join [size::header t ss_1v08_m40 {{}} {tmp_path}/cell.spice] \\n]")
    sampled = tcl(f"puts [join [size::header t ff_1v32_125 7 {tmp_path}/cell.spice] \\n]")
    assert re.search(r"^\.lib \S+cornerMOSlv\.lib mos_ss$", nominal, re.M)
    assert ".temp -40" in nominal and ".param vdd=1.08" in nominal
    assert re.search(r"^\.lib \S+cornerMOSlv\.lib mos_ff_mismatch$", sampled, re.M)
    assert ".option seed=7" in sampled and ".temp 125" in sampled
    tcl_error("size::corner nokit_1v20_27")


# Sizes files

def test_sizes_round_trip(tmp_path):
    written = tmp_path / "sizes.tcl"
    tcl(f"set sizes [size::read_sizes {START}]\n"
        "dict set sizes M8_w 0.85; dict set sizes M9_nf 6; dict set sizes MD3_l 0.15\n"
        f"size::write_sizes $sizes {written}")
    text = written.read_text()
    assert text.startswith("# Generated by blocks/te_comparator/size.tcl")
    assert text.splitlines()[0].endswith("do not edit")
    values = subprocess.run(
        ["tclsh"], input=f"source {written}\nforeach name [lsort [info vars te_comparator::*]] "
        "{puts \"[namespace tail $name] [set $name]\"}\n", capture_output=True, text=True, check=True).stdout
    read_back = dict(line.split() for line in values.splitlines())
    start = dict(re.findall(r"variable (\S+) (\S+)", START.read_text()))
    assert read_back == {**start, "M8_w": "0.85", "M9_nf": "6", "MD3_l": "0.15"}
    assert len(read_back) == 51


def test_sizes_missing_variable_fails(tmp_path):
    broken = tmp_path / "sizes.tcl"
    broken.write_text(START.read_text().replace("    variable M5_l 0.13\n", ""))
    assert "M5_l" in tcl_error(f"size::read_sizes {broken}")


def test_sizes_bad_finger_count_fails(tmp_path):
    tcl_error(f"set sizes [size::read_sizes {START}]; dict set sizes M0_nf 1.5; size::write_sizes $sizes {tmp_path}/s.tcl")


# Whole runs with the fake bench

def sweep_run(tmp_path, deck=FAKE, *extra):
    return size("--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", START_DRAWN, "--deck", f"transient={deck}",
                "--benches", "transient", "--corners", "ss_1v08_125", "--no-probe",
                "--no-branches", "--no-faults", "--sweep", CASES / "sweep_none.tcl", *extra)


def test_sweep_with_fake_bench(tmp_path):
    done = sweep_run(tmp_path, FAKE, "--sweep", CASES / "sweep_two.tcl")
    assert done.returncode == 2, done.stderr  # delay 320 ps misses its 315 ps target
    report = (tmp_path / "report.md").read_text()
    assert re.search(r"\| delay \| transient\.delay_ps \(ps\) \| 320 \| ss_1v08_125, Vcm 0\.9 V \|", report)
    assert "| sign | transient.sign_ratio | 0.8 |" in report
    for index, fingers in [(1, 4), (2, 8)]:
        netlist = (tmp_path / "work" / f"c00{index}" / "te_comparator.spice").read_text()
        for device in ("XM8", "XM9"):
            assert re.search(rf"^{device} .* w={0.75 * fingers:g}u l=0.2u ng={fingers} ", netlist, re.M)
    log = (tmp_path / "work" / "c001" / "transient" / "ss_1v08_125" / "run.log").read_text()
    assert re.search(r"^vdd_v = 1\.08", log, re.M)
    assert all(float(value) < 100 for value in re.findall(r"^supply_ua = (\S+)", log, re.M))
    written = (tmp_path / "sizes.tcl").read_text()
    assert "variable M8_nf 4" in written and "variable M9_nf 4" in written


def test_changes_are_against_the_start_when_it_is_overwritten(tmp_path):
    sizes = tmp_path / "sizes.tcl"
    shutil.copy(START_DRAWN, sizes)
    done = size("--out", sizes, "--report", tmp_path / "report.md", "--work", tmp_path / "work",
                "--start", sizes, "--deck", f"transient={FAKE}", "--benches", "transient",
                "--corners", "ss_1v08_125", "--no-probe", "--no-branches", "--no-faults",
                "--sweep", CASES / "sweep_two.tcl")
    assert done.returncode == 2, done.stderr
    report = (tmp_path / "report.md").read_text()
    assert re.search(r"^\| \S+/c001 \| M8_nf 4, M9_nf 4 \|", report, re.M)
    assert re.search(r"^\| \S+/c002 \|  \|", report, re.M)


def test_reported_row_has_no_status_of_its_own():
    result = judge("b_diff", [record("fs_1v08_m40", 0.1, name="b_diff_mv")], corners="fs_1v08_m40")
    assert result["status"] == "reported"


def test_offset_samples_with_fixed_seeds(tmp_path):
    done = size("--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", START_DRAWN, "--no-probe",
                "--deck", f"offset={CASES / 'fake_offset.spice'}", "--benches", "offset",
                "--corners", "tt_1v20_27", "--samples", "3", "--final-samples", "4",
                "--no-split", "--no-faults", "--sweep", CASES / "sweep_none.tcl")
    assert done.returncode == 0, done.stderr
    report = (tmp_path / "report.md").read_text()
    assert re.search(r"\| offset_sigma \| .* \| tt_1v20_27, 4 samples \| .*/c001/final/offset/tt_1v20_27 \|", report)
    assert "| delay |" in report and "not run" in report

    def draws(folder):
        return [re.search(r"^offset_mv = (\S+)", (folder / f"s{seed:03d}" / "run.log").read_text(), re.M)[1]
                for seed in (1, 2, 3)]

    first = draws(tmp_path / "work" / "c001" / "offset" / "tt_1v20_27")
    final = draws(tmp_path / "work" / "c001" / "final" / "offset" / "tt_1v20_27")
    assert first == final and len(set(first)) == 3
    deck = (tmp_path / "work" / "c001" / "offset" / "tt_1v20_27" / "s002" / "deck.sp").read_text()
    assert "mos_tt_mismatch" in deck and ".option seed=2" in deck


def test_keep_going_records_failures(tmp_path):
    deck = tmp_path / "fake.spice"
    deck.write_text(FAKE.read_text().replace("print sign_ratio", ""))
    done = sweep_run(tmp_path, deck, "--sweep", CASES / "sweep_two.tcl", "--keep-going")
    assert done.returncode == 1
    assert done.stderr.count("no sign_ratio printed") == 2
    assert "every candidate has a failed run" in done.stderr


FAULTS = {
    "garbled": ("print delay_ps", 'echo "delay_ps = 3.2e2x"', "garbled figure line"),
    "error": ("print sign_ratio", "print sign_ratio\n  let broken = v(nonexistent)", "error"),
    "missing": ("print sign_ratio", "", "no sign_ratio printed"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_faulty_bench_fails(tmp_path, fault):
    old, new, expected = FAULTS[fault]
    deck = tmp_path / "fake.spice"
    deck.write_text(FAKE.read_text().replace(old, new))
    done = sweep_run(tmp_path, deck)
    assert done.returncode == 1
    assert expected in done.stderr
    assert str(tmp_path / "work" / "c001" / "transient" / "ss_1v08_125") in done.stderr
    assert not (tmp_path / "sizes.tcl").exists()


@pytest.mark.parametrize("command,expected", [("true", "no output"), ("false", "exited with 1")])
def test_simulator_without_output_fails(tmp_path, command, expected):
    done = sweep_run(tmp_path, FAKE, "--ngspice", command)
    assert done.returncode == 1
    assert expected in done.stderr
    assert str(tmp_path / "work" / "c001" / "transient" / "ss_1v08_125") in done.stderr


def test_missing_bench_deck_fails(tmp_path):
    done = sweep_run(tmp_path, tmp_path / "absent.spice")
    assert done.returncode == 1
    assert "absent.spice" in done.stderr


# Offset by device group

CELL = """.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN
XM0 OUTP DN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM8 BP INP X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XM9 BN INN X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XMD3 CLK1 CLKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
XM12 BP CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends"""


def tcl_text(text):
    return "{" + text + "}"


def test_mismatch_netlist_keeps_only_the_group():
    out = tcl(f"puts [size::mismatch_netlist {tcl_text(CELL)} {{M8 M9}}]")
    lines = {line.split()[0]: line for line in out.splitlines() if line.startswith("X")}
    assert not lines["XM8"].endswith("mm_ok=0") and not lines["XM9"].endswith("mm_ok=0")
    assert all(lines[name].endswith(" mm_ok=0") for name in ("XM0", "XMD3", "XM12"))


def test_mismatch_netlist_unknown_device_fails():
    assert "XM7" in tcl_error(f"size::mismatch_netlist {tcl_text(CELL)} {{M8 M7}}")


def test_mismatch_netlist_existing_mm_ok_fails():
    text = CELL.replace("XM0 OUTP DN VDD VDD sg13_lv_pmos w=1.2u", "XM0 OUTP DN VDD VDD sg13_lv_pmos mm_ok=1 w=1.2u")
    assert "mm_ok" in tcl_error(f"size::mismatch_netlist {tcl_text(text)} {{M8 M9}}")


def test_groups_leave_the_rest():
    out = tcl("puts [size::group_members {pair {M8 M9}} {M0 M8 M9 MD3}]")
    assert out.split() == ["pair", "{M8", "M9}", "rest", "{M0", "MD3}"]
    assert "M7" in tcl_error("size::group_members {pair {M7 M9}} {M0 M8 M9}")


def test_offset_split_with_fake_bench(tmp_path):
    done = size("--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", START_DRAWN, "--no-probe", "--no-faults",
                "--deck", f"offset={CASES / 'fake_offset.spice'}", "--benches", "offset",
                "--corners", "tt_1v20_27", "--samples", "5", "--final-samples", "5",
                "--sweep", CASES / "sweep_none.tcl")
    assert done.returncode == 0, done.stderr
    report = (tmp_path / "report.md").read_text()
    # the fake bench reads only the input pair, so every other group is exactly zero
    pair = re.search(r"^\| input pair \| M8, M9 \| (\S+) \|$", report, re.M)
    full = re.search(r"^\| every device \| \| (\S+) \|$", report, re.M)
    # switching the other devices' mismatch off changes the pair's draws, so both are only checked to be nonzero
    assert pair and full and float(pair[1]) > 0 and float(full[1]) > 0
    for group in ("M6-7", "M4-5", "M0-1", "M2-3", "rest"):
        other = re.search(rf"^\| {group} \| [^|]+ \| (\S+) \|$", report, re.M)
        assert other and abs(float(other[1])) < 1e-6, group
    deck = (tmp_path / "work" / "c001" / "split" / "M6-7" / "te_comparator.spice").read_text()
    assert re.search(r"^XM8 .* mm_ok=0$", deck, re.M) and re.search(r"^XM6 .*m=1$", deck, re.M)


# Energy by VDD branch

def test_branch_netlist_moves_vdd_terminals_but_not_bulks():
    out = tcl(f"lassign [size::branch_netlist {tcl_text(CELL)} {{latch {{M0 M1}} clk1 {{MD*}} "
              f"compensation {{MK*}}}}] text found\nputs $text\nputs FOUND=$found")
    assert "XM0 OUTP DN vdd_latch VDD sg13_lv_pmos" in out
    assert "XMD3 CLK1 CLKB vdd_clk1 VDD sg13_lv_pmos" in out
    assert "XM12 BP CLK VDD VDD" in out
    assert "Vbranch_latch VDD vdd_latch 0" in out and "Vbranch_clk1 VDD vdd_clk1 0" in out
    assert "Vbranch_compensation" not in out
    assert out.strip().endswith("FOUND=latch M0 clk1 MD3 compensation {}")


def test_branch_ammeters_only_in_the_cell():
    other = ".subckt other A VDD\nXM0 A A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n.ends\n"
    out = tcl(f"puts [lindex [size::branch_netlist {tcl_text(other + CELL)} {{latch {{M0}}}}] 0]")
    assert out.count("Vbranch_latch VDD vdd_latch 0") == 1
    assert "XM0 A A VDD VDD" in out and "XM0 OUTP DN vdd_latch VDD" in out


def energy_check(total, bench, vcm="0.7"):
    energy = (f"[dict create corner tt_1v20_27 table [dict create 0.7 "
              f"[dict create total [dict create evaluation {total / 2} reset {total / 2}]]]]")
    records = f"[list {record('tt_1v20_27', bench, vcm=vcm, name='energy_fj')}]"
    return f"size::check_branch_total {energy} {records}"


@pytest.mark.parametrize("total", [140 * 0.989, 140 * 1.011])
def test_branch_total_just_past_the_bench_fails(total):
    assert "differs from energy_fj" in tcl_error(energy_check(total, 140))


@pytest.mark.parametrize("total", [140 * 0.991, 140 * 1.009])
def test_branch_total_within_the_bench_passes(total):
    tcl(energy_check(total, 140))


def test_branch_total_without_bench_figure_fails():
    assert "no transient.energy_fj" in tcl_error(energy_check(140, 140, vcm="1.1"))


def test_branch_device_without_vdd_fails():
    assert "XM8" in tcl_error(f"size::branch_netlist {tcl_text(CELL)} {{pair {{M8}}}}")


def test_branch_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(re.sub(r"\.control.*\.endc\n", "", FAKE.read_text(), flags=re.S))
    assert "no .control block" in tcl_error(f"size::branch_deck cell.spice tt_1v20_27 {deck} {{latch M0}}")


# Faults on the chosen point

def test_fault_planted_on_sizes(tmp_path):
    sizes = ROOT / "blocks" / "te_comparator" / "sizes.tcl"
    out = tcl(f"puts [dict get [size::plant_fault {sizes} tests/faults/tail_quarter_width.patch "
              f"{tmp_path}/planted.tcl] M10_nf]")
    committed = re.search(r"variable M10_nf (\d+)", sizes.read_text())[1]
    assert int(out) * 4 == int(committed)


@pytest.mark.parametrize("patch", ["absent.patch", "garbled.patch", "stale.patch"])
def test_fault_patch_that_cannot_apply_fails(tmp_path, patch):
    (tmp_path / "garbled.patch").write_text("--- a/sizes.tcl\n+++ b/sizes.tcl\n@@ -1,2 +1,2 @@ nonsense\n")
    (tmp_path / "stale.patch").write_text((ROOT / "tests/faults/tail_quarter_width.patch").read_text()
                                          .replace("-    variable M10_nf 4", "-    variable M10_nf 12"))
    message = tcl_error(f"size::plant_fault {START} {tmp_path / patch} {tmp_path}/planted.tcl")
    assert patch in message


def test_fault_not_caught_is_reported(tmp_path):
    done = size("--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", START_DRAWN, "--deck", f"transient={FAKE}",
                "--benches", "transient", "--corners", "ss_1v08_125", "--no-probe", "--no-branches",
                "--sweep", CASES / "sweep_none.tcl")
    assert done.returncode == 2, done.stderr
    report = (tmp_path / "report.md").read_text()
    # the fake bench prints the same delay whatever the tail, so the fault stays uncaught
    assert re.search(r"^\| tail_quarter_width \| tests/faults/tail_quarter_width.patch \| delay \| "
                     r"ss_1v08_125 \| 320 \| .* \| 350 \| no \|", report, re.M)
    assert "Not caught on the chosen point: tail_quarter_width." in report
    planted = (tmp_path / "work" / "c001" / "faults" / "tail_quarter_width" / "te_comparator.spice").read_text()
    assert re.search(r"^XM10 .* ng=1 ", planted, re.M)


# Crossings

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_table_worst_at_each_vcm(order):
    records = [record("ss_1v08_125", 300, vcm="0.7"), record("ss_1v08_125", 330, vcm="0.7", run="late"),
               record("ss_1v08_125", 310, vcm="0.98")][::order]
    out = tcl(f"puts [join [size::crossing_table [dict create delay [dict get $size::rows delay]] "
              f"[list {' '.join(records)}] transient ss_1v08_125] \n]")
    assert "| delay | ss_1v08_125 | 0.7 V: 330, 0.98 V: 310 | 330 | late |" in out
    signs = [record("ss_1v08_125", 0.7, vcm="0.7", name="sign_ratio"),
             record("ss_1v08_125", 0.9, vcm="0.7", name="sign_ratio", run="low")][::order]
    out = tcl(f"puts [join [size::crossing_table [dict create sign [dict get $size::rows sign]] "
              f"[list {' '.join(signs)}] transient ss_1v08_125] \n]")
    assert "| sign | ss_1v08_125 | 0.7 V: 0.7 | 0.7 |" in out


# Expressions (1), (7) and (8) against the probe transient and operating points

@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if shutil.which("ngspice") is None or shutil.which("xschem") is None:
        pytest.fail("ngspice and xschem are needed")
    work = tmp_path_factory.mktemp("probe")
    done = size("probe", "--start", START, "--work", work)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def within(ratio, tolerance):
    return 1 - tolerance <= ratio <= 1 + tolerance


def test_t0_expression_against_transient(probe):
    ratio = probe["t0_expression_1_ps"] / probe["t0_ps"]
    assert within(ratio, T0_TOLERANCE), probe
    assert not within(2 * ratio, T0_TOLERANCE) and not within(ratio / 2, T0_TOLERANCE)
    assert 10 < probe["t0_ps"] < 100


def test_gm_eff_expression_against_operating_point(probe):
    ratio = probe["gm_eff_7_us"] / probe["gm_latch_us"]
    assert within(ratio, GM_EFF_TOLERANCE), probe
    assert not within(2 * ratio, GM_EFF_TOLERANCE) and not within(ratio / 2, GM_EFF_TOLERANCE)
    # The PMOS and NMOS sizes exchanged must not pass
    assert not within(probe["gm_eff_7_swapped_us"] / probe["gm_latch_us"], GM_EFF_TOLERANCE)


def test_saturation_expression_against_operating_point(probe):
    ratio = probe["gm_eff_8_us"] / probe["gm_saturation_us"]
    assert within(ratio, SATURATION_TOLERANCE), probe
    assert not within(2 * ratio, SATURATION_TOLERANCE) and not within(ratio / 2, SATURATION_TOLERANCE)


# Energy branches against the losing output's recharge, C_OUT VDD^2 from the probe

ENERGY_TOLERANCE = 0.2


@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    work = tmp_path_factory.mktemp("energy")
    done = size("energy", "--start", START, "--work", work)
    assert done.returncode == 0, done.stderr
    table = {}
    for vcm, branch, phase, value in re.findall(r"^energy (\S+) (\w+) (\w+) = (\S+)$", done.stdout, re.M):
        table[(float(vcm), branch, phase)] = float(value)
    return table


def test_latch_reset_energy_against_hand_figure(probe, energy):
    hand = probe["cout_ff"] * 1.2 ** 2
    low = min(vcm for vcm, _, _ in energy)
    ratio = energy[(low, "latch", "reset")] / hand
    assert within(ratio, ENERGY_TOLERANCE), (energy, hand)
    assert not within(2 * ratio, ENERGY_TOLERANCE) and not within(ratio / 2, ENERGY_TOLERANCE)
    # the evaluation half period, where the crowbar sets the row, must not pass for the reset
    assert not within(energy[(low, "latch", "evaluation")] / hand, ENERGY_TOLERANCE)


def test_branches_within_total(energy):
    for vcm in {vcm for vcm, _, _ in energy}:
        parts = sum(value for (at, branch, _), value in energy.items() if at == vcm and branch != "total")
        total = energy[(vcm, "total", "evaluation")] + energy[(vcm, "total", "reset")]
        assert 0.9 * total < parts < 1.01 * total, vcm
        assert all(value > -0.5 for (at, _, _), value in energy.items() if at == vcm)


# Double-tail reference

DT_START = CASES / "dt_start.tcl"


def judge_dt(row, records, **changes):
    edits = "".join(f" dict set row {key} {{{value}}};" for key, value in changes.items())
    output = tcl(f"size::use_cell dt_comparator; set row [dict get $size::rows {row}];{edits}\n"
                 f"set result [size::judge_row $row [list {' '.join(records)}]]\n"
                 "dict for {key value} $result {puts \"$key\\t$value\"}")
    return dict(line.split("\t", 1) for line in output.splitlines())


@pytest.mark.parametrize("sigma,status", [
    (5.95, "misses target"), (5.97, "meets target"), (7.28, "meets target"), (7.30, "misses target"),
    (8.01, "misses limit"),
])
def test_dt_offset_band(sigma, status):
    result = judge_dt("offset_sigma", offset_records("tt_1v20_27", spread(sigma)), target=7.29, floor=5.96)
    assert result["status"] == status, sigma


def test_dt_rows_need_their_reference():
    message = tcl_error("size::use_cell dt_comparator; size::apply_reference $size::rows "
                        "[dict create results [dict create energy [dict create worst 140]]]")
    assert "offset_sigma" in message


def test_dt_reference_sets_band_and_energy():
    output = tcl("size::use_cell dt_comparator\n"
                 "set reference [dict create results [dict create energy [dict create worst 140.9] "
                 "offset_sigma [dict create worst 6.628]]]\n"
                 "set rows [size::apply_reference $size::rows $reference]\n"
                 "puts [dict get $rows energy target]\n"
                 "puts [dict get $rows offset_sigma target]\n"
                 "puts [dict get $rows offset_sigma floor]")
    energy, top, floor = map(float, output.split())
    assert energy == pytest.approx(140.9)
    assert top == pytest.approx(7.2908) and floor == pytest.approx(5.9652)


def test_unknown_cell_fails():
    assert "nocell" in tcl_error("size::use_cell nocell")


@pytest.mark.parametrize("order", [1, -1])
def test_choose_lowest_objective_among_qualifying(order):
    judged = [("1", "qualifies 1 within 1 score 0.3 limit_score 0.3 objective 260"),
              ("2", "qualifies 1 within 1 score 0.01 limit_score 0.1 objective 240"),
              ("3", "qualifies 0 within 1 score -0.1 limit_score 0.2 objective 200")]
    text = " ".join(f"{index} {{{fields}}}" for index, fields in judged[::order])
    assert tcl(f"puts [size::choose [dict create {text}]]").strip() == "2"


def test_dt_sizes_header(tmp_path):
    written = tmp_path / "sizes.tcl"
    tcl(f"size::use_cell dt_comparator; size::write_sizes [size::read_sizes {DT_START}] {written}")
    lines = written.read_text().splitlines()
    assert lines[0] == "# Generated by blocks/te_comparator/size.tcl --cell dt_comparator: do not edit"
    assert lines[1] == "namespace eval dt_comparator {"
    assert "    variable M11_nf 2" in lines


def test_dt_sizes_refuse_te_variables(tmp_path):
    assert "M0_w" in tcl_error(f"size::use_cell dt_comparator; size::read_sizes {START}")
    extra = tmp_path / "sizes.tcl"
    extra.write_text(DT_START.read_text().replace("    variable M11_nf 2\n", "    variable M11_nf 2\n    variable M12_w 0.4\n"))
    assert "M12_w" in tcl_error(f"size::use_cell dt_comparator; size::read_sizes {extra}")


def test_dt_sweep_with_fake_benches(tmp_path):
    done = size("--cell", "dt_comparator", "--out", tmp_path / "sizes.tcl",
                "--report", tmp_path / "report.md", "--work", tmp_path / "work", "--start", DT_START,
                "--reference", START, "--samples", "3", "--jobs", "2",
                "--deck", f"transient={CASES / 'fake_dt_transient.spice'}",
                "--deck", f"offset={CASES / 'fake_dt_offset.spice'}",
                "--reference-deck", f"transient={CASES / 'fake_reference_transient.spice'}",
                "--reference-deck", f"offset={CASES / 'fake_offset.spice'}",
                "--benches", "transient,offset", "--corners", "tt_1v20_27", "--no-split",
                "--sweep", CASES / "dt_sweep_two.tcl")
    report = (tmp_path / "report.md").read_text()
    assert report.startswith("# Double-tail comparator sizing")
    # TE energy is the worst of 120 and 130 fJ; the double-tail prints 110 and 130 fJ.
    assert re.search(r"^\| energy \| 130 \| tt_1v20_27, Vcm 0\.9 V \| \S+/reference/transient/tt_1v20_27 \| 130 \|",
                     report, re.M), report
    assert re.search(r"^\| offset_sigma \| \S+ \| tt_1v20_27, 3 samples \| \S+/reference/offset/tt_1v20_27 \| \S+ to \S+ \|",
                     report, re.M)
    assert "lowest worst delay" in report
    netlist = (tmp_path / "work" / "reference" / "te_comparator.spice").read_text()
    assert re.search(r"^XM12 ", netlist, re.M)
    for index, fingers in [(1, 4), (2, 2)]:
        netlist = (tmp_path / "work" / f"c00{index}" / "dt_comparator.spice").read_text()
        assert re.search(rf"^XM11 .* ng={fingers} ", netlist, re.M)
    assert done.returncode in (0, 2), done.stderr


def test_dt_sweep_refuses_odd_reset_fingers(tmp_path):
    sweep = tmp_path / "sweep.tcl"
    sweep.write_text("set sweep {}\n")
    done = size("--cell", "dt_comparator", "--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", DT_START, "--sweep", sweep)
    assert done.returncode == 1
    assert "every candidate of the sweep fails a requirement" in done.stderr


def test_sweep_drops_sizes_the_generators_cannot_draw(tmp_path):
    # MD0 at 1.0 um beside MD2 at 0.5 um cannot share the CLK1 generator's NMOS array.
    sweep = tmp_path / "sweep.tcl"
    sweep.write_text("set sweep {\n    MD0_w {0.5 1.0}\n}\nset follow {}\nset require {}\n")
    done = sweep_run(tmp_path, FAKE, "--sweep", sweep, "--no-split")
    assert "1 candidates cannot be drawn" in done.stdout, done.stdout + done.stderr
    assert "mosarray_te_clk1_n: MD0, MD2 differ in w" in done.stdout
    assert (tmp_path / "work" / "c001").is_dir() and not (tmp_path / "work" / "c002").exists()
