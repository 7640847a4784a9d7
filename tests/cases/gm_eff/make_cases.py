"""Writes the synthetic gm_eff runs beside this file: python tests/cases/gm_eff/make_cases.py"""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
QUANTITIES = ["gm", "gds", "gmb", "sdint", "cdd", "cdg", "cds", "cgd", "cgg", "cgs", "csd", "csg",
              "css", "cgdol", "cgsol", "cjd", "cjs"]
EDGE = 20.04e-9
STEP = 4e-12
START, STOP = -40e-12, 560e-12
LOAD = 20e-15
VID = 2e-3

# Double-tail latch: constant operating point, output difference 2 mV growing from the CLK edge
# at the rate the linear latch equation gives.
DT_DEVICES = {
    "m0": ("pmos", {"gm": 150e-6, "gds": 10e-6, "gmb": 20e-6, "cjd": 0.5e-15, "cgdol": 0.25e-15}),
    "m1": ("pmos", {"gm": 150e-6, "gds": 10e-6, "gmb": 20e-6, "cjd": 0.5e-15, "cgdol": 0.25e-15}),
    "m2": ("nmos", {"gm": 60e-6, "gds": 5e-6, "cjd": 0.5e-15}),
    "m3": ("nmos", {"gm": 60e-6, "gds": 5e-6, "cjd": 0.5e-15}),
    "m8": ("nmos", {"gds": 2e-6, "cjd": 0.5e-15}),
    "m9": ("nmos", {"gds": 2e-6, "cjd": 0.5e-15}),
}
# A floating cap between OUTP and OUTN counts twice on each side, and M0 and M1 each hold one.
DT_C_OUT = LOAD + 3 * 0.5e-15 + 4 * 0.25e-15
DT_G_LOSS = 10e-6 + 5e-6 + 2e-6
DT_GM = 150e-6 + 60e-6
DT_RATE = (DT_GM - DT_G_LOSS) / DT_C_OUT

# TE latch: the D difference is 0.6 of the output difference, and M0's gate-drain overlap joins
# OUTP to DN. Switch currents stay inside each side and drop out.
TE_RATIO = 0.6
TE_DEVICES = {
    "m0": ("pmos", {"gm": 200e-6, "gds": 15e-6, "cjd": 0.5e-15, "cgdol": 0.2e-15}),
    "m1": ("pmos", {"gm": 200e-6, "gds": 15e-6, "cjd": 0.5e-15, "cgdol": 0.2e-15}),
    "m2": ("nmos", {"gm": 200e-6, "gds": 60e-6, "gmb": 40e-6, "cjd": 0.5e-15, "cjs": 0.5e-15}),
    "m3": ("nmos", {"gm": 200e-6, "gds": 60e-6, "gmb": 40e-6, "cjd": 0.5e-15, "cjs": 0.5e-15}),
    "m4": ("nmos", {"gm": 150e-6, "gds": 8e-6, "cjd": 0.5e-15}),
    "m5": ("nmos", {"gm": 150e-6, "gds": 8e-6, "cjd": 0.5e-15}),
    "m6": ("nmos", {"gds": 1e-6, "cjd": 0.5e-15}),
    "m7": ("nmos", {"gds": 1e-6, "cjd": 0.5e-15}),
}
TE_C_OUT_NODE = LOAD + 2 * 0.5e-15 + 2 * 0.2e-15
TE_C_D_NODE = 3 * 0.5e-15 + 2 * 0.2e-15
TE_C_OUT = TE_C_OUT_NODE + TE_RATIO * TE_C_D_NODE
TE_G_LOSS = 15e-6 + TE_RATIO * (8e-6 + 1e-6)
TE_GM = 150e-6 + TE_RATIO * 200e-6
TE_RATE = (TE_GM - TE_G_LOSS) / TE_C_OUT


def number(value):
    return "0" if value == 0 else f"{value:.10g}"


def write(name, devices, nodes, rate, reset_high, folder=HERE):
    names = ["v(vdd)", "v(clk)", "v(outp)", "v(outn)", "v(xdut.bp)", "v(xdut.bn)"]
    names += [f"v(xdut.{node})" for node in nodes]
    for device, (model, _) in devices.items():
        names += [f"@n.xdut.x{device}.nsg13_lv_{model}[{quantity}]" for quantity in QUANTITIES]
    lines = [" ".join(["time"] + names)]
    count = round((STOP - START) / STEP)
    for index in range(count + 1):
        since = START + index * STEP
        clock = min(max((since + 10e-12) / 20e-12, 0), 1) * 1.2
        output = VID * math.exp(rate * max(since, 0))
        row = [EDGE + since, 1.2, clock, 0.6 + output / 2, 0.6 - output / 2, 0.5, 0.5]
        if "dp" in nodes:
            row += [0.5 + TE_RATIO * output / 2, 0.5 - TE_RATIO * output / 2]
        else:
            row += [1.1]
        for _, values in devices.values():
            row += [1 if quantity == "sdint" else values.get(quantity, 0) for quantity in QUANTITIES]
        lines.append(" ".join(number(value) for value in row))
    (folder / f"{name}_gm_eff.txt").write_text("\n".join(lines) + "\n")
    log = [f"synthetic gm_eff run of the {name} form", f"reset_high = {reset_high:.6e}",
           "decided = 1.000000e+00", f"rows = {count + 1:.6e}"]
    (folder / f"{name}_log.txt").write_text("\n".join(log) + "\n")


def main(folder=HERE):
    write("dt", DT_DEVICES, ["t"], DT_RATE, 0, folder)
    write("te", TE_DEVICES, ["dp", "dn"], TE_RATE, 1, folder)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
