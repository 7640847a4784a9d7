#!/usr/bin/env python3
"""Dummy check: every dummy of a primitive cell drawn at its place, at its size and on its nets."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

import kit_layers
from spice_lines import KIT_MOS, SpiceError, logical_lines

CASE_ARRAY = Path(__file__).resolve().parent / "case_array.tcl"
RULE_VALUES = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

LAYERS = ("activ_drw", "gatpoly_drw", "cont_drw", "psd_drw", "nsd_block", "nwell_drw",
          "metal1_drw", "via1_drw", "metal2_drw", "via2_drw", "metal3_drw",
          "metal1_text", "metal2_text", "metal3_text")
RULES = ("Act_b", "Cnt_a", "Cnt_c", "Cnt_f", "Gat_d")

GDS_HEADER = b"\x00\x06\x00\x02"
UNITS = {"": 1e6, "u": 1.0, "n": 1e-3}

# a probe this far outside a gate lands on the diffusion beside it
PROBE_DBU = 5


class CheckError(Exception):
    pass


# Case: the rows and dummies the generator's case asks for
def read_case(path):
    if not os.path.isfile(path):
        raise CheckError("no case file %s" % path)
    try:
        result = subprocess.run(["tclsh", str(CASE_ARRAY), str(path)], capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError("cannot resolve the case (%s)" % error)
    if result.returncode:
        raise CheckError("cannot resolve the case: %s" % (result.stderr.strip() or "tclsh failed"))

    case = {"devices": {}}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" ")
        name, _, nf = value.partition(" ")
        if key == "device" and nf.isdigit() and int(nf) > 0:
            case["devices"][name] = int(nf)
        elif key in ("type", "w", "l", "pattern", "dummies", "bulk"):
            case[key] = value
        else:
            raise CheckError("unexpected line from case_array.tcl: %s" % line)
    missing = [key for key in ("type", "w", "pattern", "dummies", "bulk") if key not in case]
    if missing or not case["devices"]:
        raise CheckError("case_array.tcl gave no %s" % ", ".join(missing or ["devices"]))
    if case["dummies"] not in ("0", "1", "edge"):
        raise CheckError("unknown dummy form %s" % case["dummies"])
    try:
        case["w"] = float(case["w"])
    except ValueError:
        raise CheckError("case width %s is not a number" % case["w"])

    # Each letter takes an equal share of its device's fingers, in every row alike.
    rows = case["pattern"].split("/")
    letters = "".join(rows)
    if set(letters) != set(case["devices"]):
        raise CheckError("pattern %s does not name the devices %s" % (case["pattern"], " ".join(case["devices"])))
    case["fingers"] = [sum(case["devices"][letter] // letters.count(letter) for letter in row)
                       for row in rows]
    return case


# Netlist: the cell flattened to its kit devices, in file order
def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError("cannot read the netlist (%s)" % error)

    try:
        lines = [(number, line.strip()) for number, line in logical_lines(text)
                 if line.strip() and not line.lstrip().startswith("*")]
    except SpiceError as error:
        raise CheckError(str(error))

    subcircuits, current = {}, None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError("netlist line %d: misplaced .subckt" % number)
            current = {"ports": words[2:], "calls": []}
            subcircuits[words[1]] = current
        elif head == ".ends":
            if current is None:
                raise CheckError("netlist line %d: .ends without .subckt" % number)
            current = None
        elif head.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if len(nodes) < 2:
                raise CheckError("netlist line %d: a call without nodes" % number)
            current["calls"].append((number, words[0], nodes[:-1], nodes[-1], params))
        else:
            raise CheckError("netlist line %d not understood: %s" % (number, line))
    if current is not None:
        raise CheckError("netlist ends inside a .subckt")
    if cell not in subcircuits:
        raise CheckError("netlist has no subcircuit %s" % cell)

    def flatten(name, nets, prefix, depth):
        if depth > 8:
            raise CheckError("netlist nests deeper than 8 levels at %s" % name)
        devices = []
        for number, instance, nodes, model, params in subcircuits[name]["calls"]:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise CheckError("netlist line %d: %s has %d nodes, not 4" % (number, instance, len(nodes)))
                size = device_size(number, params)
                devices.append(dict(zip(("d", "g", "s", "b"), mapped), name=prefix + instance,
                                    type=KIT_MOS[model], **size))
            elif model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nodes):
                    raise CheckError("netlist line %d: %s has %d nodes for %d ports"
                                     % (number, instance, len(nodes), len(ports)))
                devices += flatten(model, dict(zip(ports, mapped)), prefix + instance + "/", depth + 1)
            else:
                raise CheckError("netlist line %d: unknown model %s" % (number, model))
        return devices

    ports = subcircuits[cell]["ports"]
    devices = flatten(cell, {port: port for port in ports}, "", 0)
    if not devices:
        raise CheckError("subcircuit %s holds no device" % cell)
    return devices


def device_size(number, params):
    size = {}
    for param in params:
        key, _, value = param.partition("=")
        match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([un]?)", value.lower())
        if key.lower() in ("w", "l"):
            if not match:
                raise CheckError("netlist line %d: %s is not a length" % (number, param))
            size[key.lower()] = float(match[1]) * UNITS[match[2]]
    if set(size) != {"w", "l"}:
        raise CheckError("netlist line %d: a device without w and l" % number)
    return size


def dummies_of(devices):
    bulks = {device["b"] for device in devices}
    if len(bulks) != 1:
        raise CheckError("devices sit on %d bulk nets (%s)" % (len(bulks), ", ".join(sorted(bulks))))
    bulk = bulks.pop()
    dummies = []
    for device in devices:
        if device["g"] != bulk:
            continue
        if device["d"] == device["s"] == bulk:
            device["form"] = "1"
        elif device["d"] == device["s"]:
            device["form"] = "edge"
        else:
            raise CheckError("%s has its gate on %s but drain %s and source %s, neither form of dummy"
                             % (device["name"], bulk, device["d"], device["s"]))
        dummies.append(device)
    return bulk, dummies


# Layout
def load_layout(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError("no such file %s" % path)
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError("%s is not a GDSII stream" % path)
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CheckError("unreadable GDS (%s)" % str(error).split(" in Layout.read")[0])
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError("GDS has no cell %s" % cell_name)
    if cell.bbox().empty():
        raise CheckError("cell %s is empty" % cell_name)
    return layout, cell


class Connectivity:
    """Our own small extraction: diffusion, poly, contacts, three metals and the wells."""

    def __init__(self, layout, cell, layers):
        self.dbu = layout.dbu
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        drawn = {}
        for name in LAYERS:
            index = layout.find_layer(kdb.LayerInfo(*layers[name]))
            if index is None:
                index = layout.layer(*layers[name])
            if name.endswith("_text"):
                drawn[name] = l2n.make_text_layer(index, name)
            else:
                drawn[name] = l2n.make_polygon_layer(index, name)

        # derivations as in the kit's LVS, for what our cells hold
        activ, poly, nwell = drawn["activ_drw"], drawn["gatpoly_drw"], drawn["nwell_drw"]
        chip = kdb.Region(cell.bbox().enlarged(1000, 1000))
        pwell = chip - nwell
        pactiv = activ & drawn["psd_drw"]
        nactiv = activ - drawn["psd_drw"] - drawn["nsd_block"]
        self.gates = (poly & activ).merged()
        self.activ = activ.merged()
        derived = {
            "pwell": pwell,
            "ptap": (pactiv & pwell) - poly,
            "ntap": (nactiv & nwell) - poly,
            "nsd": (nactiv & pwell) - poly,
            "psd": (pactiv & nwell) - poly,
        }
        for name, region in derived.items():
            l2n.register(region, name)
        self.region = dict(drawn, **derived)
        self.region["nwell"] = nwell
        self.region["poly"] = poly

        regions = self.region
        for name in ("pwell", "nwell", "ptap", "ntap", "nsd", "psd", "poly", "cont_drw",
                     "metal1_drw", "via1_drw", "metal2_drw", "via2_drw", "metal3_drw"):
            l2n.connect(regions[name])
        for first, second in (("pwell", "ptap"), ("nwell", "ntap"), ("ptap", "cont_drw"), ("ntap", "cont_drw"),
                     ("nsd", "cont_drw"), ("psd", "cont_drw"), ("poly", "cont_drw"),
                     ("cont_drw", "metal1_drw"), ("metal1_drw", "via1_drw"), ("via1_drw", "metal2_drw"),
                     ("metal2_drw", "via2_drw"), ("via2_drw", "metal3_drw"),
                     ("metal1_drw", "metal1_text"), ("metal2_drw", "metal2_text"),
                     ("metal3_drw", "metal3_text")):
            l2n.connect(regions[first], regions[second])
        l2n.extract_netlist()
        self.l2n = l2n

    def net(self, layer, x, y):
        """The label of the net at a point, '' for an unlabelled net and None for no shape there."""
        net = self.l2n.probe_net(self.region[layer], kdb.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return None
        return net.name or ""


# Judging
def um(value, dbu):
    return "%.3f" % (value * dbu)


def net_text(net):
    return {None: "no shape", "": "an unlabelled net"}.get(net, net)


def rows_of(gates):
    """Gates grouped into rows by overlapping height, bottom row first, each row left to right."""
    rows = []
    for gate in sorted(gates, key=lambda box: (box.bottom, box.left)):
        if rows and gate.bottom < max(box.top for box in rows[-1]):
            rows[-1].append(gate)
        else:
            rows.append([gate])
    return [sorted(row, key=lambda box: box.left) for row in rows]


def island_of(activ, x, y):
    for piece in activ:
        if piece.inside(kdb.Point(x, y)):
            return piece
    return None


def contact_gap(width, rules):
    """Contact to gate, which grows to Gat.d beyond the contact pad where the finger is narrower than the pad."""
    if width < rules["Cnt_a"] + 2 * rules["Cnt_c"]:
        return rules["Cnt_c"] + rules["Gat_d"]
    return rules["Cnt_f"]


def judge_dummy(dummy, where, gate, neighbour, side, activ, conn, bulk, rules, dbu, gap):
    failures = []
    centre_x, centre_y = (gate.left + gate.right) // 2, (gate.bottom + gate.top) // 2

    # size
    width, length = gate.height(), gate.width()
    if (width, length) != (round(dummy["w"] / dbu), round(dummy["l"] / dbu)):
        failures.append("%s: gate W %s L %s um, the netlist's W %.3f L %.3f um"
                        % (where, um(width, dbu), um(length, dbu), dummy["w"], dummy["l"]))

    # gate, both diffusions and the well or substrate
    diffusion = "psd" if dummy["type"] == "pmos" else "nsd"
    body = "well" if dummy["type"] == "pmos" else "substrate"
    found = {
        "gate": conn.net("poly", centre_x, centre_y),
        "left diffusion": conn.net(diffusion, gate.left - PROBE_DBU, centre_y),
        "right diffusion": conn.net(diffusion, gate.right + PROBE_DBU, centre_y),
        body: conn.net("nwell" if body == "well" else "pwell", centre_x, centre_y),
    }
    wanted = {"gate": bulk, "left diffusion": dummy["d"], "right diffusion": dummy["s"], body: bulk}
    for terminal, net in found.items():
        if net != wanted[terminal]:
            state = "floating" if net == "" else "on " + net_text(net)
            failures.append("%s: %s %s, not on %s" % (where, terminal, state, wanted[terminal]))

    # place: the outer gate of the row, one contact column from the diffusion end, and
    # from the next gate on the same diffusion (edge form) or Act.b from the next island
    column = rules["Cnt_a"] + 2 * gap
    reach = rules["Cnt_c"] + rules["Cnt_a"] + gap
    diffusion_piece = island_of(activ, centre_x, centre_y)
    island = None if diffusion_piece is None else diffusion_piece.bbox()
    outer = None if island is None else gate.left - island.left if side == "left" else island.right - gate.right
    if outer != reach:
        failures.append("%s: diffusion reaches %s um beyond the gate, not %s um"
                        % (where, "no" if outer is None else um(outer, dbu), um(reach, dbu)))
    if neighbour is None:
        failures.append("%s: no finger beside it in the row" % where)
    elif gate.bottom != neighbour.bottom:
        failures.append("%s: %s um %s the next gate" % (where, um(abs(gate.bottom - neighbour.bottom), dbu),
                                                         "above" if gate.bottom > neighbour.bottom else "below"))
    elif island is not None:
        next_x = (neighbour.left + neighbour.right) // 2
        shared = diffusion_piece.inside(kdb.Point(next_x, centre_y))
        gap = neighbour.left - gate.right if side == "left" else gate.left - neighbour.right
        if dummy["form"] == "edge" and (not shared or gap != column):
            failures.append("%s: %s um from the next gate%s, not one contact column (%s um) on its diffusion"
                            % (where, um(gap, dbu), "" if shared else " on another diffusion", um(column, dbu)))
        elif dummy["form"] == "1":
            following = island_of(activ, next_x, centre_y)
            following = None if following is None else following.bbox()
            if shared:
                failures.append("%s: on the diffusion of the next gate, not on its own" % where)
            elif following is None:
                failures.append("%s: no diffusion under the next gate" % where)
            else:
                space = following.left - island.right if side == "left" else island.left - following.right
                if space != rules["Act_b"]:
                    failures.append("%s: its diffusion %s um from the next, not %s um (Act.b)"
                                    % (where, um(space, dbu), um(rules["Act_b"], dbu)))

    line = "%s: W %s L %s at (%s, %s), gate %s, diffusions %s and %s, %s %s" % (
        where, um(width, dbu), um(length, dbu), um(centre_x, dbu), um(centre_y, dbu),
        net_text(found["gate"]), net_text(found["left diffusion"]), net_text(found["right diffusion"]),
        body, net_text(found[body]))
    return line, failures


def load_kit():
    try:
        layers = kit_layers.pick(kit_layers.load(), LAYERS)
        folder = kit_layers.kit_folder()
    except kit_layers.LayerError as error:
        raise CheckError(str(error))
    try:
        values = json.loads((folder / RULE_VALUES).read_text())["drc_rules"]
        rules = {key: float(values[key]) for key in RULES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError("cannot read the kit's rule values (%s)" % error)
    return layers, rules


def check(gds, netlist, case_path, cell, kit):
    layers, rule_values = kit
    case = read_case(case_path)
    bulk, dummies = dummies_of(read_netlist(netlist, cell))
    layout, top = load_layout(gds, cell)
    dbu = layout.dbu
    rules = {key: round(value / dbu) for key, value in rule_values.items()}
    conn = Connectivity(layout, top, layers)
    gap = contact_gap(round(case["w"] / dbu), rules)
    lines, failures = [], []

    # gates of the case's type, by row
    gates = []
    for polygon in conn.gates.each():
        box = polygon.bbox()
        if not polygon.is_box():
            failures.append("gate at (%s, %s) is not a rectangle" % (um(box.center().x, dbu), um(box.center().y, dbu)))
        gates.append(box)
    wells = conn.region["nwell"]
    in_well = [not (kdb.Region(box) & wells).is_empty() for box in gates]
    own = [box for box, pmos in zip(gates, in_well) if pmos == (case["type"] == "pmos")]
    other = len(gates) - len(own)
    if other:
        failures.append("%d %s gates in a %s case" % (other, "nmos" if case["type"] == "pmos" else "pmos", case["type"]))
    rows = rows_of(own)

    form = case["dummies"]
    per_row = 0 if form == "0" else 2
    if len(rows) != len(case["fingers"]):
        failures.append("%d rows of gates, the case draws %d" % (len(rows), len(case["fingers"])))
    wrong_form = [dummy["name"] for dummy in dummies if dummy["form"] != form]
    if wrong_form:
        failures.append("netlist dummies %s are not of the case's form (dummies %s)" % (", ".join(wrong_form), form))
    if len(dummies) != per_row * len(case["fingers"]):
        failures.append("netlist holds %d dummies, the case places %d" % (len(dummies), per_row * len(case["fingers"])))

    # The generator lists the dummies row by row, the left one first.
    for index, (row, fingers) in enumerate(zip(rows, case["fingers"])):
        if len(row) != fingers + per_row:
            failures.append("row %d holds %d gates, the case places %d (%d fingers and %d dummies)"
                            % (index + 1, len(row), fingers + per_row, fingers, per_row))
        if per_row:
            for side_index, side in enumerate(("left", "right")):
                number = per_row * index + side_index
                if number >= len(dummies):
                    continue
                dummy = dummies[number]
                gate = row[0] if side == "left" else row[-1]
                neighbour = None if len(row) < 2 else row[1] if side == "left" else row[-2]
                where = "%s (row %d, %s end)" % (dummy["name"], index + 1, side)
                line, found = judge_dummy(dummy, where, gate, neighbour, side, list(conn.activ.each()),
                                          conn, bulk, rules, dbu, gap)
                lines.append(line)
                failures += found
        for gate in row[1:-1] if per_row else row:
            centre = gate.center()
            if conn.net("poly", centre.x, centre.y) == bulk:
                failures.append("row %d: a gate on %s at (%s, %s) where the case places a finger"
                                % (index + 1, bulk, um(centre.x, dbu), um(centre.y, dbu)))
    return lines, failures, len(dummies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the dummies of a primitive cell against its netlist and case.")
    parser.add_argument("gds", help="GDS file of the cell")
    parser.add_argument("--netlist", required=True, help="SPICE file holding the cell's subcircuit")
    parser.add_argument("--case", required=True, help="the case file the cell was built from")
    parser.add_argument("--cell", help="cell name (default: the case file's name)")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.case).stem

    try:
        lines, failures, count = check(args.gds, args.netlist, args.case, cell, load_kit())
    except (CheckError, RuntimeError) as error:
        lines, failures, count = [], ["not checked: %s" % error], 0

    for line in lines:
        print(line)
    if failures:
        print("dummy_check: FAIL %s" % cell)
        for failure in failures:
            print("    " + failure)
        return 1
    print("dummy_check: PASS %s (%d dumm%s)" % (cell, count, "y" if count == 1 else "ies"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
