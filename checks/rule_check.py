#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-line spacing rules of the kit, checked on GDS cells."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as kdb

import kit_layers

RULE_VALUES = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

GDS_HEADER = b"\x00\x06\x00\x02"
GDS_ENDLIB = 0x04

# Wide-line rules in the order of the kit's metal decks: rule, layer, display name, value key
SPACE_RULES = (
    [("M1.e", "metal1_drw", "Metal1", "M1_e"), ("M1.f", "metal1_drw", "Metal1", "M1_f")]
    + [("M%d.%s" % (number, letter), "metal%d_drw" % number, "Metal%d" % number, "Mn_" + letter)
       for number in range(2, 6) for letter in "ef"]
    + [("TM2.bR", "topmetal2_drw", "TopMetal2", "TM2_bR")]
)

LATCHUP_LAYERS = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw")
LAYERS = LATCHUP_LAYERS + tuple(sorted({rule[1] for rule in SPACE_RULES})) + ("ind_drw",)

# Ties are grown by a polygon with its corners on the circle, which falls short of the
# circle by under 0.4 nm at 20 um, so the grown area is true to within 1 nm after rounding.
# The verdict and the figure come from exact distances at the end.
DISK_CORNERS = 512


class CheckError(Exception):
    pass


# Kit facts
def load_kit(name):
    try:
        root = kit_layers.kit_folder(name)
        layers = kit_layers.pick(kit_layers.load(name), LAYERS)
    except kit_layers.LayerError as error:
        raise CheckError(str(error))

    try:
        rules = json.loads((root / RULE_VALUES).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError("cannot read the kit's rule values (%s)" % error)

    keys = ["LU_b"] + [key + suffix for key in {rule[3] for rule in SPACE_RULES}
                       for suffix in ("", "_w", "_cr")]
    missing = [key for key in keys if not isinstance(rules.get(key), (int, float))]
    if missing:
        raise CheckError("kit rule values lack %s" % ", ".join(sorted(missing)))
    return {key: float(rules[key]) for key in keys}, layers


# Layout input
def stream_fault(data):
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4 or length % 2:
            return "bad record length at byte %d" % position
        record = data[position + 2]
        position += length
        if position > len(data):
            break
        if record == GDS_ENDLIB:
            return "data after the end of the library" if data[position:].strip(b"\0") else None
    return "stream ends before the end of the library"


def load_top_cell(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")

    # The reader guesses the format from the content, so we insist on the GDSII
    # header first and never judge something that merely parsed as another format.
    with open(path, "rb") as stream:
        data = stream.read()
    if not data:
        raise CheckError("empty file")
    if not data.startswith(GDS_HEADER):
        raise CheckError("not a GDSII stream")

    # The reader skips some damage with a warning on stdout, so we walk the records
    # ourselves, refuse a broken stream and keep the reader quiet.
    fault = stream_fault(data)
    if fault:
        raise CheckError("garbled GDS (%s)" % fault)
    options = kdb.LoadLayoutOptions()
    options.warn_level = 0

    layout = kdb.Layout()
    try:
        layout.read(path, options)
    except RuntimeError as error:
        raise CheckError("unreadable GDS (%s)" % str(error).split(" in Layout.read")[0])

    tops = layout.top_cells()
    if not tops:
        raise CheckError("no top cell")
    if len(tops) > 1:
        raise CheckError("%d top cells (%s)" % (len(tops), ", ".join(sorted(top.name for top in tops))))
    cell = tops[0]
    if cell.bbox().empty():
        raise CheckError("cell %s is empty" % cell.name)
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError("rule value %g um is off the %g um database grid" % (value, dbu))
    return int(round(steps))


# Latch-up, LU.b
def grown(ties, radius):
    step = 2 * math.pi / DISK_CORNERS
    disk = kdb.Polygon([kdb.Point(round(radius * math.cos(step * corner)),
                                  round(radius * math.sin(step * corner)))
                        for corner in range(DISK_CORNERS)])
    return ties.minkowski_sum(disk)


def segment_distance(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def tie_distance(point, ties):
    best = math.inf
    for tie in ties:
        if tie.inside(point):
            return 0.0
        best = min(best, min(segment_distance(point, edge) for edge in tie.each_edge()))
    return best


def latchup(layout, cell, layers, rules):
    dbu = layout.dbu
    region = {name: flat_region(layout, cell, layers[name]) for name in LATCHUP_LAYERS}

    # Derivations of the kit's deck
    digisub = region["digisub_drw"]
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(0.001, dbu)))
    pwell = kdb.Region(cell.bbox()) - region["pwell_block"] - region["nwell_drw"] - digisub_gap
    activ = region["activ_drw"]
    nactiv = activ - (region["psd_drw"] + region["nsd_block"])
    ptap = (activ & region["psd_drw"]) & pwell
    nplus = (nactiv & pwell).merged()
    if nplus.is_empty():
        return None

    limit = to_dbu(rules["LU_b"], dbu)
    ties = list(ptap.merged().each())
    if not ties:
        first = min(nplus.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
        return {"figure": None, "place": first.bbox().center(), "count": nplus.count()}

    # The kit's deck flags only N+ areas that miss its grown ties entirely, and grows them as
    # octagons that reach 8 % past the limit at 22.5 degrees. We take the rule text, any
    # portion of N+, and grow ties by a disk.
    far = nplus - grown(ptap, limit)
    if far.is_empty():
        return None

    # Bisect for the smallest growth that covers every N+ area
    box = (nplus + ptap).bbox()
    low, high = limit, limit + box.width() + box.height()
    while not (nplus - grown(ptap, high)).is_empty():
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ptap, middle)).is_empty():
            high = middle
        else:
            low = middle

    # Farthest point, exactly, among the corners and centers of what is left
    candidates = []
    for piece in (nplus - grown(ptap, low)).each():
        candidates.append(piece.bbox().center())
        candidates += [edge.p1 for edge in piece.each_edge()]
    distance, place = max(((tie_distance(point, ties), point) for point in candidates),
                          key=lambda item: (item[0], -item[1].x, -item[1].y))
    if distance <= limit + 1e-6:
        return None
    return {"figure": distance, "place": place, "count": nplus.interacting(far).count()}


# Wide-line spacing
def wide_space(layout, cell, layers, rules, layer, key):
    dbu = layout.dbu
    metal = flat_region(layout, cell, layers[layer])
    if metal.is_empty():
        return None
    value = to_dbu(rules[key], dbu)
    half_width = to_dbu(rules[key + "_w"] / 2, dbu)
    run = to_dbu(rules[key + "_cr"], dbu)

    # Wide parts are what survives an opening by half the width, as in the kit's deck,
    # which also leaves inductor areas out of the wide TopMetal2.
    lines = metal - flat_region(layout, cell, layers["ind_drw"]) if layer == "topmetal2_drw" else metal
    wide = lines.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return None

    # The kit's deck asks for a parallel run of at least the threshold plus 1 nm. We turn
    # shielding off because with it a wide line's own copy on the metal layer hides it from
    # a wide neighbor, and the kit's deck misses two wide lines side by side. A measure can
    # then pass through a line in between, which only fits there under the Metal1 0.6 um rule.
    pairs = metal.separation_check(wide, value, min_projection=run + 1, shielded=False)
    places = {}
    for pair in pairs.each():
        center = pair.bbox().center()
        places[(center.x, center.y)] = min(places.get((center.x, center.y), math.inf), pair.distance())
    if not places:
        return None
    (x, y), figure = min(places.items(), key=lambda item: (item[1], item[0]))
    return {"figure": figure, "place": kdb.Point(x, y), "count": len(places)}


# Report
def um(value, dbu):
    return "%.3f" % (value * dbu)


def where(point, dbu):
    return "(%s, %s)" % (um(point.x, dbu), um(point.y, dbu))


def check(path, kit):
    rules, layers = kit
    layout, cell = load_top_cell(path)
    dbu = layout.dbu
    found = []

    result = latchup(layout, cell, layers, rules)
    if result:
        limit = rules["LU_b"]
        if result["figure"] is None:
            line = "LU.b no tie at %s: N+ in a cell without a substrate tie" % where(result["place"], dbu)
            severity = math.inf
        else:
            line = "LU.b %s um at %s: N+ farther than %g um from a substrate tie" % (
                um(result["figure"], dbu), where(result["place"], dbu), limit)
            severity = result["figure"] * dbu / limit - 1
        found.append((severity, line, result["count"], "area"))

    for rule, layer, name, key in SPACE_RULES:
        result = wide_space(layout, cell, layers, rules, layer, key)
        if result:
            limit = rules[key]
            line = "%s %s um at %s: space under %g um beside %s wider than %g um over a run above %g um" % (
                rule, um(result["figure"], dbu), where(result["place"], dbu), limit, name,
                rules[key + "_w"], rules[key + "_cr"])
            found.append((1 - result["figure"] * dbu / limit, line, result["count"], "place"))

    # Rules of both kinds are ranked by how far the worst figure lies past the limit,
    # taken as a fraction of the limit.
    found.sort(key=lambda item: -item[0])
    return cell.name, ["%s (%d %s%s)" % (line, count, noun, "" if count == 1 else "s")
                       for _, line, count, noun in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-line spacing rules in GDS cells.")
    parser.add_argument("gds", nargs="+", help="GDS files to judge, one top cell each")
    parser.add_argument("--kit", default="ihp-sg13g2", help="PDK whose rules apply (default ihp-sg13g2)")
    args = parser.parse_args(argv)

    try:
        kit = load_kit(args.kit)
    except CheckError as error:
        print("rule_check: FAIL, nothing checked: %s" % error)
        return 1

    failed = 0
    for path in args.gds:
        try:
            name, violations = check(path, kit)
        except (CheckError, RuntimeError) as error:
            print("rule_check %s: FAIL, not checked: %s" % (path, error))
            failed += 1
            continue
        print("rule_check %s: %s" % (name, "FAIL" if violations else "PASS"))
        for line in violations:
            print("    " + line)
        failed += bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
