import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZE = ROOT / "blocks" / "te_comparator" / "size.tcl"
CASES = ROOT / "tests" / "cases" / "size"
START = CASES / "start.tcl"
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
    ("b_diff", "b_diff_mv", "sf_1v08_m40", 10, False),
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
    result = judge("delay", records)
    assert float(result["worst"]) == 340
    assert result["crossing"].startswith("ss_1v08_m40")


@pytest.mark.parametrize("order", [1, -1])
def test_delay_worst_vcm(order):
    records = [record("ss_1v08_m40", 300, vcm="0.7"), record("ss_1v08_m40", 310, vcm="0.98"),
               record("ss_1v08_125", 200)][::order]
    result = judge("delay", records)
    assert float(result["worst"]) == 310
    assert result["crossing"] == "ss_1v08_m40, Vcm 0.98 V"


@pytest.mark.parametrize("order", [1, -1])
def test_sign_worst_is_smallest(order):
    records = [record("ss_1v08_125", 0.7, vcm="0.7", name="sign_ratio"),
               record("ss_1v08_m40", 0.55, vcm="0.84", name="sign_ratio"),
               record("tt_1v20_27", 0.9, vcm="1.1", name="sign_ratio")][::order]
    result = judge("sign", records)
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


@pytest.mark.parametrize("line", ["Error: measure  tdec  :  (WHEN) : out of interval",
                                  " meas tran tdec when v(dout)=0.6 rise=1 failed!",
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
                "--work", tmp_path / "work", "--start", START, "--deck", f"transient={deck}",
                "--benches", "transient", "--corners", "ss_1v08_125", "--no-probe",
                "--sweep", CASES / "sweep_none.tcl", *extra)


def test_sweep_with_fake_bench(tmp_path):
    done = sweep_run(tmp_path, FAKE, "--sweep", CASES / "sweep_two.tcl")
    assert done.returncode == 2, done.stderr  # delay 320 ps misses its 315 ps target
    report = (tmp_path / "report.md").read_text()
    assert re.search(r"\| delay \| transient\.delay_ps \(ps\) \| 320 \| ss_1v08_125, Vcm 0\.9 V \|", report)
    assert "| sign | transient.sign_ratio | 0.8 |" in report
    for index, fingers in [(1, 6), (2, 8)]:
        netlist = (tmp_path / "work" / f"c00{index}" / "te_comparator.spice").read_text()
        for device in ("XM8", "XM9"):
            assert re.search(rf"^{device} .* w={0.75 * fingers:g}u l=0.2u ng={fingers} ", netlist, re.M)
    log = (tmp_path / "work" / "c001" / "transient" / "ss_1v08_125" / "run.log").read_text()
    assert re.search(r"^vdd_v = 1\.08", log, re.M)
    assert all(float(value) < 100 for value in re.findall(r"^supply_ua = (\S+)", log, re.M))
    written = (tmp_path / "sizes.tcl").read_text()
    assert "variable M8_nf 6" in written and "variable M9_nf 6" in written


def test_offset_samples_with_fixed_seeds(tmp_path):
    done = size("--out", tmp_path / "sizes.tcl", "--report", tmp_path / "report.md",
                "--work", tmp_path / "work", "--start", START, "--no-probe",
                "--deck", f"offset={CASES / 'fake_offset.spice'}", "--benches", "offset",
                "--corners", "tt_1v20_27", "--samples", "3", "--final-samples", "4",
                "--sweep", CASES / "sweep_none.tcl")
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
