"""ngspice runs of the primitive bench decks on a given cell netlist, as sign-off runs them."""
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = ROOT / "build" / "primitives"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def schematic(cell):
    path = PRIMITIVES / cell / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make primitives first")
    return path.read_text()


def simulate(folder, deck, cells, corner="mos_tt", vdd=1.2):
    folder.mkdir()
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text(cells)

    # The deck's title stays first, and the models, supply and cells go in below it.
    title, body = deck.split("\n", 1)
    header = [f".lib cornerMOSlv.lib {corner}", f".param vdd={vdd}", ".include cells.spice"]
    (folder / "run.sp").write_text("\n".join([title, *header, body]))

    # PDK names another kit on this machine, and the kit's .spiceinit reads it.
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def figures(done, name, count):
    log = done.stdout + done.stderr
    failure = re.compile(r"^\s*(error|fatal)\b|aborted|interrupted due to error|unable to", re.I)
    errors = [line for line in log.splitlines() if failure.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {done.returncode}: {errors[:3]}")
    values = []
    for line in log.splitlines():
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[1]):
            raise BenchError(f"{name} is not a number: {line.strip()}")
        values.append(float(match[1]))
    if len(values) != count:
        raise BenchError(f"{len(values)} values of {name} for {count} cases")
    return values
