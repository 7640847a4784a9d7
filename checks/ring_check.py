#!/usr/bin/env python3
"""Guard ring check: closed tap and Metal1 loops, every gate of the ring's type inside its hole."""

import argparse
import os
import sys

import klayout.db as kdb

import kit_layers

LAYERS = ("activ_drw", "gatpoly_drw", "metal1_drw", "psd_drw", "nwell_drw")

GDS_HEADER = b"\x00\x06\x00\x02"

GATE_TYPE = {"ptap": "nmos", "nwell": "pmos"}


class CheckError(Exception):
    pass


def load_top_cell(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError("no such file")

    # The reader guesses the format from the content, so we insist on the GDSII
    # header first and never judge something that merely parsed as another format.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError("not a GDSII stream")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("unreadable GDS (%s)" % str(error).split(" in Layout.read")[0])

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError("no cell named %s" % cell_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError("no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CheckError("%d top cells (%s), pick one with --cell" % (len(tops), names))
        cell = tops[0]

    if cell.bbox().empty():
        raise CheckError("cell %s is empty" % cell.name)
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    # Shapes that meet only at a corner are not a conductor, so keep them apart.
    region.min_coherence = True
    return region


def merged_polygons(region):
    return list(region.merged(True, 0).each())


def tap_kind(diffusion, psd_drw, nwell_drw):
    if (diffusion - psd_drw).is_empty() and (diffusion & nwell_drw).is_empty():
        return "ptap"
    if (diffusion - nwell_drw).is_empty() and (diffusion & psd_drw).is_empty():
        return "nwell"
    return None


# Gate excursion
#
# We report the largest distance from the hole to a corner of the part of the
# gate that lies outside it. For a convex hole (every ring we build) this is the
# distance to the farthest point of the gate. For a notched hole it can read low,
# but the pass/fail verdict comes from the boolean and does not depend on it.
def excursion(gate, hole_region, hole_edges):
    outside = kdb.Region(gate) - hole_region
    if outside.is_empty():
        return 0
    worst = 0
    for piece in outside.each():
        for point in piece.each_point_hull():
            worst = max(worst, min(edge.euclidian_distance(point) for edge in hole_edges))
    # A gate filling a notch of the hole has every corner on the hole edge, so
    # count it as 1 dbu out rather than let it read as inside.
    return max(worst, 1)


def um(value, dbu):
    return "%.3f" % (value * dbu)


def place(box, dbu):
    center = box.center()
    return "(%s, %s)" % (um(center.x, dbu), um(center.y, dbu))


def extent(box, dbu):
    return "(%s, %s)..(%s, %s)" % (um(box.left, dbu), um(box.bottom, dbu),
                                   um(box.right, dbu), um(box.top, dbu))


def judge_ring(index, kind, ring, metal1_drw, gates, dbu):
    failures = []
    gate_type = GATE_TYPE[kind]
    ring_region = kdb.Region(ring)

    # Diffusion loop
    diffusion_loop = ring.holes() == 1
    if not diffusion_loop:
        failures.append("ring %d diffusion has %d holes, not one" % (index, ring.holes()))

    # Metal1 loop over the diffusion
    metal = merged_polygons(metal1_drw & ring_region)
    metal_loop = len(metal) == 1 and metal[0].holes() == 1
    if not metal_loop:
        holes = sum(piece.holes() for piece in metal)
        failures.append("ring %d metal1 is not one loop (%d piece%s, %d hole%s)"
                        % (index, len(metal), "" if len(metal) == 1 else "s",
                           holes, "" if holes == 1 else "s"))

    # Gates inside the hole
    hole = kdb.Polygon(list(ring.each_point_hole(0)))
    hole_region = kdb.Region(hole)
    hole_edges = list(hole.each_edge())
    worst, worst_gate, inside = 0, None, 0
    for gate in gates:
        distance = excursion(gate, hole_region, hole_edges)
        if distance == 0:
            inside += 1
        elif distance > worst:
            worst, worst_gate = distance, gate

    summary = "%s gates inside %d/%d, worst excursion %s um" % (
        gate_type, inside, len(gates), um(worst, dbu))
    if worst_gate is not None:
        where = place(worst_gate.bbox(), dbu)
        summary += " (gate at %s)" % where
        failures.append("ring %d: %d of %d %s gates outside the hole, worst %s um at %s"
                        % (index, len(gates) - inside, len(gates), gate_type, um(worst, dbu), where))
    elif not gates:
        failures.append("ring %d encloses no %s gate" % (index, gate_type))

    line = "ring %d: %s at %s um, diffusion loop %s, metal1 loop %s, %s" % (
        index, kind, extent(ring.bbox(), dbu), "yes" if diffusion_loop else "no",
        "yes" if metal_loop else "no", summary)
    return line, failures


def check(path, cell_name, expected_rings, layers):
    layout, cell = load_top_cell(path, cell_name)
    dbu = layout.dbu

    activ_drw, gatpoly_drw, metal1_drw, psd_drw, nwell_drw = (
        flat_region(layout, cell, layers[name]) for name in LAYERS)
    if activ_drw.is_empty():
        raise CheckError("no Activ in cell %s" % cell.name)

    tgate = gatpoly_drw & activ_drw
    gates = {"nmos": merged_polygons(tgate - nwell_drw),
             "pmos": merged_polygons(tgate & nwell_drw)}

    # Sort diffusion into rings, open taps and device loops
    lines, failures, rings = [], [], []
    for diffusion in merged_polygons(activ_drw):
        kind = tap_kind(kdb.Region(diffusion), psd_drw, nwell_drw)
        if kind and diffusion.holes():
            rings.append((kind, diffusion))
        elif kind:
            lines.append("open tap: %s at %s um, no loop, not a ring"
                         % (kind, extent(diffusion.bbox(), dbu)))
        elif diffusion.holes():
            lines.append("activ loop at %s um is device diffusion, not a ring"
                         % extent(diffusion.bbox(), dbu))

    rings.sort(key=lambda ring: (ring[1].bbox().left, ring[1].bbox().bottom))
    for index, (kind, ring) in enumerate(rings, 1):
        line, ring_failures = judge_ring(index, kind, ring, metal1_drw,
                                         gates[GATE_TYPE[kind]], dbu)
        lines.append(line)
        failures += ring_failures

    if len(rings) != expected_rings:
        failures.insert(0, "expected %d ring%s, found %d" % (
            expected_rings, "" if expected_rings == 1 else "s", len(rings)))
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check guard rings in a GDS cell.")
    parser.add_argument("gds", help="GDS file to judge")
    parser.add_argument("--rings", type=int, required=True,
                        help="number of guard rings the cell must hold (0 for a plain array)")
    parser.add_argument("--cell", help="cell to judge, when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        if args.rings < 0:
            raise CheckError("--rings must not be negative")
        layers = kit_layers.pick(kit_layers.load(), LAYERS)
        lines, failures = check(args.gds, args.cell, args.rings, layers)
    except (CheckError, kit_layers.LayerError) as error:
        lines, failures = [], [str(error)]

    for line in lines:
        print(line)
    if failures:
        print("ring_check: FAIL %s: %s" % (args.gds, "; ".join(failures)))
        return 1
    print("ring_check: PASS %s" % args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
