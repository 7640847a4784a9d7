"""A comparator's CACE datasheet made from another's, with the keys of a changes file replaced."""
import argparse
import os
import sys

import yaml


def merge(base, changes, where="changes"):
    """base with every key of changes replaced; mappings are merged key by key, and a key that the
    base lacks is refused, so that a misspelt key cannot add a row of its own."""
    if not isinstance(changes, dict):
        raise ValueError(f"{where} is not a mapping")
    result = dict(base)
    for key, value in changes.items():
        if key not in base:
            raise ValueError(f"{where}: {key} is not a key of the base datasheet")
        if isinstance(value, dict) and isinstance(base[key], dict):
            result[key] = merge(base[key], value, f"{where}.{key}")
        else:
            result[key] = value
    return result


def read(path):
    try:
        with open(path) as stream:
            text = yaml.safe_load(stream)
    except OSError as error:
        raise ValueError(f"{path} cannot be read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise ValueError(f"{path} is not readable YAML: {error}") from None
    if not isinstance(text, dict):
        raise ValueError(f"{path} is not a mapping")
    return text


def variant(base_path, changes_path, out):
    base = read(base_path)
    changes = read(changes_path)
    if "paths" in changes and "root" in changes["paths"]:
        raise ValueError(f"{changes_path}: paths.root follows the written file and cannot be changed")
    sheet = merge(base, changes)

    # The root stays the project's, seen from where the file is written
    root = os.path.join(os.path.dirname(os.path.abspath(base_path)), base["paths"]["root"])
    sheet["paths"] = dict(sheet["paths"], root=os.path.relpath(root, os.path.dirname(os.path.abspath(out))))
    return sheet


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("base")
    parser.add_argument("changes")
    parser.add_argument("out")
    arguments = parser.parse_args()
    try:
        sheet = variant(arguments.base, arguments.changes, arguments.out)
    except ValueError as error:
        sys.exit(f"variant.py: {error}")
    with open(arguments.out, "w") as stream:
        stream.write(f"# Written by cace/variant.py from {arguments.base} and {arguments.changes}: do not edit\n")
        yaml.safe_dump(sheet, stream, sort_keys=False)


if __name__ == "__main__":
    main()
