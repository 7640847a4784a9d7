"""Wiring capacitance of the group cells by block net, and the before and after table."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "group_wiring.py"
NETLIST = ROOT / "tests" / "cases" / "group_wiring" / "diffpair_te_input.spice"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60)


def fake_root(tmp_path, netlist=None):
    root = tmp_path / "root"
    (root / "tests" / "cases" / "primitives").mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "tests" / "cases" / "primitives" / "diffpair_te_input.tcl").write_text("generator diffpair\n")
    if netlist is not None:
        (root / "build" / "extracted" / "diffpair_te_input.spice").write_text(netlist)
    return root


def test_ports_are_reported_under_their_block_nets(tmp_path):
    root = fake_root(tmp_path, NETLIST.read_text())
    done = run("measure", "--root", root, "--run", "test", "--json", tmp_path / "out.json")
    assert done.returncode == 0, done.stderr
    figures = json.loads((tmp_path / "out.json").read_text())
    assert figures["run"] == "test"
    assert figures["cells"]["diffpair_te_input"] == {
        "BP": pytest.approx(1.5), "BN": pytest.approx(2.0), "INP": pytest.approx(2.0),
        "INN": pytest.approx(0.0), "X": pytest.approx(2.5), "VSS": pytest.approx(2.0)}


def test_table_sets_before_beside_after_and_marks_what_is_missing(tmp_path):
    before = tmp_path / "before.json"
    after = tmp_path / "after.json"
    before.write_text(json.dumps({"run": "b", "cells": {"diffpair_te_input": {"BP": 6.3, "BN": 6.9}}}))
    after.write_text(json.dumps({"run": "a", "cells": {"diffpair_te_input": {"BP": 3.0, "BN": 3.0},
                                                       "mosarray_te_tail": {"X": 0.48}}}))
    document = tmp_path / "doc.md"
    document.write_text("text\n<!-- table -->\nold\n<!-- end of table -->\nmore\n")
    done = run("table", "--before", before, "--after", after, "--out", document)
    assert done.returncode == 0, done.stderr
    text = document.read_text()
    assert "| diffpair_te_input | BP | 6.30 | 3.00 |" in text
    assert "| mosarray_te_tail | X | none | 0.48 |" in text
    assert "old" not in text and text.startswith("text\n") and text.endswith("more\n")
    assert text.index("| diffpair_te_input") < text.index("| mosarray_te_tail")


def test_a_root_without_extractions_fails(tmp_path):
    done = run("measure", "--root", fake_root(tmp_path), "--run", "test", "--json", tmp_path / "out.json")
    assert done.returncode != 0 and "no extracted group cell" in done.stderr


def test_a_garbled_extraction_fails(tmp_path):
    root = fake_root(tmp_path, NETLIST.read_text().replace("Cw3 GA B 2e-15", "Cw3 GA B two"))
    done = run("measure", "--root", root, "--run", "test", "--json", tmp_path / "out.json")
    assert done.returncode != 0 and "not a number" in done.stderr


def test_a_document_without_markers_fails(tmp_path):
    figures = tmp_path / "figures.json"
    figures.write_text(json.dumps({"run": "a", "cells": {}}))
    document = tmp_path / "doc.md"
    document.write_text("no markers\n")
    done = run("table", "--before", figures, "--after", figures, "--out", document)
    assert done.returncode != 0 and document.read_text() == "no markers\n"
