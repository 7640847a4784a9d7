#!/usr/bin/env python3
"""Write a variant of the TE comparator: the built cell netlist plus the devices in NAME.spice."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
CELL = "te_comparator"
MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


class VariantError(Exception):
    pass


def cell_lines(text, source):
    """The lines of the one te_comparator subcircuit, from .subckt to .ends."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise VariantError(f"{source}: expected one .subckt {CELL}, found {len(starts)}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return lines, start, end
    raise VariantError(f"{source}: .subckt {CELL} has no .ends")


def device_nets(line):
    """Nets of an X instance: every token before the subcircuit name and its parameters."""
    tokens = line.split()
    plain = [token for token in tokens[1:] if "=" not in token]
    return tokens[0], plain[:-1], plain[-1] if plain else ""


def cell_devices(lines, start, end):
    """Nets of the cell, and each device's model and size parameters by upper-case name."""
    nets = set(lines[start].split()[2:])
    devices = {}
    for line in lines[start + 1:end]:
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise VariantError(f"continuation lines are not read: {line}")
        name, nodes, model = device_nets(line)
        sizes = [word for word in line.split() if "=" in word and not word.lower().startswith("m=")]
        devices[name.upper()] = (model, sizes)
        nets.update(nodes)
    return nets, devices


def copy_size(words, devices, where):
    """Replace like=NAME by the size of the cell device NAME, so a replica follows sizes.tcl."""
    likes = [word for word in words if word.lower().startswith("like=")]
    if not likes:
        return words
    if len(likes) > 1:
        raise VariantError(f"{where}: more than one like=")
    source = likes[0].split("=", 1)[1].upper()
    if source not in devices:
        raise VariantError(f"{where}: like={source} names no device of the cell")
    model, sizes = devices[source]
    if model not in words:
        raise VariantError(f"{where}: like={source} is a {model}")
    place = words.index(likes[0])
    return words[:place] + sizes + words[place + 1:]


def read_variant(path, nets, cell):
    """Device lines of a variant, checked against the cell. New nets are declared with '*.net NAME'."""
    declared, devices = set(), []
    names = set(cell)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "*.net":
            for net in words[1:]:
                if net in nets:
                    raise VariantError(f"{where}: {net} is already a net of the cell")
                declared.add(net)
            continue
        if line.startswith("*"):
            continue
        if line.startswith("+"):
            raise VariantError(f"{where}: continuation lines are not read")
        words = copy_size(words, cell, where)
        line = " ".join(words)
        name, nodes, model = device_nets(line)
        if not name.upper().startswith("XMK"):
            raise VariantError(f"{where}: {name} is not an MK device (XMK...)")
        if model not in MODELS:
            raise VariantError(f"{where}: {name} uses {model or 'no model'}, not a kit sg13_lv device")
        if len(nodes) != 4:
            raise VariantError(f"{where}: {name} has {len(nodes)} terminals, not four")
        multiplier = [word for word in words if word.lower().startswith("m=")]
        if multiplier != ["m=1"]:
            raise VariantError(f"{where}: {name} must carry m=1")
        if name.upper() in names:
            raise VariantError(f"{where}: {name} is named twice")
        for net in nodes:
            if net not in nets and net not in declared:
                raise VariantError(f"{where}: {name} names {net}, which the cell lacks")
        names.add(name.upper())
        devices.append(line.strip())
    if not devices:
        raise VariantError(f"{path.name}: no device lines")
    used = {net for line in devices for net in device_nets(line)[1]}
    if declared - used:
        raise VariantError(f"{path.name}: declared but unused: {' '.join(sorted(declared - used))}")
    return devices


def make_variant(name, base, out, folder=HERE):
    base, out = Path(base), Path(out)
    if not base.is_file():
        raise VariantError(f"no base netlist {base}: run make blocks first")
    variant = Path(folder) / f"{name}.spice"
    if not variant.is_file():
        raise VariantError(f"no variant file {variant}")
    lines, start, end = cell_lines(base.read_text(), base)
    nets, cell = cell_devices(lines, start, end)
    devices = read_variant(variant, nets, cell)
    text = lines[:end] + [f"* variant {name}"] + devices + lines[end:]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("--base", default=ROOT / "build/blocks" / CELL / f"{CELL}.spice")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    out = args.out or ROOT / "build/variants" / args.name / f"{CELL}.spice"
    try:
        devices = make_variant(args.name, args.base, out)
    except (VariantError, OSError) as error:
        print(f"make_variant: {error}", file=sys.stderr)
        return 1
    print(f"{out}: {len(devices)} devices added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
