#!/usr/bin/env python3
"""LVS of built cells against a netlist with the PDK's own KLayout runset (run_lvs.py)."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from spice_lines import KIT_MOS, SpiceError, logical_lines

KIT_SCRIPT = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
RUN_TIMEOUT = 600

# Closing lines of the runset's comparison, written to <layout>.log
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

# Error entries in the report's compact form, M(E B('text'))
ERROR_ENTRY = re.compile(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)")

GOOD_PAIRS = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
DETAIL_LIMIT = 3




class ResultError(Exception):
    pass


# Schematic side
def kit_netlist(text):
    """Our SPICE netlist in the form the runset reads: kit MOS calls as M cards, shorted devices left out.

    The runset's reader makes devices only from M, C, R, Q, L and D cards, and its RF MOS mapping
    purges every layout device whose four terminals sit on one net (purge_devices), so an
    all-bulk dummy can never have a layout partner. The same devices are left out here.
    """
    try:
        lines = logical_lines(text)
    except SpiceError as error:
        raise ResultError(str(error))

    result = []
    for number, line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            result.append(line)
            continue
        models = [index for index, field in enumerate(fields) if field.lower() in KIT_MOS]
        if not models:
            result.append(line)
            continue
        if models != [5] or any("=" in field for field in fields[1:5]):
            raise ResultError("netlist line %d is not a call of a kit MOS with four nodes: %s" % (number, line))
        if len(set(fields[1:5])) == 1:
            continue
        result.append(" ".join(["M" + fields[0][1:]] + fields[1:]))
    return "\n".join(result) + "\n"


def kit_script():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResultError("PDK_ROOT is not set")
    script = Path(pdk_root) / KIT_SCRIPT
    if not script.is_file():
        raise ResultError("no run_lvs.py at %s" % script)
    return script


def output_stem(gds):
    # run_lvs.py names its log and report after the layout file cut at the first dot
    return os.path.basename(gds).split(".")[0]


# Kit output
def read_verdict(log_path):
    """True for a match, False for a mismatch, ResultError when the log has no single verdict."""
    if not os.path.isfile(log_path):
        raise ResultError("no log %s" % log_path)
    try:
        with open(log_path, encoding="utf-8", errors="replace") as stream:
            lines = [line.rstrip() for line in stream]
    except OSError as error:
        raise ResultError("cannot read log %s (%s)" % (log_path, error.strerror))

    matches = sum(line.endswith(MATCH_LINE) for line in lines)
    mismatches = sum(line.endswith(MISMATCH_LINE) for line in lines)
    if matches + mismatches == 0:
        raise ResultError("no verdict line in %s" % log_path)
    if matches + mismatches > 1:
        raise ResultError("%d verdict lines in %s" % (matches + mismatches, log_path))
    return matches == 1


def read_report(report_path):
    if not os.path.isfile(report_path):
        raise ResultError("no report %s" % report_path)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(report_path))
    except RuntimeError as error:
        raise ResultError("unreadable report %s (%s)" % (report_path, str(error).splitlines()[0]))
    if lvs.xref() is None:
        raise ResultError("report %s holds no comparison" % report_path)
    return lvs


def report_errors(report_path):
    text = Path(report_path).read_text(encoding="utf-8", errors="replace")
    return [re.sub(r"\\(.)", r"\1", entry) for entry in ERROR_ENTRY.findall(text)]


def device_text(device):
    parameters = [
        "%s=%g" % (definition.name, device.parameter(definition.id()))
        for definition in device.device_class().parameter_definitions()
        if definition.is_primary
    ]
    return " ".join([device.expanded_name(), device.device_class().name] + parameters)


def count(items):
    return sum(1 for _ in items)


def plural(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


def describe_pair(lvs, pair):
    xref = lvs.xref()
    layout, schematic = pair.first(), pair.second()
    if schematic is None:
        return "layout circuit %s has no schematic counterpart (the schematic side holds %s)" % (
            layout.name, plural(count(lvs.reference.each_circuit()), "circuit"))
    if layout is None:
        return "schematic circuit %s has no layout counterpart" % schematic.name

    notes = ["circuit %s: layout %s, schematic %s" % (
        layout.name, plural(count(layout.each_device()), "device"),
        plural(count(schematic.each_device()), "device"))]

    devices = [entry for entry in xref.each_device_pair(pair) if entry.status() not in GOOD_PAIRS]
    for entry in devices[:DETAIL_LIMIT]:
        layout_device, schematic_device = entry.first(), entry.second()
        if layout_device and schematic_device:
            notes.append("layout %s vs schematic %s" % (device_text(layout_device), device_text(schematic_device)))
        elif layout_device:
            notes.append("layout device %s has no schematic partner" % device_text(layout_device))
        else:
            notes.append("schematic device %s has no layout partner" % device_text(schematic_device))
    if len(devices) > DETAIL_LIMIT:
        notes.append("%d more devices differ" % (len(devices) - DETAIL_LIMIT))

    pins = [entry for entry in xref.each_pin_pair(pair) if entry.status() not in GOOD_PAIRS]
    for entry in pins:
        layout_pin, schematic_pin = entry.first(), entry.second()
        notes.append("pin %s / %s unmatched" % (
            layout_pin.name() if layout_pin else "-", schematic_pin.name() if schematic_pin else "-"))

    nets = [entry for entry in xref.each_net_pair(pair) if entry.status() not in GOOD_PAIRS]
    if nets:
        names = sorted({(entry.first() or entry.second()).name or "?" for entry in nets})
        notes.append("nets %s differ" % ", ".join(names))
    return "; ".join(notes)


def judge(folder, stem):
    """Return (passed, reason) from the log and report the runset left in folder."""
    folder = Path(folder)
    try:
        verdict = read_verdict(folder / (stem + ".log"))
        lvs = read_report(folder / (stem + ".lvsdb"))
    except ResultError as error:
        return False, str(error)

    pairs = list(lvs.xref().each_circuit_pair())
    if not pairs:
        return False, "report holds no circuit pairs"
    bad = [pair for pair in pairs if pair.status() not in GOOD_PAIRS]

    if verdict and not bad:
        return True, ""
    if verdict:
        return False, "log says match but report disagrees: " + describe_pair(lvs, bad[0])
    if not bad:
        # The runset also fails on top-level ports (flag_missing_ports), which
        # leaves the pairs matched and only an error entry in the report.
        errors = report_errors(folder / (stem + ".lvsdb"))
        if errors:
            return False, "netlists do not match: " + "; ".join(errors[:DETAIL_LIMIT])
        return False, "netlists do not match, although every circuit pair in the report matched"
    return False, "netlists do not match: " + " | ".join(describe_pair(lvs, pair) for pair in bad)


# One cell
running = set()
running_lock = threading.Lock()


def stop_group(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_cell(kit, gds, netlist, folder, timeout=RUN_TIMEOUT):
    folder = Path(folder)

    # Clear the folder first, because the runset's logger appends and an old
    # report would otherwise stand in for a run that wrote nothing.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    command = [
        sys.executable, str(kit),
        "--layout", os.path.abspath(gds),
        "--netlist", os.path.abspath(netlist),
        "--topcell", Path(gds).stem,
        "--run_dir", str(folder.resolve()),
    ]
    transcript = folder / "run_lvs.out"

    # run_lvs.py starts klayout through a shell, so every run gets its own
    # process group and a time-out or Ctrl-C kills the whole group.
    with open(transcript, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        with running_lock:
            running.add(process)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop_group(process)
            return False, "run_lvs.py timed out after %g s" % timeout
        finally:
            with running_lock:
                running.discard(process)

    if code != 0:
        return False, "run_lvs.py exited with %d (see %s)" % (code, transcript)
    return judge(folder, output_stem(gds))


# Command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the PDK's KLayout LVS on each GDS and judge its verdict.")
    parser.add_argument("gds", nargs="*", help="layout files, one cell each, named CELL.gds")
    parser.add_argument("--netlist", required=True, help="schematic netlist holding every cell's subckt")
    parser.add_argument("--out", required=True, help="folder for the run folders, one per cell")
    parser.add_argument("--jobs", type=int, default=4, help="runs at a time (default 4)")
    args = parser.parse_args(argv)

    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not args.gds:
        print("fail: no GDS given")
        print("lvs-klayout: 0 of 0 cells match")
        return 1

    cells = [Path(gds).stem for gds in args.gds]
    netlist = Path(args.out) / "kit_netlist.cdl"
    try:
        kit = kit_script()
        if not os.path.isfile(args.netlist):
            raise ResultError("no netlist %s" % args.netlist)
        converted = kit_netlist(Path(args.netlist).read_text(encoding="utf-8", errors="replace"))
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(converted)
        setup_error = None
    except (ResultError, OSError) as error:
        setup_error = str(error)

    def task(index):
        gds, cell = args.gds[index], cells[index]
        if setup_error:
            return False, setup_error
        if cells.count(cell) > 1:
            return False, "cell name given %d times" % cells.count(cell)
        if not os.path.isfile(gds):
            return False, "no GDS %s" % gds
        return run_cell(kit, gds, netlist, Path(args.out) / cell)

    # Threads only wait here, the runs themselves are separate processes
    passed = 0
    pool = ThreadPoolExecutor(max_workers=args.jobs)
    futures = [pool.submit(task, index) for index in range(len(cells))]
    try:
        for cell, future in zip(cells, futures):
            try:
                ok, reason = future.result()
            except Exception as error:
                ok, reason = False, "%s: %s" % (type(error).__name__, error)
            if ok:
                passed += 1
                print("pass %s" % cell, flush=True)
            else:
                print("fail %s: %s" % (cell, reason), flush=True)
    except KeyboardInterrupt:
        pool.shutdown(wait=False, cancel_futures=True)
        with running_lock:
            for process in list(running):
                stop_group(process)
        print("lvs-klayout: interrupted")
        return 130
    pool.shutdown()

    print("lvs-klayout: %d of %d cells match" % (passed, len(cells)))
    return 0 if passed == len(cells) else 1


if __name__ == "__main__":
    sys.exit(main())
