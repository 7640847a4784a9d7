#!/usr/bin/env python3
"""Planted layouts for the rule_check tests; run it with a folder to write a few for viewing."""

import sys
from pathlib import Path

import klayout.db as kdb

# Run as a script, this file finds kit_layers beside the checks.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "checks"))
import kit_layers  # noqa: E402

LAYER_NAMES = ("activ_drw", "nsd_drw", "psd_drw", "ind_drw", "nwell_drw")
METAL_NAMES = {"Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw", "Metal4": "metal4_drw",
               "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw"}
KIT = kit_layers.pick(kit_layers.load(), LAYER_NAMES + tuple(METAL_NAMES.values()))

ACTIV, NSD, PSD, IND, NWELL = (KIT[name] for name in LAYER_NAMES)
METALS = {metal: KIT[name] for metal, name in METAL_NAMES.items()}

# Narrow partner of a wide line, at least the layer's minimum width
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

IMPLANT_MARGIN = 0.03
GRID = 0.005


def write(path, shapes, cell="TOP"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        off_grid = [value for value in box if abs(value / GRID - round(value / GRID)) > 1e-6]
        if off_grid:
            raise ValueError("%s is off the %g um grid" % (off_grid, GRID))
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return path


def widened(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# Diffusion
def tie(*box):
    return [(ACTIV, box), (PSD, widened(box, IMPLANT_MARGIN))]


def nplus(*box):
    return [(ACTIV, box), (NSD, widened(box, IMPLANT_MARGIN))]


def pplus_in_well(*box):
    return [(NWELL, widened(box, 0.31)), (ACTIV, box), (PSD, widened(box, IMPLANT_MARGIN))]


# A 1 um tie at the origin and a 1 um N+ area whose far corner lies dx, dy from the tie's corner
def tie_and_nplus(dx, dy, size=1.0):
    far_x, far_y = 1.0 + dx, 1.0 + dy
    return tie(0, 0, 1, 1) + nplus(far_x - size, far_y - 1.0, far_x, far_y)


def enclosed_nplus(side, gap):
    """N+ square of the given side with a tie strip along each edge, gap away."""
    near, far = -gap, side + gap
    return (nplus(0, 0, side, side)
            + tie(near - 1, 0, near, side) + tie(far, 0, far + 1, side)
            + tie(0, near - 1, side, near) + tie(0, far, side, far + 1))


# Metal line pairs: a wide line at x0, a partner line space to its right, both starting at y0
def line_pair(metal, width, space, length, partner_length=None, partner_width=None, x0=0.0, y0=0.0):
    layer = METALS[metal]
    partner_x = x0 + width + space
    partner_width = NARROW[metal] if partner_width is None else partner_width
    partner_length = length if partner_length is None else partner_length
    return [(layer, (x0, y0, x0 + width, y0 + length)),
            (layer, (partner_x, y0, partner_x + partner_width, y0 + partner_length))]


def gap_center(width, space, length, x0=0.0, y0=0.0):
    return (x0 + width + space / 2, y0 + length / 2)


# Layouts also run through the kit's deck
def kit_case():
    """One violation of each rule the kit's deck and ours both flag."""
    return (tie(0, 0, 1, 1) + nplus(22.5, 0, 23.5, 1)
            + line_pair("Metal1", 0.5, 0.21, 2.0, x0=0.0, y0=10.0)
            + line_pair("Metal1", 10.005, 0.595, 10.005, x0=0.0, y0=20.0)
            + line_pair("Metal3", 0.5, 0.235, 2.0, x0=5.0, y0=10.0)
            + line_pair("TopMetal2", 5.005, 4.995, 50.005, x0=40.0, y0=0.0))


def octagon_gap():
    """N+ wholly beyond 20 um of a tie, at 22.5 degrees, inside the kit's octagon growth."""
    return tie(0, 60, 1, 61) + nplus(20.4, 68.5, 20.9, 69.0)


def kit_differences():
    """Violations our check flags and the kit's deck passes."""
    partial = tie(0, 0, 1, 1) + nplus(5, 0, 30, 1)
    both_wide = line_pair("Metal2", 0.5, 0.22, 2.0, partner_width=0.5, y0=100.0)
    return partial + octagon_gap() + both_wide


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = {
        "lu_within": tie_and_nplus(20.0, 0),
        "lu_past": tie_and_nplus(20.005, 0),
        "lu_enclosed": enclosed_nplus(48.0, 0.5),
        "m1e_under": line_pair("Metal1", 0.305, 0.215, 1.005),
        "kit_case": kit_case(),
        "kit_differences": kit_differences(),
    }
    for name, shapes in cases.items():
        write(folder / (name + ".gds"), shapes, name)
        print(folder / (name + ".gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_layouts.py FOLDER")
    main(sys.argv[1])
