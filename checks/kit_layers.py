"""GDS layer numbers by name, read from the kit's own LVS layer definitions."""

import os
import re
from pathlib import Path

KITS = ("ihp-sg13g2",)
DEFINITIONS = Path("libs.tech", "klayout", "tech", "lvs", "rule_decks", "layers_definitions.lvs")

# activ_drw = get_polygons(1, 0) and metal1_text = labels(8, 25)
ENTRY = re.compile(r"^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", re.MULTILINE)


class LayerError(Exception):
    pass


def kit_folder(kit="ihp-sg13g2", pdk_root=None):
    """The installed kit's own folder under PDK_ROOT."""
    if kit not in KITS:
        raise LayerError("unknown kit %s (known: %s)" % (kit, ", ".join(KITS)))
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LayerError("PDK_ROOT is not set")
    return Path(pdk_root) / kit


def load(kit="ihp-sg13g2", pdk_root=None):
    """Every layer the kit defines, as name -> (layer, datatype)."""
    path = kit_folder(kit, pdk_root) / DEFINITIONS
    try:
        text = path.read_text()
    except OSError as error:
        raise LayerError("cannot read the kit's layer definitions (%s)" % error)
    layers = {name: (int(number), int(datatype)) for name, number, datatype in ENTRY.findall(text)}
    if not layers:
        raise LayerError("no layer definitions in %s" % path)
    return layers


def pick(layers, names):
    """The named layers, failing on any the kit does not define."""
    missing = [name for name in names if name not in layers]
    if missing:
        raise LayerError("kit layer definitions lack %s" % ", ".join(missing))
    return {name: layers[name] for name in names}
