import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "rule_check.py"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule_check = load("rule_check", SCRIPT)
layouts = load("rule_layouts", ROOT / "tests" / "rule_layouts.py")
tie, nplus, tie_and_nplus, line_pair = layouts.tie, layouts.nplus, layouts.tie_and_nplus, layouts.line_pair

KIT_DRC = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
VIOLATION = re.compile(r"^    (\S+) ([0-9.]+) um at \((-?[0-9.]+), (-?[0-9.]+)\): ")


# Helpers
def planted(tmp_path, name, shapes):
    return layouts.write(tmp_path / (name + ".gds"), shapes, name)


def judge(capsys, *arguments):
    code = rule_check.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out.strip().splitlines()


def run_script(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60, env=env)
    return result.returncode, result.stdout.strip().splitlines()


def violations(lines):
    found = []
    for line in lines[1:]:
        match = VIOLATION.match(line)
        assert match, line
        found.append((match[1], float(match[2]), float(match[3]), float(match[4])))
    return found


# LU.b
@pytest.mark.parametrize("dx, dy, expected", [
    (20.0, 0, None),
    (20.005, 0, "LU.b 20.005 um at (21.005, 0.000)"),
    (12.0, 16.0, None),
    (12.005, 16.0, "LU.b 20.003 um at (13.005, 17.000)"),
], ids=["axis_within", "axis_past", "diagonal_within", "diagonal_past"])
def test_latchup_limit(tmp_path, capsys, dx, dy, expected):
    gds = planted(tmp_path, "lu", tie_and_nplus(dx, dy))
    code, lines = judge(capsys, gds)
    if expected is None:
        assert (code, lines) == (0, ["rule_check lu: PASS"])
    else:
        assert code == 1 and lines[0] == "rule_check lu: FAIL" and len(lines) == 2
        assert lines[1].startswith("    " + expected + ": N+ farther than 20 um")
        assert lines[1].endswith("(1 area)")


# The kit's deck passes this area, see test_kit_deck_differences
def test_large_nplus_fails_at_its_far_part(tmp_path, capsys):
    gds = planted(tmp_path, "partial", tie(0, 0, 1, 1) + nplus(5, 0, 30, 1))
    code, lines = judge(capsys, gds)
    assert code == 1
    assert lines[1].startswith("    LU.b 29.000 um at (30.000, 0.000)")


def test_nplus_ringed_by_ties_fails_in_the_middle(tmp_path, capsys):
    gds = planted(tmp_path, "enclosed", layouts.enclosed_nplus(48.0, 0.5))
    code, lines = judge(capsys, gds)
    assert code == 1
    assert lines[1].startswith("    LU.b 24.500 um at (24.000, 24.000)")


def test_ntap_in_nwell_is_not_nplus(tmp_path, capsys):
    ntap = nplus(0, 0, 1, 1) + [(layouts.NWELL, (-0.5, -0.5, 1.5, 1.5))]
    gds = planted(tmp_path, "ntap", ntap)
    assert judge(capsys, gds) == (0, ["rule_check ntap: PASS"])


def test_pplus_in_nwell_is_not_a_tie(tmp_path, capsys):
    gds = planted(tmp_path, "notie", layouts.pplus_in_well(0, 0, 1, 1) + nplus(3, 0, 4, 1))
    code, lines = judge(capsys, gds)
    assert code == 1
    assert lines[1].startswith("    LU.b no tie at (3.500, 0.500): N+ in a cell without a substrate tie")


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_latchup_worst_is_reported(tmp_path, capsys, order):
    worse, milder = nplus(-25, 0, -24, 1), nplus(21, 0, 23, 1)
    areas = worse + milder if order == "worse first" else milder + worse
    gds = planted(tmp_path, "lu_two", tie(0, 0, 1, 1) + areas)
    code, lines = judge(capsys, gds)
    assert code == 1 and len(lines) == 2
    assert lines[1].startswith("    LU.b 25.000 um at (-25.000, 0.000)")
    assert lines[1].endswith("(2 areas)")


# Wide-line spacing: metal, width threshold, spacing, narrow-line spacing, run threshold, rule
WIDE_RULES = [
    ("Metal1", 0.3, 0.22, 0.18, 1.0, "M1.e"),
    ("Metal3", 0.39, 0.24, 0.21, 1.0, "M3.e"),
    ("Metal1", 10.0, 0.6, 0.22, 10.0, "M1.f"),
    ("Metal4", 10.0, 0.6, 0.24, 10.0, "M4.f"),
    ("TopMetal2", 5.0, 5.0, 2.0, 50.0, "TM2.bR"),
]
WIDE_IDS = [rule[-1] for rule in WIDE_RULES]
GRID = layouts.GRID


@pytest.mark.parametrize("metal, width, space, narrow_space, run, rule", WIDE_RULES, ids=WIDE_IDS)
def test_wide_space_at_limit_passes(tmp_path, capsys, metal, width, space, narrow_space, run, rule):
    gds = planted(tmp_path, "limit", line_pair(metal, width + GRID, space, run + GRID))
    assert judge(capsys, gds) == (0, ["rule_check limit: PASS"])


@pytest.mark.parametrize("metal, width, space, narrow_space, run, rule", WIDE_RULES, ids=WIDE_IDS)
def test_wide_space_under_limit_fails(tmp_path, capsys, metal, width, space, narrow_space, run, rule):
    gds = planted(tmp_path, "under", line_pair(metal, width + GRID, space - GRID, run + GRID))
    code, lines = judge(capsys, gds)
    assert code == 1 and lines[0] == "rule_check under: FAIL"
    [(found_rule, figure, x, y)] = violations(lines)
    center = layouts.gap_center(width + GRID, space - GRID, run + GRID)
    assert (found_rule, figure) == (rule, round(space - GRID, 3))
    assert abs(x - center[0]) <= 0.001 and abs(y - center[1]) <= 0.001


@pytest.mark.parametrize("below", [0.0, GRID], ids=["at", "under"])
@pytest.mark.parametrize("metal, width, space, narrow_space, run, rule", WIDE_RULES, ids=WIDE_IDS)
def test_width_not_above_threshold_keeps_narrow_space(tmp_path, capsys, metal, width, space, narrow_space,
                                                      run, rule, below):
    gds = planted(tmp_path, "narrow", line_pair(metal, width - below, narrow_space, 2 * run))
    assert judge(capsys, gds) == (0, ["rule_check narrow: PASS"])


@pytest.mark.parametrize("below", [0.0, GRID], ids=["at", "under"])
@pytest.mark.parametrize("metal, width, space, narrow_space, run, rule", WIDE_RULES, ids=WIDE_IDS)
def test_run_not_above_threshold_keeps_narrow_space(tmp_path, capsys, metal, width, space, narrow_space,
                                                    run, rule, below):
    pair = line_pair(metal, width + GRID, narrow_space, 2 * run, partner_length=run - below)
    gds = planted(tmp_path, "short", pair)
    assert judge(capsys, gds) == (0, ["rule_check short: PASS"])


def test_two_wide_lines_count_once(tmp_path, capsys):
    gds = planted(tmp_path, "both", line_pair("Metal2", 0.5, 0.22, 2.0, partner_width=0.5))
    code, lines = judge(capsys, gds)
    assert code == 1 and len(lines) == 2
    assert lines[1].startswith("    M2.e 0.220 um at (0.610, 1.000)") and lines[1].endswith("(1 place)")


def test_topmetal2_in_inductor_is_not_wide(tmp_path, capsys):
    shapes = line_pair("TopMetal2", 6.0, 2.0, 60.0) + [(layouts.IND, (-1, -1, 7, 61))]
    gds = planted(tmp_path, "inductor", shapes)
    assert judge(capsys, gds) == (0, ["rule_check inductor: PASS"])


@pytest.mark.parametrize("order", ["worse first", "worse second"])
def test_space_worst_is_reported(tmp_path, capsys, order):
    worse = line_pair("Metal1", 0.5, 0.19, 2.0, x0=0.0)
    milder = line_pair("Metal1", 0.5, 0.21, 2.0, x0=10.0)
    gds = planted(tmp_path, "m1_two", worse + milder if order == "worse first" else milder + worse)
    code, lines = judge(capsys, gds)
    assert code == 1 and len(lines) == 2
    assert lines[1].startswith("    M1.e 0.190 um at (0.595, 1.000)") and lines[1].endswith("(2 places)")


@pytest.mark.parametrize("far, space, first", [(24.0, 0.215, "LU.b"), (20.005, 0.19, "M1.e")])
def test_rules_are_ranked_worst_first(tmp_path, capsys, far, space, first):
    shapes = tie_and_nplus(far, 0) + line_pair("Metal1", 0.5, space, 2.0, y0=10.0)
    gds = planted(tmp_path, "ranked", shapes)
    code, lines = judge(capsys, gds)
    assert code == 1
    assert [found[0] for found in violations(lines)][0] == first
    assert len(lines) == 3


# Several files
def test_every_file_is_judged(tmp_path, capsys):
    good = planted(tmp_path, "good", tie_and_nplus(20.0, 0))
    bad = planted(tmp_path, "bad", tie_and_nplus(20.005, 0))
    code, lines = judge(capsys, good, tmp_path / "absent.gds", bad)
    assert code == 1
    assert lines[0] == "rule_check good: PASS"
    assert lines[1] == "rule_check %s: FAIL, not checked: no such file" % (tmp_path / "absent.gds")
    assert lines[2] == "rule_check bad: FAIL"
    assert judge(capsys, good, good) == (0, ["rule_check good: PASS"] * 2)


# Input that cannot be judged
def test_missing_file_fails(tmp_path):
    code, lines = run_script(tmp_path / "absent.gds")
    assert code == 1
    assert lines == ["rule_check %s: FAIL, not checked: no such file" % (tmp_path / "absent.gds")]


@pytest.mark.parametrize("name, content, reason", [
    ("empty.gds", b"", "empty file"),
    ("garbled.gds", b"\x00\x06\x00\x02" + os.urandom(4096), None),
    ("noise.gds", os.urandom(4096), None),
    ("cut.gds", None, "garbled GDS (stream ends before the end of the library)"),
    ("notes.gds", b"HEADER 600\nBGNLIB\nthis is text, not a stream\n", "not a GDSII stream"),
], ids=["empty", "garbled", "noise", "cut", "text"])
def test_unreadable_file_fails(tmp_path, name, content, reason):
    gds = tmp_path / name
    if content is None:
        whole = planted(tmp_path, "whole", tie_and_nplus(20.0, 0)).read_bytes()
        content = whole[:len(whole) // 2]
    gds.write_bytes(content)
    code, lines = run_script(gds)
    assert code == 1 and len(lines) == 1
    assert lines[0].startswith("rule_check %s: FAIL, not checked: " % gds)
    if reason:
        assert lines[0].endswith(reason)


def test_top_cell_count(tmp_path, capsys):
    layout = kdb.Layout()
    layout.write(str(tmp_path / "none.gds"))
    code, lines = judge(capsys, tmp_path / "none.gds")
    assert code == 1 and lines[0].endswith("FAIL, not checked: no top cell")

    layout = kdb.Layout()
    for name in ("ONE", "TWO"):
        layout.create_cell(name).shapes(layout.layer(*layouts.METALS["Metal1"])).insert(kdb.Box(0, 0, 500, 500))
    layout.write(str(tmp_path / "two.gds"))
    code, lines = judge(capsys, tmp_path / "two.gds")
    assert code == 1 and lines[0].endswith("FAIL, not checked: 2 top cells (ONE, TWO)")


def test_empty_cell_fails(tmp_path, capsys):
    code, lines = judge(capsys, planted(tmp_path, "TOP", []))
    assert code == 1 and lines[0].endswith("FAIL, not checked: cell TOP is empty")


def test_unknown_kit_fails(tmp_path):
    gds = planted(tmp_path, "lu", tie_and_nplus(20.0, 0))
    code, lines = run_script("--kit", "nokit", gds)
    assert code == 1
    assert lines == ["rule_check: FAIL, nothing checked: unknown kit nokit (known: ihp-sg13g2)"]


def test_pdk_root_unset_fails(tmp_path):
    gds = planted(tmp_path, "lu", tie_and_nplus(20.0, 0))
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    code, lines = run_script(gds, env=env)
    assert (code, lines) == (1, ["rule_check: FAIL, nothing checked: PDK_ROOT is not set"])


def test_no_file_is_a_usage_error():
    code, _ = run_script()
    assert code == 2


# Kit facts
def test_layers_agree_with_the_drc_deck():
    _, layers = rule_check.load_kit("ihp-sg13g2")
    deck = (Path(os.environ["PDK_ROOT"]) / KIT_DRC / "rule_decks" / "layers_def.drc").read_text()
    for name in rule_check.LAYERS:
        assert re.search(r"^%s\s*=\s*get_polygons\(%d, %d\)" % ((name,) + layers[name]), deck, re.MULTILINE), name


def test_missing_layer_table_fails(tmp_path):
    gds = planted(tmp_path, "lu", tie_and_nplus(20.0, 0))
    (tmp_path / "kits" / "ihp-sg13g2").mkdir(parents=True)
    code, lines = run_script(gds, env=dict(os.environ, PDK_ROOT=str(tmp_path / "kits")))
    assert code == 1 and len(lines) == 1
    assert lines[0].startswith("rule_check: FAIL, nothing checked: cannot read the kit's layer definitions")


# Kit deck
def kit_markers(tmp_path, gds):
    """Run the kit's own deck on gds with the four tables our rules live in, one thread."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    runner = Path(os.environ["PDK_ROOT"]) / KIT_DRC / "run_drc.py"
    tables = ["--table=%s" % table for table in ("latchup", "metal1", "metaln", "topmetal2")]
    result = subprocess.run([python, str(runner), "--path=%s" % gds, "--run_dir=%s" % (tmp_path / "drc"),
                             "--mp=1", "--density_thr=1", *tables],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    reports = list((tmp_path / "drc").glob("*.lyrdb"))
    assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]

    database = rdb.ReportDatabase("kit")
    database.load(str(reports[0]))
    markers = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name().strip("'")
        for value in item.each_value():
            if value.is_edge_pair():
                pair = value.edge_pair()
                markers.setdefault(rule, []).append((pair.distance(), pair.bbox()))
            elif value.is_polygon():
                markers.setdefault(rule, []).append((None, value.polygon().bbox()))
    return markers


def test_kit_deck_flags_the_same_places(tmp_path, capsys):
    gds = planted(tmp_path, "kit_case", layouts.kit_case())
    code, lines = judge(capsys, gds)
    assert code == 1
    ours = {rule: (figure, kdb.DPoint(x, y)) for rule, figure, x, y in violations(lines)}
    assert set(ours) == {"LU.b", "M1.e", "M1.f", "M3.e", "TM2.bR"}

    markers = kit_markers(tmp_path, gds)
    assert set(markers) == set(ours)
    for rule, (figure, place) in ours.items():
        [(distance, box)] = markers[rule]
        if distance is None:
            assert box.contains(place), (rule, place, box)
        else:
            assert round(distance, 3) == figure, rule
            assert box.center().distance(place) <= 0.001, (rule, place, box)


def test_kit_deck_differences(tmp_path, capsys):
    # The kit flags only N+ areas that miss its grown tie entirely, and grows ties as
    # octagons, which reach 21.6 um at 22.5 degrees. Its shielded spacing check misses
    # two wide lines side by side. We flag all three.
    gds = planted(tmp_path, "kit_differences", layouts.kit_differences())
    code, lines = judge(capsys, gds)
    assert code == 1 and [found[0] for found in violations(lines)] == ["LU.b", "M2.e"]
    assert lines[1].startswith("    LU.b 29.000 um at (30.000, 0.000)") and lines[1].endswith("(2 areas)")
    assert lines[2].startswith("    M2.e 0.220 um at (0.610, 101.000)") and lines[2].endswith("(1 place)")

    octagon_only = planted(tmp_path, "octagon", layouts.octagon_gap())
    code, lines = judge(capsys, octagon_only)
    assert code == 1 and lines[1].startswith("    LU.b 21.448 um at (20.900, 69.000)")

    assert kit_markers(tmp_path, gds) == {}
