"""SPICE reading shared by our checks: the kit's MOS models, and logical lines."""

KIT_MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


class SpiceError(Exception):
    pass


def logical_lines(text):
    """(first line number, text) of each logical line, with + continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise SpiceError("netlist line %d continues nothing" % number)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines
