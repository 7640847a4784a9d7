"""Picture of a built primitive cell: python doc/cells/render.py CELL.gds OUT.png [--title TEXT]

Draws the layers that show a cell's devices and wiring, in the kit's layer numbers, with the port
labels, so that the pictures in doc/primitive_cells.md can be made again from a build.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "checks"))
import kit_layers  # noqa: E402

# layer, fill, frame, stipple index, from the bottom up; KLayout draws the first listed on top
STYLE = [
    ("nwell_drw", 0xe8e0c8, 0xb0a070, 1),
    ("activ_drw", 0x7cc47c, 0x2e8b2e, 0),
    ("gatpoly_drw", 0xd04040, 0x901010, 0),
    ("cont_drw", 0x202020, 0x000000, 0),
    ("metal1_drw", 0x4070e0, 0x1030a0, 5),
    ("via1_drw", 0x303030, 0x000000, 0),
    ("metal2_drw", 0xc040c0, 0x801080, 9),
    ("via2_drw", 0x404040, 0x000000, 0),
    ("metal3_drw", 0xe09020, 0xa05000, 7),
]
TEXTS = ["metal1_text", "metal2_text", "metal3_text"]


def render(gds, png, title=None, width=900):
    layers = kit_layers.pick(kit_layers.load(), [name for name, *_ in STYLE] + TEXTS)
    layout = kdb.Layout()
    layout.read(str(gds))
    if layout.top_cell() is None:
        raise SystemExit(f"render: {gds} holds no cell")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.25")
    view.set_config("text-color", "#000000")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for name, fill, frame, stipple in reversed(STYLE):
        number, datatype = layers[name]
        node = klay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = stipple
        node.transparent = True
        node.name = name.removesuffix("_drw")
        view.insert_layer(view.end_layers(), node)
    for name in TEXTS:
        number, datatype = layers[name]
        node = klay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(png), width, min(height, 2 * width))
    if title:
        print(f"{png}: {title}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    if not args.gds.exists():
        print(f"render: {args.gds} is missing", file=sys.stderr)
        return 1
    render(args.gds, args.png, args.title, args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
