"""The CI form of the datasheet: one parameter at one condition, written beside the templates."""
import argparse
import os
import sys

import yaml


def narrow(sheet, parameter, conditions, root):
    if parameter not in sheet.get("parameters", {}):
        raise ValueError(f"the datasheet has no parameter {parameter}")
    kept = dict(sheet["parameters"][parameter])
    kept["conditions"] = dict(kept.get("conditions") or {})
    for name, value in conditions.items():
        known = name in kept["conditions"] or name in sheet.get("default_conditions", {})
        if not known:
            raise ValueError(f"{parameter} has no condition {name}")
        spec = dict(kept["conditions"].get(name) or sheet["default_conditions"][name])
        for key in ("minimum", "typical", "maximum", "step", "stepsize"):
            spec.pop(key, None)
        spec["enumerate"] = [value]
        kept["conditions"][name] = spec
    result = dict(sheet)
    result["parameters"] = {parameter: kept}
    result["paths"] = dict(sheet["paths"], root=root)
    return result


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
    parser.add_argument("--condition", type=condition, action="append", default=[])
    arguments = parser.parse_args()

    with open(arguments.datasheet) as stream:
        sheet = yaml.safe_load(stream)
    root = os.path.join(os.path.dirname(os.path.abspath(arguments.datasheet)), sheet["paths"]["root"])
    root = os.path.relpath(root, os.path.dirname(os.path.abspath(arguments.out)))
    try:
        result = narrow(sheet, arguments.parameter, dict(arguments.condition), root)
    except ValueError as error:
        sys.exit(f"narrow.py: {error}")
    with open(arguments.out, "w") as stream:
        yaml.safe_dump(result, stream, sort_keys=False, allow_unicode=True)


if __name__ == "__main__":
    main()
