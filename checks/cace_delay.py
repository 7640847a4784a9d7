"""CACE's delay against the sign-off transient bench at one Vcm, and CACE's netlist of the block
against make's."""
import argparse
import math
import re
import sys
from pathlib import Path

import yaml

from spice_lines import SpiceError, logical_lines

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONDITION = {"corner": "tt", "vdd": 1.2, "temperature": 27}


class CheckError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text.strip()):
        raise CheckError(f"{where}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text.strip()} is not finite")
    return value


# CACE

def only_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder} is missing: run make cace-short first")
    runs = sorted(folder.glob("RUN_*"))
    if len(runs) != 1:
        raise CheckError(f"{folder} holds {len(runs)} CACE runs, not one")
    return runs[0]


def cace_delays(folder, columns):
    """(vcm, delay in ps) of every data row of the delay parameter at the check's condition."""
    runs = sorted((only_run(folder) / "parameters" / "delay").glob("run_*"))
    if not runs:
        raise CheckError(f"{folder}: the delay parameter has no simulation run")
    rows = []
    for run in runs:
        conditions_file = run / "conditions.yaml"
        if not conditions_file.exists():
            raise CheckError(f"{run}: conditions.yaml is missing")
        conditions = yaml.safe_load(conditions_file.read_text()) or {}
        for name, expected in CONDITION.items():
            if name not in conditions:
                raise CheckError(f"{run}: no condition {name}")
            value = conditions[name]
            if isinstance(expected, str) and str(value) != expected \
                    or not isinstance(expected, str) and number(str(value), f"{run} {name}") != expected:
                raise CheckError(f"{run}: {name} is {value}, and the check needs {expected}")
        data = sorted(run.glob("*.data"))
        if len(data) != 1:
            raise CheckError(f"{run}: {len(data)} data files, not one")
        for line_number, line in enumerate(data[0].read_text().splitlines(), 1):
            if not line.strip():
                continue
            fields = line.split()
            where = f"{data[0]} line {line_number}"
            if len(fields) != len(columns):
                raise CheckError(f"{where}: {len(fields)} values for {len(columns)} variables")
            values = dict(zip(columns, (number(field, where) for field in fields)))
            rows.append((values["vcm"], values["delay"] * 1e12))
    if not rows:
        raise CheckError(f"{folder}: the delay parameter wrote no data row")
    return rows


def datasheet_columns(path):
    sheet = yaml.safe_load(Path(path).read_text())
    try:
        columns = sheet["parameters"]["delay"]["tool"]["ngspice"]["variables"]
    except (KeyError, TypeError):
        raise CheckError(f"{path}: no variables of the delay parameter") from None
    for name in ("vcm", "delay"):
        if name not in columns:
            raise CheckError(f"{path}: the delay parameter has no variable {name}")
    return columns


# Sign-off

def signoff_delays(log):
    """(vcm, delay in ps) of each Vcm block of the transient bench's log."""
    log = Path(log)
    if not log.exists():
        raise CheckError(f"{log} is missing: run signoff on te_comparator first")
    deck = log.with_name("run.sp")
    if not deck.exists():
        raise CheckError(f"{deck} is missing")
    text = deck.read_text()
    wanted = [r"^\.lib \S*cornerMOSlv\.lib mos_tt\s*$", r"^\.temp 27\s*$", r"^\.param vdd=1\.2\s*$"]
    for pattern in wanted:
        if not re.search(pattern, text, re.M):
            raise CheckError(f"{deck} is not the run at tt, 1.2 V and 27 C ({pattern} not found)")

    rows = []
    vcm = None
    for line_number, line in enumerate(log.read_text().splitlines(), 1):
        if re.match(r"^\s*(error|fatal)\b", line, re.I):
            raise CheckError(f"{log} line {line_number}: {line.strip()}")
        match = re.match(r"^\s*(vcm_v|delay_ps)\s*=(.*)$", line)
        if not match:
            continue
        value = number(match[2], f"{log} line {line_number}")
        if match[1] == "vcm_v":
            vcm = value
        elif vcm is None:
            raise CheckError(f"{log} line {line_number}: a delay before any vcm_v")
        else:
            rows.append((vcm, value))
            vcm = None
    if not rows:
        raise CheckError(f"{log}: no delay_ps after a vcm_v")
    return rows


def at_vcm(rows, vcm, where):
    found = [delay for value, delay in rows if abs(value - vcm) < 1e-6]
    if len(found) != 1:
        raise CheckError(f"{where}: {len(found)} delays at Vcm = {vcm} V, not one")
    return found[0]


# Netlists

def devices(path):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"{path} is missing")
    try:
        lines = logical_lines(path.read_text())
    except SpiceError as error:
        raise CheckError(f"{path}: {error}") from None
    found = sorted(" ".join(line.split()).lower() for _, line in lines if re.match(r"^\s*[xm]", line, re.I))
    if not found:
        raise CheckError(f"{path} holds no device")
    return found


def compare(cace, signoff, vcm, tolerance):
    if signoff <= 0:
        raise CheckError(f"the sign-off delay {signoff} ps is not positive")
    difference = (cace - signoff) / signoff
    verdict = abs(difference) <= tolerance
    return verdict, difference


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cace", required=True, help="CACE's run path of the short job")
    parser.add_argument("--datasheet", default="build/cace/te_comparator_short.yaml")
    parser.add_argument("--signoff", required=True, help="run.log of the transient bench at tt_1v20_27")
    parser.add_argument("--vcm", type=float, required=True)
    parser.add_argument("--tolerance", type=float, default=0.02)
    parser.add_argument("--dut", default="build/cace/netlist/schematic/te_comparator.spice")
    parser.add_argument("--block", default="build/blocks/te_comparator/te_comparator.spice")
    arguments = parser.parse_args()

    try:
        if devices(arguments.dut) != devices(arguments.block):
            raise CheckError(f"{arguments.dut} and {arguments.block} hold different devices")
        cace = at_vcm(cace_delays(arguments.cace, datasheet_columns(arguments.datasheet)),
                      arguments.vcm, arguments.cace)
        signoff = at_vcm(signoff_delays(arguments.signoff), arguments.vcm, arguments.signoff)
        verdict, difference = compare(cace, signoff, arguments.vcm, arguments.tolerance)
    except (CheckError, OSError, yaml.YAMLError) as error:
        print(f"cace_delay: FAIL: {error}")
        return 1

    print(f"cace_delay: {'PASS' if verdict else 'FAIL'}: delay at Vcm = {arguments.vcm} V, "
          f"CACE {cace:.2f} ps, sign-off {signoff:.2f} ps, {100 * difference:+.2f} % "
          f"(within {100 * arguments.tolerance:g} %)")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
