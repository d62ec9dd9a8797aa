#!/usr/bin/env python3
"""Figures and failures of the whole transistor loop's runs at each corner, into doc/sweep_long.md."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "doglock.limits.toml"
BENCHES = ("loop_long", "loop")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ABSOLUTE = re.compile(r"(?<![\w.~-])/(?:[^\s/'\"]+/)*([^\s/'\"]+)")
SHOWN = ["locked", "start_error_ps", "last_error_max_ps", "settle_ns", "power_mw", "step_err_pct",
         "step_loop_lock_cycle", "step_model_lock_cycle", "lock_band", "lock_fine_halves", "preset_error_mhz",
         "cpu_min_per_us_50ns", "cpu_min", "cpu_min_total"]


class SweepError(Exception):
    pass


def bounds(path=LIMITS):
    """The min and max of every row on a figure of the loop bench, by the figure's short name."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    found = {}
    for row in rows:
        bench, _, name = row.get("figure", "").partition(".")
        if bench == "loop":
            found[name] = (row["name"], row.get("min"), row.get("max"))
    if not found:
        raise SweepError(f"{path} holds no row on a loop figure")
    return found


def run_log(folder):
    """The one command.log under folder/spec/BENCH/CORNER, with the bench and the corner."""
    logs = [log for bench in BENCHES for log in sorted((Path(folder) / "spec" / bench).glob("*/command.log"))]
    if len(logs) != 1:
        return None, None, None
    return logs[0], logs[0].parent.parent.name, logs[0].parent.name


def without_folders(text, folder):
    """text with the run folder's and the project's paths made relative, and any other absolute
    path cut to its last name, so that the document names no folder of this machine."""
    bases = {str(Path(folder)), str(Path(folder).resolve()), str(ROOT)} - {".", "/"}
    for base in sorted(bases, key=len, reverse=True):
        text = text.replace(base + "/", "")
    return ABSOLUTE.sub(lambda match: match[1], text)


def read_run(folder, limits, index=1):
    """Figures and failures of one run folder. A run that left no log, or no figures, fails."""
    log, bench, corner = run_log(folder)
    result = {"folder": str(folder), "index": index, "bench": bench, "corner": corner, "figures": {},
              "failures": []}
    if log is None:
        result["failures"].append("no run: no command.log of a loop bench in the folder")
        return result
    lines = log.read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                result["failures"].append(f"unreadable figure: {without_folders(line.strip(), folder)}")
                continue
            result["figures"][match[1]] = value
        elif line.startswith(("loop:", "model:")) or re.match(r"^\w+(Error|Exception):", line):
            result["failures"].append(without_folders(line.strip(), folder))
    figures = result["figures"]
    if "locked" not in figures:
        result["failures"].append("locked not printed: the run stopped early or had not finished")
        return result
    for name, (row, least, most) in limits.items():
        if name not in figures:
            result["failures"].append(f"{name} not printed (row {row})")
            continue
        value = figures[name]
        if not math.isfinite(value) or (least is not None and value < least) or (most is not None and value > most):
            bound = " and ".join(part for part in (f"at least {least}" if least is not None else "",
                                                   f"at most {most}" if most is not None else "") if part)
            result["failures"].append(f"{name} = {value:g}, outside row {row} ({bound})")
    return result


def label(run):
    """A run by its bench and corner, or by its place on the command line when it left no log."""
    if run["corner"] is None:
        return f"run {run['index']}"
    return f"{run['bench']} at {run['corner']}"


def table(runs):
    lines = ["| Figure | " + " | ".join(run["corner"] or label(run) for run in runs) + " |",
             "|---|" + "---|" * len(runs)]
    for name in SHOWN:
        cells = [f"{run['figures'][name]:g}" if name in run["figures"] else "" for run in runs]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines


def document(runs):
    lines = ["# Whole transistor loop at every corner", "",
             "`make sweep-long` runs the loop bench with every block on transistors (bench loop_long of",
             "bench/outside.toml) at the typical, slow and fast corners through `signoff sim`, and",
             "bench/sweep_long.py writes this file from the runs listed below, in the order given. The",
             "figures are from the schematic. A figure is held against the bound of its row in the limits",
             "at every corner, although the rows themselves hold at typical only.", "", "## Runs", "",
             "| Run | Bench | Corner | Result |", "|---|---|---|---|"]
    for run in runs:
        state = "failed" if run["failures"] else "passed"
        if run["corner"] is None:
            state = "did not run"
        elif "locked" not in run["figures"]:
            state = "stopped early or not finished"
        lines.append(f"| {run['index']} | {run['bench'] or ''} | {run['corner'] or ''} | {state} |")
    lines += ["", "## Figures", ""] + table(runs) + ["", "## Failures", ""]
    failed = [run for run in runs if run["failures"]]
    if not failed:
        lines.append("Every run passed.")
    for run in failed:
        lines.append(f"Run {run['index']}, {label(run)}:" if run["corner"] else f"Run {run['index']}:")
        lines.append("")
        lines += [f"- {failure}" for failure in run["failures"]]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of signoff sim (--out)")
    parser.add_argument("--doc", required=True, help="document to write")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args()
    limits = bounds(args.limits)
    runs = [read_run(folder, limits, index) for index, folder in enumerate(args.runs, 1)]
    Path(args.doc).write_text(document(runs))
    for run in runs:
        print(f"{run['folder']}: {label(run) if run['corner'] else 'no run'}, {len(run['failures'])} failures")
    return 1 if any(run["failures"] for run in runs) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"sweep_long: {error}", file=sys.stderr)
        sys.exit(2)
