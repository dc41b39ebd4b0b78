"""Run korq_ctrl through the sky130hd flow and print its routed figures."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "korq_ctrl")
CORNERS = ("slow", "fast")
FLOW_MINUTES = 20
STEP_MINUTES = 5

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.\s*$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.\s*$")
UNCONNECTED = re.compile(r"^unconnected output (\S+)\s*$")
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.\s*$")
CELLS = re.compile(r"^logic cells: (\d+)\s*$")
AREA = re.compile(r"^core area: (\S+) um\^2\s*$")
DRC_TYPE = re.compile(r"^  violation type: \S.*$")
DRC_SOURCES = re.compile(r"^    srcs: .*$")
DRC_BOX = re.compile(r"^    bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+\s*$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def number(text, what):
    """A finite float, or RuntimeError naming what it was meant to be."""
    try:
        value = float(text)
    except ValueError:
        raise RuntimeError(f"{what} is not a number: {text}") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{what} is not finite: {text}")
    return value


def only(matches, what):
    """The one match of a pattern in a report, or RuntimeError."""
    if len(matches) != 1:
        raise RuntimeError(f"{len(matches)} lines of {what} found, 1 expected")
    return matches[0]


def matches(pattern, lines):
    found = []
    for line in lines:
        match = pattern.match(line)
        if match:
            found.append(match)
    return found


def parse_variables(text, names):
    """Values of the flow's variables from 'make print-NAME' lines."""
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(": ")
        if sep and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise RuntimeError(f"the flow gave no value for {', '.join(missing)}")
    return values


def parse_timing(text):
    """Worst setup and hold slack (ns) from one corner's timing.tcl output.

    A constraint gap that check_setup lists, a driven net without parasitics
    or a missing or unreadable slack line raises RuntimeError.
    """
    lines = text.splitlines()
    if lines.count("check_setup begin") != 1 or lines.count("check_setup end") != 1:
        raise RuntimeError("check_setup markers missing")
    begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    if end < begin:
        raise RuntimeError("check_setup markers out of order")
    gaps = [line.strip() for line in lines[begin + 1:end] if line.strip()]
    if gaps:
        raise RuntimeError(f"check_setup: {gaps[0]}")
    if int(only(matches(PARTIAL, lines), "partially unannotated drivers").group(1)):
        raise RuntimeError("nets partly without parasitics")
    unannotated = only(matches(UNANNOTATED, lines), "unannotated drivers")
    start = lines.index(unannotated.group(0))
    pins = [line.strip().replace("\\", "") for line in lines[start + 1:start + 1 + int(unannotated.group(1))]]
    unconnected = {match.group(1).replace("\\", "") for match in matches(UNCONNECTED, lines)}
    driving = [pin for pin in pins if pin not in unconnected]
    if driving:
        raise RuntimeError(f"{len(driving)} driven nets without parasitics, first {driving[0]}")
    slack = {}
    for side in ("max", "min"):
        found = [match for match in matches(SLACK, lines) if match.group(1) == side]
        slack[side] = number(only(found, f"worst slack {side}").group(2), f"worst {side} slack")
    return slack["max"], slack["min"]


def parse_drc(report, log):
    """Detailed-route DRC markers in the router's report, which must agree
    with the last count in its log."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise RuntimeError("DRC report: a marker is cut short")
    for index in range(0, len(lines), 3):
        for pattern, line in zip((DRC_TYPE, DRC_SOURCES, DRC_BOX), lines[index:index + 3]):
            if not pattern.match(line):
                raise RuntimeError(f"DRC report: unreadable line: {line.strip()}")
    markers = len(lines) // 3
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise RuntimeError("route log: no count of violations")
    if int(counts[-1]) != markers:
        raise RuntimeError(f"DRC report has {markers} markers, the route log {counts[-1]}")
    return markers


def parse_layout(text):
    """Antenna violations (nets, pins), logic cells and core area (um^2)
    from layout.tcl's output."""
    lines = text.splitlines()
    found = {}
    for match in matches(ANTENNA, lines):
        if match.group(3) in found:
            raise RuntimeError(f"two antenna counts of {match.group(3)}s")
        found[match.group(3)] = int(match.group(2))
    if set(found) != {"net", "pin"}:
        raise RuntimeError("antenna check: net or pin count missing")
    cells = int(only(matches(CELLS, lines), "logic cells").group(1))
    area = number(only(matches(AREA, lines), "core area").group(1), "core area")
    if cells <= 0 or area <= 0:
        raise RuntimeError(f"empty layout: {cells} cells, {area} um^2")
    return found["net"], found["pin"], cells, area


def run_logged(command, log_path, minutes, cwd, env=None):
    """Run a command with its output in a log; a non-zero exit or a
    time-out raises RuntimeError. Returns the log's text."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # Stop the flow's tools too, not make alone
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise RuntimeError(f"{command[0]} timed out after {minutes} min, see {log_path}") from None
    if status != 0:
        raise RuntimeError(f"{command[0]} exited {status}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def read(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def main():
    for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise RuntimeError(f"{name} is not set")
    work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    # Start afresh: make would keep an earlier run's results
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    # Run make from the work folder, so that files a tool leaves in its
    # current folder land there and not in $FLOW_HOME
    make = ["make", "--no-print-directory", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={os.path.join(DESIGN, 'config.mk')}", f"WORK_HOME={work}"]
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    text = run_logged(make + ["-s"] + [f"print-{name}" for name in names], os.path.join(work, "variables.log"),
                      STEP_MINUTES, work)
    flow = parse_variables(text, names)

    started = time.monotonic()
    print("running the flow", file=sys.stderr, flush=True)
    run_logged(make + ["finish"], os.path.join(work, "flow.log"), FLOW_MINUTES, work)
    print(f"flow done in {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)

    results = flow["RESULTS_DIR"]
    odb = os.path.join(results, "6_final.odb")
    for path in (odb, os.path.join(results, "6_final.spef")):
        if not os.path.isfile(path):
            raise RuntimeError(f"missing flow result {path}")
    openroad = [flow["OPENROAD_EXE"], "-no_init", "-no_splash", "-exit", "-threads", "1"]
    slack = {}
    for corner in CORNERS:
        libraries = flow[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise RuntimeError(f"{corner}: {len(libraries)} Liberty files, one expected")
        env = dict(os.environ, KORQ_ODB=odb, KORQ_LIBERTY=libraries[0],
                   KORQ_SDC=os.path.join(DESIGN, "constraint.sdc"),
                   KORQ_SPEF=os.path.join(results, "6_final.spef"))
        text = run_logged(openroad + [os.path.join(DESIGN, "timing.tcl")],
                          os.path.join(work, f"timing_{corner}.log"), STEP_MINUTES, work, env)
        slack[corner] = parse_timing(text)
    text = run_logged(openroad + [os.path.join(DESIGN, "layout.tcl")], os.path.join(work, "layout.log"),
                      STEP_MINUTES, work, dict(os.environ, KORQ_ODB=odb))
    antenna_nets, antenna_pins, cells, area = parse_layout(text)
    markers = parse_drc(read(os.path.join(flow["REPORTS_DIR"], "5_route_drc.rpt")),
                        read(os.path.join(flow["LOG_DIR"], "5_2_route.log")))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.6g}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.6g}")
    print(f"drc_violations = {markers}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        sys.exit(1)
