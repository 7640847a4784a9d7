"""Wiring capacitance of an extracted cell, by net and between nets, in fF.

Reads the flat netlist that `signoff extract` writes. With R and C extraction a net's pieces are
named NET__*, so every piece counts as its net, and capacitors within one net are left out.
"""
import argparse
import json
import re
import sys
from pathlib import Path

from spice_lines import SpiceError, logical_lines

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)F?", re.I)


def value_of(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise SpiceError(f"capacitance {text} is not a number")
    return float(match[1]) * SCALE[match[2].lower()]


def net_of(node):
    return node.split("__", 1)[0]


def read(text, cell=None):
    """(ports, {(net, net): fF}) of the one subcircuit in an extracted netlist."""
    ports = None
    pairs = {}
    ended = False
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            if ports is not None:
                raise SpiceError(f"line {number}: a second .subckt")
            if cell is not None and words[1] != cell:
                raise SpiceError(f"line {number}: subcircuit {words[1]}, not {cell}")
            ports = words[2:]
        elif card == ".ends":
            ended = True
        elif ports is None or ended:
            raise SpiceError(f"line {number}: {words[0]} outside the subcircuit")
        elif card[0] == "c":
            if len(words) != 4:
                raise SpiceError(f"line {number}: capacitor without two nodes and a value: {line}")
            first, second = net_of(words[1]), net_of(words[2])
            if first == second:
                continue
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value_of(words[3]) * 1e15
        elif card[0] not in "xr":
            raise SpiceError(f"line {number}: unexpected card {words[0]}")
    if ports is None or not ended:
        raise SpiceError("no whole .subckt in the netlist")
    return ports, pairs


def totals(pairs):
    by_net = {}
    for (first, second), value in pairs.items():
        for net in (first, second):
            by_net[net] = by_net.get(net, 0.0) + value
    return by_net


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="the subcircuit the netlist must hold")
    parser.add_argument("--nets", help="comma-separated nets to report (default: the ports)")
    parser.add_argument("--json", type=Path, help="also write the figures here")
    args = parser.parse_args(argv)
    try:
        ports, pairs = read(args.netlist.read_text(), args.cell)
        nets = args.nets.split(",") if args.nets else ports
        by_net = totals(pairs)
        missing = [net for net in nets if net not in ports and net not in by_net]
        if missing:
            raise SpiceError(f"no net {', '.join(missing)} in the netlist")
    except (OSError, SpiceError) as error:
        print(f"wiring_cap: FAIL: {args.netlist}: {error}", file=sys.stderr)
        return 1

    print(f"{'net':<10} {'total fF':>9}  largest parts")
    for net in nets:
        parts = sorted(((value, other) for (first, second), value in pairs.items()
                        for mine, other in ((first, second), (second, first)) if mine == net), reverse=True)
        listed = ", ".join(f"{other} {value:.3f}" for value, other in parts[:4])
        print(f"{net:<10} {by_net.get(net, 0.0):9.3f}  {listed}")
    if args.json:
        figures = {"nets": {net: by_net.get(net, 0.0) for net in nets},
                   "pairs": {f"{first} {second}": value for (first, second), value in sorted(pairs.items())}}
        args.json.write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
