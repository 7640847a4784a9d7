"""Kickback variants: the variant script and the record tables."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = ROOT / "blocks" / "te_comparator" / "variants"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


make_variant = load("make_variant", VARIANTS / "make_variant.py")
records = load("records", ROOT / "doc" / "attempts" / "records.py")

CELL = """** sch_path: te_comparator.sch
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN
*.ipin CLK
XM12 BP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XM8 BP INP X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XM9 BN INN X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XM10 X CLK VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 m=1
XMD0 CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


@pytest.fixture
def cell(tmp_path):
    path = tmp_path / "te_comparator.spice"
    path.write_text(CELL)
    return path


def build(tmp_path, cell, lines):
    (tmp_path / "trial.spice").write_text(lines)
    out = tmp_path / "out" / "te_comparator.spice"
    devices = make_variant.make_variant("trial", cell, out, folder=tmp_path)
    return devices, out.read_text()


# Variant script
def test_adds_exactly_the_listed_devices(tmp_path, cell):
    lines = ("* two replicas\n*.net KC\n"
             "XMK0 KC INP KC VSS sg13_lv_nmos like=XM8 m=1\n"
             "XMK1 KC INN KC VSS sg13_lv_nmos w=1u l=0.2u ng=2 m=1\n"
             "XMK2 KC CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1\n")
    devices, text = build(tmp_path, cell, lines)
    added = ["XMK0 KC INP KC VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1",
             "XMK1 KC INN KC VSS sg13_lv_nmos w=1u l=0.2u ng=2 m=1",
             "XMK2 KC CLKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1"]
    assert devices == added
    base = CELL.splitlines()
    assert text.splitlines() == base[:-1] + ["* variant trial"] + added + base[-1:]


def test_missing_base_fails(tmp_path):
    (tmp_path / "trial.spice").write_text("XMK0 INP INP INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    with pytest.raises(make_variant.VariantError, match="no base netlist"):
        make_variant.make_variant("trial", tmp_path / "absent.spice", tmp_path / "out.spice", folder=tmp_path)
    assert make_variant.main(["trial", "--base", str(tmp_path / "absent.spice"),
                              "--out", str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("lines, message", [
    ("XMK0 KC INP KC VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "KC, which the cell lacks"),
    ("XMK0 X INPP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "INPP, which the cell lacks"),
    ("*.net KC\nXMK0 X INP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "declared but unused"),
    ("*.net BP\nXMK0 BP INP BP VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "already a net"),
    ("XM20 X INP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "not an MK device"),
    ("XMK0 X INP X VSS nokit_nmos w=1u l=0.2u ng=1 m=1\n", "not a kit sg13_lv device"),
    ("XMK0 X INP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=2\n", "m=1"),
    ("XMK0 X INP X VSS sg13_lv_nmos like=XM7 m=1\n", "no device of the cell"),
    ("XMK0 X INP X VSS sg13_lv_pmos like=XM8 m=1\n", "is a sg13_lv_nmos"),
    ("XMK0 X INP VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n", "has 3 terminals"),
    ("XMK0 X INP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\nXMK0 X INN X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n",
     "named twice"),
    ("* nothing\n", "no device lines"),
])
def test_bad_variant_line_fails(tmp_path, cell, lines, message):
    with pytest.raises(make_variant.VariantError, match=message):
        build(tmp_path, cell, lines)


def test_garbled_base_fails(tmp_path):
    path = tmp_path / "te_comparator.spice"
    path.write_text(CELL.replace(".ends\n", ""))
    (tmp_path / "trial.spice").write_text("XMK0 X INP X VSS sg13_lv_nmos w=1u l=0.2u ng=1 m=1\n")
    with pytest.raises(make_variant.VariantError, match="no .ends"):
        make_variant.make_variant("trial", path, tmp_path / "out.spice", folder=tmp_path)


@pytest.mark.parametrize("name", sorted(path.stem for path in VARIANTS.glob("*.spice")))
def test_committed_variants_read(tmp_path, cell, name):
    devices = make_variant.make_variant(name, cell, tmp_path / "out.spice")
    assert devices and all(device.startswith("XMK") for device in devices)


# Record tables
TRANSIENT_LOG = """transient tt_1v20_27: delay_ps=191.7..226.7, energy_fj=132.9..137.8, energy_clk_fj=11.915..12.011
transient ff_1v32_m40: energy_clk_fj=15.9..16.1
row delay, missed on the schematic: 359.59 ps (at most 350) at ss_1v08_125; 56 values from 133.97 to 359.59, 1 outside
row energy, met on the schematic: 137.8263 fJ (at most 150) at tt_1v20_27; 3 values from 132.88 to 137.83
row sign, met on the schematic: 0.5679194 (at least 0.5) at ss_1v08_125; 22 values from 0.56792 to 0.99448
"""


def test_row_verdicts_are_read_as_printed():
    rows = records.row_results(TRANSIENT_LOG)
    assert rows["delay"] == {"value": 359.59, "unit": "ps", "limit": "at most 350",
                             "corner": "ss_1v08_125", "met": False}
    assert rows["sign"]["unit"] == "" and rows["sign"]["met"]
    offset = records.row_results("row offset_3sigma, met on the schematic: -21.96 mV (at least -24, at most 24) "
                                 "at tt_1v20_27, 3sigma of 30 samples")
    assert offset["offset_3sigma"]["value"] == -21.96 and offset["offset_3sigma"]["corner"] == "tt_1v20_27"


@pytest.mark.parametrize("text", ["", "row delay missed 359 ps\n", "transient tt_1v20_27: delay_ps=1\n"])
def test_missing_or_garbled_verdicts_fail(text):
    with pytest.raises(records.RecordError):
        records.row_results(text)


@pytest.mark.parametrize("printed, expected", [("11.915..12.011", 12.011), ("12.011..11.915", 12.011), ("12.5", 12.5)])
def test_printed_figure_takes_the_larger_end(printed, expected):
    text = f"transient tt_1v20_27: energy_fj=130..140, energy_clk_fj={printed}\n"
    assert records.printed_max(text, "transient", "tt_1v20_27", "energy_clk_fj") == expected


def test_printed_figure_from_its_own_corner():
    assert records.printed_max(TRANSIENT_LOG, "transient", "ff_1v32_m40", "energy_clk_fj") == 16.1
    with pytest.raises(records.RecordError):
        records.printed_max(TRANSIENT_LOG, "transient", "ss_1v08_125", "energy_clk_fj")
    with pytest.raises(records.RecordError):
        records.printed_max("transient tt_1v20_27: energy_clk_fj=abc\n", "transient", "tt_1v20_27", "energy_clk_fj")


def test_deck_figures_need_every_name():
    figures = records.printed_figures("tedge  =  2.0e-08 at= 1\ncharge_p_fc = 1.1656e+01\nkick_mv = 44.6\n")
    assert figures == {"charge_p_fc": 11.656, "kick_mv": 44.6}
    with pytest.raises(records.RecordError, match="charge_n_fc"):
        records.need(figures, ["charge_p_fc", "charge_n_fc"], "run.log")
    with pytest.raises(records.RecordError):
        records.printed_figures("Error: no such vector\n")


def test_record_block_is_replaced_once():
    text = "# Title\n\nText.\n\n<!-- begin figures -->\nold\n<!-- end figures -->\n\nMore.\n"
    assert records.replace_block(text, "figures", "new") == \
        "# Title\n\nText.\n\n<!-- begin figures -->\nnew\n<!-- end figures -->\n\nMore.\n"
    for broken in ["no markers\n", text + "<!-- begin figures -->\n",
                   "<!-- end figures -->\n<!-- begin figures -->\n"]:
        with pytest.raises(records.RecordError):
            records.replace_block(broken, "figures", "new")


def test_verdict_names_each_missed_row():
    def row(value, met):
        return {"value": value, "unit": "", "limit": "", "corner": "tt_1v20_27", "met": met}
    variant = {name: row(1, True) for name, _ in records.ROWS}
    variant["kickback"] = row(14, False)
    variant["energy_clk_fj"] = 15.0
    variant["energy"] = row(140.0, True)
    assert "so the attempt fits" in records.verdict(variant) and "Every row besides kickback" in records.verdict(variant)
    variant["energy"] = row(140.1, True)
    assert "does not fit" in records.verdict(variant)
    variant["offset_sigma"] = row(8.1, False)
    assert "Rows missed besides kickback: offset_sigma." in records.verdict(variant)


# Least energy of a compensation
@pytest.mark.parametrize("kick, share", [(9.99, 0.0), (10.0, 0.0), (10.01, 1 - 10 / 10.01), (40.0, 0.75)])
def test_share_starts_just_past_the_limit(kick, share):
    found, energy = records.least_energy(kick, [11.6, 11.2], 1.2, 10.0)
    assert found == pytest.approx(share)
    assert energy == pytest.approx(share * (11.6 + 11.2) * 1.2)


@pytest.mark.parametrize("kick, charges", [
    (float("nan"), [11.6, 11.2]),
    (0.0, [11.6, 11.2]),
    (40.0, [11.6, -11.2]),
    (40.0, [11.6, float("inf")]),
])
def test_garbled_charge_or_kick_fails(kick, charges):
    with pytest.raises(records.RecordError):
        records.least_energy(kick, charges, 1.2, 10.0)


def test_kick_limit_from_the_limits_file(tmp_path, monkeypatch):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "kickback"\nmax = 10\n')
    monkeypatch.setattr(records, "LIMITS", path)
    assert records.kick_limit() == 10
    path.write_text('[[spec]]\nname = "kickback"\nmin = 0\n')
    with pytest.raises(records.RecordError, match="no kickback row"):
        records.kick_limit()
    monkeypatch.setattr(records, "LIMITS", tmp_path / "absent.toml")
    with pytest.raises(records.RecordError, match="missing"):
        records.kick_limit()
