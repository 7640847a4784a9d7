"""Datasheet of a comparator from a finished CACE run: CACE's summary, the worst figures with
their conditions, tables over the range and plots."""
import argparse
import importlib.util
import math
import re
import sys
from importlib import metadata
from pathlib import Path

import matplotlib
import yaml

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.08, 1.2, 1.32]
TEMPERATURES = [-40, 27, 125]

# CACE variable: display name, scale from SI to the unit, unit
UNITS = {
    "delay": ("delay", 1e12, "ps"),
    "sign": ("sign at 2 mV", 1, ""),
    "energy": ("energy", 1, "fJ"),
    "energy_clk": ("CLK pin energy", 1, "fJ"),
    "t_window": ("CLK1 window", 1e12, "ps"),
    "b_diff": ("B difference at CLK1", 1e3, "mV"),
    "vcm": ("Vcm", 1, "V"),
    "kickback": ("kickback", 1e3, "mV"),
    "kickback_diff": ("differential kickback", 1e3, "mV"),
    "idd": ("IDD, CLK low", 1e6, "uA"),
    "idd_clk_high": ("IDD, CLK high", 1e6, "uA"),
    "offset": ("offset", 1e3, "mV"),
    "cmr_low": ("lowest Vcm", 1, "V"),
    "cmr_high": ("highest Vcm", 1, "V"),
    "cmr_headroom": ("VDD - highest Vcm", 1, "V"),
    "offset_sigma": ("offset sigma", 1, "mV"),
    "offset_low": ("offset mean - 3 sigma", 1, "mV"),
    "offset_high": ("offset mean + 3 sigma", 1, "mV"),
}

# Words that differ between the comparators, which run the same benches
COMPARATORS = {
    "te_comparator": {
        "title": "TE comparator",
        "cell": "transconductance-enhanced comparator",
        "benches": "",
        "extracted": ", although the comparator assembled from its extracted group cells, before any "
                     "wiring between them, already misses delay at ss 1.08 V 125 C and energy at tt 1.2 V "
                     "27 C. No bench here runs that assembly yet",
        "window": "The CLK1 window runs from the rising edge of CLK1, which starts the latch, to the fall "
                  "of the faster B node to 0.4 V.",
    },
    "dt_comparator": {
        "title": "Double-tail comparator",
        "cell": "double-tail comparator",
        "benches": ", with the double-tail symbol in place of the TE one",
        "extracted": "",
        "window": "In the double-tail cell CLK1 is the latch clock, CLK inverted, so the CLK1 window runs "
                  "from its falling edge to the fall of the faster B node to 0.4 V.",
    },
}

PLOT_SIZE = (7, 4.2)
PLOT_DPI = 72
COLOURS = dict(zip(CORNERS, ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]))
STYLES = ["-", "--", ":"]


class DatasheetError(Exception):
    pass


# Reading the run

def only_run(folder):
    folder = Path(folder)
    runs = sorted(folder.glob("RUN_*"))
    if len(runs) != 1:
        raise DatasheetError(f"{folder} holds {len(runs)} CACE runs, not one")
    return runs[0]


def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def condition_of(raw, where):
    try:
        condition = {"corner": str(raw["corner"]), "vdd": float(raw["vdd"]),
                     "temperature": float(raw["temperature"])}
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"{where}: no corner, vdd or temperature") from None
    if condition["corner"] not in CORNERS:
        raise DatasheetError(f"{where}: corner {condition['corner']} is not one of {CORNERS}")
    if "iterations" in raw:
        condition["seed"] = int(float(raw["iterations"]))
    return condition


def simulations(run, parameter, variables):
    """Every simulation folder of a parameter, with its condition and data rows in SI units."""
    folder = run / "parameters" / parameter
    files = sorted(folder.glob("run_*/conditions.yaml")) + sorted(folder.glob("run_*/run_*/conditions.yaml"))
    if not files:
        raise DatasheetError(f"{folder}: no simulation of {parameter}")
    found = []
    for conditions_file in files:
        simulation = conditions_file.parent
        condition = condition_of(yaml.safe_load(conditions_file.read_text()) or {}, conditions_file)
        data = sorted(simulation.glob("*.data"))
        if len(data) != 1:
            raise DatasheetError(f"{simulation}: {len(data)} data files, not one")
        rows = []
        for number, line in enumerate(data[0].read_text().splitlines(), 1):
            fields = line.split()
            if not fields:
                continue
            where = f"{data[0]} line {number}"
            if len(fields) != len(variables):
                raise DatasheetError(f"{where}: {len(fields)} values for {len(variables)} variables")
            rows.append({name: read_number(field, where)
                         for name, field in zip(variables, fields) if name is not None})
        if not rows:
            raise DatasheetError(f"{data[0]}: no data row")
        found.append({"folder": simulation, "condition": condition, "rows": rows})
    return found


def variables_of(sheet, parameter):
    try:
        return sheet["parameters"][parameter]["tool"]["ngspice"]["variables"]
    except (KeyError, TypeError):
        raise DatasheetError(f"the datasheet has no ngspice variables for {parameter}") from None


def key(condition):
    return (condition["corner"], condition["vdd"], condition["temperature"])


def grouped(found):
    groups = {}
    for simulation in found:
        groups.setdefault(key(simulation["condition"]), []).append(simulation)
    return groups


def scaled(name, value):
    return value * UNITS[name][1]


def label(condition):
    return "{} {:.2f} V {:g} C".format(*key(condition))


# Figures at each condition

def per_condition(found, name, worst):
    """The worst of a figure over the rows of each condition, with the row's Vcm if it has one."""
    result = {}
    for simulation in found:
        for row in simulation["rows"]:
            value = scaled(name, row[name])
            current = result.get(key(simulation["condition"]))
            if current is None or worst(value, current[0]) == value and value != current[0]:
                result[key(simulation["condition"])] = (value, row.get("vcm"))
    return result


def script(name):
    """The postprocess function of one of CACE's scripts, so the datasheet computes as CACE does."""
    spec = importlib.util.spec_from_file_location(name, Path(__file__).resolve().parent / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.postprocess


def offset_statistics(found):
    postprocess = script("offset_stats")
    result = {}
    for condition, group in grouped(found).items():
        values = [row["offset"] for simulation in group for row in simulation["rows"]]
        seeds = sorted(simulation["condition"]["seed"] for simulation in group)
        if seeds != list(range(1, len(seeds) + 1)):
            raise DatasheetError(f"offset at {condition}: seeds {seeds}, and the statistics need 1 to N")
        try:
            figures = postprocess({"offset": values}, dict(zip(("corner", "vdd", "temperature"), condition)))
        except ValueError as error:
            raise DatasheetError(f"offset at {condition}: {error}") from None
        result[condition] = {name: scaled("offset", figures[f"offset_{name}"][0])
                             for name in ("sigma", "mean", "low", "high")}
        result[condition]["values"] = [scaled("offset", value) for value in values]
    return result


def common_mode_range(found):
    """Lowest and highest Vcm of the longest passing run of points."""
    postprocess = script("common_mode_range")
    result = {}
    for simulation in found:
        rows = simulation["rows"]
        columns = {name: [row[name] for row in rows] for name in ("vcm", "delay", "sign")}
        ranges = postprocess(columns, {"vdd": simulation["condition"]["vdd"]})
        result[key(simulation["condition"])] = (ranges["cmr_low"][0], ranges["cmr_high"][0])
    return result


# Tables

def matrix(title, values, form):
    """A table of one figure, a row a corner and a column a supply and temperature."""
    columns = [(vdd, temperature) for vdd in SUPPLIES for temperature in TEMPERATURES]
    present = [column for column in columns
               if any((corner, *column) in values for corner in CORNERS)]
    lines = [f"{title}", "",
             "| corner | " + " | ".join(f"{vdd:.2f} V, {temperature:g} C" for vdd, temperature in present) + " |",
             "| :-- | " + " | ".join("--:" for _ in present) + " |"]
    for corner in CORNERS:
        if not any((corner, *column) in values for column in present):
            continue
        cells = [form(values[(corner, *column)]) if (corner, *column) in values else "" for column in present]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def worst_line(name, limit, values, worst, at_vcm=True):
    """One row of the worst-case table. values maps a condition to (value, Vcm)."""
    if not values:
        raise DatasheetError(f"no value of {name}")
    condition, (value, vcm) = sorted(values.items(), key=lambda item: item[1][0], reverse=worst is max)[0]
    where = "{} {:.2f} V {:g} C".format(*condition)
    if at_vcm and vcm is not None:
        where += f", Vcm {vcm:.3g} V"
    verdict = "printed"
    if limit is not None:
        kind, bound = limit
        met = value <= bound if kind == "max" else value >= bound
        verdict = "met" if met else "missed"
    unit = f" {UNITS[name][2]}" if UNITS[name][2] else ""
    bound_text = "" if limit is None else f"{'at most' if limit[0] == 'max' else 'at least'} {limit[1]:g}{unit}"
    return (f"| {UNITS[name][0]} | {bound_text} | {value:.4g}{unit} | {where} | {verdict} |",
            verdict, f"{UNITS[name][0]} {value:.4g}{unit} at {where} ({bound_text})")


# Plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_delay(found, path):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for simulation in found:
            condition = simulation["condition"]
            if condition["corner"] != corner:
                continue
            rows = simulation["rows"]
            colour = {-40.0: "tab:blue", 27.0: "tab:green", 125.0: "tab:red"}[condition["temperature"]]
            style = dict(zip(SUPPLIES, STYLES))[condition["vdd"]]
            axis.plot([row["vcm"] for row in rows], [scaled("delay", row["delay"]) for row in rows],
                      marker=".", color=colour, linestyle=style,
                      label=f"{condition['vdd']:.2f} V {condition['temperature']:g} C")
        axis.axhline(350, color="black", linestyle=":")
        axis.set_title(corner)
        axis.set_xlabel("Vcm (V)")
        axis.grid(True)
    axes[0].set_ylabel("delay (ps)")
    axes[0].legend(fontsize=6, loc="upper right")
    save(figure, path)


def plot_energy(energies, path):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        for temperature, style in zip(TEMPERATURES, STYLES):
            points = [(vdd, energies[(corner, vdd, temperature)][0]) for vdd in SUPPLIES
                      if (corner, vdd, temperature) in energies]
            if points:
                axis.plot(*zip(*points), marker="o", color=COLOURS[corner], linestyle=style,
                          label=f"{corner} {temperature:g} C")
    axis.plot([1.2], [150], marker="x", color="black", linestyle="none", label="limit at tt 1.2 V 27 C")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("energy per comparison (fJ), worst over Vcm")
    axis.grid(True)
    axis.legend(fontsize=6, ncol=3)
    save(figure, path)


def plot_offset(statistics_by_condition, path):
    condition = ("tt", 1.2, 27.0)
    if condition not in statistics_by_condition:
        raise DatasheetError("no offset samples at tt, 1.2 V and 27 C")
    entry = statistics_by_condition[condition]
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.hist(entry["values"], bins=12, color="tab:blue", edgecolor="black")
    for bound in (-24, 24):
        axis.axvline(bound, color="black", linestyle=":")
    axis.axvline(entry["mean"], color="tab:red")
    axis.set_xlabel("offset at Vcm 1.1 V (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"tt 1.2 V 27 C, seeds 1 to {len(entry['values'])}: "
                   f"mean {entry['mean']:.2f} mV, sigma {entry['sigma']:.2f} mV")
    save(figure, path)


def kick_waveform(path):
    """Time and the two kicks of a kickback_N.txt written by the kickback bench (wrdata pairs)."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 6:
            raise DatasheetError(f"{path} line {number}: {len(fields)} columns, not 6")
        values = [read_number(field, f"{path} line {number}") for field in fields]
        rows.append((values[0], values[1], values[3], values[5]))
    if not rows:
        raise DatasheetError(f"{path} is empty")
    return rows


def plot_kickback(found, path):
    worst = None
    for simulation in found:
        for index, row in enumerate(simulation["rows"]):
            if worst is None or row["kickback"] > worst[0]:
                worst = (row["kickback"], simulation, index, row["vcm"])
    value, simulation, index, vcm = worst
    waveform = kick_waveform(simulation["folder"] / f"kickback_{index}.txt")
    window = [row for row in waveform if 19e-9 <= row[0] <= 36e-9]
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    times = [row[0] * 1e9 for row in window]
    axis.plot(times, [row[1] * 1e3 for row in window], label="V(INP) - V(source)")
    axis.plot(times, [row[2] * 1e3 for row in window], label="V(INN) - V(source)")
    clock = axis.twinx()
    clock.plot(times, [row[3] for row in window], color="gray", linewidth=0.6)
    clock.set_ylabel("CLK (V)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("kick (mV)")
    axis.set_title(f"worst kickback {scaled('kickback', value):.1f} mV at "
                   f"{label(simulation['condition'])}, Vcm {vcm:.3g} V")
    axis.grid(True)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, path)
    return label(simulation["condition"]), vcm


def plot_leakage(leakage, path):
    figure, axis = plt.subplots(figsize=PLOT_SIZE)
    for corner in CORNERS:
        for vdd, style in zip(SUPPLIES, STYLES):
            points = [(temperature, leakage[(corner, vdd, temperature)][0]) for temperature in TEMPERATURES
                      if (corner, vdd, temperature) in leakage]
            if points:
                axis.semilogy(*zip(*points), marker="o", color=COLOURS[corner], linestyle=style,
                              label=f"{corner} {vdd:.2f} V")
    axis.axhline(1, color="black", linestyle=":")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("IDD with CLK low (uA), worst over Vcm and Vid")
    axis.grid(True, which="both")
    axis.legend(fontsize=6, ncol=3)
    save(figure, path)


# Document

def run_cell(run):
    """The cell CACE ran, from the title of its summary."""
    path = run / "summary.md"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: CACE did not finish")
    match = re.search(r"^# CACE summary for (\S+)\s*$", path.read_text(), re.M | re.I)
    if not match:
        raise DatasheetError(f"{path} has no title naming the cell")
    return match[1]


def comparator(run, sheet, sheet_path):
    """The words of the comparator that both the run and the datasheet file name."""
    cell = run_cell(run)
    if sheet.get("name") != cell:
        raise DatasheetError(f"{run} is a run of {cell}, and {sheet_path} names {sheet.get('name')}")
    if cell not in COMPARATORS:
        raise DatasheetError(f"{cell} is not one of the comparators {sorted(COMPARATORS)}")
    return dict(COMPARATORS[cell], name=cell)


def summary_table(run):
    path = run / "summary.md"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: CACE did not finish")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no summary table")
    # CACE marks an empty cell with a zero-width space and a status with an emoji
    lines = [line.replace("\u200b", "").replace(" ✅", "").replace(" ❌", "") for line in lines]
    return "\n".join(lines) + "\n"


def build(run_folder, sheet_path, out, command, commit):
    run = only_run(run_folder)
    sheet = yaml.safe_load(Path(sheet_path).read_text())
    words = comparator(run, sheet, sheet_path)
    images = out.with_suffix("")
    images.mkdir(parents=True, exist_ok=True)

    found = {parameter: simulations(run, parameter, variables_of(sheet, parameter))
             for parameter in ("delay", "energy", "offset", "kickback", "common_mode_range",
                               "leakage", "supply_current")}

    delays = per_condition(found["delay"], "delay", max)
    signs = per_condition(found["delay"], "sign", min)
    windows = per_condition(found["delay"], "t_window", min)
    energies = per_condition(found["delay"], "energy", max)
    energy_nominal = per_condition(found["energy"], "energy", max)
    clock_energy = per_condition(found["energy"], "energy_clk", max)
    offsets = offset_statistics(found["offset"])
    kicks = per_condition(found["kickback"], "kickback", max)
    ranges = common_mode_range(found["common_mode_range"])
    idd_limit = per_condition(found["leakage"], "idd", max)
    idd_low = per_condition(found["supply_current"], "idd", max)
    idd_high = per_condition(found["supply_current"], "idd_clk_high", max)

    sigma = {condition: (entry["sigma"], None) for condition, entry in offsets.items()}
    low = {condition: (entry["low"], None) for condition, entry in offsets.items()}
    high = {condition: (entry["high"], None) for condition, entry in offsets.items()}
    cmr_low = {condition: (pair[0], None) for condition, pair in ranges.items()}
    headroom = {condition: (condition[1] - pair[1], None) for condition, pair in ranges.items()}

    table = [worst_line("delay", ("max", 350), delays, max),
             worst_line("sign", ("min", 0.5), signs, min),
             worst_line("energy", ("max", 150), energy_nominal, max),
             worst_line("energy_clk", None, clock_energy, max),
             worst_line("t_window", None, windows, min),
             worst_line("kickback", ("max", 10), kicks, max),
             worst_line("idd", ("max", 1), idd_limit, max),
             worst_line("idd_clk_high", None, idd_high, max),
             worst_line("cmr_low", ("max", 0.7), cmr_low, max),
             worst_line("cmr_headroom", ("max", 0.1), headroom, max)]
    table += [worst_line("offset_sigma", ("max", 8), sigma, max),
              worst_line("offset_low", ("min", -24), low, min),
              worst_line("offset_high", ("max", 24), high, max)]

    summary = summary_table(run)
    plot_delay(found["delay"], images / "delay_vs_vcm.png")
    plot_energy(energies, images / "energy_vs_vdd.png")
    plot_offset(offsets, images / "offset_histogram.png")
    kick_where = plot_kickback(found["kickback"], images / "kickback_waveform.png")
    plot_leakage(idd_low, images / "leakage_vs_temperature.png")

    name = images.name
    misses = [line[2] for line in table if line[1] == "missed"]
    text = [
        f"# {words['title']} datasheet",
        "",
        f"This datasheet gives the {words['cell']} (blocks/{words['name']}) on its schematic netlist"
        f"{words['extracted']}. The schematic was characterised by CACE over cornerMOSlv tt, ss, ff, sf "
        "and fs, VDD of 1.08, 1.2 and 1.32 V and -40, 27 and 125 C, with 20 fF on each output and a "
        "500 MHz clock. CLK is driven through two sg13g2_inv_4 in series, on a supply of their own at "
        "VDD, from a source with 20 ps edges, and a slower clock edge lengthens the delay. The testbenches "
        "are CACE's forms of benches/*.sch, the same files that sign-off netlists, made by "
        f"cace/derive.tcl{words['benches']}.",
        "",
        f"Every figure below comes from one CACE run, {run.name}, of the sources at commit {commit}, "
        f"made by `{command}` with CACE {metadata.version('cace')}. This file and its plots were written "
        "from that run by cace/datasheet.py.",
        "",
        "## Worst case over the range",
        "",
        "| figure | limit | worst | at | verdict |",
        "| :-- | :-- | --: | :-- | :-- |",
        *[line[0] for line in table],
        "",
        "Energy is held at tt, 1.2 V and 27 C and printed elsewhere, and the supply current limit is "
        "held at ff and 125 C. The common-mode range is searched at 19 points from 0.3 V to VDD, so its "
        "ends are known to one step (50 mV at 1.2 V).",
        "",
    ]
    if misses:
        text += ["Missed at this run: " + "; ".join(misses) + ".", ""]
    text += [
        "## CACE summary",
        "",
        summary,
        "## Delay",
        "",
        "Delay runs from CLK rising through VDD/2 to |V(OUTP) - V(OUTN)| = VDD/2, the worst of the "
        "+50 mV and -50 mV decisions at each Vcm, with Vcm from 0.7 V to VDD - 0.1 V in five steps. "
        + words["window"],
        "",
        f"![delay against Vcm]({name}/delay_vs_vcm.png)",
        "",
        matrix("Worst delay over Vcm (ps):", delays, lambda entry: f"{entry[0]:.1f}"),
        matrix("Worst sign figure at +/-2 mV over Vcm:", signs, lambda entry: f"{entry[0]:.3f}"),
        "## Energy",
        "",
        f"![energy against VDD]({name}/energy_vs_vdd.png)",
        "",
        matrix("Energy per comparison, worst over Vcm (fJ):", energies, lambda entry: f"{entry[0]:.1f}"),
        "## Offset",
        "",
        "Offset at Vcm = 1.1 V, one bisection of Vid in each of 30 mismatch samples with seeds 1 to 30 "
        "at each condition.",
        "",
        f"![offset histogram]({name}/offset_histogram.png)",
        "",
        matrix("Offset sigma (mV):", sigma, lambda entry: f"{entry[0]:.2f}"),
        matrix("Offset mean - 3 sigma and mean + 3 sigma (mV):",
               {condition: (entry["low"], entry["high"]) for condition, entry in offsets.items()},
               lambda entry: f"{entry[0]:.1f} / {entry[1]:.1f}"),
        "## Kickback",
        "",
        "Peak |V(pin) - V(source)| behind 1 kOhm with 100 fF on each input, over every cycle from the "
        "first after 20 ns of clock low, at Vcm 0.7 V, the middle and VDD - 0.1 V. The waveform is the "
        f"worst one, at {kick_where[0]}, Vcm {kick_where[1]:.3g} V.",
        "",
        f"![kickback waveform]({name}/kickback_waveform.png)",
        "",
        matrix("Worst kickback over Vcm (mV):", kicks, lambda entry: f"{entry[0]:.1f}"),
        "## Common-mode range",
        "",
        "The lowest and highest Vcm of the longest run of search points at which the delay is 350 ps or "
        "less and the sign figure at +/-2 mV is 0.5 or more.",
        "",
        matrix("Common-mode range, lowest / highest Vcm (V):", ranges,
               lambda entry: f"{entry[0]:.2f} / {entry[1]:.2f}"),
        "## Supply current",
        "",
        "IDD with CLK held low (the limit, at ff and 125 C) and with CLK held high after one rising edge "
        "(printed), the worst over three Vcm and Vid = +/-50 mV.",
        "",
        f"![leakage against temperature]({name}/leakage_vs_temperature.png)",
        "",
        matrix("IDD with CLK low (uA):", idd_low, lambda entry: f"{entry[0]:.3g}"),
        matrix("IDD with CLK high (uA):", idd_high, lambda entry: f"{entry[0]:.3g}"),
    ]
    out.write_text("\n".join(text).rstrip() + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="CACE's run path of the whole datasheet")
    parser.add_argument("--datasheet", default="cace/te_comparator.yaml",
                        help="the CACE datasheet of the cell the run is of")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    arguments = parser.parse_args()
    try:
        misses = build(arguments.run, arguments.datasheet, arguments.out, arguments.command, arguments.commit)
    except (DatasheetError, OSError, yaml.YAMLError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {arguments.out}, {len(misses)} figures missed")
    for miss in misses:
        print(f"  missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
