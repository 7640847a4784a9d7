"""cace/derive.tcl on the project's benches and cell, and on broken copies of them."""
import re
import subprocess
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
DERIVE = ROOT / "cace" / "derive.tcl"
BENCHES = ROOT / "benches"
CELL = ROOT / "blocks" / "te_comparator" / "te_comparator.sch"
SIZES = ROOT / "blocks" / "te_comparator" / "sizes.tcl"
COMPARATORS = ["te_comparator", "dt_comparator"]

SEARCH = ["--condition", "vcm_low", "--condition", "vcm_top", "--condition", "vcm_points"]
OFFSET = ["--mismatch", "--condition", "vcm"]
# the options of each bench in the Makefile's rules
OPTIONS = {"transient": SEARCH, "kickback": SEARCH, "leakage": SEARCH, "offset": OFFSET}

# CACE variable of each printed figure; the _ratio of sign_ratio is part of its name, not a unit
VARIABLES = {
    "vcm_v": "vcm", "delay_ps": "delay", "sign_ratio": "sign", "energy_fj": "energy",
    "energy_clk_fj": "energy_clk", "t_window_ps": "t_window", "b_diff_mv": "b_diff",
    "kickback_mv": "kickback", "kickback_diff_mv": "kickback_diff", "idd_ua": "idd",
    "idd_clk_high_ua": "idd_clk_high", "offset_mv": "offset",
}


def derive(*arguments):
    return subprocess.run(["tclsh", str(DERIVE), *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def derive_bench(bench, out, *options):
    done = derive("bench", bench, out, *options)
    assert done.returncode == 0, done.stderr
    return out.read_text(), out.with_suffix(".columns").read_text().split()


def derive_fails(*arguments):
    done = derive(*arguments)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stderr.startswith("derive.tcl: "), done.stderr
    return done.stderr


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    out = tmp_path_factory.mktemp("transient") / "transient.sch"
    return derive_bench(BENCHES / "transient.sch", out, *SEARCH)


# Bench on the real transient bench
@pytest.mark.parametrize("line", [
    "C {te_comparator.sym} ",
    ".lib cornerMOSlv.lib mos_CACE\\{corner\\}\n",
    ".param vdd=CACE\\{vdd\\}\n",
    ".temp CACE\\{temperature\\}\n",
    ".option seed=CACE\\{iterations=1\\}\n",
    ".include CACE\\{DUT_path\\}\n",
    "vcm_low=CACE\\{vcm_low=0.7\\}",
    "vcm_top=CACE\\{vcm_top=0.1\\}",
    "vcm_points=CACE\\{vcm_points=3\\}",
])
def test_bench_substitutions(transient, line):
    text, _ = transient
    assert text.count(line) == 1


@pytest.mark.parametrize("line", [
    "blocks/te_comparator/te_comparator.sym",
    "mos_tt",
    "_mismatch",
    ".param vdd=1.2",
])
def test_bench_originals_gone(transient, line):
    text, _ = transient
    assert line not in text


def test_bench_columns(transient):
    text, columns = transient
    prints = re.findall(r"^\s*print\s+(.*)$", text, re.M)
    assert len(prints) == 1
    assert columns == prints[0].split()
    assert columns[:3] == ["vcm_v", "delay_ps", "sign_ratio"]


def test_bench_echo_row(transient):
    text, columns = transient
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.lstrip().startswith("print "))
    assert lines[index + 1] == "  let cace_delay_ps = delay_ps*1e-12"

    echo = next(i for i in range(index, len(lines)) if lines[i].lstrip().startswith("echo "))
    assert all(line.lstrip().startswith("let cace_") for line in lines[index + 1:echo])
    match = re.fullmatch(r"\s*echo (.*) >> CACE\\\{simpath\\\}/CACE\\\{filename\\\}_CACE\\\{N\\\}\.data",
                         lines[echo])
    assert match, lines[echo]

    # each value is the figure itself or its scaled copy, in print order
    scaled = dict(re.findall(r"^\s*let cace_(\w+) = (\w+\*\S+)$", "\n".join(lines[index + 1:echo]), re.M))
    values = match[1].split()
    assert len(values) == len(columns)
    for name, value in zip(columns, values):
        assert value == (f"$&cace_{name}" if name in scaled else f"$&{name}")
    assert "$&vcm_v" in values and "$&sign_ratio" in values


@pytest.mark.parametrize("bench,options,name,scale", [
    ("transient", SEARCH, "delay_ps", "1e-12"),
    ("transient", SEARCH, "t_window_ps", "1e-12"),
    ("transient", SEARCH, "b_diff_mv", "1e-3"),
    ("kickback", SEARCH, "kickback_mv", "1e-3"),
    ("leakage", SEARCH, "idd_ua", "1e-6"),
    ("offset", OFFSET, "offset_mv", "1e-3"),
])
def test_bench_scales(tmp_path, bench, options, name, scale):
    text, _ = derive_bench(BENCHES / f"{bench}.sch", tmp_path / f"{bench}.sch", *options)
    assert f"let cace_{name} = {name}*{scale}\n" in text


def test_bench_mismatch(tmp_path):
    text, _ = derive_bench(BENCHES / "transient.sch", tmp_path / "transient.sch", "--mismatch", *SEARCH)
    assert ".lib cornerMOSlv.lib mos_CACE\\{corner\\}_mismatch\n" in text
    assert text.count("cornerMOSlv.lib") == 1


def test_offset_bench(tmp_path):
    text, columns = derive_bench(BENCHES / "offset.sch", tmp_path / "offset.sch", *OFFSET)
    assert columns == ["offset_mv"]
    assert ".lib cornerMOSlv.lib mos_CACE\\{corner\\}_mismatch\n" in text
    assert ".param vcm=CACE\\{vcm=1.1\\}" in text


# Bench on broken copies
def edited(tmp_path, old, new):
    text = (BENCHES / "transient.sch").read_text()
    assert old in text
    bench = tmp_path / "transient.sch"
    bench.write_text(text.replace(old, new, 1))
    return bench


PRINT = "  print vcm_v delay_ps sign_ratio energy_fj energy_clk_fj t_window_ps b_diff_mv\n"


@pytest.mark.parametrize("old,new,message", [
    (PRINT, PRINT + "  print vcm_v\n", "2 print lines"),
    (PRINT, "", "0 print lines"),
    (PRINT, "  print v(outp)\n", "v(outp), which is not a plain vector name"),
    (".lib cornerMOSlv.lib mos_tt\n", "", ".lib cornerMOSlv.lib mos_tt: found 0 times"),
    (".lib cornerMOSlv.lib mos_tt\n", ".lib cornerMOSlv.lib mos_ss\n", "found 0 times"),
    (".param vdd=1.2\n", ".param vdd=\\{1.2\\}\n", "the line .param vdd: found 0 times"),
    ("C {blocks/te_comparator/te_comparator.sym}", "C {te_comparator.sym}", "the comparator symbol"),
])
def test_bench_broken(tmp_path, old, new, message):
    out = tmp_path / "out" / "transient.sch"
    stderr = derive_fails("bench", edited(tmp_path, old, new), out, *SEARCH)
    assert message in stderr
    assert not out.exists()


SYMBOL = "C {blocks/te_comparator/te_comparator.sym} 400 -200 0 0 {name=xdut}\n"
SECOND = SYMBOL.replace("te_comparator", "dt_comparator").replace("xdut", "xdut2")


@pytest.mark.parametrize("cell", [[], ["--cell", "dt_comparator"]])
@pytest.mark.parametrize("new,count", [("", 0), (SYMBOL + SECOND, 2)])
def test_bench_needs_one_comparator(tmp_path, cell, new, count):
    out = tmp_path / "out" / "transient.sch"
    stderr = derive_fails("bench", edited(tmp_path, SYMBOL, new), out, *cell, *SEARCH)
    assert f"the comparator symbol: found {count} times, not once" in stderr
    assert not out.exists()


@pytest.mark.parametrize("name", ["vcm_high", "vcm", "vdd", "vcm_start"])
def test_condition_without_plain_value(tmp_path, name):
    stderr = derive_fails("bench", BENCHES / "transient.sch", tmp_path / "transient.sch",
                          "--condition", name)
    assert f"a plain .param value of {name}: found 0 times" in stderr


@pytest.mark.parametrize("arguments,message", [
    (["bench", BENCHES / "transient.sch"], "usage"),
    (["bench", BENCHES / "transient.sch", "out.sch", "--condition"], "--condition needs a name"),
    (["bench", BENCHES / "missing.sch", "out.sch"], "missing.sch is missing"),
    (["bench", BENCHES / "transient.sch", "out.sch", "--cell"], "--cell needs a name"),
    (["bench", BENCHES / "transient.sch", "out.sch", "--cell", "blocks/dt_comparator"],
     "--cell blocks/dt_comparator is not a plain cell name"),
    (["schematic", CELL, SIZES], "usage"),
    (["layout"], "usage"),
])
def test_bad_arguments(arguments, message):
    assert message in derive_fails(*arguments)


# Bench for the double-tail comparator
@pytest.mark.parametrize("bench", list(OPTIONS))
def test_bench_cell(tmp_path, bench):
    te, te_columns = derive_bench(BENCHES / f"{bench}.sch", tmp_path / "te" / f"{bench}.sch", *OPTIONS[bench])
    dt, dt_columns = derive_bench(BENCHES / f"{bench}.sch", tmp_path / "dt" / f"{bench}.sch",
                                  "--cell", "dt_comparator", *OPTIONS[bench])
    assert dt.count("C {dt_comparator.sym} ") == 1
    assert "te_comparator" not in dt
    assert dt_columns == te_columns
    assert dt == te.replace("C {te_comparator.sym} ", "C {dt_comparator.sym} ")


REPLICA = 'C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mreplica l=0.13u w="tcleval([set te_comparator::M8_w]u)"}\n'


def test_bench_cell_named_in_sizes(tmp_path):
    out = tmp_path / "out" / "transient.sch"
    bench = edited(tmp_path, SYMBOL, SYMBOL + REPLICA)
    stderr = derive_fails("bench", bench, out, "--cell", "dt_comparator", *SEARCH)
    assert "transient.sch: te_comparator is still named after its symbol is replaced by dt_comparator" in stderr
    assert not out.exists()


def test_bench_cell_named_in_a_node(tmp_path):
    bench = edited(tmp_path, "v(xdut.clk1)", "v(xdut.te_comparator_clk1)")
    stderr = derive_fails("bench", bench, tmp_path / "out.sch", "--cell", "dt_comparator", *SEARCH)
    assert "te_comparator is still named" in stderr


# Schematic
def sizes(path=SIZES):
    return dict(re.findall(r"^\s*variable (\w+) (\S+)$", path.read_text(), re.M))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    out = tmp_path_factory.mktemp("schematic") / "te_comparator.sch"
    done = derive("schematic", CELL, SIZES, out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def test_schematic_has_no_tcleval(schematic):
    assert "tcleval" not in schematic


def test_schematic_m12(schematic):
    assert "{name=M12 l=0.13u w=0.4u ng=1 m=1 " in schematic


def check_device(schematic, values, device):
    length, width, fingers = (values[f"{device}_{key}"] for key in ("l", "w", "nf"))
    total = f"{float(width) * int(fingers):.4g}"
    assert f"{{name={device} l={length}u w={total}u ng={fingers} " in schematic


@pytest.mark.parametrize("device", sorted({name.rsplit("_", 1)[0] for name in sizes()}))
def test_schematic_sizes(schematic, device):
    check_device(schematic, sizes(), device)


DT_CELL = ROOT / "blocks" / "dt_comparator" / "dt_comparator.sch"
DT_SIZES = ROOT / "blocks" / "dt_comparator" / "sizes.tcl"


@pytest.fixture(scope="module")
def dt_schematic(tmp_path_factory):
    out = tmp_path_factory.mktemp("dt_schematic") / "dt_comparator.sch"
    done = derive("schematic", DT_CELL, DT_SIZES, out)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def test_dt_schematic_has_no_tcleval(dt_schematic):
    assert "tcleval" not in dt_schematic
    assert len(dt_schematic.splitlines()) == len(DT_CELL.read_text().splitlines())


@pytest.mark.parametrize("device", sorted({name.rsplit("_", 1)[0] for name in sizes(DT_SIZES)}))
def test_dt_schematic_sizes(dt_schematic, device):
    check_device(dt_schematic, sizes(DT_SIZES), device)


def test_schematic_keeps_the_rest(schematic):
    original = CELL.read_text().splitlines()
    derived = schematic.splitlines()
    assert len(derived) == len(original)
    for before, after in zip(original, derived):
        if "tcleval" not in before:
            assert after == before


def test_sizes_missing_a_variable(tmp_path):
    text = SIZES.read_text()
    assert "    variable M12_w 0.4\n" in text
    broken = tmp_path / "sizes.tcl"
    broken.write_text(text.replace("    variable M12_w 0.4\n", ""))
    out = tmp_path / "te_comparator.sch"
    stderr = derive_fails("schematic", CELL, broken, out)
    assert "te_comparator::M12_w" in stderr
    assert not out.exists()


def test_sizes_run_in_a_safe_interpreter(tmp_path):
    marker = tmp_path / "marker"
    broken = tmp_path / "sizes.tcl"
    broken.write_text(SIZES.read_text() + f"\nexec touch {marker}\n")
    stderr = derive_fails("schematic", CELL, broken, tmp_path / "te_comparator.sch")
    assert "sizes.tcl" in stderr
    assert not marker.exists()


def test_unquoted_tcleval(tmp_path):
    cell = tmp_path / "cell.sch"
    cell.write_text("C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=tcleval(0.13u) w=1u}\n")
    stderr = derive_fails("schematic", cell, SIZES, tmp_path / "out.sch")
    assert "a tcleval is left" in stderr


# Datasheet against the derived benches
# The double-tail datasheet is written by make cace-forms with cace/variant.py.
DATASHEETS = {"te_comparator": ROOT / "cace" / "te_comparator.yaml",
              "dt_comparator": ROOT / "build" / "cace" / "dt_comparator" / "dt_comparator.yaml"}


def datasheet(cell):
    return yaml.safe_load(DATASHEETS[cell].read_text())


def ngspice_tools(cell="te_comparator"):
    return {name: parameter["tool"]["ngspice"] for name, parameter in datasheet(cell)["parameters"].items()
            if "ngspice" in parameter.get("tool", {})}


@pytest.fixture(scope="module")
def derived_columns(tmp_path_factory):
    folder = tmp_path_factory.mktemp("templates")
    columns = {}
    for template in {tool["template"] for tool in ngspice_tools().values()}:
        options = OFFSET if template == "offset.sch" else SEARCH
        _, columns[template] = derive_bench(BENCHES / template, folder / template, *options)
    return columns


@pytest.mark.parametrize("parameter", list(ngspice_tools()))
def test_datasheet_variables(derived_columns, parameter):
    tool = ngspice_tools()[parameter]
    columns = derived_columns[tool["template"]]
    variables = tool["variables"]
    assert len(variables) == len(columns), f"{parameter}: {variables} against {columns}"
    for variable, column in zip(variables, columns):
        if variable is not None:
            assert variable == VARIABLES[column], f"{parameter}: {variable} in the column of {column}"


def test_datasheet_delay_variables(derived_columns):
    tool = ngspice_tools()["delay"]
    columns = derived_columns[tool["template"]]
    assert [VARIABLES[column] for column in columns] == tool["variables"]


# The two datasheets
def test_dt_datasheet_has_the_te_rows():
    te, dt = datasheet("te_comparator"), datasheet("dt_comparator")
    assert dt["parameters"] == te["parameters"]
    assert dt["default_conditions"] == te["default_conditions"]
    assert dt["pins"].keys() == te["pins"].keys()
    assert dt["name"] == "dt_comparator"
    assert dt["description"].startswith("Double-tail")


@pytest.mark.parametrize("cell,reset", [("te_comparator", "high"), ("dt_comparator", "low")])
def test_outputs_in_reset(cell, reset):
    pins = datasheet(cell)["pins"]
    for pin in ("OUTP", "OUTN"):
        assert f", {reset} in reset," in pins[pin]["description"]


def test_paths_apart():
    folders = {cell: {key: value for key, value in datasheet(cell)["paths"].items() if value.startswith("build/")}
               for cell in COMPARATORS}
    assert set(folders["te_comparator"]) == set(folders["dt_comparator"]) == {"schematic", "netlist", "templates", "runs"}
    for value in folders["dt_comparator"].values():
        assert value.startswith("build/cace/dt_comparator/")
    for value in folders["te_comparator"].values():
        assert not value.startswith("build/cace/dt_comparator")


# Forms written by make cace-forms
def form(path):
    assert path.exists(), f"{path} is missing: run make cace-forms"
    return path.read_text()


@pytest.mark.parametrize("cell", COMPARATORS)
def test_forms_hold_their_own_symbol(cell):
    sheet = datasheet(cell)
    templates = ROOT / sheet["paths"]["templates"]
    others = [other for other in COMPARATORS if other != cell]
    for template in sorted({tool["template"] for tool in ngspice_tools(cell).values()}):
        text = form(templates / template)
        assert text.count(f"C {{{cell}.sym}} ") == 1, template
        for other in others:
            assert other not in text, f"{template} names {other}"


@pytest.mark.parametrize("cell", COMPARATORS)
def test_forms_schematic(cell):
    folder = ROOT / datasheet(cell)["paths"]["schematic"]
    assert form(folder / f"{cell}.sym") == (ROOT / "blocks" / cell / f"{cell}.sym").read_text()
    text = form(folder / f"{cell}.sch")
    assert "tcleval" not in text
    assert f"{cell}::" not in text

