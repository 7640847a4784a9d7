"""The CACE delay check on small run folders and logs built in tmp_path."""
import re
import sys
from pathlib import Path

import pytest
import yaml

import cace_delay
from cace_delay import CheckError

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "cace" / "te_comparator.yaml"
COLUMNS = ["vcm", "delay", "sign", "energy", "energy_clk", "t_window", "b_diff"]

CONDITIONS = {"N": 0, "corner": "tt", "filename": "transient", "iterations": "1", "temperature": "27",
              "vcm_low": "0.7", "vcm_points": "3", "vcm_top": "0.1", "vdd": "1.2"}
DATA = """\
0.7 1.9953E-10 0.994514 1.40936E-13 1.13756E-14 1.5034E-10 0.000631
0.9 1.8709E-10 0.994582 1.36407E-13 1.14379E-14 1.1653E-10 0.001459
1.1 1.998E-10 0.994452 1.41016E-13 1.14693E-14 1.5207E-10 0.002237
"""
LOG = """\
Circuit: transient
vcm_v = 7.000000e-01
delay_ps = 1.995300e+02
sign_ratio = 9.945142e-01
vcm_v = 9.000000e-01
delay_ps = 1.870900e+02
sign_ratio = 9.945820e-01
vcm_v = 1.100000e+00
delay_ps = 1.998000e+02
sign_ratio = 9.944520e-01
"""
DECK = """\
* transient bench at tt_1v20_27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
"""
NETLIST = """\
.subckt te_comparator VDD VSS CLK INP INN OUTP OUTN
XM12 BP CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM13 BN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM8 BP INP X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XM9 BN INN X VSS sg13_lv_nmos w=6u l=0.2u ng=8 m=1
XM10 X CLK VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 m=1
.ends
"""


# Folders
def cace_folder(root, data=DATA, runs=("RUN_2026-12-26_03-46-35",), **conditions):
    folder = root / "cace"
    folder.mkdir()
    for name in runs:
        run = folder / name / "parameters" / "delay" / "run_0"
        run.mkdir(parents=True)
        (run / "conditions.yaml").write_text(yaml.safe_dump(dict(CONDITIONS, **conditions)))
        if data is not None:
            (run / "transient_0.data").write_text(data)
    return folder


def signoff_log(root, log=LOG, deck=DECK):
    folder = root / "signoff"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder / "run.log"


def netlist(root, name, text=NETLIST):
    path = root / name
    path.write_text(text)
    return path


def with_delay(text, vcm, delay):
    """text with the delay of the row at vcm replaced; the row must be there once."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[0] == vcm]
    assert len(found) == 1
    fields = lines[found[0]].split()
    fields[1] = delay
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.fixture
def check(tmp_path, monkeypatch, capsys):
    """Runs main() on a CACE folder and a sign-off log; returns its code and printed text."""
    dut = netlist(tmp_path, "dut.spice")
    block = netlist(tmp_path, "block.spice")

    def run(cace, log, vcm=1.1, dut=dut, block=block):
        monkeypatch.setattr(sys, "argv", [
            "cace_delay.py", "--cace", str(cace), "--datasheet", str(DATASHEET),
            "--signoff", str(log), "--vcm", str(vcm), "--dut", str(dut), "--block", str(block)])
        code = cace_delay.main()
        return code, capsys.readouterr().out

    return run


# Tolerance
@pytest.mark.parametrize("cace_scale,signoff_scale,passes", [
    (1.0, 1.0, True),
    (1.019, 1.0, True),
    (0.981, 1.0, True),
    (1.0, 1.019, True),
    (1.021, 1.0, False),
    (0.979, 1.0, False),
    (1.0, 1.021, False),
    (1.0, 0.979, False),
    (2.0, 1.0, False),
    (1.0, 2.0, False),
])
def test_tolerance(tmp_path, check, cace_scale, signoff_scale, passes):
    data = with_delay(DATA, "1.1", f"{199.8e-12 * cace_scale:.6e}")
    log = LOG.replace("delay_ps = 1.998000e+02", f"delay_ps = {199.8 * signoff_scale:.6e}")
    code, out = check(cace_folder(tmp_path, data), signoff_log(tmp_path, log))
    assert code == (0 if passes else 1), out
    assert out.startswith("cace_delay: PASS" if passes else "cace_delay: FAIL"), out


def test_other_vcm(tmp_path, check):
    code, out = check(cace_folder(tmp_path), signoff_log(tmp_path), vcm=0.9)
    assert code == 0, out
    assert "CACE 187.09 ps, sign-off 187.09 ps" in out


def test_row_from_wrong_vcm(tmp_path, check):
    data = with_delay(with_delay(DATA, "1.1", "1.8709E-10"), "0.9", "1.998E-10")
    code, out = check(cace_folder(tmp_path, data), signoff_log(tmp_path))
    assert code == 1
    assert "FAIL" in out and "CACE 187.09 ps" in out


def test_compare_difference():
    verdict, difference = cace_delay.compare(204.0, 200.0, 1.1, 0.02)
    assert verdict
    assert difference == pytest.approx(0.02)


def test_compare_needs_positive_signoff():
    with pytest.raises(CheckError, match="not positive"):
        cace_delay.compare(200.0, 0.0, 1.1, 0.02)


# CACE run folder
def test_cace_rows(tmp_path):
    rows = cace_delay.cace_delays(cace_folder(tmp_path), COLUMNS)
    assert [vcm for vcm, _ in rows] == [0.7, 0.9, 1.1]
    assert [delay for _, delay in rows] == pytest.approx([199.53, 187.09, 199.8])


def test_datasheet_columns():
    assert cace_delay.datasheet_columns(DATASHEET) == COLUMNS


def test_datasheet_without_delay_variable(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    sheet.write_text(yaml.safe_dump(
        {"parameters": {"delay": {"tool": {"ngspice": {"variables": ["vcm", "sign"]}}}}}))
    with pytest.raises(CheckError, match="no variable delay"):
        cace_delay.datasheet_columns(sheet)


@pytest.mark.parametrize("data,message", [
    (DATA.replace("1.998E-10", "1.998E-1O"), "is not a number"),
    (DATA.replace("1.998E-10", "nan"), "is not a number"),
    (DATA.replace(" 0.002237", ""), "6 values for 7 variables"),
    (DATA.replace(" 0.000631", " 0.000631 0.1"), "8 values for 7 variables"),
    ("\n", "wrote no data row"),
])
def test_bad_data(tmp_path, data, message):
    with pytest.raises(CheckError, match=message):
        cace_delay.cace_delays(cace_folder(tmp_path, data), COLUMNS)


def test_missing_data_file(tmp_path):
    with pytest.raises(CheckError, match="0 data files"):
        cace_delay.cace_delays(cace_folder(tmp_path, data=None), COLUMNS)


def test_missing_run_folder(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        cace_delay.cace_delays(tmp_path / "cace", COLUMNS)


@pytest.mark.parametrize("runs,count", [
    ((), 0),
    (("RUN_2026-12-26_03-46-35", "RUN_2026-12-26_04-10-02"), 2),
])
def test_run_count(tmp_path, runs, count):
    with pytest.raises(CheckError, match=f"holds {count} CACE runs"):
        cace_delay.cace_delays(cace_folder(tmp_path, runs=runs), COLUMNS)


def test_run_without_simulation(tmp_path):
    (tmp_path / "cace" / "RUN_2026-12-26_03-46-35" / "parameters" / "delay").mkdir(parents=True)
    with pytest.raises(CheckError, match="no simulation run"):
        cace_delay.cace_delays(tmp_path / "cace", COLUMNS)


@pytest.mark.parametrize("name,value", [
    ("corner", "ss"),
    ("vdd", "1.08"),
    ("temperature", "125"),
])
def test_wrong_condition(tmp_path, name, value):
    with pytest.raises(CheckError, match=f"{name} is {value}"):
        cace_delay.cace_delays(cace_folder(tmp_path, **{name: value}), COLUMNS)


def test_missing_condition(tmp_path):
    folder = cace_folder(tmp_path)
    conditions = next(folder.glob("RUN_*/parameters/delay/run_0/conditions.yaml"))
    conditions.write_text(yaml.safe_dump({key: value for key, value in CONDITIONS.items() if key != "vdd"}))
    with pytest.raises(CheckError, match="no condition vdd"):
        cace_delay.cace_delays(folder, COLUMNS)


def test_bad_cace_folder_through_main(tmp_path, check):
    code, out = check(cace_folder(tmp_path, corner="ss"), signoff_log(tmp_path))
    assert code == 1
    assert out.startswith("cace_delay: FAIL") and "corner is ss" in out


# Sign-off log
def test_signoff_rows(tmp_path):
    assert cace_delay.signoff_delays(signoff_log(tmp_path)) == [(0.7, 199.53), (0.9, 187.09), (1.1, 199.8)]


def test_signoff_log_with_measure_lines(tmp_path):
    log = LOG.replace("vcm_v = 1.100000e+00\n", "vcm_v               =  1.100000e+00\nvcm_v = 1.1000000000e+00\n")
    assert cace_delay.signoff_delays(signoff_log(tmp_path, log))[-1] == pytest.approx((1.1, 199.8))


def test_missing_log(tmp_path):
    with pytest.raises(CheckError, match="run.log is missing"):
        cace_delay.signoff_delays(signoff_log(tmp_path, log=None))


def test_missing_deck(tmp_path):
    log = signoff_log(tmp_path)
    (tmp_path / "signoff" / "run.sp").unlink()
    with pytest.raises(CheckError, match="run.sp is missing"):
        cace_delay.signoff_delays(log)


@pytest.mark.parametrize("line", [
    "Error: no such vector delay_ps",
    "  error on line 12",
    "Fatal error: simulation aborted",
])
def test_error_line(tmp_path, line):
    log = LOG.replace("sign_ratio = 9.945820e-01\n", f"sign_ratio = 9.945820e-01\n{line}\n")
    with pytest.raises(CheckError, match=re.escape(f"line 8: {line.strip()}")):
        cace_delay.signoff_delays(signoff_log(tmp_path, log))


def test_error_inside_a_line(tmp_path):
    log = LOG.replace("Circuit: transient", "Circuit: transient, no error seen")
    assert len(cace_delay.signoff_delays(signoff_log(tmp_path, log))) == 3


@pytest.mark.parametrize("log,message", [
    (LOG.replace("delay_ps = 1.998000e+02", "delay_ps = 1.99.8e+02"), "is not a number"),
    (LOG.replace("delay_ps = 1.998000e+02", "delay_ps = inf"), "is not a number"),
    (LOG.replace("vcm_v = 7.000000e-01\n", ""), "a delay before any vcm_v"),
    (LOG.replace("delay_ps = 1.870900e+02\n", "delay_ps = 1.870900e+02\ndelay_ps = 1.870900e+02\n"),
     "a delay before any vcm_v"),
    ("Circuit: transient\n", "no delay_ps after a vcm_v"),
])
def test_bad_log(tmp_path, log, message):
    with pytest.raises(CheckError, match=message):
        cace_delay.signoff_delays(signoff_log(tmp_path, log))


def test_two_delays_at_one_vcm(tmp_path):
    log = LOG + "vcm_v = 1.100000e+00\ndelay_ps = 2.010000e+02\n"
    rows = cace_delay.signoff_delays(signoff_log(tmp_path, log))
    with pytest.raises(CheckError, match="2 delays at Vcm = 1.1 V"):
        cace_delay.at_vcm(rows, 1.1, "run.log")


def test_no_delay_at_vcm():
    with pytest.raises(CheckError, match="0 delays at Vcm = 1.0 V"):
        cace_delay.at_vcm([(0.7, 199.53), (1.1, 199.8)], 1.0, "run.log")


@pytest.mark.parametrize("old,new", [
    (".temp 27", ".temp 125"),
    (".temp 27", ".temp -40"),
    ("cornerMOSlv.lib mos_tt", "cornerMOSlv.lib mos_ss"),
    (".param vdd=1.2", ".param vdd=1.08"),
])
def test_deck_at_other_condition(tmp_path, old, new):
    with pytest.raises(CheckError, match="is not the run at tt, 1.2 V and 27 C"):
        cace_delay.signoff_delays(signoff_log(tmp_path, deck=DECK.replace(old, new)))


def test_bad_log_through_main(tmp_path, check):
    log = LOG.replace("vcm_v = 1.100000e+00\n", "Error: measure vcm_v failed\n")
    code, out = check(cace_folder(tmp_path), signoff_log(tmp_path, log))
    assert code == 1
    assert "Error: measure vcm_v failed" in out


# Netlists
def test_devices_in_another_order(tmp_path):
    lines = NETLIST.splitlines()
    shuffled = "\n".join([lines[0], *reversed(lines[1:-1]), lines[-1]]) + "\n"
    assert shuffled != NETLIST
    assert cace_delay.devices(netlist(tmp_path, "a.spice")) == \
        cace_delay.devices(netlist(tmp_path, "b.spice", shuffled))


def test_devices_with_continuation_and_spacing(tmp_path):
    text = NETLIST.replace("XM10 X CLK VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=4 m=1",
                           "xm10  X CLK VSS VSS sg13_lv_nmos\n+ w=0.6u  l=0.5u ng=4 m=1")
    assert cace_delay.devices(netlist(tmp_path, "a.spice")) == \
        cace_delay.devices(netlist(tmp_path, "b.spice", text))


def test_devices_with_another_width(tmp_path):
    text = NETLIST.replace("XM12 BP CLK VDD VDD sg13_lv_pmos w=0.4u", "XM12 BP CLK VDD VDD sg13_lv_pmos w=0.5u")
    assert text != NETLIST
    assert cace_delay.devices(netlist(tmp_path, "a.spice")) != \
        cace_delay.devices(netlist(tmp_path, "b.spice", text))


@pytest.mark.parametrize("text,message", [
    (".subckt te_comparator VDD VSS CLK INP INN OUTP OUTN\n.ends\n", "holds no device"),
    ("+ w=0.4u\n" + NETLIST, "continues nothing"),
])
def test_bad_netlist(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        cace_delay.devices(netlist(tmp_path, "a.spice", text))


def test_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        cace_delay.devices(tmp_path / "a.spice")


def test_netlists_differ_through_main(tmp_path, check):
    block = netlist(tmp_path, "other.spice", NETLIST.replace("ng=8", "ng=4"))
    code, out = check(cace_folder(tmp_path), signoff_log(tmp_path), block=block)
    assert code == 1
    assert "hold different devices" in out
