# ---------------------------------------------------------------------------
# logicflow.py    OpenROAD flow of winlux_test and its figures
# ---------------------------------------------------------------------------
# The logic_flow command bench of signoff/winlux.toml, also run by hand as
# `python3 -m winlux.logicflow [FOLDER]` (default build/flow).
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from winlux import leakage
from winlux.measure import MeasureError

ROOT        = pathlib.Path(__file__).resolve().parents[1]
DESIGN      = "winlux_test"
SOURCES     = ["flow/config.mk", "flow/constraint.sdc", "flow/fastroute.tcl",
               "flow/corner_slack.tcl", "rtl/winlux_test.sv"]
THREADS     = 2
FLOW_LIMIT  = 3600
STA_LIMIT   = 600


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------
def last_count(pattern, text, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise MeasureError(f"no {what} line was found")
    return int(counts[-1])


# The detailed router writes one marker a violation, and an empty report
# when there are none, so the router's own last count must agree with it.
def routing_violations(drc_report, route_log):
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing", route_log, re.MULTILINE):
        raise MeasureError("the route log does not show the detailed router finishing")
    markers = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    counted = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                         route_log, "detailed-route violation count")
    if markers != counted:
        raise MeasureError(f"the route DRC report holds {markers} violations, "
                           f"the route log counts {counted}")
    antennas = last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                          route_log, "antenna check")
    return markers + antennas


def corner_slack(text):
    unchecked = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if unchecked:
        raise MeasureError("the constraints leave paths unchecked: " + "; ".join(unchecked))
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{len(found)} 'worst slack {kind}' lines, one expected")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"worst slack {kind} is not a number: {found[0]}") from None
        # OpenSTA reports a huge slack when no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise MeasureError(f"worst slack {kind} is {found[0]}, so no path was timed")
        slack[kind] = value
    return slack["max"], slack["min"]


def worst_slack(corners):
    if not corners:
        raise MeasureError("no corner was timed")
    setup = min(values[0] for values in corners.values())
    hold = min(values[1] for values in corners.values())
    return setup, hold


def flow_variables(text, names):
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            found[name.strip()] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasureError("the flow does not define " + " ".join(missing))
    return found


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError:
        raise MeasureError(f"{path} is missing") from None


def make(flow_home, config, work, targets, log=None):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"] + targets
    try:
        if log:
            with open(log, "w") as stream:
                ran = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                     text=True, timeout=FLOW_LIMIT)
        else:
            ran = subprocess.run(command, capture_output=True, text=True, timeout=FLOW_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"the flow ran over {FLOW_LIMIT} s") from None
    if ran.returncode != 0:
        where = f", see {log}" if log else ": " + (ran.stderr.strip().splitlines() or [""])[-1]
        raise MeasureError(f"make {' '.join(targets) or 'of the flow'} failed{where}")
    return ran.stdout


def time_corner(folder, design, results, name, libraries):
    log = folder / f"slack_{name}.log"
    environment = dict(os.environ,
                       WINLUX_ODB=str(results / "6_final.odb"),
                       WINLUX_SPEF=str(results / "6_final.spef"),
                       WINLUX_SDC=str(design / "constraint.sdc"),
                       WINLUX_LIB=libraries)
    for key in ("WINLUX_ODB", "WINLUX_SPEF"):
        if not pathlib.Path(environment[key]).is_file():
            raise MeasureError(f"{environment[key]} is missing")
    if len(libraries.split()) != 1:
        raise MeasureError(f"corner {name} has {len(libraries.split())} Liberty files, one expected")
    command = ["openroad", "-no_init", "-exit", "-threads", str(THREADS),
               str(design / "corner_slack.tcl")]
    try:
        ran = subprocess.run(command, capture_output=True, text=True, env=environment,
                             timeout=STA_LIMIT, cwd=folder)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"timing at corner {name} ran over {STA_LIMIT} s") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"^(\[ERROR|Error)", ran.stdout + ran.stderr, re.MULTILINE):
        raise MeasureError(f"timing at corner {name} failed, see {log}")
    return corner_slack(ran.stdout)


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name an OpenROAD flow")
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set")

    # Fresh copies of the design
    folder = pathlib.Path(folder).resolve()
    design = folder / "design"
    work = folder / "work"
    for old in (design, work):
        if old.exists():
            shutil.rmtree(old)
    design.mkdir(parents=True)
    for source in SOURCES:
        shutil.copy2(ROOT / source, design)
    config = design / "config.mk"

    # Flow
    started = time.monotonic()
    make(flow_home, config, work, [], log=folder / "flow.log")
    elapsed = time.monotonic() - started

    # Reports
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    listed = flow_variables(make(flow_home, config, work, [f"print-{name}" for name in names]),
                            names)
    corners = listed["CORNERS"].split()
    libraries = flow_variables(
        make(flow_home, config, work, [f"print-{name.upper()}_LIB_FILES" for name in corners]),
        [f"{name.upper()}_LIB_FILES" for name in corners])

    violations = routing_violations(
        read_text(pathlib.Path(listed["REPORTS_DIR"]) / "5_route_drc.rpt"),
        read_text(pathlib.Path(listed["LOG_DIR"]) / "5_2_route.log"))

    results = pathlib.Path(listed["RESULTS_DIR"])
    slack = {name: time_corner(folder, design, results, name,
                               libraries[f"{name.upper()}_LIB_FILES"])
             for name in corners}
    setup, hold = worst_slack(slack)

    print(f"flow ran in {elapsed:.0f} s with {THREADS} threads")
    for name, (corner_setup, corner_hold) in slack.items():
        print(f"corner {name}: setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")

    # Leakage on vddd at each analog corner, from the Liberty nearest it
    counts = leakage.cell_counts(read_text(results / "6_final.v"))
    liberty = pathlib.Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    for corner, name in leakage.LIBERTY.items():
        table, voltage = leakage.liberty_leakage(read_text(liberty / name))
        print(f"leakage_{corner}_ua = {leakage.leakage_current(counts, table, voltage) * 1e6:.4g}")


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: python3 -m winlux.logicflow [FOLDER]")
    if len(sys.argv) == 2:
        folder = sys.argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    run(folder)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"winlux.logicflow: {error}")
