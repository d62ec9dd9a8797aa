#!/usr/bin/env python3
"""ctrl through the kit's stock OpenROAD flow, timed one corner at a time on the routed layout."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NUM_CORES = 2               # CI runs the flow beside the loop bench
LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_{}.lib"
RULES = "platforms/ihp-sg13g2/rcx_patterns.rules"

# Sign-off's slow and fast RC lie about 11% either side of the flow's nominal extraction.
CORNERS = {
    "slow": ("slow_1p08V_125C", 1.11),
    "fast": ("fast_1p32V_m40C", 0.89),
    "typical": ("typ_1p20V_25C", 1.0),
}
GROUPS = ["clk_ref", "fdiv"]
ACTIVITY = "inputs toggle 0.1 times a clock cycle (duty 0.5), carried through the logic by OpenSTA"


class FlowError(Exception):
    pass


# REPORTS

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def worst_slacks(path):
    """Worst setup and hold slack over every path group of report_checks -format end."""
    slacks = {"max": {}, "min": {}}
    group = None
    for line in read_text(path).splitlines():
        header = re.match(r"^(max|min)_delay/(setup|hold) group (.+)$", line.strip())
        if header:
            group = (header.group(1), header.group(3))
            slacks[group[0]].setdefault(group[1], [])
            continue
        if "(MET)" in line or "(VIOLATED)" in line:
            if group is None:
                raise FlowError(f"{path}: endpoint outside a path group: {line.strip()}")
            fields = line.split("(MET)" if "(MET)" in line else "(VIOLATED)")[0].split()
            if len(fields) < 4:
                raise FlowError(f"{path}: unparsed endpoint line: {line.strip()}")
            slack = number(fields[-1], f"{path} slack")
            if ("(MET)" in line) != (slack >= 0):
                raise FlowError(f"{path}: slack {slack} disagrees with its verdict: {line.strip()}")
            slacks[group[0]][group[1]].append(slack)
    figures = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        for wanted in GROUPS:
            if not slacks[kind].get(wanted):
                raise FlowError(f"{path}: no {name} slack of path group {wanted}")
        figures[name] = min(min(values) for values in slacks[kind].values() if values)
    return figures


def drc_violations(log, report):
    """Violations left by the detailed router: its last count, which its report must repeat."""
    text = read_text(log)
    if "Complete detail routing" not in text:
        raise FlowError(f"{log}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{log}: no count of violations")
    count = int(counts[-1])
    entries = len(re.findall(r"^violation type:", read_text(report), flags=re.M))
    if entries != count:
        raise FlowError(f"{report} lists {entries} violations, the router's log {count}")
    return count


def antenna_violations(log):
    """Nets that the last check_antennas of the routing step reports."""
    text = read_text(log)
    if "Complete detail routing" not in text:
        raise FlowError(f"{log}: detailed routing did not complete")
    found = re.findall(r"Found (\d+) net violations", text.split("Complete detail routing")[-1])
    if not found:
        raise FlowError(f"{log}: no antenna check after detailed routing")
    return int(found[-1])


def cells_and_area(path):
    """Standard cells, fill cells aside, and their area at the end of the flow."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    figures = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        figures.append(number(str(metrics[key]), f"{path} {key}"))
    if figures[0] <= 0 or figures[0] != int(figures[0]):
        raise FlowError(f"{path}: cell count {figures[0]}")
    return int(figures[0]), figures[1]


def total_power_mw(path):
    """Total power of report_power, in mW."""
    totals = [line.split() for line in read_text(path).splitlines() if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) < 5:
        raise FlowError(f"{path}: expected one Total line of report_power")
    watts = number(totals[0][4], f"{path} total power")
    if watts <= 0:
        raise FlowError(f"{path}: total power {watts} W")
    return watts * 1e3


# RUNS

def run(command, log, env=None, cwd=ROOT):
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
    if status != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} stopped with status {status}, see {log}:\n" + "\n".join(tail))


def flow(out, flow_home):
    verilog = out / "ctrl.v"
    sources = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    script = f"read_slang {' '.join(sources)} --top ctrl; bwmuxmap; opt_clean; write_verilog -noattr {verilog}"
    run(["yosys", "-q", "-p", script], out / "convert.log", env=dict(os.environ, TMPDIR="/tmp"))

    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    run(["make", "-f", str(flow_home / "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"FLOW_DIR={FLOW}", f"FLOW_VERILOG={verilog}",
         f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"], out / "flow.log", cwd=out)
    return {kind: work / kind / "ihp-sg13g2/ctrl/base" for kind in ("results", "reports", "logs")}


def corner(out, flow_home, results, name):
    view, rc = CORNERS[name]
    folder = out / f"corner_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, CORNER_LIB=str(flow_home / LIBERTY.format(view)), CORNER_RC=str(rc),
               CORNER_ODB=str(results / "6_final.odb"), CORNER_SDC=str(FLOW / "constraint.sdc"),
               CORNER_RULES=str(flow_home / RULES), CORNER_OUT=str(folder))
    run(["openroad", "-no_init", "-exit", str(FLOW / "corner.tcl")], folder / "openroad.log", env=env, cwd=folder)
    return folder


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    args = parser.parse_args()
    if not args.out:
        raise FlowError("no run folder: give --out or set SIGNOFF_DIR")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME must name the OpenROAD-flow-scripts flow folder")
    flow_home = Path(os.environ["FLOW_HOME"])
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    start = time.time()

    folders = flow(out, flow_home)
    print(f"flow done after {(time.time() - start) / 60:.1f} minutes", flush=True)
    corners = {name: corner(out, flow_home, folders["results"], name) for name in CORNERS}

    figures = {}
    for name in ("slow", "fast"):
        slacks = worst_slacks(corners[name] / "timing.rpt")
        figures[f"setup_slack_{name}_ns"] = slacks["setup"]
        figures[f"hold_slack_{name}_ns"] = slacks["hold"]
    route_log = folders["logs"] / "5_2_route.log"
    figures["drc_violations"] = drc_violations(route_log, folders["reports"] / "5_route_drc.rpt")
    figures["antenna_violations"] = antenna_violations(route_log)
    figures["cells"], figures["area_um2"] = cells_and_area(folders["logs"] / "6_report.json")
    figures["power_mw"] = total_power_mw(corners["typical"] / "power.rpt")

    print(f"power at the typical view (1.2 V, 25 C) at 125 MHz: {ACTIVITY}")
    for key, value in figures.items():
        print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes, "
          f"{(time.time() - start) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
