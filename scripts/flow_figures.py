#!/usr/bin/env python3
# ==============================================================================
# flow_figures.py  slack and routing figures of the controller flow
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "jabram_bist"
CORNERS = ("slow", "fast")
LIBERTY_PREFIX = {"slow": "sky130_fd_sc_hd__ss_", "fast": "sky130_fd_sc_hd__ff_"}

REPORT_JSON = "6_report.json"
ROUTE_JSON = "5_2_route.json"
CHECK_LOG = "7_timing_check.log"
STEPS = ("2_1_floorplan", "3_3_place_gp", "3_4_place_resized", "4_1_cts",
         "5_1_grt", "5_2_route", "6_report", "7_timing_check")

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"


def bus(name, width):
    return [f"{name}[{index}]" for index in range(width)]


# Ports the timing session must time. It leaves out clk, as a clock.
INPUT_PORTS = ["rst_n", "start", *bus("mode", 2), *bus("dout", 16)]
OUTPUT_PORTS = ["ce", "we", *bus("addr", 4), *bus("din", 16), "done", "fail",
                *bus("bits_ok", 10)]
DESIGN_PORTS = INPUT_PORTS + OUTPUT_PORTS

# OpenSTA prints a missing path as INF, or as 1e30 s scaled to ns.
INFINITE_NS = 1e6
AGREEMENT_NS = 0.001

# No real slack is this close to 0 without being 0, so one is taken for seconds.
SECONDS_CLUE_NS = 1e-6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?INF"
CORNER_LINE = re.compile(rf"corner (\S+) setup_ns ({NUMBER}) hold_ns ({NUMBER})")
PORT_LINE = re.compile(rf"port (\S+) setup_ns ({NUMBER}) hold_ns ({NUMBER})")
READ_LIBERTY = re.compile(r"^read_liberty\b(.*)$", re.M)


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Metrics
# ------------------------------------------------------------------------------

def metric(path, key):
    """Number under key in one of the flow's metrics files."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: unreadable metrics ({error})") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value}")
    return value


def slack_ns(text, label):
    """One slack in ns, refused when OpenSTA found no path."""
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise FlowError(f"{label}: slack {text!r} is not a number") from error
    if not math.isfinite(value) or abs(value) >= INFINITE_NS:
        raise FlowError(f"{label}: slack {text} means no timed path")
    return value


def check_unit(label, value):
    """Refuse a slack that looks like seconds read as ns."""
    if 0 < abs(value) < SECONDS_CLUE_NS:
        raise FlowError(f"{label}: slack {value} ns looks like seconds")
    return value


def route_violations(path):
    value = metric(path, ROUTE_KEY)
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: {ROUTE_KEY} is {value}, not a count")
    return int(value)


# ------------------------------------------------------------------------------
# Corners read by each step
# ------------------------------------------------------------------------------

def liberty_by_corner(text, label):
    """Liberty file of each corner in one step's log.

    Without `export CORNERS` the flow reads only the typical view, with no
    corner, and still finishes, so every read must name one of both corners.
    """
    found = {}
    for arguments in READ_LIBERTY.findall(text):
        words = arguments.split()
        if len(words) != 3 or words[0] != "-corner":
            raise FlowError(f"{label}: read_liberty{arguments} names no corner")
        found.setdefault(words[1], []).append(Path(words[2]).name)
    if sorted(found) != sorted(CORNERS):
        raise FlowError(f"{label}: Liberty read for corners {sorted(found)}, "
                        f"not {sorted(CORNERS)}")
    for corner, names in found.items():
        if len(names) != 1 or not names[0].startswith(LIBERTY_PREFIX[corner]):
            raise FlowError(f"{label}: corner {corner} reads {names}")
    return {corner: names[0] for corner, names in found.items()}


def check_corners(log_dir):
    """Liberty of both corners, the same in every step that reads any."""
    seen = {}
    for path in sorted(Path(log_dir).glob("*.log")):
        text = path.read_text(errors="replace")
        if READ_LIBERTY.search(text):
            seen[path.stem] = liberty_by_corner(text, path.name)

    missing = [step for step in STEPS if step not in seen]
    if missing:
        raise FlowError(f"{log_dir}: no Liberty read in {', '.join(missing)}")
    if len({tuple(sorted(views.items())) for views in seen.values()}) != 1:
        raise FlowError(f"{log_dir}: steps read different Liberty files")
    return seen[STEPS[0]]


# ------------------------------------------------------------------------------
# Own timing session
# ------------------------------------------------------------------------------

def session_lines(text, word, pattern):
    """Every line of the session that starts with word, each read in full.

    A line that the pattern cannot read is refused rather than skipped, so
    that a slack printed as inf, nan, nothing or with a unit cannot drop out.
    """
    found = []
    for line in text.splitlines():
        if line.split(maxsplit=1)[:1] != [word]:
            continue
        match = pattern.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unreadable {word} line: {line!r}")
        found.append(match.groups())
    return found


def read_check(text):
    """Slack of each corner and each port from the timing session's log."""
    if re.search(r"\[(WARNING|ERROR) STA-\d+\]|^Error", text, re.M):
        raise FlowError("the timing session warned or failed while loading")
    setup_report = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if setup_report is None:
        raise FlowError("the timing session printed no check_setup report")
    if not re.search(r"^timing check end$", text, re.M):
        raise FlowError("the timing session stopped before its end")
    if setup_report.group(1).strip():
        raise FlowError(f"check_setup found:\n{setup_report.group(1).strip()}")

    corners = {}
    for name, setup, hold in session_lines(text, "corner", CORNER_LINE):
        if name in corners:
            raise FlowError(f"corner {name} printed twice")
        corners[name] = (slack_ns(setup, f"corner {name} setup"),
                         slack_ns(hold, f"corner {name} hold"))
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"the timing session gave corners {sorted(corners)}")

    ports = {}
    for name, setup, hold in session_lines(text, "port", PORT_LINE):
        if name not in DESIGN_PORTS:
            raise FlowError(f"port {name} is not a data port of {DESIGN}")
        if name in ports:
            raise FlowError(f"port {name} printed twice")
        ports[name] = (slack_ns(setup, f"port {name} setup"),
                       slack_ns(hold, f"port {name} hold"))
    missing = [name for name in DESIGN_PORTS if name not in ports]
    if missing:
        raise FlowError(f"the timing session gave no slack for port {', '.join(missing)}")
    return corners, ports


def worst(corners, index):
    """Lowest setup (index 0) or hold (index 1) slack over the corners."""
    return min(slacks[index] for slacks in corners.values())


def agree(label, reported, own):
    if abs(reported - own) > AGREEMENT_NS:
        raise FlowError(f"{label}: the flow reports {reported} ns, "
                        f"the timing session {own} ns")


# ------------------------------------------------------------------------------
# Freshness
# ------------------------------------------------------------------------------

def check_fresh(stamp, outputs, inputs):
    """Outputs written after the run started, inputs left alone since."""
    start = Path(stamp).stat().st_mtime_ns
    for path in outputs:
        if not Path(path).is_file() or Path(path).stat().st_mtime_ns <= start:
            raise FlowError(f"{path} was not written by this run")
    for path in inputs:
        if Path(path).stat().st_mtime_ns > start:
            raise FlowError(f"{path} changed while the flow ran")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work, stamp, inputs):
    log_dir = Path(work) / "logs" / "sky130hd" / DESIGN / "base"
    report, route, check = log_dir / REPORT_JSON, log_dir / ROUTE_JSON, log_dir / CHECK_LOG
    check_fresh(stamp, [report, route, check], inputs)
    views = check_corners(log_dir)

    setup = slack_ns(metric(report, SETUP_KEY), SETUP_KEY)
    hold = slack_ns(metric(report, HOLD_KEY), HOLD_KEY)
    corners, ports = read_check(check.read_text(errors="replace"))
    agree("setup slack", setup, worst(corners, 0))
    agree("hold slack", hold, worst(corners, 1))

    # Seconds in one source fail the agreement above, seconds in both only this.
    check_unit("setup slack", setup)
    check_unit("hold slack", hold)
    for kind, slacks in (("corner", corners), ("port", ports)):
        for name, (setup_own, hold_own) in slacks.items():
            check_unit(f"{kind} {name} setup", setup_own)
            check_unit(f"{kind} {name} hold", hold_own)

    return {
        "liberty": views,
        "corners": corners,
        "ports": ports,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(route),
        "cells": int(metric(report, CELLS_KEY)),
        "area_um2": metric(report, AREA_KEY),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the controller flow")
    parser.add_argument("work", type=Path, help="WORK_HOME of the run")
    parser.add_argument("--stamp", type=Path, required=True, help="file touched at the start")
    parser.add_argument("--inputs", type=Path, nargs="+", required=True)
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.work, arguments.stamp, arguments.inputs)
    except (FlowError, OSError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for corner, name in sorted(result["liberty"].items()):
        setup, hold = result["corners"][corner]
        print(f"# corner {corner:4}  {name:36}  setup {setup:8.3f} ns  hold {hold:8.3f} ns",
              file=sys.stderr)
    print(f"# {result['cells']} cells, {result['area_um2']:.1f} um2", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']}")
    print(f"hold_slack_ns = {result['hold_slack_ns']}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
