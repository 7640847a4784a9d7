"""The TE and double-tail comparators side by side, from transient runs at tt and both sign-off reports."""
import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CELLS = {
    "te_comparator": {"short": "TE", "name": "transconductance-enhanced comparator", "colour": "tab:blue"},
    "dt_comparator": {"short": "DT", "name": "double-tail comparator", "colour": "tab:red"},
}
REFERENCE, PROPOSED = "dt_comparator", "te_comparator"

# Transient study grid
SUPPLIES = [1.08, 1.14, 1.20, 1.26, 1.32]
TYPICAL_VDD = 1.20
VCM_LOW = 0.7
VCM_TOP = 0.1
VCM_POINTS = 7
CLOCK_HZ = 500e6
HALF_PERIOD_PS = 0.5e12 / CLOCK_HZ

# One line a Vcm, in this order, from the transient bench's print
FIGURES = ["vcm_v", "delay_ps", "sign_ratio", "energy_fj", "energy_clk_fj", "t_window_ps", "b_diff_mv"]

# Measures the bench expects to lose: a B node above 0.4 V until CLK falls, and a 50 mV cycle
# without a decision, whose delay is then the half period. Signoff lists the same ones.
MAY_FAIL = {"tbp", "tbn", "tdec"}
ERROR = re.compile(r"^\s*(\**\s*error\b|.*\bError:|.*\bfailed!\s*$|.*[Tt]imestep too small"
                   r"|.*simulation\(s\) aborted|.*\bfatal\b)")
LOST_MEASURE = re.compile(r"^\s*Error: measure\s+(\S+)\s.*out of interval|^\s*meas\s+tran\s+(\S+)\s.*\bfailed!\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# Sign-off rows: label, unit, how a corner's values reduce to one figure, and whether a report must hold it
SIGNOFF_ROWS = [
    ("delay", "delay", "ps", "max", True),
    ("energy", "energy", "fJ", "max", True),
    ("offset_sigma", "offset sigma", "mV", "max", True),
    ("offset_3sigma", "offset mean - 3 sigma, mean + 3 sigma", "mV", "range", True),
    ("sign", "sign at 2 mV", "", "min", True),
    ("kickback", "kickback", "mV", "max", True),
    ("leakage", "leakage, CLK low", "uA", "max", True),
    ("noise", "input-referred noise", "mV", "max", False),
]
NETLIST = "schematic"
OFFSET_WHERE = re.compile(r"^(\w+), (sigma|3sigma) of (\d+) samples$")

# checks/gm_eff.py's summary: its entry for each comparator, and the figures taken from it
GM_EFF_ENTRIES = {"te_comparator": "te", "dt_comparator": "dt"}
GM_EFF_KEYS = ["peak_us", "peak_ps", "instant_ps", "expression_us", "from_gm_us", "from_growth_us", "ratio"]

# Table 2 of the paper, 0.18 um CMOS at 1.2 V with 20 fF loads and a 500 MHz clock
PAPER = {
    "conventional": {"power_uw": 276.62, "delay_ps": 638.91, "area_um2": 1407, "offset_mv": 7.11},
    "proposed": {"power_uw": 72.2, "delay_ps": 268.6, "area_um2": 252, "offset_mv": 7.3},
}

PLOT_SIZE = (7, 3.2)
PLOT_DPI = 72


class StudyError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(value, digits=4):
    return f"{value:.{digits}g}"


# Grid and folders

def supply_tag(vdd):
    hundredths = round(vdd * 100)
    return f"{hundredths // 100}v{hundredths % 100:02d}"


def run_folder(work, cell, vdd):
    return Path(work) / cell / f"vdd_{supply_tag(vdd)}"


def vcm_grid(vdd):
    step = (vdd - VCM_TOP - VCM_LOW) / (VCM_POINTS - 1)
    return [VCM_LOW + index * step for index in range(VCM_POINTS)]


# Decks

# The header and the bench body come from size.tcl's own procedures, so these decks are built
# exactly as the sizing runs are. tclsh reading a script from stdin carries on past an error and
# exits 0, so the script catches every error and exits 1 itself.
DECK_SCRIPT = r"""
if {[catch {
    source [file join $env(STUDY_ROOT) blocks te_comparator size.tcl]
    size::use_cell $env(STUDY_CELL)
    set lines [size::header $env(STUDY_TITLE) $env(STUDY_CORNER) {} $env(STUDY_NETLIST)]
    puts [join [concat $lines [size::bench_body $env(STUDY_BENCH)]] \n]
} message]} {
    puts stderr $message
    exit 1
}
exit 0
"""


def deck_text(cell, vdd, root=ROOT):
    corner = f"tt_{supply_tag(vdd)}_27"
    environment = dict(os.environ, STUDY_ROOT=str(root), STUDY_CELL=cell, STUDY_CORNER=corner,
                       STUDY_TITLE=f"comparator_study.py transient run of {cell} at {corner}",
                       STUDY_NETLIST=str(root / "build" / "blocks" / cell / f"{cell}.spice"),
                       STUDY_BENCH=str(root / "build" / "benches" / cell / "transient.spice"))
    if shutil.which("tclsh") is None:
        raise StudyError("tclsh not found")
    result = subprocess.run(["tclsh"], input=DECK_SCRIPT, env=environment, cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise StudyError(f"deck of {cell} at {corner}: {result.stderr.strip() or 'tclsh wrote nothing'}")
    return set_vcm_grid(result.stdout, f"{cell} at {corner}")


def set_vcm_grid(text, where):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if re.match(r"\s*\.param\b.*\bvcm_points\s*=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise StudyError(f"deck of {where}: {len(found)} .param lines set vcm_points, not one")
    line = lines[found[0]]
    for name, value in (("vcm_low", VCM_LOW), ("vcm_top", VCM_TOP), ("vcm_points", VCM_POINTS)):
        line, count = re.subn(rf"\b{name}\s*=\s*[^\s{{}}]+", f"{name}={value:g}", line)
        if count != 1:
            raise StudyError(f"deck of {where}: the Vcm .param line does not set {name} once: {line}")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def kit_spiceinit():
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise StudyError(f"kit file {path} is missing")
    return path


def write_run(folder, text, spiceinit):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)


# ngspice runs

def simulate(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    return code, time.monotonic() - started


def run_all(folders, jobs):
    if jobs < 1:
        raise StudyError("--jobs must be at least 1")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice not found")
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(simulate, folder): folder for folder in folders}
        for future in as_completed(running):
            if future.cancelled():
                continue
            folder = running[future]
            code, seconds = future.result()
            print(f"comparator_study.py: {shown(folder)} {'done' if code == 0 else 'failed'} "
                  f"after {seconds:.1f} s", flush=True)
            if code != 0:
                failures.append(f"run {shown(folder)}: ngspice exited with {code}")
                # Runs not started yet are dropped, and those running finish on their own.
                for other in running:
                    other.cancel()
    if failures:
        raise StudyError("; ".join(failures))


# Run logs

def parse_log(folder, vdd):
    """The figure rows of one run, one a Vcm, checked against the expected Vcm grid."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise StudyError(f"run {shown(folder)} is missing: no run.log")
    rows = []
    row = {}
    for line_number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        where = f"{shown(log)} line {line_number}"
        lost = LOST_MEASURE.match(line)
        if lost and (lost.group(1) or lost.group(2)) in MAY_FAIL:
            continue
        if ERROR.match(line):
            raise StudyError(f"{where}: ngspice reported an error: {line.strip()}")
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=(.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.group(1), match.group(2).strip()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise StudyError(f"{where}: garbled figure line: {line.strip()}")
        expected = FIGURES[len(row)]
        if name != expected:
            raise StudyError(f"{where}: {name} where {expected} was due")
        row[name] = float(value)
        if len(row) == len(FIGURES):
            rows.append(row)
            row = {}
    if row:
        raise StudyError(f"run {shown(folder)}: the last figure line stops after {list(row)[-1]}")
    grid = vcm_grid(vdd)
    if len(rows) != len(grid):
        raise StudyError(f"run {shown(folder)}: {len(rows)} Vcm points printed, not {len(grid)}")
    for row, vcm in zip(rows, grid):
        if abs(row["vcm_v"] - vcm) > 1e-3:
            raise StudyError(f"run {shown(folder)}: Vcm {row['vcm_v']:g} V printed where {vcm:.4g} V was due")
    return rows


def read_runs(work, cells=CELLS, supplies=SUPPLIES):
    return {cell: {vdd: parse_log(run_folder(work, cell, vdd), vdd) for vdd in supplies} for cell in cells}


def worst(rows, name):
    """The row with the highest value of name, the first such row on a tie."""
    return max(rows, key=lambda row: row[name])


# Sign-off reports

def read_signoff(folder, cell):
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise StudyError(f"{shown(path)} is missing: run signoff on signoff/{cell}.toml")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{shown(path)}: not JSON ({error})") from None
    if report.get("name") != cell:
        raise StudyError(f"{shown(path)} is the report of {report.get('name')!r}, not {cell}")
    spec = (report.get("checks") or {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise StudyError(f"{shown(path)} has no spec section with items")
    figures = report.get("figures") or {}

    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise StudyError(f"{shown(values_path)} is missing")
    with open(values_path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value", "unit", "netlist"} <= set(table[0]):
        raise StudyError(f"{shown(values_path)}: no row, where, value, unit and netlist columns")

    values = {}
    samples = {}
    for line, entry in enumerate(table, 2):
        if entry["netlist"] != NETLIST:
            continue
        where = entry["where"]
        offset = OFFSET_WHERE.match(where)
        if offset:
            where = offset.group(1)
            samples[entry["row"]] = int(offset.group(3))
        try:
            value = float(entry["value"])
        except ValueError:
            raise StudyError(f"{shown(values_path)} line {line}: {entry['value']!r} is not a number") from None
        values.setdefault(entry["row"], {}).setdefault(where, []).append(value)

    limits = {}
    for item in spec["items"]:
        match = re.match(rf"^(\w+)/{NETLIST}$", str(item.get("name", "")))
        bound = re.search(r"\(((?:at least|at most)[^)]*)\)", str(item.get("text", "")))
        if match and bound:
            limits[match.group(1)] = bound.group(1)

    # The worst figure of the report must be one of the values beside it, so that a values.csv
    # left from another run cannot pass.
    for row, _label, _unit, _reduce, required in SIGNOFF_ROWS:
        key = f"spec.{row}.{NETLIST}"
        if row not in values or key not in figures:
            if required:
                raise StudyError(f"{shown(folder)} holds no {row} on the {NETLIST} (values.csv or report figure {key})")
            values.pop(row, None)
            continue
        printed = [value for by_corner in values[row].values() for value in by_corner]
        if not any(math.isclose(value, figures[key], rel_tol=1e-6, abs_tol=1e-9) for value in printed):
            raise StudyError(f"{shown(path)}: figure {key} = {figures[key]} is none of the values "
                             f"in {shown(values_path)}")
    if "offset_sigma" not in samples:
        raise StudyError(f"{shown(values_path)}: the offset sigma row names no sample count")

    corners = list(values["delay"])
    return {"path": path, "report": report, "values": values, "corners": corners,
            "samples": samples["offset_sigma"], "limits": limits}


def digests(cell, root=ROOT):
    found = {}
    for relative in (f"build/blocks/{cell}/{cell}.spice", f"build/benches/{cell}/transient.spice"):
        if not (root / relative).is_file():
            raise StudyError(f"{relative} is missing (make blocks benches writes it)")
        found[relative] = hashlib.sha256((root / relative).read_bytes()).hexdigest()
    return found


def check_inputs(signoff, cell, root=ROOT):
    """The report was made from the netlist and transient deck now in build."""
    inputs = signoff["report"].get("inputs") or {}
    for relative, digest in digests(cell, root).items():
        if relative not in inputs:
            raise StudyError(f"{shown(signoff['path'])} does not list {relative} among its inputs")
        if digest != inputs[relative]:
            raise StudyError(f"{shown(signoff['path'])} was made from another {relative} than the one in build; "
                             f"run signoff on signoff/{cell}.toml again")


def check_run_inputs(folder, cell, root=ROOT):
    """A run kept with --reuse-runs was made from the netlist and transient deck now in build."""
    path = Path(folder) / "inputs.json"
    if not path.is_file():
        raise StudyError(f"run {shown(folder)} is missing: no inputs.json")
    if json.loads(path.read_text()) != digests(cell, root):
        raise StudyError(f"run {shown(folder)} was made from another netlist or transient deck than the ones "
                         "in build; run without --reuse-runs")


def reduce(values, how):
    if how == "range":
        return (min(values), max(values))
    return max(values) if how == "max" else min(values)


def corner_figure(signoff, row, corner):
    how = next(entry[3] for entry in SIGNOFF_ROWS if entry[0] == row)
    by_corner = signoff["values"].get(row, {})
    if corner not in by_corner:
        return None
    return reduce(by_corner[corner], how)


def offset_sigma(signoff):
    by_corner = signoff["values"]["offset_sigma"]
    if len(by_corner) != 1:
        raise StudyError(f"{shown(signoff['path'])}: offset sigma at {len(by_corner)} corners, not one")
    (corner, values), = by_corner.items()
    if len(values) != 1:
        raise StudyError(f"{shown(signoff['path'])}: {len(values)} offset sigma values at {corner}, not one")
    return corner, values[0]


# g_m,eff summary

# Cross-coupled devices of one side of each latch, whose widths set its g_m,eff
LATCH_DEVICES = {"te_comparator": ("M0", "M4"), "dt_comparator": ("M0", "M2")}


def latch_width(cell, root=ROOT):
    """Total width in um of one side's cross-coupled devices, from the cell's sizes.tcl."""
    path = root / "blocks" / cell / "sizes.tcl"
    if not path.is_file():
        raise StudyError(f"{shown(path)} is missing")
    sizes = dict(re.findall(r"^\s*variable\s+(\S+)\s+(\S+)\s*$", path.read_text(), re.M))
    width = 0.0
    for device in LATCH_DEVICES[cell]:
        try:
            width += float(sizes[f"{device}_w"]) * int(sizes[f"{device}_nf"])
        except (KeyError, ValueError):
            raise StudyError(f"{shown(path)}: no width or finger count of {device}") from None
    return width


def read_gm_eff(path, plot):
    path, plot = Path(path), Path(plot)
    if not path.is_file():
        raise StudyError(f"g_m,eff summary {shown(path)} is missing (--gm-eff)")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{shown(path)}: not JSON ({error})") from None
    if not isinstance(summary, dict):
        raise StudyError(f"{shown(path)}: not a JSON object")
    lacking = []
    figures = {}
    for cell in CELLS:
        name = GM_EFF_ENTRIES[cell]
        entry = summary.get(name)
        if not isinstance(entry, dict):
            lacking.append(name)
            continue
        lacking += [f"{name}.{key}" for key in GM_EFF_KEYS
                    if not isinstance(entry.get(key), (int, float)) or not math.isfinite(entry[key])]
        if not isinstance(entry.get("folder"), str):
            lacking.append(f"{name}.folder")
        figures[cell] = entry
    if lacking:
        raise StudyError(f"{shown(path)} lacks {', '.join(lacking)} (it holds {', '.join(summary)})")
    if not plot.is_file():
        raise StudyError(f"g_m,eff plot {shown(plot)} is missing")
    figures["run"] = f"{figures['te_comparator']['folder']} and {figures['dt_comparator']['folder']}, checked by checks/gm_eff.py into {shown(path)}"
    return figures


# Plots

def plot_lines(path, title, xlabel, series):
    """Two panels side by side, one line a comparator in each."""
    figure, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    for axis, (ylabel, lines) in zip(axes, series):
        for cell, (xs, ys) in lines.items():
            axis.plot(xs, ys, "o-", color=CELLS[cell]["colour"], label=CELLS[cell]["short"], markersize=4)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.grid(True, alpha=0.3)
        axis.set_ylim(bottom=0)
    axes[0].legend()
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def plot_vcm(path, runs, work):
    rows = {cell: runs[cell][TYPICAL_VDD] for cell in CELLS}
    vcm = {cell: [row["vcm_v"] for row in rows[cell]] for cell in CELLS}
    plot_lines(path, f"tt, {TYPICAL_VDD:.2f} V, 27 C, runs {shown(work)}/*/vdd_{supply_tag(TYPICAL_VDD)}", "Vcm (V)", [
        ("delay (ps)", {cell: (vcm[cell], [row["delay_ps"] for row in rows[cell]]) for cell in CELLS}),
        ("energy from VDD (fJ)", {cell: (vcm[cell], [row["energy_fj"] for row in rows[cell]]) for cell in CELLS}),
    ])


def plot_vdd(path, runs, work):
    supplies = {cell: sorted(runs[cell]) for cell in CELLS}
    plot_lines(path, f"tt, 27 C, worst over Vcm, runs {shown(work)}/*/vdd_*", "VDD (V)", [
        ("worst delay (ps)", {cell: (supplies[cell], [worst(runs[cell][vdd], "delay_ps")["delay_ps"]
                                                      for vdd in supplies[cell]]) for cell in CELLS}),
        ("worst energy from VDD (fJ)", {cell: (supplies[cell], [worst(runs[cell][vdd], "energy_fj")["energy_fj"]
                                                                for vdd in supplies[cell]]) for cell in CELLS}),
    ])


# Document

def power_uw(energy_fj):
    return energy_fj * 1e-15 * CLOCK_HZ * 1e6


def table(header, rows, align=None):
    align = align or ["--:"] * len(header)
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join(align) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def figure_text(value):
    if value is None:
        return "not printed"
    if isinstance(value, tuple):
        return " / ".join(number(part) for part in value)
    return number(value)


def document(runs, signoffs, gm_eff, work, plots, gm_eff_plot, out, commit):
    te, dt = PROPOSED, REFERENCE
    short = {cell: CELLS[cell]["short"] for cell in CELLS}
    folder = {cell: {vdd: shown(run_folder(work, cell, vdd)) for vdd in SUPPLIES} for cell in CELLS}
    report = {cell: shown(signoffs[cell]["path"]) for cell in CELLS}

    def relative(path):
        return os.path.relpath(Path(path).resolve(), Path(out).resolve().parent)

    sigma = {cell: offset_sigma(signoffs[cell]) for cell in CELLS}
    typical = {cell: runs[cell][TYPICAL_VDD] for cell in CELLS}
    worst_delay = {cell: worst(typical[cell], "delay_ps") for cell in CELLS}
    worst_energy = {cell: worst(typical[cell], "energy_fj") for cell in CELLS}
    undecided = any(row["delay_ps"] >= HALF_PERIOD_PS - 1 for cell in CELLS for rows in runs[cell].values()
                    for row in rows)

    lines = [
        "# TE and double-tail comparators side by side",
        "",
        "The transconductance-enhanced (TE) comparator (blocks/te_comparator) is compared here with the "
        "conventional double-tail (DT) comparator (blocks/dt_comparator), which serves as its reference. "
        "Both have the same pins and run the same testbenches, with 20 fF on each output, a 500 MHz clock "
        "and sg13_lv devices at a nominal 1.2 V. We compare them the way the paper on the TE latch [1] does "
        "in its simulated comparison (section IV.A and Table 2). The DT is sized to the TE's offset sigma at "
        "tt, 1.2 V and 27 C within 10 %, and then for the lowest delay at no more energy than the TE draws. "
        "Every figure below is from the schematic netlists, because neither comparator is laid out yet.",
        "",
        f"This file and the plots study_vcm.png and study_vdd.png were written by doc/comparator_study.py at "
        f"commit {commit}. Each figure "
        "names the run that made it, a sign-off report under build/signoff or a transient run under "
        f"{shown(work)}.",
        "",
        "## Offset sigma",
        "",
        "The offset testbench bisects Vid at Vcm = 1.1 V in each fixed-seed mismatch sample, the common mode at "
        "which the paper equalises its offsets.",
        "",
    ]
    lines += table(["comparator", "offset sigma (mV)", "samples", "corner", "run"],
                   [[short[cell], number(sigma[cell][1]), signoffs[cell]["samples"], sigma[cell][0], report[cell]]
                    for cell in (te, dt)], [":--", "--:", "--:", ":--", ":--"])
    lines += [
        "",
        f"The DT's sigma is {number(sigma[dt][1] / sigma[te][1], 3)} times the TE's.",
        "",
        "## Delay and energy at tt",
        "",
        "Each comparator's transient testbench (benches/transient.sch) is run at tt and 27 C at VDD = "
        f"{', '.join(f'{vdd:.2f}' for vdd in SUPPLIES[:-1])} and {SUPPLIES[-1]:.2f} V, with {VCM_POINTS} Vcm "
        f"points from {VCM_LOW} V to VDD - {VCM_TOP} V. A run is one ngspice deck in {shown(work)}/CELL/vdd_1v08 "
        "and so on, made the way size.tcl makes its sizing decks: the kit's cornerMOSlv.lib section, the kit's "
        "standard-cell netlist for the clock inverters and build/blocks/CELL/CELL.spice.",
        "",
        "The delay at a Vcm is the worst of its +50 mV and -50 mV decisions, from CLK rising through VDD/2 to "
        "|V(OUTP) - V(OUTN)| = VDD/2. The energy is drawn from VDD per comparison, averaged over four "
        "alternating 50 mV decisions. The CLK pin's energy is the charge into the CLK pin from 0.5 ns before "
        "to 0.5 ns after a rising CLK edge, times VDD, and is not part of the energy.",
        "",
    ]
    if undecided:
        lines += [f"A delay of {number(HALF_PERIOD_PS)} ps means that a 50 mV cycle made no decision within "
                  "its evaluation half period, which the testbench counts as the half period.", ""]
    lines += [
        f"Note that sign-off takes Magic-extracted standard cells for the clock inverters, so the figures here at "
        f"{TYPICAL_VDD:.2f} V can differ a little from the sign-off ones at tt_1v20_27.",
        "",
        f"### Against Vcm at {TYPICAL_VDD:.2f} V",
        "",
        f"![delay and energy against Vcm]({relative(plots / 'study_vcm.png')})",
        "",
    ]
    lines += table(["Vcm (V)"] + [f"{short[cell]} delay (ps)" for cell in (te, dt)]
                   + [f"{short[cell]} energy (fJ)" for cell in (te, dt)]
                   + [f"{short[cell]} CLK pin energy (fJ)" for cell in (te, dt)],
                   [[number(typical[te][index]["vcm_v"], 3)]
                    + [number(typical[cell][index]["delay_ps"]) for cell in (te, dt)]
                    + [number(typical[cell][index]["energy_fj"]) for cell in (te, dt)]
                    + [number(typical[cell][index]["energy_clk_fj"]) for cell in (te, dt)]
                    for index in range(VCM_POINTS)])
    lines += ["", f"Runs: {folder[te][TYPICAL_VDD]} and {folder[dt][TYPICAL_VDD]}.", "",
              "### Against VDD", "",
              f"![worst delay and energy against VDD]({relative(plots / 'study_vdd.png')})", "",
              f"Each figure is the worst over the {VCM_POINTS} Vcm points of its run, with the Vcm that gave it.", ""]
    vdd_rows = []
    for vdd in SUPPLIES:
        row = [f"{vdd:.2f}"]
        for name in ("delay_ps", "energy_fj"):
            for cell in (te, dt):
                picked = worst(runs[cell][vdd], name)
                row.append(f"{number(picked[name])} at {number(picked['vcm_v'], 3)} V")
        vdd_rows.append(row)
    lines += table(["VDD (V)"] + [f"{short[cell]} delay (ps)" for cell in (te, dt)]
                   + [f"{short[cell]} energy (fJ)" for cell in (te, dt)], vdd_rows)
    lines += ["", f"Runs: {shown(work)}/te_comparator/vdd_1v08 to vdd_1v32 and "
              f"{shown(work)}/dt_comparator/vdd_1v08 to vdd_1v32.", ""]

    # Sign-off corners
    corners = signoffs[te]["corners"]
    if signoffs[dt]["corners"] != corners:
        raise StudyError(f"the sign-off reports differ in their corners: {corners} and {signoffs[dt]['corners']}")
    lines += [
        "## Sign-off corners",
        "",
        f"The short sign-off run holds each comparator at {len(corners)} corners, with three Vcm points from "
        "0.7 V to VDD - 0.1 V. Each figure is the worst over the Vcm points of its corner, and a row is printed "
        "only at the corners its specification names. The offset row gives mean - 3 sigma and mean + 3 sigma. "
        "The limit column is the TE's specification.",
        "",
    ]
    corner_rows = []
    for row, label, unit, _how, _required in SIGNOFF_ROWS:
        for corner in corners:
            figures = {cell: corner_figure(signoffs[cell], row, corner) for cell in CELLS}
            if all(value is None for value in figures.values()):
                continue
            corner_rows.append([label, corner, figure_text(figures[te]), figure_text(figures[dt]),
                                unit, signoffs[te]["limits"].get(row, "")])
    lines += table(["figure", "corner", "TE", "DT", "unit", "limit"], corner_rows,
                   [":--", ":--", "--:", "--:", ":--", ":--"])
    lines += ["", f"Runs: {report[te]} and {report[dt]}, each with its spec/values.csv.", ""]

    # Beside the paper
    power = {cell: power_uw(worst_energy[cell]["energy_fj"]) for cell in CELLS}
    clock_power = {cell: power_uw(worst(typical[cell], "energy_clk_fj")["energy_clk_fj"]) for cell in CELLS}
    lines += [
        "## Beside the paper's Table 2",
        "",
        f"The paper's figures are simulated in 0.18 um CMOS at 1.2 V with 20 fF loads and a 500 MHz clock. Ours "
        f"are at tt, {TYPICAL_VDD:.2f} V and 27 C, each the worst over Vcm from {VCM_LOW} V to "
        f"{TYPICAL_VDD - VCM_TOP:.2f} V. The power is the energy per comparison times 500 MHz, drawn from VDD "
        "only, and the CLK pin's power is given on a row of its own.",
        "",
    ]
    lines += table(
        ["figure", "paper, conventional", "paper, proposed", "DT", "TE"],
        [
            ["delay (ps)", PAPER["conventional"]["delay_ps"], PAPER["proposed"]["delay_ps"],
             number(worst_delay[dt]["delay_ps"]), number(worst_delay[te]["delay_ps"])],
            ["power at 500 MHz (uW)", PAPER["conventional"]["power_uw"], PAPER["proposed"]["power_uw"],
             number(power[dt]), number(power[te])],
            ["CLK pin power at 500 MHz (uW)", "", "", number(clock_power[dt]), number(clock_power[te])],
            ["energy per comparison (fJ)", "", "", number(worst_energy[dt]["energy_fj"]),
             number(worst_energy[te]["energy_fj"])],
            ["offset sigma (mV)", PAPER["conventional"]["offset_mv"], PAPER["proposed"]["offset_mv"],
             number(sigma[dt][1]), number(sigma[te][1])],
            ["area (um2)", PAPER["conventional"]["area_um2"], PAPER["proposed"]["area_um2"],
             "not laid out yet", "not laid out yet"],
        ],
        [":--", "--:", "--:", "--:", "--:"])
    lines += ["", f"Runs: delay, energy and power from {folder[dt][TYPICAL_VDD]} and {folder[te][TYPICAL_VDD]}, "
              f"offset sigma from {report[dt]} and {report[te]}.", ""]

    # Gaps
    lines += [
        "## Delay and energy gaps",
        "",
        "The gap is the DT's figure minus the TE's, and the ratio is the DT's over the TE's, both from the worst "
        "over Vcm at each supply. In the paper's Table 2 the conventional comparator's delay is "
        f"{number(PAPER['conventional']['delay_ps'] / PAPER['proposed']['delay_ps'], 3)} times the proposed one's, "
        f"and its power {number(PAPER['conventional']['power_uw'] / PAPER['proposed']['power_uw'], 3)} times.",
        "",
    ]
    gap_rows = []
    for vdd in SUPPLIES:
        row = [f"{vdd:.2f}"]
        for name in ("delay_ps", "energy_fj"):
            te_value = worst(runs[te][vdd], name)[name]
            dt_value = worst(runs[dt][vdd], name)[name]
            row += [number(dt_value - te_value), number(dt_value / te_value, 3)]
        gap_rows.append(row)
    lines += table(["VDD (V)", "delay gap (ps)", "delay ratio", "energy gap (fJ)", "energy ratio"], gap_rows)
    lines += ["", f"Runs: the same as the table against VDD, in {shown(work)}.", ""]

    # g_m,eff
    lines += [
        "## g_m,eff over time",
        "",
        "The latch's effective transconductance over one decision at Vid = 2 mV and Vcm = 1.1 V is computed by "
        "checks/gm_eff.py from the g_m,eff testbench (benches/gm_eff.sch) of each comparator: expression (7), "
        "g_mn + g_mp of the cross-coupled devices, for the TE latch, and expression (8), g_mp, for the "
        "double-tail latch, with the gm of its NMOS M2-3 added once they turn on. Time runs from the CLK edge.",
        "",
        f"![g_m,eff over time]({relative(gm_eff_plot)})",
        "",
        "Each curve is checked where |V(OUTP) - V(OUTN)| reaches 50 mV against the growth of the output "
        "difference: C_out / tau plus the conductance lost on the output node, with tau fitted over 40 ps and "
        "C_out from the devices' capacitances in the same run. The two must agree within 5 %. In the TE latch "
        "CLK1 swings to VDD only, so the switches M2-3 stay in saturation and the D difference follows the "
        "output difference at about 0.64 of it. The growth therefore supports g_mn + 0.64 g_mp, not the whole "
        "of (7), and (7) reads above the figure from the growth at the check instant.",
        "",
    ]
    lines += table(["comparator", "peak (uS)", "peak at (ps)", "check instant (ps)", "(7) or (8) at the instant (uS)",
                    "from gm, as the growth weighs it (uS)", "from the growth (uS)", "ratio"],
                   [[short[cell]] + [number(gm_eff[cell][key]) for key in GM_EFF_KEYS] for cell in (te, dt)],
                   [":--"] + ["--:"] * len(GM_EFF_KEYS))
    lines += ["", f"Run: {gm_eff['run']}.", ""]
    widths = {cell: latch_width(cell) for cell in (te, dt)}
    density = {cell: gm_eff[cell]["peak_us"] / widths[cell] for cell in (te, dt)}
    lines += [
        f"The peak of the TE curve is {number(gm_eff[te]['peak_us'] / gm_eff[dt]['peak_us'], 3)} times the "
        f"DT's, where the paper reports about 3 times. The two latches are not of similar size here, because the "
        f"DT was sized for its lowest delay within the TE's energy: one side's cross-coupled devices are "
        f"{number(widths[dt], 3)} um wide in the DT and {number(widths[te], 3)} um in the TE (blocks/*/sizes.tcl). "
        f"Per um of that width the peak is {number(density[te], 3)} uS/um in the TE and {number(density[dt], 3)} "
        f"uS/um in the DT, {number(density[te] / density[dt], 3)} times.",
        "",
    ]

    lines += [
        "## References",
        "",
        "[1] \"A Low-Power High-Speed Dynamic Comparator With a Transconductance-Enhanced Latching Stage\", "
        "IEEE Access, vol. 7, 2019, doi:10.1109/ACCESS.2019.2927514.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write doc/comparator_study.md from transient runs at tt and both sign-off reports.")
    parser.add_argument("--commit", required=True, help="git commit of the sources, printed in the document")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "study")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--gm-eff", type=Path, default=ROOT / "build" / "gm_eff" / "summary.json")
    parser.add_argument("--gm-eff-plot", type=Path, default=ROOT / "doc" / "plots" / "gm_eff.png")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "comparator_study.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--reuse-runs", action="store_true", help="read the runs already in --work")
    options = parser.parse_args(argv)

    try:
        # Inputs that need no simulation come first, so that a missing one fails at once.
        gm_eff = read_gm_eff(options.gm_eff, options.gm_eff_plot)
        signoffs = {cell: read_signoff(options.signoff / cell, cell) for cell in CELLS}
        for cell in CELLS:
            check_inputs(signoffs[cell], cell)

        if not options.reuse_runs:
            spiceinit = kit_spiceinit()
            folders = []
            for cell in CELLS:
                for vdd in SUPPLIES:
                    folder = run_folder(options.work, cell, vdd)
                    write_run(folder, deck_text(cell, vdd), spiceinit)
                    (folder / "inputs.json").write_text(json.dumps(digests(cell), indent=1) + "\n")
                    folders.append(folder)
            started = time.monotonic()
            run_all(folders, options.jobs)
            print(f"comparator_study.py: {len(folders)} runs in {time.monotonic() - started:.0f} s "
                  f"with --jobs {options.jobs}", flush=True)
        runs = read_runs(options.work)
        for cell in CELLS:
            for vdd in SUPPLIES:
                check_run_inputs(run_folder(options.work, cell, vdd), cell)

        plot_vcm(options.plots / "study_vcm.png", runs, options.work)
        plot_vdd(options.plots / "study_vdd.png", runs, options.work)
        text = document(runs, signoffs, gm_eff, options.work, options.plots, options.gm_eff_plot,
                        options.out, options.commit)
        options.out.parent.mkdir(parents=True, exist_ok=True)
        options.out.write_text(text)
    except StudyError as error:
        print(f"comparator_study.py: {error}", file=sys.stderr)
        return 1
    print(f"comparator_study.py: wrote {shown(options.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
