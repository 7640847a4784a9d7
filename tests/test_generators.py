"""Generator logic: parameters, islands, ports and netlists, and guard rings built in Magic."""
import os
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import kit_layers
import pytest

ROOT = Path(__file__).resolve().parents[1]
PREAMBLE = f"source {ROOT / 'primitives' / 'library.tcl'}\n"


# tclsh reading standard input goes on after an error, so the script is run from a file.
def tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(PREAMBLE + script + "\n")
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def tcl_ok(script, folder):
    code, out, err = tcl(script, folder)
    assert code == 0, err
    return out


ABBA = "type nmos w 1.0 l 0.13 pattern ABBA dummies 1 bulk B " \
       "devices {A {nf 2 d DA g GA s S} B {nf 2 d DB g GB s S}}"


def test_abba_shares_the_source_column(tmp_path):
    out = tcl_ok(f"puts [mosarray::islands [mosarray::params {{{ABBA}}}]]", tmp_path)
    assert out.split("\n")[0] == "{{B B} {{}}} {{DA S DB S DA} {A B B A}} {{B B} {{}}}"


def test_edge_dummies_sit_on_the_outer_columns(tmp_path):
    params = ABBA.replace("dummies 1", "dummies edge")
    out = tcl_ok(f"set p [mosarray::params {{{params}}}]\n"
                 "puts [mosarray::islands $p]\nputs [mosarray::edge_nets $p 0]\n"
                 "puts [mosarray::netlist cell $p]", tmp_path)
    lines = out.splitlines()
    assert lines[0] == "{{DA DA S DB S DA DA} {= A B B A =}}"
    assert lines[1] == "DA DA"
    dummies = [line.split()[:5] for line in lines if line.startswith("XDUMMY")]
    assert dummies == [["XDUMMYLEFT", "DA", "B", "DA", "B"], ["XDUMMYRIGHT", "DA", "B", "DA", "B"]]


def test_separate_sources_break_the_diffusion(tmp_path):
    params = "type nmos pattern AB dummies 0 devices {A {nf 1 d DA g GA s SA} B {nf 1 d DB g GB s SB}}"
    out = tcl_ok(f"puts [llength [mosarray::islands [mosarray::params {{{params}}}]]]", tmp_path)
    assert out.strip() == "2"


def test_ports_follow_device_order_then_bulk(tmp_path):
    out = tcl_ok(f"puts [mosarray::ports [mosarray::params {{{ABBA}}}]]", tmp_path)
    assert out.split() == ["DA", "GA", "S", "DB", "GB", "B"]


def test_netlist_repeats_fingers_and_ties_dummies_to_bulk(tmp_path):
    out = tcl_ok(f"puts [mosarray::netlist cell [mosarray::params {{{ABBA}}}]]", tmp_path)
    devices = [line.split() for line in out.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert all("m=" not in " ".join(device) for device in devices)
    dummies = [device for device in devices if device[0].startswith("XDUMMY")]
    assert len(dummies) == 2
    assert all(device[1:5] == ["B", "B", "B", "B"] for device in dummies)
    assert all(device[5] == "sg13_lv_nmos" and device[6:] == ["w=1.0u", "l=0.13u"] for device in devices)


def test_source_on_bulk_runs_down_to_the_rail_without_a_track(tmp_path):
    params = "type nmos pattern A dummies 0 bulk VSS devices {A {nf 2 d D g G s VSS}}"
    out = tcl_ok(f"puts [mosarray::sd_nets [mosarray::params {{{params}}}]]", tmp_path)
    assert out.split() == ["D"]


@pytest.mark.parametrize("generator, params, message", [
    ("mosarray", "type nmos pattern A devices {A {nf 2 d D g G s S}} colour red", "unknown parameter colour"),
    ("mosarray", "type nmos pattern A dummies 2 devices {A {nf 1 d D g G s S}}", "0, 1 or edge"),
    ("mosarray", "type nmos pattern ABA devices {A {nf 3 d D g G s S} B {nf 1 d D2 g G2 s S}}", "do not split"),
    ("mosarray", "type nmos pattern AB devices {A {nf 1 d D g G s S}}", "names no device"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D g G s S} B {nf 1 d D2 g G2 s S}}", "not in the pattern"),
    ("mosarray", "type nmos w 1.003 pattern A devices {A {nf 1 d D g G s S}}", "5 nm grid"),
    ("mosarray", "type nmos w 0.145 pattern A devices {A {nf 1 d D g G s S}}", "w below 0.15 um (Act.a)"),
    ("mosarray", "type nmos l 0.125 pattern A devices {A {nf 1 d D g G s S}}", "Gat.a"),
    ("mosarray", "type nmos strap_w 0.195 pattern A devices {A {nf 1 d D g G s S}}", "M2.a"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D g B s S}}", "on the bulk net"),
    ("mosarray", "type nmos pattern AB//BA devices {A {nf 2 d DA g GA s S} B {nf 2 d DB g GB s S}}", "empty row"),
    ("mosarray", "type nmos pattern ABC devices {A {nf 1 d DA g DA s S} B {nf 1 d DB g DB s S} "
                 "C {nf 1 d DC g DC s S}}", "both need a riser on the left"),
    ("mosarray", "type nmos pattern A devices {A {nf 0 d D g G s S}}", "positive finger count"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D s S}}", "has no g"),
    ("mosarray", "type nfet pattern A devices {A {nf 1 d D g G s S}}", "nmos or pmos"),
    ("diffpair", "colour red", "unknown parameter colour"),
    ("diffpair", "pattern ABCA/BAAB", "only A, B and /"),
    ("diffpair", "nfa 3 pattern ABBA/BAAB", "do not split"),
    ("crosspair", "colour red", "unknown parameter colour"),
    ("crosspair", "pattern AC wiring gates", "only A, B and /"),
    ("crosspair", "wiring cross", "latch or gates"),
    ("crosspair", "pattern AB/BA wiring latch", "one row of the form A..AB..B"),
    ("crosspair", "pattern ABBA wiring latch", "one row of the form A..AB..B"),
    ("mirror", "colour red", "unknown parameter colour"),
    ("mirror", "pattern ORBO", "only R and O"),
    ("mirror", "ratio 0", "ratio must be a positive whole number"),
    ("mirror", "ratio 1.5", "ratio must be a positive whole number"),
    ("mirror", "ratio two", "ratio must be a positive whole number"),
    ("mirror", "nf 0", "nf must be a positive whole number"),
    ("guardring", "kind ptap width 0.295", "no room for a contact"),
    ("guardring", "kind ptap space 0", "space must be positive"),
    ("guardring", "kind pwell", "ptap or nwell"),
    ("guardring", "kind ptap width 0.402", "5 nm grid"),
])
def test_bad_parameters_are_refused(tmp_path, generator, params, message):
    code, out, err = tcl(f"{generator}::params {{{params}}}", tmp_path)
    assert code != 0
    assert message in err


def test_smallest_legal_sizes_are_accepted(tmp_path):
    tcl_ok("mosarray::params {type nmos w 0.30 l 0.13 strap_w 0.20 pattern A "
           "devices {A {nf 1 d D g G s S}}}", tmp_path)
    tcl_ok("guardring::params {kind ptap width 0.30 space 0.005}", tmp_path)
    tcl_ok("diffpair::params {nfa 2 nfb 2 pattern AB/BA}", tmp_path)
    tcl_ok("mirror::params {ratio 1}", tmp_path)


# Narrow fingers, drawn as the kit's PCell draws them below the contact pad height
TAIL = "type nmos w 0.15 l 0.5 pattern A dummies 1 bulk VSS devices {A {nf 4 d X g CLK s VSS}}"


def drawn(params, folder):
    out = tcl_ok(f"foreach shape [mosarray::layout [mosarray::params {{{params}}}]] {{ puts $shape }}", folder)
    rects = {}
    for shape in map(str.split, out.splitlines()):
        if shape[0] == "rect":
            rects.setdefault(shape[1], []).append(tuple(float(value) for value in shape[2:]))
    return rects


def fingers_and_columns(rects, bottom, top):
    """Poly crossing the channel, and each contact with the diffusion that holds it, left to right."""
    gates = sorted(rect for rect in rects["poly"] if rect[1] < bottom and rect[3] > top)
    columns = []
    for contact in sorted(rects["ndc"]):
        holding = [rect for rect in rects["ndiff"] if rect[0] <= contact[0] and rect[2] >= contact[2]
                   and rect[1] <= contact[1] and rect[3] >= contact[3]]
        assert len(holding) == 1, contact
        columns.append((contact, holding[0]))
    return gates, columns


def spaces(gates, columns):
    """Contact to gate and diffusion to gate, on both sides of every gate."""
    found = set()
    for gate in gates:
        left = max((column for column in columns if column[0][2] < gate[0]), key=lambda column: column[0][2])
        right = min((column for column in columns if column[0][0] > gate[2]), key=lambda column: column[0][0])
        found.add((round(gate[0] - left[0][2], 3), round(gate[0] - left[1][2], 3)))
        found.add((round(right[0][0] - gate[2], 3), round(right[1][0] - gate[2], 3)))
    return found


def test_narrow_finger_is_accepted_at_act_a(tmp_path):
    out = tcl_ok(f"puts [mosarray::netlist cell [mosarray::params {{{TAIL}}}]]", tmp_path)
    devices = [line.split() for line in out.splitlines() if line.startswith("X")]
    assert len(devices) == 6 and all(device[6:] == ["w=0.15u", "l=0.5u"] for device in devices)


def test_narrow_channel_is_centred_on_contact_pads(tmp_path):
    rects = drawn(TAIL, tmp_path)
    strips = [rect for rect in rects["ndiff"] if (rect[1], rect[3]) == (0.075, 0.225)]
    pads = [rect for rect in rects["ndiff"] if (rect[1], rect[3]) == (0.0, 0.3)]
    assert len(strips) == 3 and len(pads) == len(rects["ndc"]) == 9
    assert len(rects["ndiff"]) == len(strips) + len(pads)
    gates, columns = fingers_and_columns(rects, 0.075, 0.225)
    assert len(gates) == 6
    for contact, pad in columns:
        assert [round(a - b, 3) for a, b in zip(contact, pad)] == [0.07, 0.07, -0.07, -0.07]
    for strip in strips:
        assert any(pad[0] == strip[0] for pad in pads) and any(pad[2] == strip[2] for pad in pads)

    # Cnt.c + Gat.d from contact to gate, so that the pad keeps Gat.d
    assert spaces(gates, columns) == {(0.14, 0.07)}


def test_wide_finger_keeps_one_diffusion_and_cnt_f(tmp_path):
    rects = drawn(TAIL.replace("w 0.15", "w 0.30"), tmp_path)
    assert all((rect[1], rect[3]) == (0.0, 0.3) for rect in rects["ndiff"])
    assert len(rects["ndiff"]) == 3
    gates, columns = fingers_and_columns(rects, 0.0, 0.3)
    assert len(gates) == 6
    assert {space for space, _ in spaces(gates, columns)} == {0.11}


def test_narrow_row_with_edge_dummies_builds_and_extracts_at_its_width(tmp_path):
    cell = "mosarray_narrow_edge"
    cases = tmp_path / "cases"
    cases.mkdir()
    case = cases / f"{cell}.tcl"
    case.write_text("generator mosarray\ntype nmos\nw 0.15\nl 0.13\n"
                    "devices {A {nf 2 d DA g GA s S} B {nf 2 d DB g GB s S}}\n"
                    "pattern ABBA\ndummies edge\nbulk B\n")
    build = tmp_path / "build"
    result = magic_build(cases, build, cell)
    assert result.returncode == 0, result.stderr[-2000:]
    assert f"magic drc {cell}: 0" in result.stdout
    folder = build / cell

    script = folder / "extract.tcl"
    script.write_text(f"load {cell}\nextract all\next2spice lvs\next2spice -o extracted.spice\nquit -noprompt\n")
    magicrc = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    extraction = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                                cwd=folder, capture_output=True, text=True, timeout=120)
    assert extraction.returncode == 0, extraction.stderr[-2000:]
    devices = [line.split() for line in (folder / "extracted.spice").read_text().splitlines()
               if line.startswith("X")]
    assert len(devices) == 6
    assert all({"w=0.15u", "l=0.13u"} <= set(device) for device in devices)
    dummies = [device[1:5] for device in devices if device[2] == "B"]
    assert dummies == [["DA", "B", "DA", "B"]] * 2

    check = subprocess.run([sys.executable, str(ROOT / "checks" / "dummy_check.py"), str(folder / f"{cell}.gds"),
                            "--netlist", str(folder / f"{cell}.spice"), "--case", str(case)],
                           capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, check.stdout + check.stderr


def test_diode_connected_device_gets_a_left_riser(tmp_path):
    params = "type nmos pattern A devices {A {nf 2 d D g D s S}}"
    out = tcl_ok(f"set p [mosarray::params {{{params}}}]\n"
                 "puts [mosarray::jumpers $p]\n"
                 "foreach shape [mosarray::layout $p] { puts $shape }", tmp_path)
    lines = out.splitlines()
    assert lines[0].split() == ["D", "left"]
    risers = [shape for shape in map(str.split, lines[1:]) if shape[:2] == ["rect", "m2"] and float(shape[4]) < 0]
    assert risers


def test_ring_is_closed_around_the_box(tmp_path):
    out = tcl_ok("puts [guardring::layout [guardring::params {kind ptap width 0.4 space 0.5}] {0 0 2 1}]", tmp_path)
    taps = [line for line in out.split("} {") if " ptap " in f" {line} "]
    assert len(taps) == 4


@pytest.mark.parametrize("text", ["", "generator", "{unbalanced", "type nmos w 1.0"])
def test_garbled_case_is_refused(tmp_path, text):
    case = tmp_path / "bad.tcl"
    case.write_text(text)
    code, out, err = tcl(f"read_case {case}", tmp_path)
    assert code != 0


def test_missing_case_is_refused(tmp_path):
    code, out, err = tcl(f"read_case {tmp_path / 'absent.tcl'}", tmp_path)
    assert code != 0


# cases of the generators built on the MOS array
CASES = ROOT / "tests" / "cases" / "primitives"
PAIR_CASES = ["diffpair_te_input", "diffpair_n_w2_nf4", "diffpair_p_w1_nf4",
              "crosspair_te_latch_n", "crosspair_te_latch_p", "crosspair_n_latch_w1_nf2",
              "mirror_n_w0p5_nf2_x4", "mirror_n_w1_nf2_x1", "mirror_p_w1_nf2_x2"]
PORTS = {"diffpair": ["DA", "DB", "GA", "GB", "S", "B"],
         "crosspair latch": ["DA", "DB", "S", "B"],
         "crosspair gates": ["DA", "DB", "GA", "GB", "S", "B"],
         "mirror": ["DREF", "DOUT", "S", "B"]}


def case_params(name, **changes):
    params = {}
    for line in (CASES / f"{name}.tcl").read_text().splitlines():
        if line.strip() and not line.strip().startswith("#"):
            key, value = line.split(None, 1)
            params[key] = value.strip()
    params.update({key: str(value) for key, value in changes.items()})
    return params


def kind(params):
    if params["generator"] == "crosspair":
        return f"crosspair {params['wiring']}"
    return params["generator"]


def run_case(params, command, folder):
    text = " ".join(f"{key} {{{value}}}" for key, value in params.items())
    generator = params["generator"]
    return tcl_ok(f"set p [{generator}::params {{{text}}}]\n{command.replace('GEN', generator)}", folder)


def netlist(params, folder):
    out = run_case(params, "puts -nonewline [GEN::netlist cell $p]", folder)
    lines = out.splitlines()
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    devices = [line.split() for line in lines if line.startswith("X")]
    return lines, subckt, devices


def shapes(params, folder):
    out = run_case(params, "foreach shape [GEN::layout $p] { puts $shape }", folder)
    return [line.split() for line in out.splitlines()]


# netlists
@pytest.mark.parametrize("name", PAIR_CASES)
def test_case_netlist_follows_the_parameters(tmp_path, name):
    params = case_params(name)
    lines, subckt, devices = netlist(params, tmp_path)
    assert subckt[1:] == ["cell"] + PORTS[kind(params)]
    assert all("m=" not in line for line in lines)

    counts = Counter(device[0].rstrip("0123456789") for device in devices)
    if params["generator"] == "diffpair":
        fingers = {"XA": int(params["nfa"]), "XB": int(params["nfb"])}
    elif params["generator"] == "crosspair":
        fingers = {"XA": int(params["nf"]), "XB": int(params["nf"])}
    else:
        fingers = {"XR": int(params["nf"]), "XO": int(params["nf"]) * int(params["ratio"])}
    assert {key: value for key, value in counts.items() if not key.startswith("XDUMMY")} == fingers

    rows = params["pattern"].count("/") + 1
    suffixes = [str(row) for row in range(1, rows + 1)] if rows > 1 else [""]
    dummies = [device for device in devices if device[0].startswith("XDUMMY")]
    assert sorted(device[0] for device in dummies) == \
        sorted(f"XDUMMY{side}{suffix}" for side in ("LEFT", "RIGHT") for suffix in suffixes)
    if params["generator"] == "mirror":
        assert all(device[1:5] == ["B", "B", "B", "B"] for device in dummies)
    else:
        # edge dummies: both diffusions on the row's outer net, gate and bulk on B
        for device in dummies:
            drain, gate, source, bulk = device[1:5]
            assert drain == source and drain in PORTS[kind(params)]
            assert (gate, bulk) == ("B", "B")

    model = f"sg13_lv_{params['type']}"
    for device in devices:
        assert device[5] == model
        assert float(device[6].removeprefix("w=").removesuffix("u")) == float(params["w"])
        assert float(device[7].removeprefix("l=").removesuffix("u")) == float(params["l"])


def test_diffpair_netlist_counts_each_half_on_its_own(tmp_path):
    lines, subckt, devices = netlist(case_params("diffpair_te_input", nfb=4), tmp_path)
    assert [device[1:5] for device in devices if device[0].startswith("XA")] == [["DA", "GA", "S", "B"]] * 8
    assert [device[1:5] for device in devices if device[0].startswith("XB")] == [["DB", "GB", "S", "B"]] * 4


def test_latch_gates_cross_to_the_other_drain(tmp_path):
    lines, subckt, devices = netlist(case_params("crosspair_n_latch_w1_nf2"), tmp_path)
    assert [device[1:5] for device in devices if device[0].startswith("XA")] == [["DA", "DB", "S", "B"]] * 2
    assert [device[1:5] for device in devices if device[0].startswith("XB")] == [["DB", "DA", "S", "B"]] * 2


def test_gates_wiring_brings_both_gates_out(tmp_path):
    lines, subckt, devices = netlist(case_params("crosspair_te_latch_n"), tmp_path)
    assert [device[1:5] for device in devices if device[0].startswith("XA")] == [["DA", "GA", "S", "B"]]
    assert [device[1:5] for device in devices if device[0].startswith("XB")] == [["DB", "GB", "S", "B"]]


def test_mirror_reference_is_diode_connected(tmp_path):
    lines, subckt, devices = netlist(case_params("mirror_n_w0p5_nf2_x4"), tmp_path)
    assert [device[1:5] for device in devices if device[0].startswith("XR")] == [["DREF", "DREF", "S", "B"]] * 2
    assert [device[1:5] for device in devices if device[0].startswith("XO")] == [["DOUT", "DREF", "S", "B"]] * 8


# risers
@pytest.mark.parametrize("name, sides", [
    ("diffpair_te_input", ["GA", "left", "GB", "right"]),
    ("mirror_n_w0p5_nf2_x4", ["DREF", "left"]),
    ("crosspair_te_latch_n", []),
])
def test_riser_sides(tmp_path, name, sides):
    out = run_case(case_params(name), "puts [mosarray::jumpers [dict get $p array]]", tmp_path)
    assert out.split() == sides


# layouts
@pytest.mark.parametrize("name", PAIR_CASES)
def test_every_port_has_one_pin(tmp_path, name):
    params = case_params(name)
    pins = [shape[1] for shape in shapes(params, tmp_path) if shape[0] == "pin"]
    assert sorted(pins) == sorted(PORTS[kind(params)])


SWAP = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}


def mirrored(records, axis):
    flipped = []
    for record in records:
        *label, x0, y0, x1, y1 = record
        flipped.append((*[SWAP.get(word, word) for word in label], 2 * axis - x1, y0, 2 * axis - x0, y1))
    return flipped


# Every record must find an unused partner among the others, to 5 nm; the spares need none.
def unmatched(records, partners, spares=()):
    left = list(partners)
    missing = []
    for record in records:
        if record in spares:
            continue
        for index, other in enumerate(left):
            if other[:-4] == record[:-4] and all(abs(a - b) <= 0.005 + 1e-9 for a, b in zip(other[-4:], record[-4:])):
                del left[index]
                break
        else:
            missing.append(record)
    return missing


def records(drawn, layers, pins=True):
    found = []
    for shape in drawn:
        if shape[0] == "rect" and shape[1] in layers:
            found.append((shape[1], *map(float, shape[2:])))
        elif shape[0] == "pin" and pins:
            found.append(("pin", shape[1], shape[2], *map(float, shape[3:])))
    return found


def axis(drawn):
    xs = [float(value) for shape in drawn if shape[0] == "rect" for value in (shape[2], shape[4])]
    return (min(xs) + max(xs)) / 2


@pytest.mark.parametrize("name", [
    "crosspair_te_latch_n",
    "crosspair_te_latch_p",
    "crosspair_n_latch_w1_nf2",
])
def test_crosspair_mirrors_onto_itself(tmp_path, name):
    params = case_params(name)
    drawn = shapes(params, tmp_path)
    layers = {shape[1] for shape in drawn if shape[0] == "rect"}
    if params["wiring"] == "latch":
        layers -= {"m2", "m3", "v2"}
    kept = records(drawn, layers)
    assert unmatched(kept, mirrored(kept, axis(drawn))) == []


# The Metal2 and Metal3 of the latch wiring are compared as one layer, because the swap between
# them is deliberate. DB's Metal3 drop to its landing is the only m3 rect one via pad wide. The
# Via2 joins at the risers mirror onto each other with the two crossing levels exchanged.
def test_latch_wiring_mirrors_onto_itself_but_for_the_metal3_drop(tmp_path):
    drawn = shapes(case_params("crosspair_n_latch_w1_nf2"), tmp_path)
    pad = 0.19 + 2 * 0.005
    drop = [shape for shape in records(drawn, {"m3"}, pins=False) if shape[3] - shape[1] <= pad + 1e-9]
    assert len(drop) == 1
    wiring = [("metal", *shape[1:]) for shape in records(drawn, {"m2", "m3"}, pins=False)]
    spare = ("metal", *drop[0][1:])
    assert unmatched(wiring, mirrored(wiring, axis(drawn)), [spare]) == []

    crossings = sorted({shape[2] for shape in records(drawn, {"m3"}, pins=False) if shape[3] - shape[1] > 1})
    assert len(crossings) == 2
    low, high = crossings
    joins = [shape for shape in records(drawn, {"v2"}, pins=False) if shape[2] >= low - 1e-9]
    assert len(joins) == 2
    exchanged = []
    for layer, x0, y0, x1, y1 in mirrored(joins, axis(drawn)):
        shift = high - low if y0 < high - 1e-9 else low - high
        exchanged.append((layer, x0, y0 + shift, x1, y1 + shift))
    assert unmatched(joins, exchanged) == []


# every case is a cell of the sign-off configurations, and every cell a case
def test_signoff_cells_are_the_cases():
    library = tomllib.loads((ROOT / "signoff" / "primitives-library.toml").read_text())["library"]
    cases = sorted(path.stem for path in (ROOT / "tests" / "cases" / "primitives").glob("*.tcl"))
    assert sorted(library["cells"]) == cases


def test_net_of_the_second_row_only_gets_its_pin_there(tmp_path):
    params = "type nmos pattern A/B dummies 0 devices {A {nf 1 d DA g G s S} B {nf 1 d DB g G s S}}"
    out = tcl_ok(f"foreach shape [mosarray::layout [mosarray::params {{{params}}}]] {{ puts $shape }}",
                 tmp_path)
    drawn = [line.split() for line in out.splitlines()]
    pins = {shape[1]: shape[2:] for shape in drawn if shape[0] == "pin"}
    assert sorted(pins) == ["B", "DA", "DB", "G", "S"]
    tracks = [shape for shape in drawn if shape[:2] == ["rect", "m2"]]
    da_top, db_bottom = float(pins["DA"][4]), float(pins["DB"][2])
    assert pins["DB"][0] == "m2" and db_bottom > da_top
    assert any(shape[2:] == pins["DB"][1:] for shape in tracks)


# guard ring around another generator's case
def ring_case(folder, inner, ring_kind, net="B"):
    """Ring case guardring_test around a copy of the inner case, both in folder."""
    folder.mkdir(exist_ok=True)
    (folder / f"{inner}.tcl").write_text((CASES / f"{inner}.tcl").read_text())
    (folder / "guardring_test.tcl").write_text(f"generator guardring\nkind {ring_kind}\ninner {inner}\nnet {net}\n")
    return folder


# The ring case wants its inner cell built first in a sibling folder, as make does.
def magic_build(cases, build, cell):
    folder = build / cell
    folder.mkdir(parents=True)
    magicrc = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    env = dict(os.environ, CASE=str(cases / f"{cell}.tcl"), CASES=str(cases))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                           str(ROOT / "primitives" / "build.tcl")],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=120)


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add((shape.text_string, (info.layer, info.datatype), shape.text_pos.x, shape.text_pos.y))
    return found


@pytest.mark.parametrize("inner, ring_kind, net", [
    ("diffpair_n_w2_nf4", "ptap", "B"),
    ("mirror_p_w1_nf2_x2", "nwell", "SUB"),
])
def test_ring_encloses_another_generator(tmp_path, inner, ring_kind, net):
    cases = ring_case(tmp_path / "cases", inner, ring_kind, net)
    build = tmp_path / "build"
    for cell in (inner, "guardring_test"):
        result = magic_build(cases, build, cell)
        assert result.returncode == 0, result.stderr[-2000:]

    inner_ports = PORTS[kind(case_params(inner))]
    ports = inner_ports + ([] if net in inner_ports else [net])
    lines = (build / "guardring_test" / "guardring_test.spice").read_text().splitlines()
    assert lines[1].split() == [".subckt", "guardring_test", *ports]
    assert lines[2].split() == ["X0", *inner_ports, inner]

    gds = build / "guardring_test" / "guardring_test.gds"
    check = subprocess.run([sys.executable, str(ROOT / "checks" / "ring_check.py"), str(gds), "--rings", "1"],
                           capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, check.stdout + check.stderr

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("guardring_test")
    assert [(instance.cell.name, str(instance.trans)) for instance in top.each_inst()] == [(inner, "r0 0,0")]

    # every inner pin again in the top cell, the ring net on Metal1 below the inner cell
    inner_labels = labels(layout, layout.cell(inner))
    top_labels = labels(layout, top)
    assert inner_labels <= top_labels
    added = top_labels - inner_labels
    if net == "B":
        assert added == set()
    else:
        [(name, layer, x, y)] = added
        assert (name, layer) == (net, kit_layers.load()["metal1_text"])
        assert y < layout.cell(inner).bbox().bottom


@pytest.mark.parametrize("inner, ring_kind, message", [
    ("mosarray_n_w1_nf2", "nwell", "a nwell ring does not belong around nmos"),
    ("diffpair_p_w1_nf4", "ptap", "a ptap ring does not belong around pmos"),
    ("guardring_ptap_n_w1_nf2", "ptap", "cannot enclose another ring (guardring_ptap_n_w1_nf2)"),
])
def test_ring_refuses_what_it_cannot_enclose(tmp_path, inner, ring_kind, message):
    script = (f"guardring::build cell {{kind {ring_kind} inner {inner}}} "
              f"[read_case {CASES / inner}.tcl] {inner}")
    code, out, err = tcl(script, tmp_path)
    assert code != 0
    assert f"guardring: {message}" in err


def test_build_stops_on_a_wrong_ring_kind(tmp_path):
    cases = ring_case(tmp_path / "cases", "mosarray_n_w1_nf2", "nwell")
    result = magic_build(cases, tmp_path / "build", "guardring_test")
    assert result.returncode != 0
    assert "build failed: guardring: a nwell ring does not belong around nmos" in result.stderr
    assert not (tmp_path / "build" / "guardring_test" / "guardring_test.gds").exists()


# facing rows and source tracks apart, as the differential pair draws them
def rotated(records, centre_x, centre_y):
    turned = []
    for record in records:
        *label, x0, y0, x1, y1 = record
        turned.append((*[SWAP.get(word, word) for word in label],
                       2 * centre_x - x1, 2 * centre_y - y1, 2 * centre_x - x0, 2 * centre_y - y0))
    return turned


def centre(drawn):
    rects = [shape for shape in drawn if shape[0] == "rect"]
    xs = [float(value) for shape in rects for value in (shape[2], shape[4])]
    ys = [float(value) for shape in rects for value in (shape[3], shape[5])]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


@pytest.mark.parametrize("name", ["diffpair_te_input", "diffpair_n_w2_nf4", "diffpair_p_w1_nf4"])
def test_diffpair_turns_onto_itself_with_a_and_b_exchanged(tmp_path, name):
    drawn = shapes(case_params(name), tmp_path)
    kept = records(drawn, {shape[1] for shape in drawn if shape[0] == "rect"}, pins=False)
    assert unmatched(kept, rotated(kept, *centre(drawn))) == []


def test_diffpair_with_a_planted_half_is_no_longer_symmetric(tmp_path):
    drawn = shapes(case_params("diffpair_te_input", nfb=4), tmp_path)
    kept = records(drawn, {shape[1] for shape in drawn if shape[0] == "rect"}, pins=False)
    assert unmatched(kept, rotated(kept, *centre(drawn)))


def track_heights(drawn, tracks):
    """Middle height of each Metal2 track of the first row, by the net whose pin is on it."""
    pins = {shape[1]: shape for shape in drawn if shape[0] == "pin" and shape[2] == "m2"}
    return {net: (float(pins[net][4]) + float(pins[net][6])) / 2 for net in tracks}


def test_source_track_lies_nearest_the_diffusion_and_the_drains_a_slot_beyond(tmp_path):
    params = case_params("diffpair_te_input")
    drawn = shapes(params, tmp_path)
    # the first row is turned, so its tracks lie above its diffusion, which spans y = 0 to w
    height = track_heights(drawn, ["S", "DA", "DB"])
    pitch = 0.3 + 0.21
    assert height["S"] < height["DA"] < height["DB"]
    assert height["DA"] - height["S"] == pytest.approx(2 * pitch, abs=0.006)
    assert height["DB"] - height["DA"] == pytest.approx(pitch, abs=0.006)


def test_stacked_rows_keep_the_device_order_of_tracks(tmp_path):
    params = ("type nmos w 0.75 l 0.2 pattern ABBA/BAAB dummies edge bulk B "
              "devices {A {nf 8 d DA g GA s S} B {nf 8 d DB g GB s S}}")
    out = tcl_ok(f"foreach shape [mosarray::layout [mosarray::params {{{params}}}]] {{ puts $shape }}", tmp_path)
    drawn = [line.split() for line in out.splitlines()]
    height = track_heights(drawn, ["S", "DA", "DB"])
    # tracks run down from the top of the diffusion: DA first, then S, then DB
    assert height["DA"] > height["S"] > height["DB"]


def test_every_strip_ends_at_its_own_track(tmp_path):
    params = ("type nmos w 0.75 l 0.2 pattern AB dummies 0 bulk B tracks source_apart "
              "devices {A {nf 1 d DA g GA s S} B {nf 1 d DB g GB s S}}")
    out = tcl_ok(f"set p [mosarray::params {{{params}}}]\n"
                 "foreach shape [mosarray::layout $p] { puts $shape }", tmp_path)
    drawn = [line.split() for line in out.splitlines()]
    height = track_heights(drawn, ["S", "DA", "DB"])
    strips = [shape for shape in drawn if shape[:2] == ["rect", "m1"] and float(shape[5]) > 0.5
              and float(shape[4]) - float(shape[2]) < 0.25]
    bottoms = sorted({round(float(shape[3]), 3) for shape in strips})
    # the source strip stops above the drain tracks, the drain strips reach theirs
    assert len(bottoms) == 2
    assert bottoms[1] > max(height["DA"], height["DB"])
    assert bottoms[0] < min(height["DA"], height["DB"])


@pytest.mark.parametrize("params, message", [
    ("rows turned", "stacked or facing"),
    ("tracks sources", "devices or source_apart"),
])
def test_bad_row_and_track_forms_are_refused(tmp_path, params, message):
    code, out, err = tcl(f"mosarray::params {{type nmos pattern A devices {{A {{nf 1 d D g G s S}}}} {params}}}",
                         tmp_path)
    assert code != 0 and message in err


# labels
def test_label_avoids_the_cuts_on_its_metal(tmp_path):
    out = tcl_ok("puts [draw::label_point {pin S m2 0 0 2 0.3} "
                 "{{rect v2 0.9 0.05 1.1 0.25} {rect v1 0.6 0.05 0.89 0.25} {rect v3 1.2 0 1.4 0.3}}]", tmp_path)
    # The middle is under the via2 and the 10 nm gap beside it is too narrow, so the label goes to
    # the middle of the free stretch from 1.1 to 2, over the via3, which does not touch Metal2.
    assert [float(value) for value in out.split()] == [1.55, 0.15]


def test_label_keeps_the_middle_when_it_is_free(tmp_path):
    out = tcl_ok("puts [draw::label_point {pin D m1 0 0 2 0.3} {{rect v1 0.1 0.05 0.3 0.25}}]", tmp_path)
    assert [float(value) for value in out.split()] == [1.0, 0.15]


def test_label_without_room_is_refused(tmp_path):
    code, out, err = tcl("draw::label_point {pin D m1 0 0 0.2 0.3} {{rect v1 0 0 0.2 0.3}}", tmp_path)
    assert code != 0 and "no room for its label" in err


def test_devices_without_a_common_net_are_drawn_as_mirror_images(tmp_path):
    params = ("type nmos w 1.5 l 0.13 pattern AB dummies 1 bulk VSS "
              "devices {A {nf 1 d OUTP g CLK1 s DP} B {nf 1 d OUTN g CLK1 s DN}}")
    out = tcl_ok(f"puts [mosarray::islands [mosarray::params {{{params}}}]]", tmp_path)
    assert out.strip() == "{{VSS VSS} {{}}} {{DP OUTP} A} {{OUTN DN} B} {{VSS VSS} {{}}}"
