"""Effective latch transconductance of both comparators from the gm_eff bench: the paper's
expressions (7) and (8) from the recorded gm, held against the growth of the output difference."""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

LOAD = 20e-15                  # F, the bench's Coutp and Coutn
CHECK_LEVEL = 0.05             # V of |V(OUTP) - V(OUTN)| at the check instant
HALF_WINDOW = 20e-12           # s, each side of the check instant
# The growth equation is the linearised KCL of the latch, so it is exact to first order in the
# output difference. What is left is third order in the difference and the drift of the operating
# point over the window, below 0.5 % at 50 mV in both comparators. At the committed TE sizes,
# reading the NMOS gm of the latch as its PMOS gm moves the ratio by 12 %.
TOLERANCE = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOG_FAILURE = re.compile(r"^\s*(error|fatal|warning)\b|aborted|interrupted due to error|unable to",
                         re.I | re.M)
QUANTITIES = ["gm", "gds", "gmb", "sdint", "cdd", "cdg", "cds", "cgd", "cgg", "cgs", "csd", "csg",
              "css", "cgdol", "cgsol", "cjd", "cjs"]


class CheckError(Exception):
    pass


class Form:
    """One comparator as the bench sees it: its devices with their drain, gate, source and bulk
    nodes, the latch devices, and the nodes of the P side and of the N side of the latch."""

    def __init__(self, title, expression, reset_high, devices, nmos, pmos, sides, nodes):
        self.title = title
        self.expression = expression
        self.reset_high = reset_high
        self.devices = devices
        self.nmos = nmos
        self.pmos = pmos
        self.sides = sides
        self.nodes = nodes

    def column(self, device, quantity):
        model = "pmos" if self.devices[device][0] == "p" else "nmos"
        return f"@n.xdut.x{device}.nsg13_lv_{model}[{quantity}]"

    def columns(self):
        names = ["v(vdd)", "v(clk)", "v(outp)", "v(outn)", "v(xdut.bp)", "v(xdut.bn)"]
        names += [f"v(xdut.{node})" for node in self.nodes]
        names += [self.column(device, quantity) for device in self.devices for quantity in QUANTITIES]
        return names


# The TE latch: the PMOS M0-1 drive OUT from the D nodes, the NMOS M4-5 drive D from OUT, and
# the CLK1 switches M2-3 join each OUT to its D node. The double-tail latch is two inverters.
# The reset devices (M6-7 and M8-9) load the latch nodes and pass on the B difference.
FORMS = {
    "te": Form("TE comparator", "(7)", 1, {
        "m0": ("p", "outp", "dn", "vdd", "vdd"),
        "m1": ("p", "outn", "dp", "vdd", "vdd"),
        "m2": ("n", "outp", "clk1", "dp", "vss"),
        "m3": ("n", "outn", "clk1", "dn", "vss"),
        "m4": ("n", "dp", "outn", "vss", "vss"),
        "m5": ("n", "dn", "outp", "vss", "vss"),
        "m6": ("n", "dn", "bn", "vss", "vss"),
        "m7": ("n", "dp", "bp", "vss", "vss"),
    }, nmos=["m4", "m5"], pmos=["m0", "m1"], sides=(["outp", "dp"], ["outn", "dn"]),
        nodes=["dp", "dn"]),
    "dt": Form("double-tail comparator", "(8)", 0, {
        "m0": ("p", "outp", "outn", "t", "vdd"),
        "m1": ("p", "outn", "outp", "t", "vdd"),
        "m2": ("n", "outp", "outn", "vss", "vss"),
        "m3": ("n", "outn", "outp", "vss", "vss"),
        "m8": ("n", "outp", "bp", "vss", "vss"),
        "m9": ("n", "outn", "bn", "vss", "vss"),
    }, nmos=["m2", "m3"], pmos=["m0", "m1"], sides=(["outp"], ["outn"]), nodes=["t"]),
}

# Differential modes: the output difference o, the D difference d and the B difference b, each
# split half up and half down between the two sides
MODES = {
    "o": {"outp": 0.5, "outn": -0.5},
    "d": {"dp": 0.5, "dn": -0.5},
    "b": {"bp": 0.5, "bn": -0.5},
}


# Run folder

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: run the gm_eff bench first")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise CheckError(f"{path}:1: the header does not begin with time")
    if len(set(header)) != len(header):
        raise CheckError(f"{path}:1: a vector appears twice in the header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise CheckError(f"{path}:{number}: {len(fields)} fields for {len(header)} vectors")
        if not all(re.fullmatch(NUMBER, field) for field in fields):
            raise CheckError(f"{path}:{number}: a field is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise CheckError(f"{path} holds {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise CheckError(f"{path}: time does not increase from row to row")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_log(path, form):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing: run the gm_eff bench first")
    log = path.read_text()
    failure = LOG_FAILURE.search(log)
    if failure:
        raise CheckError(f"{path}: ngspice reports {failure[0].strip()!r}")
    found = re.findall(rf"^\s*reset_high\s*=\s*({NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} reset_high lines, expected one")
    if round(float(found[0])) != form.reset_high:
        raise CheckError(f"{path}: reset_high = {found[0]}, so the run is not of the {form.title}")


def read_run(folder, form):
    folder = Path(folder)
    read_log(folder / "run.log", form)
    table = read_table(folder / "gm_eff.txt")
    missing = [name for name in form.columns() if name not in table]
    if missing:
        raise CheckError(f"{folder / 'gm_eff.txt'} lacks {len(missing)} vectors, "
                         f"first {missing[0]}")
    run = {"folder": str(folder), "time": table["time"]}
    run.update({name: table[name] for name in form.columns()})
    return run


# Expressions (7) and (8)

def clock_edge(run):
    half = run["v(vdd)"][0] / 2
    clock = run["v(clk)"]
    above = np.nonzero(clock >= half)[0]
    if len(above) == 0 or above[0] == 0 or np.any(clock[:above[0]] >= half):
        raise CheckError(f"{run['folder']}: no CLK rising edge through VDD/2 inside the record")
    index = above[0]
    time = run["time"]
    return time[index - 1] + (half - clock[index - 1]) * (time[index] - time[index - 1]) \
        / (clock[index] - clock[index - 1])


def pair(run, form, devices):
    return sum(run[form.column(device, "gm")] for device in devices) / len(devices)


def expression(run, form):
    """Time from the CLK edge and g_m,eff = g_mn + g_mp, each the mean over the pair. In the
    double-tail latch the NMOS term stays at zero until M2-3 turn on."""
    return run["time"] - clock_edge(run), pair(run, form, form.nmos) + pair(run, form, form.pmos)


def peak(run, form):
    time, gm_eff = expression(run, form)
    gm_eff = np.where(time >= 0, gm_eff, -np.inf)
    index = int(np.argmax(gm_eff))
    return {"peak_us": gm_eff[index] * 1e6, "peak_ps": time[index] * 1e12}


# Growth of the output difference

def difference(run, first, second):
    return run[f"v({first})"] - run[f"v({second})"]


def growth_rate(time, values, start, stop, what):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 5:
        raise CheckError(f"fewer than five points of {what} in the fit window")
    if np.any(values[window] == 0) or np.any(np.sign(values[window]) != np.sign(values[window][0])):
        raise CheckError(f"{what} changes sign inside the fit window")
    slope, offset = np.polyfit(time[window] - start, np.log(np.abs(values[window])), 1)
    residual = np.log(np.abs(values[window])) - (offset + slope * (time[window] - start))
    return slope, float(np.max(np.abs(residual)))


def stamps(values, form, device):
    """Small-signal conduction and charge stamps of one device at one instant, on its circuit
    nodes: conduction[(node, node)] is the current into the device at the first node per volt on
    the second, charge[(node, node)] the charge likewise."""
    _, drain, gate, source, bulk = form.devices[device]

    def get(quantity):
        return values[form.column(device, quantity)]

    orientation = get("sdint")
    if abs(abs(orientation) - 1) > 1e-6:
        raise CheckError(f"{device}: sdint = {orientation:g}, expected +1 or -1")
    # PSP reports every quantity between its own drain and source, the higher of the two nodes of
    # an NMOS and the lower of a PMOS. sdint = -1 says they are the circuit's source and drain.
    if orientation < 0:
        drain, source = source, drain
    terminals = {"d": drain, "g": gate, "s": source, "b": bulk}
    gm, gds, gmb = get("gm"), get("gds"), get("gmb")

    # The drain current and charges follow the same small-signal form for both types, because
    # PSP flips the signs of the PMOS voltages, currents and charges together.
    conduction = {}
    for node, value in [(drain, gds), (gate, gm), (source, -(gm + gds + gmb)), (bulk, gmb)]:
        conduction[drain, node] = conduction.get((drain, node), 0.0) + value
        conduction[source, node] = conduction.get((source, node), 0.0) - value
    charge = {}
    for row in "dgs":
        for col in "dgs":
            value = get(f"c{row}{col}")
            key = (terminals[row], terminals[col])
            charge[key] = charge.get(key, 0.0) + (value if row == col else -value)
    for (first, second), value in [((gate, drain), get("cgdol")), ((gate, source), get("cgsol")),
                                   ((drain, bulk), get("cjd")), ((source, bulk), get("cjs"))]:
        for key, sign in [((first, first), 1), ((second, second), 1), ((first, second), -1),
                          ((second, first), -1)]:
            charge[key] = charge.get(key, 0.0) + sign * value
    return conduction, charge, gate


def modal(values, form):
    """Per mode, the charge and conduction into the devices from the P side minus the N side,
    with the gate terms of the latch devices kept apart."""
    positive, negative = form.sides
    side = {node: 1 for node in positive} | {node: -1 for node in negative}
    charge = {mode: 0.0 for mode in MODES}
    loss = {mode: 0.0 for mode in MODES}
    regeneration = {mode: 0.0 for mode in MODES}
    charge["o"] += LOAD
    latch = set(form.nmos + form.pmos)
    for device in form.devices:
        conduction, charges, gate = stamps(values, form, device)
        for mode, weights in MODES.items():
            for (node, other), value in charges.items():
                charge[mode] += side.get(node, 0) * weights.get(other, 0) * value
            for (node, other), value in conduction.items():
                term = side.get(node, 0) * weights.get(other, 0) * value
                if device in latch and other == gate:
                    regeneration[mode] += term
                else:
                    loss[mode] += term
    return charge, loss, regeneration


def growth_check(run, form):
    time = run["time"]
    edge = clock_edge(run)
    output = difference(run, "outp", "outn")
    after = np.nonzero((time > edge) & (np.abs(output) >= CHECK_LEVEL))[0]
    if len(after) == 0:
        raise CheckError(f"{run['folder']}: no growth found, |V(OUTP) - V(OUTN)| stays below "
                         f"{CHECK_LEVEL * 1e3:g} mV after the CLK edge")
    index = after[0]
    instant = time[index - 1] + (CHECK_LEVEL - abs(output[index - 1])) \
        * (time[index] - time[index - 1]) / (abs(output[index]) - abs(output[index - 1]))
    start, stop = instant - HALF_WINDOW, instant + HALF_WINDOW
    if start < edge or stop > time[-1]:
        raise CheckError(f"{run['folder']}: the fit window around {(instant - edge) * 1e12:.1f} ps "
                         "leaves the record")
    rate, residual = growth_rate(time, output, start, stop, "V(OUTP) - V(OUTN)")
    if rate <= 0:
        raise CheckError(f"{run['folder']}: no growth found, V(OUTP) - V(OUTN) does not grow "
                         f"around {(instant - edge) * 1e12:.1f} ps")
    # An exponential is a straight line in log: 1 % is far above the fit of a true growth.
    if residual > 0.01:
        raise CheckError(f"{run['folder']}: no exponential growth, log |V(OUTP) - V(OUTN)| leaves "
                         f"its fitted line by {residual:.3f} around {(instant - edge) * 1e12:.1f} ps")

    values = {}
    for device in form.devices:
        for quantity in QUANTITIES:
            name = form.column(device, quantity)
            series = run[name]
            if quantity == "sdint":
                values[name] = float(series[int(np.argmin(np.abs(time - instant)))])
            else:
                values[name] = float(np.interp(instant, time, series))
    charge, loss, regeneration = modal(values, form)

    # In the TE latch the D difference follows the output difference at its own ratio and rate,
    # and both the D node charge and the gm of M0-1, whose gates sit on D, count at that ratio.
    ratio_d, rate_ratio = 0.0, 0.0
    if "dp" in form.nodes:
        inner = difference(run, "xdut.dp", "xdut.dn")
        rate_d, _ = growth_rate(time, inner, start, stop, "V(DP) - V(DN)")
        ratio_d = float(np.interp(instant, time, inner)) / float(np.interp(instant, time, output))
        if ratio_d <= 0:
            raise CheckError(f"{run['folder']}: V(DP) - V(DN) has the opposite sign of "
                             "V(OUTP) - V(OUTN) at the check instant")
        rate_ratio = rate_d / rate
    bridge = difference(run, "xdut.bp", "xdut.bn")
    b_value = float(np.interp(instant, time, bridge))
    b_slope = float(np.interp(instant, time, np.gradient(bridge, time)))
    o_value = float(np.interp(instant, time, output))

    c_out = charge["o"] + ratio_d * rate_ratio * charge["d"]
    g_loss = loss["o"] + ratio_d * loss["d"]
    drive = (loss["b"] * b_value + charge["b"] * b_slope) / o_value
    from_growth = c_out * rate + g_loss + drive
    from_gm = -(regeneration["o"] + ratio_d * regeneration["d"])
    gm_n = float(np.mean([values[form.column(device, "gm")] for device in form.nmos]))
    gm_p = float(np.mean([values[form.column(device, "gm")] for device in form.pmos]))
    if from_gm <= 0:
        raise CheckError(f"{run['folder']}: the latch gm add up to {from_gm * 1e6:.1f} uS at the "
                         "check instant")
    return {
        "instant_ps": (instant - edge) * 1e12,
        "window_ps": [(start - edge) * 1e12, (stop - edge) * 1e12],
        "tau_ps": 1e12 / rate,
        "fit_residual": residual,
        "c_out_ff": c_out * 1e15,
        "g_loss_us": g_loss * 1e6,
        "input_drive_us": drive * 1e6,
        "d_to_out": ratio_d,
        "d_rate_to_out": rate_ratio,
        "gm_n_us": gm_n * 1e6,
        "gm_p_us": gm_p * 1e6,
        "expression_us": (gm_n + gm_p) * 1e6,
        "from_gm_us": from_gm * 1e6,
        "from_growth_us": from_growth * 1e6,
        "ratio": from_growth / from_gm,
    }


# Check

def check(folders):
    """Both comparators' figures, or CheckError on the first failure."""
    results = {}
    for key, folder in folders.items():
        form = FORMS[key]
        run = read_run(folder, form)
        results[key] = {"folder": str(folder), "expression": form.expression,
                        **growth_check(run, form), **peak(run, form)}
    results["peak_ratio"] = results["te"]["peak_us"] / results["dt"]["peak_us"]
    results["tolerance"] = TOLERANCE
    results["check_level_mv"] = CHECK_LEVEL * 1e3
    return results


def report_line(key, result):
    form = FORMS[key]
    verdict = "pass" if abs(result["ratio"] - 1) <= TOLERANCE else "FAIL"
    weight = f" with D/OUT {result['d_to_out']:.3f}" if result["d_to_out"] else ""
    return (f"{form.title} at {result['instant_ps']:.1f} ps: g_m,eff {result['from_growth_us']:.1f} uS "
            f"from growth (tau {result['tau_ps']:.1f} ps, C_out {result['c_out_ff']:.2f} fF), "
            f"{result['from_gm_us']:.1f} uS from gm{weight}, ratio {result['ratio']:.4f}, {verdict}; "
            f"expression {form.expression} {result['expression_us']:.1f} uS")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--te", required=True, help="run folder of the TE comparator")
    parser.add_argument("--dt", required=True, help="run folder of the double-tail comparator")
    parser.add_argument("--summary", required=True, help="JSON summary to write")
    args = parser.parse_args(argv)
    try:
        results = check({"te": args.te, "dt": args.dt})
    except CheckError as error:
        print(f"gm_eff.py: {error}", file=sys.stderr)
        return 1

    for key in FORMS:
        print(report_line(key, results[key]))
    print(f"peak g_m,eff: TE {results['te']['peak_us']:.1f} uS at {results['te']['peak_ps']:.1f} ps, "
          f"double-tail {results['dt']['peak_us']:.1f} uS at {results['dt']['peak_ps']:.1f} ps, "
          f"TE/DT {results['peak_ratio']:.2f}")
    summary = Path(args.summary)
    summary.parent.mkdir(parents=True, exist_ok=True)
    summary.write_text(json.dumps(results, indent=2) + "\n")

    failed = [FORMS[key].title for key in FORMS if abs(results[key]["ratio"] - 1) > TOLERANCE]
    if failed:
        print(f"gm_eff.py: the two figures differ by more than {TOLERANCE:.0%} for "
              f"{' and '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
