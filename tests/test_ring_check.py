import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import kit_layers
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "checks" / "ring_check.py"

spec = importlib.util.spec_from_file_location("ring_check", SCRIPT)
ring_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_check)

NAMES = ("activ_drw", "gatpoly_drw", "cont_drw", "nsd_drw", "metal1_drw", "psd_drw", "nwell_drw")
ACTIV, GATPOLY, CONT, NSD, METAL1, PSD, NWELL = kit_layers.pick(kit_layers.load(), NAMES).values()

# Ring hole used by most cases, in um
HOLE = (0.0, 0.0, 10.0, 10.0)
WIDTH = 0.5


# Layout builders
def write(path, top_shapes, sub_shapes=None, extra_top=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in top_shapes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    if sub_shapes:
        sub = layout.create_cell("ARRAY")
        for layer, box in sub_shapes:
            sub.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        top.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DTrans()))
    if extra_top:
        layout.create_cell(extra_top)
    layout.write(str(path))
    return path


def frame(hole, width, gap=0.0):
    """Four boxes around hole, the top one cut short of the right one by gap (0 abuts)."""
    x1, y1, x2, y2 = hole
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2 + width),
        (x1 - width, y2, x2 - gap, y2 + width),
    ]


def ring(kind, hole=HOLE, activ_gap=0.0, metal_gap=0.0):
    shapes = [(ACTIV, box) for box in frame(hole, WIDTH, activ_gap)]
    metal_hole = (hole[0] - 0.05, hole[1] - 0.05, hole[2] + 0.05, hole[3] + 0.05)
    shapes += [(METAL1, box) for box in frame(metal_hole, 0.4, metal_gap)]
    implant_hole = (hole[0] + 0.03, hole[1] + 0.03, hole[2] - 0.03, hole[3] - 0.03)
    implant = PSD if kind == "ptap" else NSD
    shapes += [(implant, box) for box in frame(implant_hole, WIDTH + 0.06)]
    x = hole[0] + 0.2
    shapes += [(CONT, (x + 0.3 * i, hole[1] - 0.33, x + 0.3 * i + 0.16, hole[1] - 0.17)) for i in range(5)]
    return shapes


def nmos(x, y, poly_bottom=None):
    bottom = y - 0.18 if poly_bottom is None else poly_bottom
    return [(ACTIV, (x, y, x + 1.0, y + 0.5)),
            (NSD, (x - 0.03, y - 0.03, x + 1.03, y + 0.53)),
            (GATPOLY, (x + 0.435, bottom, x + 0.565, y + 0.68))]


def pmos(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 0.5)),
            (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 0.53)),
            (GATPOLY, (x + 0.435, y - 0.18, x + 0.565, y + 0.68))]


def ptap_strip(x, y):
    return [(ACTIV, (x, y, x + 4.0, y + 0.3)), (PSD, (x - 0.03, y - 0.03, x + 4.03, y + 0.33))]


def judge(capsys, path, *options):
    code = ring_check.main([str(path), *options])
    return code, capsys.readouterr().out.strip().splitlines()


def run_script(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=30, env=env)
    return result.returncode, result.stdout.strip().splitlines()


# Clean rings
def test_ptap_ring_around_nmos_passes(tmp_path, capsys):
    gds = write(tmp_path / "ptap.gds", ring("ptap"), nmos(2, 3) + nmos(5, 3) + ptap_strip(2, 1))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 0, lines
    assert lines[-1] == "ring_check: PASS %s" % gds
    ring_line = [line for line in lines if line.startswith("ring 1:")][0]
    assert "ptap" in ring_line and "diffusion loop yes, metal1 loop yes" in ring_line
    assert "nmos gates inside 2/2, worst excursion 0.000 um" in ring_line


def test_nwell_ring_around_pmos_passes(tmp_path, capsys):
    well = [(NWELL, (-1.0, -1.0, 11.0, 11.0))]
    strip = [(ACTIV, (2, 1, 6, 1.3)), (NSD, (1.97, 0.97, 6.03, 1.33))]
    gds = write(tmp_path / "nwell.gds", well + ring("nwell"), pmos(2, 3) + strip)
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 0, lines
    assert lines[-2].startswith("ring 1: nwell at ")
    assert "pmos gates inside 1/1" in lines[-2]


# Loops
@pytest.mark.parametrize("gap, passes", [(0.0, True), (0.005, False), (None, False)])
def test_diffusion_gap(tmp_path, capsys, gap, passes):
    if gap is None:
        shapes = [shape for shape in ring("ptap") if shape != (ACTIV, frame(HOLE, WIDTH)[3])]
    else:
        shapes = ring("ptap", activ_gap=gap)
    gds = write(tmp_path / "dgap.gds", shapes + nmos(2, 3))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert (code == 0) == passes, lines
    if not passes:
        assert "expected 1 ring, found 0" in lines[-1]
        assert any(line.startswith("open tap: ptap") for line in lines)


@pytest.mark.parametrize("gap, passes", [(0.0, True), (0.005, False)])
def test_metal1_gap(tmp_path, capsys, gap, passes):
    gds = write(tmp_path / "mgap.gds", ring("ptap", metal_gap=gap) + nmos(2, 3))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert (code == 0) == passes, lines
    if not passes:
        assert "diffusion loop yes, metal1 loop no" in lines[-2]
        assert "ring 1 metal1 is not one loop" in lines[-1]


# Gates
def test_nmos_outside_ring_fails(tmp_path, capsys):
    gds = write(tmp_path / "out.gds", ring("ptap") + nmos(2, 3) + nmos(12, 3))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 1
    assert "1 of 2 nmos gates outside the hole, worst 2.565 um at (12.500, 3.250)" in lines[-1]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_worst_excursion_is_reported(tmp_path, capsys, order):
    near, far = nmos(12, 3), nmos(14, 6)
    devices = near + far if order == "near first" else far + near
    gds = write(tmp_path / "two.gds", ring("ptap") + nmos(2, 3) + devices)
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 1
    assert "worst excursion 4.565 um (gate at (14.500, 6.250))" in lines[-2]
    assert "2 of 3 nmos gates outside the hole, worst 4.565 um at (14.500, 6.250)" in lines[-1]


# Activ touching the hole edge would merge into the ring, so the limit is taken with GatPoly.
@pytest.mark.parametrize("overlap, passes", [(0.0, True), (0.005, False)])
def test_gate_at_hole_edge(tmp_path, capsys, overlap, passes):
    device = nmos(2, 0.3, poly_bottom=HOLE[1] - overlap)
    gds = write(tmp_path / "edge.gds", ring("ptap") + device)
    code, lines = judge(capsys, gds, "--rings", "1")
    assert (code == 0) == passes, lines
    if not passes:
        assert "worst 0.005 um" in lines[-1]


def test_pmos_outside_nwell_ring_fails(tmp_path, capsys):
    well = [(NWELL, (-1.0, -1.0, 16.0, 11.0))]
    gds = write(tmp_path / "pout.gds", well + ring("nwell") + pmos(2, 3) + pmos(13, 3))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 1
    assert "1 of 2 pmos gates outside the hole, worst 3.565 um" in lines[-1]


def test_empty_ring_fails(tmp_path, capsys):
    gds = write(tmp_path / "empty_ring.gds", ring("ptap"))
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 1
    assert "encloses no nmos gate" in lines[-1]


# Ring count
def test_strip_only(tmp_path, capsys):
    gds = write(tmp_path / "array.gds", nmos(2, 3) + ptap_strip(2, 1))
    code, lines = judge(capsys, gds, "--rings", "0")
    assert code == 0, lines
    code, lines = judge(capsys, gds, "--rings", "1")
    assert code == 1
    assert lines[-1].endswith("expected 1 ring, found 0")


def test_device_loop_is_not_a_ring(tmp_path, capsys):
    loop = [(ACTIV, box) for box in frame(HOLE, WIDTH)] + [(NSD, (-1, -1, 11, 11))]
    gds = write(tmp_path / "loop.gds", loop + nmos(2, 3))
    code, lines = judge(capsys, gds, "--rings", "0")
    assert code == 0, lines
    assert "device diffusion" in lines[0]


# Input that cannot be judged
def test_missing_file_fails(tmp_path):
    code, lines = run_script(tmp_path / "absent.gds", "--rings", "0")
    assert code == 1
    assert lines[-1].startswith("ring_check: FAIL") and "no such file" in lines[-1]


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"])
def test_garbled_file_fails(tmp_path, header):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(header + os.urandom(4096))
    code, lines = run_script(gds, "--rings", "0")
    assert code == 1
    assert lines[-1].startswith("ring_check: FAIL %s: " % gds)


@pytest.mark.parametrize("kit_root, message", [
    (None, "PDK_ROOT is not set"),
    ("empty", "cannot read the kit's layer definitions"),
], ids=["unset", "missing"])
def test_unreadable_layer_table_fails(tmp_path, kit_root, message):
    gds = write(tmp_path / "ptap.gds", ring("ptap"), nmos(2, 3))
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if kit_root:
        (tmp_path / kit_root).mkdir()
        env["PDK_ROOT"] = str(tmp_path / kit_root)
    code, lines = run_script(gds, "--rings", "1", env=env)
    assert code == 1
    assert lines[-1].startswith("ring_check: FAIL %s: %s" % (gds, message))


def test_cell_choice(tmp_path, capsys):
    gds = write(tmp_path / "two_tops.gds", nmos(2, 3) + ptap_strip(2, 1), extra_top="SPARE")
    code, lines = judge(capsys, gds, "--rings", "0")
    assert code == 1 and "2 top cells" in lines[-1]
    code, lines = judge(capsys, gds, "--rings", "0", "--cell", "TOP")
    assert code == 0, lines
    code, lines = judge(capsys, gds, "--rings", "0", "--cell", "NOPE")
    assert code == 1 and "no cell named NOPE" in lines[-1]


def test_empty_layout_fails(tmp_path):
    gds = write(tmp_path / "empty.gds", [])
    code, lines = run_script(gds, "--rings", "0")
    assert code == 1
    assert lines[-1].endswith("cell TOP is empty")


# Listed miss: each ring must hold every gate of its kind in the cell, so two p+ rings side by
# side, each around its own NMOS, fail although both are sound. The comparator plan has one ring
# of each kind, so this stays open until a block needs two.
@pytest.mark.xfail(strict=True, reason="two rings of one kind side by side: each is held to every gate")
def test_two_rings_side_by_side(tmp_path, capsys):
    right = (20.0, 0.0, 30.0, 10.0)
    gds = write(tmp_path / "pair.gds", ring("ptap") + ring("ptap", hole=right), nmos(2, 3) + nmos(22, 3))
    code, lines = judge(capsys, gds, "--rings", "2")
    assert code == 0, lines
