"""CACE's post-processing scripts and the narrowed datasheet."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_stats = load(ROOT / "cace" / "scripts" / "offset_stats.py")
common_mode_range = load(ROOT / "cace" / "scripts" / "common_mode_range.py")
narrow = load(ROOT / "cace" / "narrow.py")

CONDITIONS = {"corner": "tt", "vdd": "1.2", "temperature": "27", "vcm": "1.1"}


# Offset statistics
def test_offset_symmetric_samples():
    a = 2e-3
    result = offset_stats.postprocess({"offset": [a] * 15 + [-a] * 15}, CONDITIONS)
    sigma = a * math.sqrt(30 / 29)
    assert result["offset_mean"] == pytest.approx([0.0], abs=1e-15)
    assert result["offset_sigma"] == pytest.approx([sigma])
    assert result["offset_low"] == pytest.approx([-3 * sigma])
    assert result["offset_high"] == pytest.approx([3 * sigma])


def test_offset_shifted_samples():
    # 1 to 30 mV: mean 15.5 mV, sum of squared deviations 2247.5 mV^2 over 29
    values = [k * 1e-3 for k in range(1, 31)]
    result = offset_stats.postprocess({"offset": values}, CONDITIONS)
    sigma = math.sqrt(2247.5 / 29) * 1e-3
    assert result["offset_mean"] == pytest.approx([15.5e-3])
    assert result["offset_sigma"] == pytest.approx([sigma])
    assert result["offset_low"] == pytest.approx([15.5e-3 - 3 * sigma])
    assert result["offset_high"] == pytest.approx([15.5e-3 + 3 * sigma])


def test_offset_keys():
    result = offset_stats.postprocess({"offset": [1e-3] * 30}, CONDITIONS)
    assert set(result) == {"offset_sigma", "offset_mean", "offset_low", "offset_high"}
    assert all(len(value) == 1 for value in result.values())
    assert result["offset_sigma"] == [0.0]


@pytest.mark.parametrize("results,message", [
    ({"offset": [1e-3] * 29}, "29 offset samples"),
    ({"offset": [1e-3] * 31}, "31 offset samples"),
    ({"offset": []}, "0 offset samples"),
    ({}, "no offset samples"),
    ({"sign": [1e-3] * 30}, "no offset samples"),
    ({"offset": [1e-3] * 29 + [math.nan]}, "not a number"),
    ({"offset": [math.inf] + [1e-3] * 29}, "not a number"),
])
def test_offset_bad_samples(results, message):
    with pytest.raises(ValueError, match=message):
        offset_stats.postprocess(results, CONDITIONS)


# Common-mode range
VCM = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
GOOD_DELAY, SLOW_DELAY = 200e-12, 500e-12
GOOD_SIGN, BAD_SIGN = 0.99, 0.1


def search(passing, vcm=VCM):
    """A search run from a string of '+' (passing) and '-' (slow) points."""
    assert len(passing) == len(vcm)
    delay = [GOOD_DELAY if mark == "+" else SLOW_DELAY for mark in passing]
    return {"vcm": list(vcm), "delay": delay, "sign": [GOOD_SIGN] * len(vcm)}


def cmr(results, vdd="1.2"):
    result = common_mode_range.postprocess(results, {"vdd": vdd})
    assert all(len(value) == 1 for value in result.values())
    return result["cmr_low"][0], result["cmr_high"][0], result["cmr_headroom"][0]


def test_cmr_middle_run():
    low, high, headroom = cmr(search("---+++++--"))
    assert (low, high) == (0.6, 1.0)
    assert headroom == pytest.approx(0.2)


def test_cmr_all_passing():
    low, high, headroom = cmr(search("++++++++++"))
    assert (low, high) == (0.3, 1.2)
    assert headroom == pytest.approx(0.0)


def test_cmr_headroom_follows_vdd():
    _, _, headroom = cmr(search("---+++++--"), vdd="1.32")
    assert headroom == pytest.approx(0.32)


@pytest.mark.parametrize("index,delay,expected", [
    (0, 350e-12, (0.3, 1.2)),
    (0, 350.1e-12, (0.4, 1.2)),
    (9, 350e-12, (0.3, 1.2)),
    (9, 350.1e-12, (0.3, 1.1)),
])
def test_cmr_delay_limit(index, delay, expected):
    results = search("++++++++++")
    results["delay"][index] = delay
    assert cmr(results)[:2] == expected


@pytest.mark.parametrize("sign,expected", [
    (0.5, (0.3, 1.2)),
    (0.49, (0.3, 1.1)),
])
def test_cmr_sign_limit(sign, expected):
    results = search("++++++++++")
    results["sign"][9] = sign
    assert cmr(results)[:2] == expected


def test_cmr_sign_splits_run():
    results = search("++++++++++")
    results["sign"][3] = BAD_SIGN
    assert cmr(results)[:2] == (0.7, 1.2)


@pytest.mark.parametrize("passing,expected", [
    ("++++-++---", (0.3, 0.6)),
    ("++--++++--", (0.7, 1.0)),
    ("-++--+++++", (0.8, 1.2)),
    ("+++++-+++-", (0.3, 0.7)),
])
def test_cmr_longest_run(passing, expected):
    assert cmr(search(passing))[:2] == expected


@pytest.mark.parametrize("passing,expected", [
    ("+++----+++", (0.3, 0.5)),
    ("-++-++----", (0.4, 0.5)),
    ("-+-+-+-+-+", (0.4, 0.4)),
])
def test_cmr_tie_takes_lower(passing, expected):
    assert cmr(search(passing))[:2] == expected


def test_cmr_no_passing_point():
    low, high, headroom = cmr(search("----------"))
    assert (low, high) == (1.2, 0.3)
    assert headroom == pytest.approx(0.9)


def test_cmr_single_point():
    assert cmr({"vcm": [0.7], "delay": [GOOD_DELAY], "sign": [GOOD_SIGN]})[:2] == (0.7, 0.7)


def without(results, key):
    return {name: value for name, value in results.items() if name != key}


@pytest.mark.parametrize("results,conditions,message", [
    ({**search("++++++++++"), "delay": [GOOD_DELAY] * 9}, {"vdd": "1.2"}, "10 Vcm, 9 delay and 10 sign"),
    ({**search("++++++++++"), "sign": [GOOD_SIGN] * 11}, {"vdd": "1.2"}, "10 Vcm, 10 delay and 11 sign"),
    ({"vcm": [], "delay": [], "sign": []}, {"vdd": "1.2"}, "0 Vcm"),
    (search("++++++++++", vcm=VCM[::-1]), {"vdd": "1.2"}, "do not rise"),
    (search("++++++++++", vcm=VCM[:4] + VCM[3:9]), {"vdd": "1.2"}, "do not rise"),
    (without(search("++++++++++"), "sign"), {"vdd": "1.2"}, "lacks 'sign'"),
    (without(search("++++++++++"), "vcm"), {"vdd": "1.2"}, "lacks 'vcm'"),
    (search("++++++++++"), {"corner": "tt"}, "lacks 'vdd'"),
    ({**search("++++++++++"), "delay": [GOOD_DELAY] * 9 + [math.nan]}, {"vdd": "1.2"}, "not a number"),
    ({**search("++++++++++"), "vcm": VCM[:9] + [math.nan]}, {"vdd": "1.2"}, "not a number"),
])
def test_cmr_bad_run(results, conditions, message):
    with pytest.raises(ValueError, match=message):
        common_mode_range.postprocess(results, conditions)


# Narrowed datasheet
def sheet():
    return {
        "name": "te_comparator",
        "paths": {"root": "..", "templates": "build/cace/templates", "scripts": "cace/scripts"},
        "default_conditions": {
            "corner": {"display": "Corner", "enumerate": ["tt", "ss", "ff"]},
            "vdd": {"display": "VDD", "unit": "V", "enumerate": [1.08, 1.2, 1.32]},
            "temperature": {"display": "Temp", "minimum": -40, "typical": 27, "maximum": 125},
        },
        "parameters": {
            "delay": {
                "display": "Delay",
                "tool": {"ngspice": {"template": "transient.sch", "variables": ["vcm", "delay"]}},
                "conditions": {
                    "vcm_points": {"display": "Vcm points", "enumerate": [5]},
                    "iterations": {"display": "Seed", "minimum": 1, "maximum": 30,
                                   "step": "linear", "stepsize": 1},
                },
            },
            "energy": {
                "display": "Energy",
                "conditions": {"corner": {"enumerate": ["tt"]}},
            },
        },
    }


def test_narrow_keeps_one_parameter():
    result = narrow.narrow(sheet(), "delay", {"vcm_points": 3}, "../..")
    assert list(result["parameters"]) == ["delay"]
    delay = result["parameters"]["delay"]
    assert delay["display"] == "Delay"
    assert delay["tool"] == sheet()["parameters"]["delay"]["tool"]
    assert delay["conditions"]["vcm_points"] == {"display": "Vcm points", "enumerate": [3]}
    assert delay["conditions"]["iterations"] == sheet()["parameters"]["delay"]["conditions"]["iterations"]
    assert result["default_conditions"] == sheet()["default_conditions"]
    assert result["name"] == "te_comparator"


def test_narrow_default_condition():
    result = narrow.narrow(sheet(), "delay", {"corner": "tt", "vdd": 1.2}, "..")
    conditions = result["parameters"]["delay"]["conditions"]
    assert conditions["corner"] == {"display": "Corner", "enumerate": ["tt"]}
    assert conditions["vdd"] == {"display": "VDD", "unit": "V", "enumerate": [1.2]}
    assert result["default_conditions"]["vdd"]["enumerate"] == [1.08, 1.2, 1.32]


def test_narrow_parameter_condition_before_default():
    result = narrow.narrow(sheet(), "energy", {"corner": "ss"}, "..")
    assert result["parameters"]["energy"]["conditions"]["corner"] == {"enumerate": ["ss"]}


@pytest.mark.parametrize("parameter,name,value,expected", [
    ("delay", "iterations", 1, {"display": "Seed", "enumerate": [1]}),
    ("delay", "temperature", 27, {"display": "Temp", "enumerate": [27]}),
])
def test_narrow_drops_range_keys(parameter, name, value, expected):
    result = narrow.narrow(sheet(), parameter, {name: value}, "..")
    assert result["parameters"][parameter]["conditions"][name] == expected


def test_narrow_leaves_sheet_alone():
    original = sheet()
    narrow.narrow(original, "delay", {"vdd": 1.2, "iterations": 1}, "../..")
    assert original == sheet()


def test_narrow_root():
    result = narrow.narrow(sheet(), "delay", {}, "../../..")
    assert result["paths"] == {"root": "../../..", "templates": "build/cace/templates",
                               "scripts": "cace/scripts"}


def test_narrow_several_values():
    result = narrow.narrow(sheet(), "delay", {"iterations": [1, 2, 3]}, "..")
    assert result["parameters"]["delay"]["conditions"]["iterations"] == {"display": "Seed", "enumerate": [1, 2, 3]}


def test_narrow_condition_value():
    assert narrow.condition("iterations=[1, 2, 3]") == ("iterations", [1, 2, 3])
    assert narrow.condition("corner=tt") == ("corner", "tt")
    assert narrow.condition("vdd=1.2") == ("vdd", 1.2)


# Narrowed datasheet without its script
def offset_sheet():
    return {
        "name": "dt_comparator",
        "paths": {"root": ".."},
        "default_conditions": {"corner": {"display": "Corner", "enumerate": ["tt", "ss"]}},
        "parameters": {
            "offset": {
                "spec": {"offset_sigma": {"maximum": {"value": 8}}, "offset_mean": {"typical": {"value": "any"}}},
                "tool": {"ngspice": {"template": "offset.sch", "collate": "iterations", "variables": ["offset"],
                                     "script": "offset_stats.py",
                                     "script_variables": ["offset_sigma", "offset_mean"]}},
                "conditions": {"iterations": {"minimum": 1, "maximum": 30, "step": "linear", "stepsize": 1}},
            },
            "cmr": {
                "spec": {"delay": {"maximum": {"value": 350}}, "cmr_low": {"maximum": {"value": 0.7}}},
                "tool": {"ngspice": {"template": "transient.sch", "variables": ["vcm", "delay", None],
                                     "script": "common_mode_range.py", "script_variables": ["cmr_low"]}},
            },
        },
    }


def test_narrow_without_script_prints_the_samples():
    result = narrow.narrow(offset_sheet(), "offset", {"iterations": [1, 2, 3]}, "..", without_script=True)
    offset = result["parameters"]["offset"]
    assert offset["tool"]["ngspice"] == {"template": "offset.sch", "collate": "iterations", "variables": ["offset"]}
    assert offset["spec"] == {"offset": {"display": "offset", "typical": {"value": "any"}}}
    assert offset["conditions"]["iterations"] == {"enumerate": [1, 2, 3]}


def test_narrow_without_script_keeps_other_rows():
    result = narrow.narrow(offset_sheet(), "cmr", {}, "..", without_script=True)
    assert result["parameters"]["cmr"]["spec"] == {"delay": {"maximum": {"value": 350}}}
    assert "script" not in result["parameters"]["cmr"]["tool"]["ngspice"]


def test_narrow_with_script_keeps_it():
    result = narrow.narrow(offset_sheet(), "offset", {"iterations": 1}, "..")
    assert result["parameters"]["offset"]["tool"] == offset_sheet()["parameters"]["offset"]["tool"]
    assert result["parameters"]["offset"]["spec"] == offset_sheet()["parameters"]["offset"]["spec"]


@pytest.mark.parametrize("parameter,conditions,without_script,message", [
    ("delay", {}, True, "delay has no script"),
    ("delay", {"iterations": []}, False, "the condition iterations is given no value"),
])
def test_narrow_refuses(parameter, conditions, without_script, message):
    with pytest.raises(ValueError, match=message):
        narrow.narrow(sheet(), parameter, conditions, "..", without_script=without_script)


@pytest.mark.parametrize("parameter,conditions,message", [
    ("noise", {}, "no parameter noise"),
    ("delay", {"vcm": 1.1}, "delay has no condition vcm"),
    ("energy", {"vcm_points": 3}, "energy has no condition vcm_points"),
])
def test_narrow_unknown(parameter, conditions, message):
    with pytest.raises(ValueError, match=message):
        narrow.narrow(sheet(), parameter, conditions, "..")
