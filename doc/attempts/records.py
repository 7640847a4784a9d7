#!/usr/bin/env python3
"""Write the figures of the kickback analysis and attempt records from the runs under build/variants."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build/variants"
LIMITS = ROOT / "signoff/te_comparator.limits.toml"
SIZES = ROOT / "blocks/te_comparator/sizes.tcl"
ENERGY_CAP_FJ = 140

# rows in table order, with the bench whose log holds each
ROWS = [
    ("delay", "transient"),
    ("energy", "transient"),
    ("sign", "transient"),
    ("offset_sigma", "offset"),
    ("offset_3sigma", "offset"),
    ("kickback", "kickback"),
    ("leakage", "leakage"),
]
ANALYSIS_CORNERS = ["tt_1v20_27", "ff_1v32_m40"]

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ROW_LINE = re.compile(rf"^row (\w+), (met|missed) on the schematic: ({NUMBER})(?: (\w+))? \(([^)]*)\) at ([\w.]+)")
FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$")


class RecordError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    return path.read_text()


def row_results(text, source="log"):
    """Each row's verdict as signoff sim printed it: value, unit, limit, corner and status."""
    found = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line)
        if match:
            name, status, value, unit, limit, corner = match.groups()
            found[name] = {"value": float(value), "unit": unit or "", "limit": limit,
                           "corner": corner, "met": status == "met"}
    if not found:
        raise RecordError(f"{source}: no row verdict found")
    return found


def printed_max(text, bench, corner, name):
    """Largest value of a figure in signoff sim's summary line, such as energy_clk_fj=11.9..12.0."""
    prefix = f"{bench} {corner}:"
    pattern = re.compile(rf"(?:^|[ ,]){name}=({NUMBER})(?:\.\.({NUMBER}))?(?=,|\s|$)")
    for line in text.splitlines():
        if line.startswith(prefix):
            match = pattern.search(line[len(prefix):])
            if match:
                return max(float(value) for value in match.groups() if value is not None)
    raise RecordError(f"{bench} at {corner}: {name} not printed")


def printed_figures(text, source="run.log"):
    """Figures printed as 'name = number' by a deck; the last value of a name stands."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise RecordError(f"{source}: no figures printed")
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{source}: {', '.join(missing)} not printed")
    return figures


def replace_block(text, key, body, source="record"):
    begin, end = f"<!-- begin {key} -->", f"<!-- end {key} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"{source}: needs exactly one {begin} ... {end}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body.strip()}\n{end}{tail}"


def sizes_note():
    """Names the sizes that a run used, by the hash of sizes.tcl and the checkout's commit."""
    def git(*args):
        result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"git {' '.join(args)}: {result.stderr.strip()}")
        return result.stdout.strip()
    blob = git("hash-object", str(SIZES))[:10]
    commit = git("rev-parse", "--short", "HEAD")
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", str(SIZES)], cwd=ROOT).returncode
    state = "modified against" if changed else "as in"
    return f"sizes.tcl {blob} ({state} commit {commit})"


def bench_logs(name):
    logs = {}
    for bench in sorted({bench for _, bench in ROWS}):
        logs[bench] = read(RUNS / name / f"{bench}.log")
    return logs


def results(name):
    logs = bench_logs(name)
    found = {}
    for row, bench in ROWS:
        rows = row_results(logs[bench], f"{name}/{bench}.log")
        if row not in rows:
            raise RecordError(f"{name}/{bench}.log: no verdict for row {row}")
        found[row] = rows[row]
    found["energy_clk_fj"] = printed_max(logs["transient"], "transient", "tt_1v20_27", "energy_clk_fj")
    return found


def cell_text(result):
    value = f"{result['value']:.4g}"
    unit = f" {result['unit']}" if result["unit"] else ""
    return f"{value}{unit} at {result['corner']}, {'met' if result['met'] else 'missed'}"


def record_table(name, base, variant):
    lines = ["| Row | Limit | Cell without compensation | " + name + " |", "|---|---|---|---|"]
    for row, _ in ROWS:
        limit = base[row]["limit"] + (f" {base[row]['unit']}" if base[row]["unit"] else "")
        lines.append(f"| {row} | {limit} | {cell_text(base[row])} | {cell_text(variant[row])} |")
    lines.append(f"| energy_clk_fj (printed) | none | {base['energy_clk_fj']:.4g} fJ | {variant['energy_clk_fj']:.4g} fJ |")
    return "\n".join(lines)


def verdict(variant):
    energy = variant["energy"]["value"]
    missed = [row for row, _ in ROWS if row != "kickback" and not variant[row]["met"]]
    fits = energy <= ENERGY_CAP_FJ
    words = [f"Energy is {energy:.4g} fJ against the {ENERGY_CAP_FJ} fJ held on the schematic, "
             f"so the attempt {'fits' if fits else 'does not fit'} the energy rule."]
    if missed:
        words.append(f"Rows missed besides kickback: {', '.join(missed)}.")
    else:
        words.append("Every row besides kickback is met.")
    words.append(f"The CLK pin draws {variant['energy_clk_fj']:.4g} fJ a cycle at tt "
                 "(printed beside the energy row, not judged).")
    return " ".join(words)


def run_note(name):
    own = ROOT / "blocks/te_comparator/variants" / f"{name}.sizes.tcl"
    sizes = sizes_note() + (f" with {own.name} read after it for {name}" if own.is_file() else "")
    return (f"Made by `doc/attempts/run_attempt.sh` on {sizes}. Each bench ran as "
            f"`signoff sim build/variants/NAME/NAME.toml BENCH --schematic` for NAME = base and {name}, "
            "at the six corners of the short run, offset at tt_1v20_27 with `--samples 30`. "
            "Logs are in build/variants/NAME/BENCH.log.")


def write_record(name, base):
    path = ROOT / "doc/attempts" / f"{name}.md"
    variant = results(name)
    body = "\n\n".join([run_note(name), record_table(name, base, variant), verdict(variant)])
    path.write_text(replace_block(read(path), "figures", body, path.name))


ANALYSIS_NAMES = [
    "charge_p_fc", "cycle_p", "charge_n_fc", "cycle_n", "first_fc", "draw_t10_ps", "draw_t50_ps",
    "draw_t90_ps", "clk1_ps", "decision_ps", "drawn_by_decision", "returned_fc", "return_t10_ps", "return_t50_ps", "return_t90_ps",
    "kick_low_mv", "kick_low_ps", "kick_high_mv", "kick_high_ps", "kick_mv",
    "bp_reset", "x_reset", "bp_end", "x_end", "gate_level",
]


def corners():
    limits = tomllib.loads(read(LIMITS))
    return {corner["name"]: corner for corner in limits["corner"]}


def kick_limit():
    limits = tomllib.loads(read(LIMITS))
    for spec in limits.get("spec", []):
        if spec.get("name") == "kickback" and "max" in spec:
            return float(spec["max"])
    raise RecordError(f"{LIMITS}: no kickback row with a max")


def least_energy(kick_mv, charges_fc, vdd, limit_mv):
    """Share f of the charge to cancel for the kick limit, and f (Q_INP + Q_INN) VDD in fJ.

    The kick left over is taken to scale with the charge left uncancelled."""
    for value in [kick_mv, vdd, limit_mv, *charges_fc]:
        if not math.isfinite(value) or value <= 0:
            raise RecordError(f"kick {kick_mv} mV, charges {charges_fc} fC, VDD {vdd} V: need positive figures")
    share = max(0.0, 1 - limit_mv / kick_mv)
    return share, share * sum(charges_fc) * vdd


def pair_line(netlist):
    for line in read(netlist).splitlines():
        if line.split()[:1] == ["XM8"]:
            return line.split()
    raise RecordError(f"{netlist}: no XM8")


def static_charge(netlist, corner, figures, folder):
    """Gate charge of one pair device, moved slowly from its reset terminals to those at the end of evaluation."""
    device = pair_line(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    deck = f"""* Quasi-static gate charge of the input pair
.lib {kit}/models/cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']}
XPAIR D G S VSS {' '.join(device[5:])}
Vss VSS 0 0
Vg G 0 {figures['gate_level']}
Vd D 0 pwl(0 {figures['bp_reset']} 1u {figures['bp_end']})
Vs S 0 pwl(0 {figures['x_reset']} 1u {figures['x_end']})
.control
set num_threads=1
tran 1n 1u
meas tran gate_charge integ i(vg) from=0 to=1u
let static_fc = -gate_charge*1e15
print static_fc
.endc
.end
"""
    (folder / "static.spice").write_text(deck)
    environment = os.environ | {"PDK": "ihp-sg13g2"}
    result = subprocess.run(["ngspice", "-b", "static.spice"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "static.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"{folder}/static.log: ngspice failed")
    return need(printed_figures(result.stdout, "static.log"), ["static_fc"], "static.log")["static_fc"]


def analysis_table():
    every = corners()
    limit = kick_limit()
    lines = ["| Figure | " + " | ".join(ANALYSIS_CORNERS) + " |", "|---|" + "---|" * len(ANALYSIS_CORNERS)]
    columns = []
    for corner in ANALYSIS_CORNERS:
        log = RUNS / "base/charge" / corner / "spec/charge" / corner / "run.log"
        figures = need(printed_figures(read(log), str(log)), ANALYSIS_NAMES, str(log))
        vdd = every[corner]["vdd"]
        figures["static_fc"] = static_charge(RUNS / "base/te_comparator.spice",
                                             every[corner], figures, RUNS / "base/static" / corner)
        figures["vdd"] = vdd
        figures["vcm"] = vdd - 0.1
        figures["share_needed"], figures["energy_min_fj"] = least_energy(
            figures["kick_mv"], [figures["charge_p_fc"], figures["charge_n_fc"]], vdd, limit)
        columns.append(figures)
    rows = [
        ("VDD, Vcm (V)", lambda f: f"{f['vdd']:.2f}, {f['vcm']:.2f}"),
        ("charge drawn by INP per comparison, largest cycle (fC)", lambda f: f"{f['charge_p_fc']:.2f} (cycle {f['cycle_p']:.0f})"),
        ("charge drawn by INN per comparison, largest cycle (fC)", lambda f: f"{f['charge_n_fc']:.2f} (cycle {f['cycle_n']:.0f})"),
        ("quasi-static gate charge of M8 from the same terminal voltages (fC)", lambda f: f"{f['static_fc']:.2f}"),
        ("charge returned by INP in the following reset (fC)", lambda f: f"{f['returned_fc']:.2f}"),
        ("draw 10 %, 50 %, 90 % after CLK rises (ps)", lambda f: f"{f['draw_t10_ps']:.0f}, {f['draw_t50_ps']:.0f}, {f['draw_t90_ps']:.0f}"),
        ("CLK1 and decision after CLK rises (ps)", lambda f: f"{f['clk1_ps']:.0f}, {f['decision_ps']:.0f}"),
        ("share of the draw done at the decision", lambda f: f"{f['drawn_by_decision']:.2f}"),
        ("return 10 %, 50 %, 90 % after CLK falls (ps)", lambda f: f"{f['return_t10_ps']:.0f}, {f['return_t50_ps']:.0f}, {f['return_t90_ps']:.0f}"),
        ("pin low, peak (mV) and its time after CLK rises (ps)", lambda f: f"{f['kick_low_mv']:.1f} at {f['kick_low_ps']:.0f}"),
        ("pin high, peak (mV) and its time after CLK falls (ps)", lambda f: f"{f['kick_high_mv']:.1f} at {f['kick_high_ps']:.0f}"),
        (f"share f to cancel for {limit:g} mV at the larger peak", lambda f: f"{f['share_needed']:.2f}"),
        ("least energy from VDD, f (Q_INP + Q_INN) VDD (fJ)", lambda f: f"{f['energy_min_fj']:.1f}"),
    ]
    for label, show in rows:
        lines.append(f"| {label} | " + " | ".join(show(figures) for figures in columns) + " |")
    note = (f"Made by `doc/attempts/run_attempt.sh` on {sizes_note()}: "
            "`signoff sim build/variants/base/base.toml charge --schematic --corner CORNER` runs "
            "doc/attempts/charge.spice on the cell as built, and the static charge is a plain ngspice run "
            "in build/variants/base/static/CORNER.")
    return note + "\n\n" + "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--analysis", action="store_true", help="rewrite the table in kickback_analysis.md")
    parser.add_argument("records", nargs="*", help="attempt records to rewrite, such as kickback_1")
    args = parser.parse_args(argv)
    try:
        if args.analysis:
            path = ROOT / "doc/attempts/kickback_analysis.md"
            path.write_text(replace_block(read(path), "figures", analysis_table(), path.name))
        if args.records:
            base = results("base")
            for name in args.records:
                write_record(name, base)
    except (RecordError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
