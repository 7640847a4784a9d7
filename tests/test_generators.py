"""Generator logic outside Magic: parameters, islands, ports and netlists."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PREAMBLE = "".join(f"source {ROOT / 'primitives' / part}.tcl\n"
                   for part in ("rules", "draw", "case", "mosarray", "guardring"))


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
    ("mosarray", "type nmos pattern ABA devices {A {nf 3 d D g G s S} B {nf 1 d D2 g G2 s S}}", "do not split"),
    ("mosarray", "type nmos pattern AB devices {A {nf 1 d D g G s S}}", "names no device"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D g G s S} B {nf 1 d D2 g G2 s S}}", "not in the pattern"),
    ("mosarray", "type nmos w 1.003 pattern A devices {A {nf 1 d D g G s S}}", "5 nm grid"),
    ("mosarray", "type nmos w 0.295 pattern A devices {A {nf 1 d D g G s S}}", "no room for a contact"),
    ("mosarray", "type nmos l 0.125 pattern A devices {A {nf 1 d D g G s S}}", "Gat.a"),
    ("mosarray", "type nmos strap_w 0.195 pattern A devices {A {nf 1 d D g G s S}}", "M2.a"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D g D s S}}", "not drawn yet"),
    ("mosarray", "type nmos pattern A devices {A {nf 0 d D g G s S}}", "positive finger count"),
    ("mosarray", "type nmos pattern A devices {A {nf 1 d D s S}}", "has no g"),
    ("mosarray", "type nfet pattern A devices {A {nf 1 d D g G s S}}", "nmos or pmos"),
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
