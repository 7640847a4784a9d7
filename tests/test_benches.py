"""Comparator benches on stub cells of known behaviour."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "build" / "benches" / "te_comparator"
STUBS = ROOT / "tests" / "cases" / "benches"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUBCKT = re.compile(r"^\.subckt te_comparator .*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
VDD = 1.2                      # the decks' own .param, kept in a plain run
VCMS = (0.7, 0.9, 1.1)
OFFSET_RANGE_MV = 160
OFFSET_TOLERANCE_MV = 0.03     # the last interval is 320 mV / 2**14 = 0.02 mV wide
R_PIN, C_PIN = 1e3, 100e-15
TAU_STUB = 50e-12              # Rs*Cs in kick_stub
KICK_TOLERANCE = 0.02          # relative


class BenchError(Exception):
    pass


# Deck, stub and run
def deck(bench):
    path = DECKS / f"{bench}.spice"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make benches first")
    return path.read_text()


def stub(name, **params):
    """The stub cell with some of the parameters on its .subckt line changed."""
    text = (STUBS / f"{name}.spice").read_text()
    header = re.search(r"^\.subckt .*$", text, re.M)
    line = header[0]
    for key, value in params.items():
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        assert count == 1, f"{name} has no parameter {key}"
    return text[:header.start()] + line + text[header.end():]


def with_stub(text, cell):
    text, count = SUBCKT.subn(lambda _: cell, text)
    assert count == 1, "the deck must hold exactly one te_comparator subcircuit"
    return text


def simulate(folder, text):
    folder.mkdir()
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    # PDK names another kit on this machine, and the kit's .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def figures(result, counts):
    """The values printed as 'name = number' for each figure in counts, which must appear exactly
    that many times, as plain real numbers, in a run without ngspice errors."""
    code, log = result
    failure = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted due to error|unable to", re.I)
    errors = [line for line in log.splitlines() if failure.search(line)]
    if code != 0 or errors:
        raise BenchError(f"ngspice exit {code}: {errors[:3]}")
    values = {name: [] for name in counts}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match[1] not in values:
            continue
        if not re.fullmatch(rf"\s*{NUMBER}\s*", match[2]):
            raise BenchError(f"{match[1]} is not a number: {line.strip()}")
        values[match[1]].append(float(match[2]))
    for name, count in counts.items():
        if len(values[name]) != count:
            raise BenchError(f"{len(values[name])} values of {name} for {count}")
    return values


def run_offset(tmp_path, **params):
    result = simulate(tmp_path / "run", with_stub(deck("offset"), stub("offset_stub", **params)))
    return figures(result, {"offset_mv": 1})["offset_mv"][0]


def run_kickback(tmp_path, **params):
    result = simulate(tmp_path / "run", with_stub(deck("kickback"), stub("kick_stub", **params)))
    values = figures(result, {"kickback_mv": len(VCMS), "kickback_diff_mv": len(VCMS)})
    return values["kickback_mv"], values["kickback_diff_mv"]


def run_leakage(tmp_path, **params):
    result = simulate(tmp_path / "run", with_stub(deck("leakage"), stub("supply_stub", **params)))
    values = figures(result, {"idd_ua": 2 * len(VCMS), "idd_clk_high_ua": 2 * len(VCMS)})
    return values["idd_ua"], values["idd_clk_high_ua"]


def run_transient(tmp_path, **params):
    """The transient bench's lines of figures, one dict a Vcm. The measures that signoff lets fail
    (tbp, tbn and tdec) leave error lines, which the bench answers with the CLK fall."""
    code, log = simulate(tmp_path / "run", with_stub(deck("transient"), stub("decision_stub", **params)))
    if code != 0 or re.search(r"^\s*(fatal|.*interrupted due to error)", log, re.M | re.I):
        raise BenchError(f"ngspice exit {code}")
    names = ["vcm_v", "delay_ps", "sign_ratio", "energy_fj", "energy_clk_fj", "t_window_ps", "b_diff_mv"]
    values = figures((0, "\n".join(line for line in log.splitlines()
                                    if not re.search(r"(measure\s+|meas tran )(tdec|tbp|tbn)\b", line))),
                     {name: len(VCMS) for name in names})
    return [dict(zip(names, row)) for row in zip(*(values[name] for name in names))]


def test_delay_is_the_rc_crossing(tmp_path):
    tau = 100e-12
    for row, vcm in zip(run_transient(tmp_path, tau="100p"), VCMS):
        assert row["vcm_v"] == pytest.approx(vcm)
        assert row["delay_ps"] == pytest.approx(tau * math.log(2) * 1e12, abs=3)
        assert row["sign_ratio"] > 0.95


def test_no_decision_gives_the_half_period(tmp_path):
    for row in run_transient(tmp_path, decide=0):
        assert row["delay_ps"] == pytest.approx(1000, abs=30)
        assert row["sign_ratio"] == pytest.approx(0, abs=1e-6)


# The double-tail comparator reuses the benches, so they see the pins only.
@pytest.mark.parametrize("bench", ["offset", "kickback", "leakage"])
def test_bench_uses_the_pins_only(bench):
    text = SUBCKT.sub("", deck(bench))
    assert re.search(r"^xdut VDD VSS CLK INP INN OUTP OUTN te_comparator$", text, re.M)
    assert not re.search(r"xdut\.", text, re.I)


# Offset
@pytest.mark.parametrize("vos_mv, reset", [(5, 1), (-5, 1), (5, 0), (-37.3, 0)])
def test_offset_is_the_stub_threshold(tmp_path, vos_mv, reset):
    offset = run_offset(tmp_path, vos=f"{vos_mv}m", reset=reset)
    assert offset == pytest.approx(vos_mv, abs=OFFSET_TOLERANCE_MV)


def test_offset_is_taken_at_vcm_1v1(tmp_path):
    # 0.5 mV per mV of Vcm, so Vcm = VDD would read 55 mV
    offset = run_offset(tmp_path, vos="5m", kcm=0.5)
    assert offset == pytest.approx(5, abs=OFFSET_TOLERANCE_MV)


# Just inside the range the search ends near the threshold, and just outside it at the edge.
@pytest.mark.parametrize("vos_mv, expected, tolerance", [
    (158, 158, OFFSET_TOLERANCE_MV),
    (-158, -158, OFFSET_TOLERANCE_MV),
    (162, OFFSET_RANGE_MV, 1e-6),
    (-400, -OFFSET_RANGE_MV, 1e-6),
])
def test_offset_saturates_at_the_range_edge(tmp_path, vos_mv, expected, tolerance):
    assert run_offset(tmp_path, vos=f"{vos_mv}m") == pytest.approx(expected, abs=tolerance)


# Kickback. The stub injects a charge Q = c*VDD with a current (Q/ts)*exp(-t/ts) into a pin of
# 1 kOhm and 100 fF (tp = 100 ps), which rises to
#   V(t) = Q*R/(tp - ts) * (exp(-t/tp) - exp(-t/ts)), highest at t = ln(tp/ts)*tp*ts/(tp - ts);
# with ts = tp/2 that is Q/C/2, half of what the charge alone on the pin would give.
def kick_mv(c):
    q, tp, ts = c * VDD, R_PIN * C_PIN, TAU_STUB
    t = math.log(tp / ts) * tp * ts / (tp - ts)
    return abs(q * R_PIN / (tp - ts) * (math.exp(-t / tp) - math.exp(-t / ts))) * 1e3


def test_kick_formula_is_half_of_q_over_c():
    assert kick_mv(1e-15) == pytest.approx(0.5 * 1e-15 * VDD / C_PIN * 1e3)


@pytest.mark.parametrize("cp, cn, single, differential", [
    ("1f", "0", kick_mv(1e-15), kick_mv(1e-15)),          # one input
    ("0", "1f", kick_mv(1e-15), kick_mv(1e-15)),          # the other
    ("1f", "1f", kick_mv(1e-15), 0.0),                    # common mode
    ("1f", "-0.5f", kick_mv(1e-15), kick_mv(1.5e-15)),    # opposite signs add
])
def test_kickback_of_stub_charges(tmp_path, cp, cn, single, differential):
    kicks, diffs = run_kickback(tmp_path, cp=cp, cn=cn)
    for kick, diff in zip(kicks, diffs):
        assert kick == pytest.approx(single, rel=KICK_TOLERANCE)
        assert diff == pytest.approx(differential, rel=KICK_TOLERANCE, abs=0.01)


# unequal kicks at the first rising edge (INP) and the last falling edge (INN), in both orders
@pytest.mark.parametrize("cp, cn", [("1f", "0.8f"), ("0.8f", "1f")])
def test_kickback_takes_the_greater_of_first_and_last_edge(tmp_path, cp, cn):
    kicks, diffs = run_kickback(tmp_path, cp=cp, cn=cn, pfrom="19n", pto="20.5n",
                                nfrom="34.5n", nto="36n")
    for kick, diff in zip(kicks, diffs):
        assert kick == pytest.approx(kick_mv(1e-15), rel=KICK_TOLERANCE)
        assert diff == pytest.approx(kick_mv(1e-15), rel=KICK_TOLERANCE)


# Leakage
def test_leakage_of_a_resistor(tmp_path):
    idd, idd_high = run_leakage(tmp_path, rsup="1.2e6")
    assert idd == pytest.approx([VDD / 1.2e6 * 1e6] * 6, rel=1e-3)
    assert idd_high == pytest.approx([VDD / 1.2e6 * 1e6] * 6, rel=1e-3)


def test_leakage_follows_vcm_and_vid(tmp_path):
    # Vcm outer, then Vid = +50 mV and -50 mV: INP sits at Vcm + Vid/2
    idd, _ = run_leakage(tmp_path, rsup="1e15", rin="1e6")
    expected = [(VDD - vcm - vid / 2) / 1e6 * 1e6 for vcm in VCMS for vid in (0.05, -0.05)]
    assert idd == pytest.approx(expected, rel=1e-3)


def test_clock_high_current_is_the_comparators_only(tmp_path):
    # 2 uA from VDD while CLK is high, and 120 uA into the CLK pin from VDDCLK
    idd, idd_high = run_leakage(tmp_path, rsup="1e15", ihigh="2e-6", rclk="10e3")
    assert idd == pytest.approx([0] * 6, abs=1e-3)
    assert idd_high == pytest.approx([2] * 6, rel=1e-3)


# Parser
def test_parser_needs_every_figure(tmp_path):
    text = deck("kickback").replace("print vcm_v kickback_mv kickback_diff_mv", "print vcm_v kickback_mv")
    result = simulate(tmp_path / "run", with_stub(text, stub("kick_stub")))
    with pytest.raises(BenchError, match="0 values of kickback_diff_mv"):
        figures(result, {"kickback_mv": 3, "kickback_diff_mv": 3})


def test_parser_refuses_a_complex_value(tmp_path):
    text = deck("offset").replace("let offset_mv = ", "let offset_mv = sqrt(-1) * ")
    result = simulate(tmp_path / "run", with_stub(text, stub("offset_stub")))
    with pytest.raises(BenchError, match="not a number"):
        figures(result, {"offset_mv": 1})


@pytest.mark.parametrize("log, message", [
    ("offset_mv = 5.0e+00\noffset_mv = 4.0e+00\n", "2 values"),
    ("offset_mv = nan\n", "not a number"),
    ("offset_mv = 5.0e+00 mV\n", "not a number"),
    ("offset_mv =\n", "not a number"),
    ("Error: no such vector vid_next\n", "ngspice"),
    ("", "0 values"),
])
def test_parser_refuses_garbled_output(log, message):
    with pytest.raises(BenchError, match=message):
        figures((0, log), {"offset_mv": 1})


def test_parser_refuses_a_failed_run():
    with pytest.raises(BenchError, match="exit 1"):
        figures((1, "offset_mv = 5.0e+00\n"), {"offset_mv": 1})
