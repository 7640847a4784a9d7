"""Wiring capacitance of the TE comparator's device groups, by block net, from their extractions.

    python doc/group_wiring.py measure --root DIR --run TEXT --json OUT
        every *_te_* case under DIR/tests/cases/primitives with an extraction in DIR/build/extracted
    python doc/group_wiring.py table --before JSON --after JSON --out doc/group_wiring.md
        the table between the markers of the document, from two measurements
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
import wiring_cap  # noqa: E402
from spice_lines import SpiceError  # noqa: E402

GROUPS = Path(__file__).resolve().parents[1] / "blocks" / "te_comparator" / "groups.tcl"

# the order of the table, and the nets that each group carries between its ports
ORDER = ["diffpair_te_input", "crosspair_te_latch_p", "crosspair_te_latch_n", "mosarray_te_reset",
         "mosarray_te_switch", "mosarray_te_precharge", "mosarray_te_tail", "mosarray_te_clk1_n",
         "mosarray_te_clk1_p"]


def block_nets(cell, ports):
    script = f"source {GROUPS}\n" + "".join(f"puts [groups::net {cell} {port}]\n" for port in ports)
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    nets = done.stdout.split()
    if done.returncode or len(nets) != len(ports):
        raise SpiceError(f"groups.tcl gave no block nets for {cell}: {done.stderr.strip()}")
    return dict(zip(ports, nets))


def measure(root):
    figures = {}
    for case in sorted((root / "tests" / "cases" / "primitives").glob("*_te_*.tcl")):
        cell = case.stem
        path = root / "build" / "extracted" / f"{cell}.spice"
        if not path.exists():
            continue
        ports, pairs = wiring_cap.read(path.read_text(), cell)
        totals = wiring_cap.totals(pairs)
        nets = block_nets(cell, ports)
        figures[cell] = {nets[port]: round(totals.get(port, 0.0), 3) for port in ports}
    if not figures:
        raise SpiceError(f"no extracted group cell under {root / 'build' / 'extracted'}")
    return figures


def table(before, after):
    lines = ["| Group cell | Net | Before (fF) | After (fF) |", "|---|---|---|---|"]
    for cell in ORDER + sorted(set(after) - set(ORDER)):
        if cell not in after and cell not in before:
            continue
        nets = list(after.get(cell, before.get(cell, {})))
        for net in nets:
            old = before.get(cell, {}).get(net)
            new = after.get(cell, {}).get(net)
            lines.append(f"| {cell} | {net} | {'none' if old is None else f'{old:.2f}'} | "
                         f"{'none' if new is None else f'{new:.2f}'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("measure")
    run.add_argument("--root", type=Path, default=Path.cwd())
    run.add_argument("--run", required=True, help="the commit and command of the extraction")
    run.add_argument("--json", type=Path, required=True)
    write = commands.add_parser("table")
    write.add_argument("--before", type=Path, required=True)
    write.add_argument("--after", type=Path, required=True)
    write.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "measure":
            figures = {"run": args.run, "cells": measure(args.root)}
            args.json.write_text(json.dumps(figures, indent=1) + "\n")
            return 0
        before = json.loads(args.before.read_text())
        after = json.loads(args.after.read_text())
        text = args.out.read_text()
        start = text.index("<!-- table -->\n") + len("<!-- table -->\n")
        end = text.index("<!-- end of table -->")
        args.out.write_text(text[:start] + table(before["cells"], after["cells"])
                            + text[end:])
    except (OSError, ValueError, KeyError, SpiceError) as error:
        print(f"group_wiring: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
