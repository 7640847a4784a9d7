"""Dummy check on cells built from the cases, and on copies with one dummy broken."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import dummy_check
import kit_layers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "primitives"
SCRIPT = ROOT / "checks" / "dummy_check.py"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")]

LAYERS = kit_layers.load()
ACTIV, POLY, CONT = LAYERS["activ_drw"], LAYERS["gatpoly_drw"], LAYERS["cont_drw"]
PSD, NWELL = LAYERS["psd_drw"], LAYERS["nwell_drw"]

BUILT = ("mosarray_p_abba_w1_nf4", "guardring_nwell_p_abba_w1_nf4", "diffpair_p_w1_nf4",
         "crosspair_te_latch_p", "mosarray_n_w1_nf2", "mosarray_te_tail")


# Cells built by the generators, each in its own folder as make does
def build(folder, case, primitives=ROOT / "primitives"):
    cell = folder / case
    cell.mkdir()
    env = dict(os.environ, CASE=str(CASES / (case + ".tcl")), CASES=str(CASES))
    result = subprocess.run(MAGIC + [str(primitives / "build.tcl")], cwd=cell, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and (cell / (case + ".gds")).is_file(), result.stdout + result.stderr
    return cell


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for case in BUILT:
        build(folder, case)
    netlist = folder / "library.spice"
    netlist.write_text("".join((folder / case / (case + ".spice")).read_text() for case in BUILT))
    return folder, netlist


def judge(capsys, gds, netlist, case, cell=None):
    arguments = [str(gds), "--netlist", str(netlist), "--case", str(CASES / (case + ".tcl"))]
    code = dummy_check.main(arguments + (["--cell", cell] if cell else []))
    return code, capsys.readouterr().out.strip().splitlines()


def failures(lines):
    return [line.strip() for line in lines[lines.index(next(l for l in lines if "FAIL" in l)) + 1:]]


# Layout edits on a flattened copy
class Copy:
    def __init__(self, source, case):
        self.layout = kdb.Layout()
        self.layout.read(str(source))
        self.cell = self.layout.cell(case)
        self.cell.flatten(True)

    def region(self, layer):
        return kdb.Region(self.cell.shapes(self.layout.layer(*layer)))

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.layout.layer(*layer))
        shapes.clear()
        shapes.insert(region)

    def gates(self):
        """Gates bottom row first, each row left to right."""
        boxes = [polygon.bbox() for polygon in (self.region(POLY) & self.region(ACTIV)).merged().each()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def dummy_poly(self, gate):
        return self.region(POLY).merged().interacting(kdb.Region(gate))

    def write(self, path):
        self.layout.write(str(path))
        return path


def edited(built, case, change, name="edited.gds"):
    folder, _ = built
    copy = Copy(folder / case / (case + ".gds"), case)
    change(copy, copy.gates())
    return copy.write(folder / case / name)


def shorten(copy, gate, side, step):
    # the finger above its contact pad, cut on the side facing the row
    x0, x1 = (gate.right - step, gate.right) if side == "left" else (gate.left, gate.left + step)
    copy.replace(POLY, copy.region(POLY) - kdb.Region(kdb.Box(x0, gate.bottom - 40, x1, gate.top + 1000)))


def remove_contacts(copy, poly):
    copy.replace(CONT, copy.region(CONT) - copy.region(CONT).interacting(poly))


def move(copy, layer, region, dx, dy=0):
    copy.replace(layer, copy.region(layer) - region + region.moved(dx, dy))


def island_parts(copy, gate):
    """Poly, diffusion and contacts of an island dummy, by layer."""
    poly = copy.dummy_poly(gate)
    island = copy.region(ACTIV).interacting(kdb.Region(gate))
    return {POLY: poly, ACTIV: island, CONT: copy.region(CONT).interacting(poly + island)}


# Cells as built
@pytest.mark.parametrize("case", BUILT)
def test_built_cells_pass(built, capsys, case):
    folder, netlist = built
    code, lines = judge(capsys, folder / case / (case + ".gds"), netlist, case)
    assert code == 0 and lines[-1].startswith("dummy_check: PASS " + case), lines


def test_case_without_dummies_passes_with_none(built, capsys):
    folder, netlist = built
    code, lines = judge(capsys, folder / "mosarray_n_w1_nf2" / "mosarray_n_w1_nf2.gds", netlist, "mosarray_n_w1_nf2")
    assert (code, lines) == (0, ["dummy_check: PASS mosarray_n_w1_nf2 (0 dummies)"])


# Hand figures: island at x = 0, contact 0.16 after Cnt.c 0.07, gate Cnt.f 0.11 beyond it
def test_reported_place_and_size_match_the_hand_figure(built, capsys):
    folder, netlist = built
    case = "mosarray_p_abba_w1_nf4"
    code, lines = judge(capsys, folder / case / (case + ".gds"), netlist, case)
    left = 0.07 + 0.16 + 0.11 + 0.15 / 2
    assert lines[0] == ("XDUMMYLEFT (row 1, left end): W 1.000 L 0.150 at (%.3f, 0.500), gate B, "
                        "diffusions B and B, well B" % left)


# Narrow form: the contact pad 0.30 um wide, the gate Cnt.c + Gat.d 0.14 beyond its contact
def test_narrow_dummy_place_matches_the_hand_figure(built, capsys):
    folder, netlist = built
    case = "mosarray_te_tail"
    code, lines = judge(capsys, folder / case / (case + ".gds"), netlist, case)
    left = 0.07 + 0.16 + 0.14 + 0.5 / 2
    assert code == 0 and lines[0] == ("XDUMMYLEFT (row 1, left end): W 0.150 L 0.500 at (%.3f, 0.150), gate VSS, "
                                      "diffusions VSS and VSS, substrate VSS" % left)


def test_contact_gap_grows_below_the_pad_width():
    rules = {"Cnt_a": 160, "Cnt_c": 70, "Cnt_f": 110, "Gat_d": 70}
    assert [dummy_check.contact_gap(width, rules) for width in (150, 295, 300, 1000)] == [140, 140, 110, 110]


def test_ring_case_judges_the_enclosed_dummies(built, capsys):
    folder, netlist = built
    case = "guardring_nwell_p_abba_w1_nf4"
    code, lines = judge(capsys, folder / case / (case + ".gds"), netlist, case)
    assert code == 0 and lines[0].startswith("X0/XDUMMYLEFT (row 1, left end)")
    assert lines[-1] == "dummy_check: PASS %s (2 dummies)" % case


# Size
def test_shortened_dummy_from_the_fault_patch_fails(tmp_path, capsys):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "primitives", copy / "primitives")
    patch = (ROOT / "tests" / "faults" / "dummy_short.patch").read_text()
    result = subprocess.run(["patch", "-p1", "-d", str(copy)], input=patch, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    case = "mosarray_p_abba_w1_nf4"
    cell = build(tmp_path, case, copy / "primitives")
    code, lines = judge(capsys, cell / (case + ".gds"), cell / (case + ".spice"), case)
    assert code == 1
    assert failures(lines) == ["XDUMMYLEFT (row 1, left end): gate W 1.000 L 0.130 um, "
                               "the netlist's W 1.000 L 0.150 um"]


@pytest.mark.parametrize("side, name", [("left", "XDUMMYLEFT"), ("right", "XDUMMYRIGHT")])
def test_just_short_dummy_at_the_least_length_fails(built, capsys, side, name):
    case = "crosspair_te_latch_p"
    gds = edited(built, case, lambda copy, gates: shorten(copy, gates[0 if side == "left" else -1], side, 5))
    code, lines = judge(capsys, gds, built[1], case)
    assert code == 1
    assert failures(lines)[0] == ("%s (row 1, %s end): gate W 1.200 L 0.125 um, the netlist's W 1.200 L 0.130 um"
                                  % (name, side))


def test_dummy_at_exactly_the_least_length_passes(built, capsys):
    case = "crosspair_te_latch_p"
    code, lines = judge(capsys, built[0] / case / (case + ".gds"), built[1], case)
    assert code == 0 and "L 0.130" in lines[0]


def test_narrowed_island_dummy_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def narrow(copy, gates):
        island = island_parts(copy, gates[0])[ACTIV]
        box = island.bbox()
        copy.replace(ACTIV, copy.region(ACTIV) - island + kdb.Region(kdb.Box(box.left, box.bottom, box.right, box.top - 20)))

    code, lines = judge(capsys, edited(built, case, narrow), built[1], case)
    assert code == 1 and failures(lines) == [
        "XDUMMYLEFT (row 1, left end): gate W 0.980 L 0.150 um, the netlist's W 1.000 L 0.150 um"]


# Missing and extra
def test_dummy_deleted_with_its_contacts_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def delete(copy, gates):
        for layer, region in island_parts(copy, gates[0]).items():
            copy.replace(layer, copy.region(layer) - region)

    code, lines = judge(capsys, edited(built, case, delete), built[1], case)
    found = failures(lines)
    assert code == 1
    assert found[0] == "row 1 holds 5 gates, the case places 6 (4 fingers and 2 dummies)"
    assert "XDUMMYLEFT (row 1, left end): gate on GA, not on B" in found


def test_edge_dummy_deleted_with_its_contact_fails(built, capsys):
    case = "diffpair_p_w1_nf4"

    def delete(copy, gates):
        row_two = [gate for gate in gates if gate.bottom > gates[0].top]
        poly = copy.dummy_poly(row_two[0])
        remove_contacts(copy, poly)
        copy.replace(POLY, copy.region(POLY) - poly)

    code, lines = judge(capsys, edited(built, case, delete), built[1], case)
    assert code == 1 and failures(lines) == [
        "row 2 holds 5 gates, the case places 6 (4 fingers and 2 dummies)",
        "XDUMMYLEFT2 (row 2, left end): gate on GB, not on B",
        "XDUMMYLEFT2 (row 2, left end): right diffusion on S, not on DB",
        "XDUMMYLEFT2 (row 2, left end): diffusion reaches 0.870 um beyond the gate, not 0.340 um"]


def test_extra_gate_on_the_bulk_net_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def extra(copy, gates):
        parts = island_parts(copy, gates[0])
        step = -(parts[ACTIV].bbox().width() + 210)
        implant = copy.region(PSD).interacting(parts[ACTIV])
        for layer, region in list(parts.items()) + [(PSD, implant), (NWELL, implant)]:
            copy.replace(layer, copy.region(layer) + region.moved(step, 0))

    code, lines = judge(capsys, edited(built, case, extra), built[1], case)
    found = failures(lines)
    assert code == 1 and found[0] == "row 1 holds 7 gates, the case places 6 (4 fingers and 2 dummies)"


# Nets
def test_dummy_gate_wired_to_a_signal_net_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def rewire(copy, gates):
        dummy, finger = gates[0], gates[1]
        remove_contacts(copy, copy.dummy_poly(dummy))
        bridge = kdb.Box(dummy.left, dummy.top + 50, finger.right, dummy.top + 150)
        copy.replace(POLY, copy.region(POLY) + kdb.Region(bridge))

    code, lines = judge(capsys, edited(built, case, rewire), built[1], case)
    assert code == 1 and failures(lines) == ["XDUMMYLEFT (row 1, left end): gate on GA, not on B"]


def test_floating_dummy_gate_fails(built, capsys):
    case = "diffpair_p_w1_nf4"

    def cut(copy, gates):
        row_two = [gate for gate in gates if gate.bottom > gates[0].top]
        remove_contacts(copy, copy.dummy_poly(row_two[-1]))

    code, lines = judge(capsys, edited(built, case, cut), built[1], case)
    assert code == 1 and failures(lines) == ["XDUMMYRIGHT2 (row 2, right end): gate floating, not on B"]


# Place
def test_island_dummy_moved_out_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def shift(copy, gates):
        for layer, region in island_parts(copy, gates[-1]).items():
            move(copy, layer, region, 50)

    code, lines = judge(capsys, edited(built, case, shift), built[1], case)
    assert code == 1 and failures(lines) == [
        "XDUMMYRIGHT (row 1, right end): its diffusion 0.260 um from the next, not 0.210 um (Act.b)"]


def test_island_dummy_moved_up_fails(built, capsys):
    case = "mosarray_p_abba_w1_nf4"

    def lift(copy, gates):
        for layer, region in island_parts(copy, gates[0]).items():
            move(copy, layer, region, 0, 50)

    code, lines = judge(capsys, edited(built, case, lift), built[1], case)
    assert code == 1 and failures(lines) == ["XDUMMYLEFT (row 1, left end): 0.050 um above the next gate"]


def test_edge_dummy_moved_along_its_diffusion_fails(built, capsys):
    case = "diffpair_p_w1_nf4"
    code, lines = judge(capsys, edited(built, case, lambda copy, gates: move(
        copy, POLY, copy.dummy_poly(gates[0]), 20)), built[1], case)
    assert code == 1 and failures(lines) == [
        "XDUMMYLEFT1 (row 1, left end): diffusion reaches 0.360 um beyond the gate, not 0.340 um",
        "XDUMMYLEFT1 (row 1, left end): 0.360 um from the next gate, not one contact column (0.380 um) "
        "on its diffusion"]


def test_narrow_dummy_at_the_wide_spacing_fails(built, capsys):
    case = "mosarray_te_tail"
    code, lines = judge(capsys, edited(built, case, lambda copy, gates: move(
        copy, POLY, copy.dummy_poly(gates[0]), -30)), built[1], case)
    assert code == 1 and failures(lines) == [
        "XDUMMYLEFT (row 1, left end): diffusion reaches 0.340 um beyond the gate, not 0.370 um"]


# Netlist against case
def test_netlist_without_dummies_fails(built, capsys, tmp_path):
    case = "mosarray_p_abba_w1_nf4"
    text = (built[0] / case / (case + ".spice")).read_text()
    netlist = tmp_path / "bare.spice"
    netlist.write_text("".join(line for line in text.splitlines(True) if not line.startswith("XDUMMY")))
    code, lines = judge(capsys, built[0] / case / (case + ".gds"), netlist, case)
    assert code == 1 and "netlist holds 0 dummies, the case places 2" in failures(lines)


def test_netlist_dummy_of_another_size_fails(built, capsys, tmp_path):
    case = "mosarray_p_abba_w1_nf4"
    text = (built[0] / case / (case + ".spice")).read_text()
    netlist = tmp_path / "wide.spice"
    netlist.write_text(text.replace("XDUMMYRIGHT B B B B sg13_lv_pmos w=1.0u", "XDUMMYRIGHT B B B B sg13_lv_pmos w=1.2u"))
    code, lines = judge(capsys, built[0] / case / (case + ".gds"), netlist, case)
    assert code == 1 and failures(lines) == [
        "XDUMMYRIGHT (row 1, right end): gate W 1.000 L 0.150 um, the netlist's W 1.200 L 0.150 um"]


# Inputs that must fail
def garbled(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("what", ["gds missing", "gds garbled", "gds truncated", "netlist missing",
                                  "netlist garbled", "netlist without the cell", "case missing",
                                  "case garbled"])
def test_unreadable_input_fails(built, capsys, tmp_path, what):
    case = "mosarray_p_abba_w1_nf4"
    gds, netlist = built[0] / case / (case + ".gds"), built[1]
    case_file = CASES / (case + ".tcl")
    if what == "gds missing":
        gds = tmp_path / "none.gds"
    elif what == "gds garbled":
        gds = garbled(tmp_path, "text.gds", "not a layout\n")
    elif what == "gds truncated":
        gds = tmp_path / "cut.gds"
        gds.write_bytes((built[0] / case / (case + ".gds")).read_bytes()[:600])
    elif what == "netlist missing":
        netlist = tmp_path / "none.spice"
    elif what == "netlist garbled":
        netlist = garbled(tmp_path, "bad.spice", ".subckt %s D G S B\nXA1 D G S B sg13_lv_pmos w=wide l=0.15u\n.ends\n" % case)
    elif what == "netlist without the cell":
        netlist = garbled(tmp_path, "other.spice", ".subckt other D G S B\n.ends\n")
    elif what == "case missing":
        case_file = tmp_path / (case + ".tcl")
    elif what == "case garbled":
        case_file = garbled(tmp_path, case + ".tcl", "generator mosarray\ndevices {A {nf 2\n")
    code = dummy_check.main([str(gds), "--netlist", str(netlist), "--case", str(case_file)])
    lines = capsys.readouterr().out.strip().splitlines()
    assert code == 1 and lines[0] == "dummy_check: FAIL " + case
    assert lines[1].startswith("    not checked: ")


@pytest.mark.parametrize("missing", ["tclsh", "PDK_ROOT"])
def test_missing_tool_or_kit_fails(built, missing):
    case = "mosarray_p_abba_w1_nf4"
    env = dict(os.environ)
    if missing == "tclsh":
        env["PATH"] = ""
    else:
        del env["PDK_ROOT"]
    result = subprocess.run([sys.executable, str(SCRIPT), str(built[0] / case / (case + ".gds")),
                             "--netlist", str(built[1]), "--case", str(CASES / (case + ".tcl"))],
                            capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 1
    assert result.stdout.startswith("dummy_check: FAIL %s\n    not checked: " % case)
