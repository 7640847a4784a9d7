"""Noise bench: its probit fit on known decisions, and the whole deck on stub cells."""
import math
import os
import random
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "benches" / "te_comparator" / "noise.spice"
STUB = ROOT / "tests" / "cases" / "noise" / "te_comparator_stub.spice"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUBCKT = re.compile(r"^\.subckt te_comparator .*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
FIGURE = re.compile(r"^\s*(noise_\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|interrupted due to error", re.I)
STUB_DEFAULTS = "own=0 offset=0 memory=0 discharge=1e-4"

# The bench's decision pattern: +50 mV, small, -50 mV, small, with eight small levels
LEVELS_MV = (-1.05, -0.75, -0.45, -0.15, 0.15, 0.45, 0.75, 1.05)
CYCLES = 640

# Limits. A fit of 320 decisions is uncertain by about 10 %, so 25 % still catches a factor of 2
# (or of the square root of 2) in the noise and a noise read from the memory or the offset.
SIGMA_TOLERANCE = 0.25
CENTRE_TOLERANCE_MV = 0.25
FIT_AGREEMENT = 1e-4            # relative, nutmeg fit against the one below


class BenchError(Exception):
    pass


# Deck, stub and run
def deck():
    if not DECK.exists():
        pytest.fail(f"{DECK.relative_to(ROOT)} is missing: run make benches first")
    return DECK.read_text()


def stub(**params):
    text = STUB.read_text()
    assert STUB_DEFAULTS in text
    values = {"own": 0, "offset": 0, "memory": 0, "discharge": 1e-4, **params}
    return text.replace(STUB_DEFAULTS, " ".join(f"{key}={value:g}" for key, value in values.items()))


def edit(text, old, new):
    assert old in text, old
    return text.replace(old, new)


def prepare(folder, text, cells, seed=1):
    """A run folder as signoff lays it out: own seed, cells instead of the deck's copy."""
    folder.mkdir()
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text(cells)
    title, body = SUBCKT.sub("", text).split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title, f".option seed={seed}", ".include cells.spice", body]))
    return folder


def simulate(folder):
    # PDK names another kit on this machine, and the kit's .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return done.returncode, log


def figures(returncode, log):
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if returncode != 0 or errors:
        raise BenchError(f"ngspice exit {returncode}: {errors[:3]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise BenchError(f"{name} is not a number: {line.strip()}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = float(value)
    return found


def figure(found, name):
    if name not in found:
        raise BenchError(f"no {name}")
    return found[name]


def messages(log):
    return [line for line in log.splitlines() if line.startswith("noise:")]


# Independent fit: Newton steps on the log-likelihood with its exact second derivative, in mV
def probit_fit(decisions):
    def tail(z):
        return 0.5 * math.erfc(z / math.sqrt(2))

    theta = [0.0, 0.0, 1.0]
    for _ in range(100):
        gradient = [0.0] * 3
        hessian = [[0.0] * 3 for _ in range(3)]
        for level, group, won in decisions:
            basis = (1.0 if group > 0 else 0.0, 1.0 if group < 0 else 0.0, level)
            eta = sum(t * b for t, b in zip(theta, basis))
            density = math.exp(-eta * eta / 2) / math.sqrt(2 * math.pi)
            ratio = density / tail(-eta) if won else -density / tail(eta)
            for i in range(3):
                gradient[i] += ratio * basis[i]
                for j in range(3):
                    hessian[i][j] -= ratio * (ratio + eta) * basis[i] * basis[j]
        step = solve(hessian, gradient)
        theta = [t - s for t, s in zip(theta, step)]
        if max(abs(s) for s in step) < 1e-12:
            break
    alpha_inp, alpha_inn, beta = theta
    return {"noise_mv": 1 / beta,
            "noise_centre_mv": -(alpha_inp + alpha_inn) / (2 * beta),
            "noise_memory_mv": (alpha_inp - alpha_inn) / (2 * beta)}


def solve(matrix, vector):
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    size = len(rows)
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]


# Synthetic decisions through the deck's own counting and fit
def pattern():
    """Differential input of each cycle in V, as the bench's sources make it."""
    levels = []
    for cycle in range(CYCLES):
        small = LEVELS_MV[(cycle // 4) % len(LEVELS_MV)] * 1e-3
        large = {0: 0.05, 2: -0.05}.get(cycle % 4, 0.0)
        levels.append(large + small)
    return levels


def decide(sigma_mv, offset_mv=0.0, memory_mv=0.0, seed=3):
    """Outcomes (V(OUTP) - V(OUTN) at the end of evaluation) of a comparator with known noise."""
    draw = random.Random(seed)
    levels = pattern()
    outcomes = []
    for cycle, level in enumerate(levels):
        if abs(level) > 0.01:
            total = level
        else:
            before = 1 if levels[cycle - 1] > 0 else -1
            total = level + 1e-3 * (offset_mv + memory_mv * before + sigma_mv * draw.gauss(0, 1))
        outcomes.append(1.2 if total > 0 else -1.2)
    return levels, outcomes


def small_decisions(levels, outcomes):
    return [(level * 1e3, 1 if levels[cycle - 1] > 0 else -1, outcomes[cycle] > 0)
            for cycle, level in enumerate(levels) if cycle and abs(level) < 0.01]


def fit_deck(levels, outcomes):
    """The deck's control script from its decision check to the end, fed with given decisions."""
    lines = deck().splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().startswith("let wrong = "))
    end = lines.index(".endc")
    data = [f"let level[{k}] = {value:.6e}" for k, value in enumerate(levels)]
    data += [f"let outcome[{k}] = {value:.6e}" for k, value in enumerate(outcomes)]
    return "\n".join([
        "* synthetic decisions", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
        "define total(vector) mean(vector)*length(vector)",
        f"let cycles = {len(levels)}", "let failed = 0", "let half = 0.6",
        f"let level = vector({len(levels)})*0", f"let outcome = vector({len(levels)})*0",
        *data, "if failed = 0", *lines[start:end + 1], ".end", ""])


def run_fit(tmp_path, levels, outcomes):
    return simulate(prepare(tmp_path / "fit", fit_deck(levels, outcomes), ""))


def test_fit_matches_an_independent_fit(tmp_path):
    levels, outcomes = decide(sigma_mv=0.5, offset_mv=0.1, memory_mv=0.3)
    returncode, log = run_fit(tmp_path, levels, outcomes)
    found = figures(returncode, log)
    expected = probit_fit(small_decisions(levels, outcomes))
    assert figure(found, "noise_decisions") == CYCLES // 2
    for name, value in expected.items():
        assert figure(found, name) == pytest.approx(value, rel=FIT_AGREEMENT, abs=1e-6), name


@pytest.mark.parametrize("sigma_mv", [0.4, 0.8])
def test_fit_finds_the_known_sigma(tmp_path, sigma_mv):
    levels, outcomes = decide(sigma_mv=sigma_mv, offset_mv=-0.2, memory_mv=0.6)
    found = figures(*run_fit(tmp_path, levels, outcomes))
    assert figure(found, "noise_mv") == pytest.approx(sigma_mv, rel=SIGMA_TOLERANCE)
    assert figure(found, "noise_centre_mv") == pytest.approx(0.2, abs=CENTRE_TOLERANCE_MV)
    assert figure(found, "noise_memory_mv") == pytest.approx(0.6, abs=CENTRE_TOLERANCE_MV)


REFUSALS = {
    "one_way": "went one way",
    "step": "is a step",
    "reversed": "do not follow the input",
    "wrong_large": "went the wrong way",
    "short": "fewer than half the cycles",
}


@pytest.mark.parametrize("case", REFUSALS)
def test_fit_refuses(tmp_path, case):
    levels, outcomes = decide(sigma_mv=0.5)
    if case == "one_way":
        levels, outcomes = decide(sigma_mv=0.5, offset_mv=5)
    elif case == "step":
        levels, outcomes = decide(sigma_mv=0)
    elif case == "reversed":
        outcomes = [-value if abs(level) < 0.01 else value for level, value in zip(levels, outcomes)]
    elif case == "wrong_large":
        outcomes[8] = -outcomes[8]
    elif case == "short":
        levels = [level if cycle < 600 else 0.0 for cycle, level in enumerate(levels)]
    returncode, log = run_fit(tmp_path, levels, outcomes)
    assert "noise_mv" not in figures(returncode, log)
    assert any(REFUSALS[case] in line for line in messages(log))


# Parser
GOOD = "noise_density_nv = 6.5e+00\nnoise_mv = 4.7e-01\n"


def test_parser_reads_the_figures():
    found = figures(0, GOOD)
    assert figure(found, "noise_mv") == 0.47


@pytest.mark.parametrize("log", [
    "noise_mv = 4.7e-01x\n", "noise_mv = nan\n", "noise_mv = inf\n", "noise_mv = 0.4,0.1\n",
    GOOD + "noise_mv = 4.8e-01\n", GOOD + "Error: measure  tbias  when(WHEN) : out of interval\n",
])
def test_parser_refuses_garbled_logs(log):
    with pytest.raises(BenchError):
        figure(figures(0, log), "noise_mv")


def test_parser_needs_the_figure():
    with pytest.raises(BenchError, match="no noise_mv"):
        figure(figures(0, "noise_density_nv = 6.5e+00\n"), "noise_mv")


def test_parser_sees_the_exit_code():
    with pytest.raises(BenchError):
        figures(1, GOOD)


# Deck
def test_deck_shape():
    text = deck()
    dut = re.search(r"(?m)^xdut .*$", text)[0]
    assert dut == "xdut VDD VSS CLK INP INN OUTP OUTN te_comparator"
    assert re.search(r"(?m)^Coutp OUTP VSS 20f\b", text) and re.search(r"(?m)^Coutn OUTN VSS 20f\b", text)
    assert re.search(r"(?m)^Vclk CLKIN VSS pulse\(0 \{vdd\} 20n 20p 20p 0.98n 2n\)", text)
    assert f"let cycles = {CYCLES}" in text
    # signoff gives every run its own seed, and a second .option seed in the deck would win over it
    assert not re.search(r"(?im)^\.options? .*\bseed\b", text)


def injected_sigma_mv(text, density_nv):
    """Sigma of the injected noise at any instant: its variance is S (K + 1/2) / T."""
    harmonics = (len(re.findall(r"(?m)^Vcoeff\d+ ", text)) - 1) // 2
    period = re.search(r"noise_period=(\d+(?:\.\d+)?)p\b", text)
    assert harmonics == 8 and period
    return density_nv * 1e-9 * math.sqrt((harmonics + 0.5) / (float(period[1]) * 1e-12)) * 1e3


# Whole deck on the stub, the slow runs side by side
STUB_RUNS = {
    "injected": ({}, None),
    "own": ({"own": 0.6e-3}, (".param noise_scale=1", ".param noise_scale=0")),
    "memory": ({"offset": 0.2e-3, "memory": 0.8e-3}, None),
    "one_way": ({"offset": 20e-3}, None),
    "no_density": ({}, ("noise v(sense) vreplica", "noise v(sense) vmissing")),
    "slow_release": ({"discharge": 2.2e-5}, None),
}


@pytest.fixture(scope="module")
def stub_runs(tmp_path_factory):
    text = deck()
    folders = {}
    for name, (params, change) in STUB_RUNS.items():
        case = edit(text, *change) if change else text
        folders[name] = prepare(tmp_path_factory.mktemp("noise") / name, case, stub(**params))
    with ThreadPoolExecutor(max_workers=len(folders)) as pool:
        done = dict(zip(folders, pool.map(simulate, folders.values())))
    return text, done


def test_stub_sees_the_injected_noise(stub_runs):
    text, done = stub_runs
    found = figures(*done["injected"])
    expected = injected_sigma_mv(text, figure(found, "noise_density_nv"))
    assert figure(found, "noise_mv") == pytest.approx(expected, rel=SIGMA_TOLERANCE)
    assert figure(found, "noise_centre_mv") == pytest.approx(0, abs=CENTRE_TOLERANCE_MV)
    assert figure(found, "noise_memory_mv") == pytest.approx(0, abs=CENTRE_TOLERANCE_MV)
    assert figure(found, "noise_decisions") == CYCLES // 2


def test_stub_own_noise_alone(stub_runs):
    found = figures(*stub_runs[1]["own"])
    assert figure(found, "noise_mv") == pytest.approx(0.6, rel=SIGMA_TOLERANCE)


def test_stub_memory_and_offset_are_not_noise(stub_runs):
    text, done = stub_runs
    found = figures(*done["memory"])
    expected = injected_sigma_mv(text, figure(found, "noise_density_nv"))
    assert figure(found, "noise_mv") == pytest.approx(expected, rel=SIGMA_TOLERANCE)
    assert figure(found, "noise_centre_mv") == pytest.approx(-0.2, abs=CENTRE_TOLERANCE_MV)
    assert figure(found, "noise_memory_mv") == pytest.approx(0.8, abs=CENTRE_TOLERANCE_MV)


def test_stub_run_fails_cleanly_when_one_way(stub_runs):
    returncode, log = stub_runs[1]["one_way"]
    assert "noise_mv" not in figures(returncode, log)
    assert any("went one way" in line for line in messages(log))


def test_stub_run_fails_without_a_density(stub_runs):
    returncode, log = stub_runs[1]["no_density"]
    with pytest.raises(BenchError):
        figures(returncode, log)
    assert not re.search(r"(?m)^\s*noise_mv\s*=", log)
    assert any("no input-referred density" in line for line in messages(log))


def test_stub_run_fails_when_the_b_nodes_release_late(stub_runs):
    returncode, log = stub_runs[1]["slow_release"]
    assert "noise_mv" not in figures(returncode, log)
    assert any("after the noise window closes" in line for line in messages(log))
