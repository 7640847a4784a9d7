"""cace/variant.py: a datasheet made from another with some keys replaced."""
import importlib.util
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "cace" / "te_comparator.yaml"
CHANGES = ROOT / "cace" / "dt_comparator.changes.yaml"

spec = importlib.util.spec_from_file_location("variant", ROOT / "cace" / "variant.py")
variant = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variant)


def test_only_the_named_keys_change(tmp_path):
    out = tmp_path / "build" / "cace" / "dt_comparator" / "dt_comparator.yaml"
    sheet = variant.variant(BASE, CHANGES, out)
    base = yaml.safe_load(BASE.read_text())
    assert sheet["parameters"] == base["parameters"]
    assert sheet["default_conditions"] == base["default_conditions"]
    assert sheet["name"] == "dt_comparator"
    assert sheet["pins"]["OUTP"]["description"] == "Positive output, low in reset, 20 fF load"
    assert sheet["pins"]["OUTP"]["direction"] == base["pins"]["OUTP"]["direction"]
    assert sheet["pins"]["INP"] == base["pins"]["INP"]
    assert sheet["paths"]["scripts"] == base["paths"]["scripts"]
    assert sheet["paths"]["templates"] == "build/cace/dt_comparator/templates"


def test_root_is_the_project_seen_from_the_written_file(tmp_path):
    out = ROOT / "build" / "cace" / "dt_comparator" / "dt_comparator.yaml"
    sheet = variant.variant(BASE, CHANGES, out)
    assert sheet["paths"]["root"] == "../../.."
    assert (out.parent / sheet["paths"]["root"]).resolve() == ROOT


def test_unknown_key_fails():
    with pytest.raises(ValueError, match="changes.pins: OUTQ is not a key of the base datasheet"):
        variant.merge(yaml.safe_load(BASE.read_text()), {"pins": {"OUTQ": {"description": "x"}}})


def test_root_cannot_be_changed(tmp_path):
    changes = tmp_path / "changes.yaml"
    changes.write_text("paths:\n  root: ../..\n")
    with pytest.raises(ValueError, match="paths.root"):
        variant.variant(BASE, changes, tmp_path / "out.yaml")


@pytest.mark.parametrize("text,message", [(None, "cannot be read"), ("name: [te", "not readable YAML"),
                                          ("- a list\n", "not a mapping")])
def test_missing_or_garbled_changes_fail(tmp_path, text, message):
    changes = tmp_path / "changes.yaml"
    if text is not None:
        changes.write_text(text)
    with pytest.raises(ValueError, match=message):
        variant.variant(BASE, changes, tmp_path / "out.yaml")
