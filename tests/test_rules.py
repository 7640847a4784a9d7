import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "primitives" / "rules.tcl"
TECH = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        / "sg13g2_pycell_lib" / "sg13g2_tech.json")

# Rules of rules.tcl that the kit's table lacks, with their section of the Layout Rules.
# Empty while the table holds every rule we use.
NOT_IN_KIT = {}

SECTION = re.compile(r"\s*# (\d+\.\d+ \w+).*")
LINE = re.compile(r"\s*variable (\w+) +(\d+(?:\.\d+)?) ;# (([A-Za-z]+\d?)\.([a-z]\d*))( run| width)?")
QUALIFIERS = {None: "", " run": "_cr", " width": "_w"}


def kit_id(layer, letter, qualifier):
    # The kit keeps one set of IDs for Metal2 to Metal5 (Mn_) and one for Via2 to Via4 (Vn_).
    layer = re.sub(r"^M[2-5]$", "Mn", re.sub(r"^V[2-4]$", "Vn", layer))
    return f"{layer}_{letter}{QUALIFIERS[qualifier]}"


def read_rules(path):
    """Returns (variable, value, rule name, kit ID, section) for every variable line."""
    rules, section = [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if header := SECTION.fullmatch(line):
            section = header[1]
        elif "variable" in line and not line.lstrip().startswith("#"):
            match = LINE.fullmatch(line)
            if not match:
                raise ValueError(f"{path}:{number}: cannot read {line.strip()!r}")
            name, value, rule, layer, letter, qualifier = match.groups()
            rules.append((name, value, rule + (qualifier or ""), kit_id(layer, letter, qualifier), section))
    if not rules:
        raise ValueError(f"{path}: no rules")
    return rules


def tcl_values(path):
    # tclsh reading standard input goes on after an error, so the source is caught.
    script = (f"if {{[catch {{source {{{path}}}}} message]}} {{puts stderr $message; exit 1}}\n"
              "foreach name [info vars rules::*] {puts \"[namespace tail $name] [set $name]\"}\n")
    done = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    if done.returncode:
        raise ValueError(f"{path}: tclsh: {done.stderr.strip()}")
    return sorted(tuple(line.split(" ", 1)) for line in done.stdout.splitlines())


def compare(rules_path, tech_path, not_in_kit=NOT_IN_KIT):
    """Returns the differences between rules.tcl and the kit's table, one line each."""
    rules = read_rules(rules_path)
    parsed = sorted((name, value) for name, value, *_ in rules)
    if parsed != tcl_values(rules_path):
        raise ValueError(f"{rules_path}: the lines read and the variables tclsh sets disagree")
    kit = json.loads(Path(tech_path).read_text())["techParams"]

    differences = []
    missing = {}
    for name, value, rule, key, section in rules:
        if key not in kit:
            missing[rule] = section
            if rule not in not_in_kit:
                differences.append(f"{name}: {rule} ({section}) has no {key} in the kit")
        elif round(float(value), 6) != round(float(kit[key]), 6):
            differences.append(f"{name}: {rule} is {value} here, {kit[key]} in the kit ({key})")
    for rule, section in not_in_kit.items():
        if rule not in missing:
            differences.append(f"{rule}: listed as not in the kit, but the kit has it or rules.tcl does not use it")
        elif missing[rule] != section:
            differences.append(f"{rule}: listed under {section}, but rules.tcl has it under {missing[rule]}")
    return differences


def planted(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new, 1))
    return copy


def test_rules_match_the_kit():
    assert compare(RULES, TECH) == []


# Planted differences

def test_changed_rule_value_is_named(tmp_path):
    rules = planted(tmp_path, RULES, "0.21 ;# M2.b", "0.22 ;# M2.b")
    assert compare(rules, TECH) == ["m2_space: M2.b is 0.22 here, 0.21 in the kit (Mn_b)"]


@pytest.mark.parametrize("key,value,expected", [
    ("Cnt_f", 0.12, ["cnt_gate_space: Cnt.f is 0.11 here, 0.12 in the kit (Cnt_f)"]),
    ("Mn_a", 0.25, ["m2_width: M2.a is 0.20 here, 0.25 in the kit (Mn_a)",
                    "m3_width: M3.a is 0.20 here, 0.25 in the kit (Mn_a)"]),
    ("M1_e_cr", 1.5, ["m1_wide_run: M1.e run is 1.0 here, 1.5 in the kit (M1_e_cr)"]),
])
def test_changed_kit_value_is_named(tmp_path, key, value, expected):
    tech = json.loads(TECH.read_text())
    tech["techParams"][key] = value
    changed = tmp_path / TECH.name
    changed.write_text(json.dumps(tech))
    assert compare(RULES, changed) == expected


def test_rule_without_kit_id_is_named(tmp_path):
    rules = planted(tmp_path, RULES, "    # 5.17 Metal2\n", "    variable m1_hole 0.3 ;# M1.z\n\n    # 5.17 Metal2\n")
    assert compare(rules, TECH) == ["m1_hole: M1.z (5.16 Metal1) has no M1_z in the kit"]
    assert compare(rules, TECH, {"M1.z": "5.16 Metal1"}) == []
    assert compare(rules, TECH, {"M1.z": "5.17 Metal2"}) == [
        "M1.z: listed under 5.17 Metal2, but rules.tcl has it under 5.16 Metal1"]


@pytest.mark.parametrize("rule", ["M1.z", "M1.b"])
def test_stale_not_in_kit_entry_is_named(rule):
    assert compare(RULES, TECH, {rule: "5.16 Metal1"}) == [
        f"{rule}: listed as not in the kit, but the kit has it or rules.tcl does not use it"]


# Unreadable input

@pytest.mark.parametrize("old,new", [
    ("0.18 ;# M1.b", "0.18"),
    ("0.18 ;# M1.b", "[expr {0.18}] ;# M1.b"),
    ("0.18 ;# M1.b", "0.18 ;# M1 b"),
    ("1.0 ;# M1.e run", "1.0 ;# M1.e above"),
    ("variable act_space        0.21", "variable act_space 0.21; variable act_gap 0.21"),
])
def test_unreadable_rule_line_fails(tmp_path, old, new):
    with pytest.raises(ValueError, match="cannot read"):
        compare(planted(tmp_path, RULES, old, new), TECH)


@pytest.mark.parametrize("new", ["    set extra_space 0.5\n}", "    set m1_space 0.2\n}"])
def test_variable_the_parser_misses_fails(tmp_path, new):
    with pytest.raises(ValueError, match="disagree"):
        compare(planted(tmp_path, RULES, "}", new), TECH)


def broken_inputs(tmp_path):
    garbled_tech = tmp_path / "garbled.json"
    garbled_tech.write_text(TECH.read_text()[:1000])
    empty = tmp_path / "empty.tcl"
    empty.write_text("")
    return {"missing rules": (tmp_path / "missing.tcl", TECH),
            "missing kit": (RULES, tmp_path / "nokit" / TECH.name),
            "garbled rules": (planted(tmp_path, RULES, "}", ""), TECH),
            "garbled kit": (RULES, garbled_tech),
            "empty rules": (empty, TECH)}


@pytest.mark.parametrize("case,error", [
    ("missing rules", "No such file"), ("missing kit", "No such file"),
    ("garbled rules", "missing close-brace"), ("garbled kit", "Expecting"), ("empty rules", "no rules"),
])
def test_unreadable_input_fails(tmp_path, case, error):
    with pytest.raises((OSError, ValueError), match=error):
        compare(*broken_inputs(tmp_path)[case])
