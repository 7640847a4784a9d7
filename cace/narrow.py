"""A narrowed datasheet for CI and quick runs: one parameter at the conditions given."""
import argparse
import os
import sys

import yaml


def narrow(sheet, parameter, conditions, root, without_script=False):
    if parameter not in sheet.get("parameters", {}):
        raise ValueError(f"the datasheet has no parameter {parameter}")
    kept = dict(sheet["parameters"][parameter])
    kept["conditions"] = dict(kept.get("conditions") or {})
    for name, value in conditions.items():
        known = name in kept["conditions"] or name in sheet.get("default_conditions", {})
        if not known:
            raise ValueError(f"{parameter} has no condition {name}")
        values = value if isinstance(value, list) else [value]
        if not values:
            raise ValueError(f"{parameter}: the condition {name} is given no value")
        spec = dict(kept["conditions"].get(name) or sheet["default_conditions"][name])
        for key in ("minimum", "typical", "maximum", "step", "stepsize"):
            spec.pop(key, None)
        spec["enumerate"] = values
        kept["conditions"][name] = spec
    if without_script:
        kept = drop_script(kept, parameter)
    result = dict(sheet)
    result["parameters"] = {parameter: kept}
    result["paths"] = dict(sheet["paths"], root=root)
    return result


def drop_script(kept, parameter):
    """The parameter without its script and the rows the script fills. If no row is left, each
    variable is printed instead."""
    tool = dict(kept.get("tool", {}).get("ngspice") or {})
    if "script" not in tool:
        raise ValueError(f"{parameter} has no script")
    dropped = set(tool.pop("script_variables", None) or [])
    tool.pop("script")
    spec = {name: row for name, row in (kept.get("spec") or {}).items() if name not in dropped}
    if not spec:
        spec = {name: {"display": name, "typical": {"value": "any"}}
                for name in tool.get("variables") or [] if name is not None}
    if not spec:
        raise ValueError(f"{parameter} has no variable to print without its script")
    return dict(kept, tool=dict(kept["tool"], ngspice=tool), spec=spec)


def condition(text):
    name, _, value = text.partition("=")
    if not name or not value:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=VALUE")
    try:
        return name, yaml.safe_load(value)
    except yaml.YAMLError:
        raise argparse.ArgumentTypeError(f"{text} has no readable value") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("datasheet")
    parser.add_argument("out")
    parser.add_argument("--parameter", required=True)
    parser.add_argument("--condition", type=condition, action="append", default=[],
                        help="NAME=VALUE, or NAME=[VALUE, ...] for several")
    parser.add_argument("--without-script", action="store_true",
                        help="leave out the post-processing script, for fewer samples than it needs")
    arguments = parser.parse_args()

    with open(arguments.datasheet) as stream:
        sheet = yaml.safe_load(stream)
    root = os.path.join(os.path.dirname(os.path.abspath(arguments.datasheet)), sheet["paths"]["root"])
    root = os.path.relpath(root, os.path.dirname(os.path.abspath(arguments.out)))
    try:
        result = narrow(sheet, arguments.parameter, dict(arguments.condition), root, arguments.without_script)
    except ValueError as error:
        sys.exit(f"narrow.py: {error}")
    with open(arguments.out, "w") as stream:
        yaml.safe_dump(result, stream, sort_keys=False, allow_unicode=True)


if __name__ == "__main__":
    main()
