#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"doglock": ROOT / "signoff" / "doglock.toml", "div2": ROOT / "signoff" / "div2.toml"}
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
CORNERS = ["typical", "slow", "fast"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DEFAULT_FROM = "build/signoff"
DEFAULT_TO = "doc"

# project items of signoff/pending printed beside rows rather than among the open items
METHODS = {"rj_method": ["rj"], "spur_tones": ["ref_spur", "ref_spur_stretch"]}

# plots drawn from the run by the scripts beside this one, and plots linked as they are
PLOTS = {
    "dco_tuning.png": ("DCO tuning curves", "doc/plot_tuning.py"),
    "lock_transient.png": ("Lock transient", "doc/plot_lock.py"),
}
LINKED = {
    "budget_phase_noise.png": ("Phase noise by source", "budget/plot.py (make budget)", "Noise budget", "budget.md"),
    "div2_layout.png": ("div2 layout", "doc/div2_layout_png.py (make layout-png)", "div2 layout", "div2_layout.md"),
}

FLOW_FIGURES = [
    ("cells", "cells", ""),
    ("area_um2", "area", "µm²"),
    ("power_mw", "power", "mW"),
    ("setup_slack_slow_ns", "setup slack, slow corner", "ns"),
    ("hold_slack_slow_ns", "hold slack, slow corner", "ns"),
    ("setup_slack_fast_ns", "setup slack, fast corner", "ns"),
    ("hold_slack_fast_ns", "hold slack, fast corner", "ns"),
    ("drc_violations", "DRC violations after routing", ""),
    ("antenna_violations", "antenna violations", ""),
]

REFERENCE_FIGURES = [
    ("budget_refbuf_sigma_ps", "reference buffer jitter an edge, specified square (ps rms)"),
    ("budget_refbuf_sine_sigma_ps", "reference buffer jitter an edge, 0.6 V peak-to-peak sine (ps rms)"),
    ("rj_refbuf_ps", "reference buffer's share of the random jitter (ps rms)"),
    ("rj_rms_ps", "random jitter, every source (ps rms)"),
]

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$")
EXTRACTED_LINE = re.compile(r"^\*\s*(\w+), extracted\b")


class DatasheetError(Exception):
    pass


# SPECIFICATION

def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read: {error}") from None


def read_config(path):
    """Rows, corners and cells of a configuration and the files it includes. Every row says
    whether it comes from a locked limits file or from the configuration's own file."""
    path = Path(path)
    top = load_toml(path)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(ROOT / name, load_toml(ROOT / name), "locked") for name in includes] + [(path, top, "own")]
    rows, corners, typical, cells, goals = [], [], [], [], []
    for source, data, origin in parts:
        goals += data.get("goal", [])
        corners += [corner["name"] for corner in data.get("corner", [])]
        typical += [corner["name"] for corner in data.get("corner", []) if corner.get("process") == "tt"]
        cells += data.get("library", {}).get("cells", [])
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{source}: a [[spec]] row without name or figure")
            rows.append(dict(row, origin=origin))
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return {"name": path.stem, "rows": rows, "corners": corners, "typical": typical, "cells": cells, "goals": goals}


def read_pending(path):
    """Signoff keys (NAME:CHECK[:ITEM]) and the project's own keys, each with its reason."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read: {error}") from None
    signoff, own = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise DatasheetError(f"{path}:{number}: pending item without a reason: {line.strip()}")
        key, reason = words[0], words[1].strip()
        if ":" in key:
            parts = key.split(":")
            if len(parts) not in (2, 3) or not all(parts):
                raise DatasheetError(f"{path}:{number}: garbled pending key: {key}")
            signoff.append((parts, reason))
        else:
            own[key] = reason
    return signoff, own


def glob(text):
    return re.compile("".join(".*" if part == "*" else re.escape(part) for part in re.split(r"(\*)", text)))


def pending_reason(entries, config, row):
    for parts, reason in entries:
        if parts[1] == "spec" and glob(parts[0]).fullmatch(config):
            if len(parts) == 2 or glob(parts[2]).fullmatch(row):
                return reason
    return None


# RUN

def read_values(path):
    """spec/values.csv as {row: [(corner, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the datasheet needs the values of a whole signoff run")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read: {error}") from None
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or [name.strip() for name in header] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: garbled header {header}, expected {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        corner = next((name for name in CORNERS if re.search(rf"\b{name}\b", where)), None)
        if not row or corner is None:
            raise DatasheetError(f"{path}:{number}: garbled line: {','.join(fields)}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        values.setdefault(row, []).append((corner, value, unit, netlist))
    return values


def read_report(path):
    """Verdict, checks not run, and the spec check's items by name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; the datasheet needs the report of a whole signoff run")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read as JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    found = {}
    for check in ("spec", "goals"):
        found[check] = {}
        entry = report["checks"].get(check)
        if entry is None:
            continue
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            raise DatasheetError(f"{path}: the {check} check holds no items")
        for item in entry["items"]:
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise DatasheetError(f"{path}: garbled {check} item {item!r}")
            found[check][item["name"]] = item
    figures = report.get("figures", {})
    if not isinstance(figures, dict):
        raise DatasheetError(f"{path}: garbled figures")
    return {"verdict": report["verdict"], "not_run": report.get("not_run", []), "items": found["spec"],
            "figures": figures,
            "goals": found["goals"], "goals_run": "goals" in report["checks"]}


def bench_figures(folder):
    """Figures that a bench printed as "name = number" in its run folder, the last of each name."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match[1]] = float(match[2])
    return figures


def extracted_cells(folder):
    """Cells that the bench's cells.spice holds as extracted, or None without the file."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    names = []
    for line in path.read_text(errors="replace").splitlines()[:400]:
        match = EXTRACTED_LINE.match(line)
        if match:
            names.append(match[1])
    return names


# JUDGEMENT

def covered(row, config):
    """Corners that a row holds: its own list, else the typical corners for a row of samples,
    else every corner."""
    if "corners" in row:
        return row["corners"]
    return config["typical"] if row.get("samples") else config["corners"]


def worst(values, low, high):
    """The row's worst figure: the largest for a max row, the smallest for a min row, and the
    one nearest a bound (or furthest past it) for a row with both."""
    values = [value for value in values if not math.isnan(value)]
    if not values:
        return None
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is None and high is None:
        raise DatasheetError("a row with neither min nor max")
    return min(values, key=lambda value: min(value - low, high - value))


def holds(value, low, high):
    return not math.isnan(value) and (low is None or value >= low) and (high is None or value <= high)


def computed_status(row, config, values):
    corners = covered(row, config)
    found = [value for corner, value, _, _ in values if corner in corners]
    if any(not any(corner == name for name, _, _, _ in values) for corner in corners) or not found:
        return "missing"
    if all(holds(value, row.get("min"), row.get("max")) for value in found):
        return "met"
    return "not met"


STATUS_WORDS = {"pass": "met", "fail": "not met", "open": "open", "stretch": "stretch, not met", "na": "n/a"}


def judged_status(item, row):
    word = STATUS_WORDS.get(item["status"], item["status"])
    if row.get("stretch") and item["status"] == "fail":
        word = "stretch, not met"
    return word


# FORMATTING

def number(value):
    if value is None or math.isnan(value):
        return "missing"
    if float(value).is_integer() and abs(value) < 1e9:
        return f"{int(value):,}".replace(",", " ") if abs(value) >= 1e4 else str(int(value))
    if abs(value) >= 1000:
        return f"{value:.1f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}{unit}"
    elif high is not None:
        text = f"≤ {number(high)}{unit}"
    else:
        text = f"≥ {number(low)}{unit}"
    return text + (" (stretch)" if row.get("stretch") else "")


def corner_text(row, config, values, corner):
    if corner not in covered(row, config):
        return "n/a"
    found = [value for name, value, _, _ in values if name == corner]
    if not found:
        return "missing"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))} ({len(found)} samples)"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(entry) for entry in row) + " |" for row in rows]
    return lines


def compress_ports(ports):
    """Numbered runs of a port name as one bus: fine0 ... fine63 becomes fine[63:0]."""
    result, index = [], 0
    while index < len(ports):
        match = re.fullmatch(r"([A-Za-z_]+)(\d+)", ports[index])
        if match and int(match[2]) == 0:
            stem, end = match[1], index
            while end + 1 < len(ports) and ports[end + 1] == f"{stem}{end + 1 - index}":
                end += 1
            if end > index:
                result.append(f"{stem}[{end - index}:0]")
                index = end + 1
                continue
        result.append(ports[index])
        index += 1
    return result


def subckt_ports(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot be read: {error}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for follow in lines[index + 1:]:
                if not follow.startswith("+"):
                    break
                ports += follow[1:].split()
            return [port for port in ports if "=" not in port]
    raise DatasheetError(f"{path}: no .subckt {name}")


# SOURCES OF A ROW

def source_text(config, bench, folder):
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    extracted = extracted_cells(folder)
    if extracted is None:
        transistors = "schematic (the run holds no cells.spice for this bench)"
    elif extracted:
        transistors = f"schematic, {', '.join(extracted)} extracted"
    else:
        transistors = "schematic"
    if bench == "model":
        return f"model, parameters from the {transistors}"
    if bench == "settle":
        return f"{transistors}, DCO and dividers as fitted stand-ins"
    if config == "div2" and extracted:
        return f"extracted layout of {', '.join(extracted)}, the other blocks schematic"
    return transistors


# DOCUMENT

def specification(build, configs, runs, pending, own, starred):
    lines = []
    for name, config in configs.items():
        values, report = runs[name]["values"], runs[name]["report"]
        rows = []
        for row in config["rows"]:
            bench = row["figure"].split(".", 1)[0]
            corner = covered(row, config)[0]
            folder = build / name / "spec" / bench / corner
            found = values.get(row["name"], [])
            item = report["items"].get(row["name"])
            if item is not None:
                status = judged_status(item, row)
            else:
                status = computed_status(row, config, found) + "*"
                starred.append(row["name"])
            notes = []
            reason = pending_reason(pending, name, row["name"])
            if reason:
                notes.append(f"Pending: {reason}")
            elif not status.startswith("met") and not row.get("stretch"):
                notes.append("Not listed in signoff/pending.")
            if item is not None and item["status"] not in ("pass",) and item.get("text"):
                notes.insert(0, f"Sign-off: {item['text']}.")
            for key, targets in METHODS.items():
                if row["name"] in targets:
                    notes.append(f"Method: {own[key]}" if key in own else f"Method: missing ({key} is not in signoff/pending).")
            figures = [value for corner_name, value, _, _ in found if corner_name in covered(row, config)]
            # a worst over corners is only given when every corner of the row is in the run
            if any(corner_text(row, config, found, corner) == "missing" for corner in CORNERS):
                figures = []
            rows.append([
                f"{row['name']}{' (own)' if row['origin'] == 'own' else ''}",
                row.get("about", ""),
                limit_text(row),
                *[corner_text(row, config, found, corner) for corner in CORNERS],
                number(worst(figures, row.get("min"), row.get("max"))),
                status,
                source_text(name, bench, folder),
                " ".join(notes),
            ])
        lines += [f"### {name}", ""]
        lines += table(["Row", "What", "Limit", "Typical", "Slow", "Fast", "Worst", "Status", "From", "Notes"], rows)
        lines.append("")
    return lines


def goals(configs, runs):
    rows = []
    for name, config in configs.items():
        report = runs[name]["report"]
        for goal in config["goals"]:
            item = report["goals"].get(goal["figure"])
            if item is not None:
                status = f"{STATUS_WORDS.get(item['status'], item['status'])}: {item.get('text', '')}".rstrip(": ")
            elif isinstance(report["figures"].get(goal["figure"]), (int, float)):
                status = f"{number(report['figures'][goal['figure']])}, not judged"
            elif report["goals_run"]:
                status = "missing (the goals check holds no item of this name)"
            else:
                status = "missing (the run did not check goals)"
            bound = limit_text(goal) if "min" in goal or "max" in goal else "none, printed only"
            rows.append([name, goal["figure"], goal.get("value", "measured"), bound, status])
    return table(["Configuration", "Goal", "Formula", "Bound", "Status"], rows)


def blocks(build, config, runs):
    loop_power = [value for corner, value, _, _ in runs["doglock"]["values"].get("power", []) if corner == "typical"]
    spec = build / "doglock" / "spec"
    benches = {folder.name: bench_figures(folder / "typical") for folder in sorted(spec.glob("*")) if folder.is_dir()}
    rows = []
    for name in config["cells"]:
        path = ROOT / "analog" / f"{name}.sp"
        ports = " ".join(compress_ports(subckt_ports(path, name)))
        power = "missing"
        for bench, figures in benches.items():
            for key, unit in ((f"{name}_power_mw", "mW"), (f"{name}_power_uw", "µW")):
                if key in figures:
                    power = f"{number(figures[key])} {unit} ({bench} bench)"
            if bench == name and "power_mw" in figures:
                power = f"{number(figures['power_mw'])} mW ({bench} bench)"
        rows.append([name, ports, power])
    rows.append(["whole analog IP in lock", "", f"{number(loop_power[0])} mW (loop bench)" if loop_power else "missing"])
    return table(["Block", "Ports", "Power at typical"], rows)


def logic(build):
    figures = bench_figures(build / "doglock" / "spec" / "flow" / "typical")
    rows = [[label, f"{number(figures.get(key))}{' ' + unit if unit and key in figures else ''}", f"flow.{key}"]
            for key, label, unit in FLOW_FIGURES]
    return table(["Figure", "Value", "Name"], rows)


def plots(out, run, div2_figures):
    lines, missing = [], []
    for name, (title, script) in PLOTS.items():
        path = out / name
        if path.is_file():
            lines += [f"![{title}]({name})", "", f"{title}, drawn by {script} from the {run}.", ""]
        else:
            lines += [f"{title}: missing ({path} was not drawn).", ""]
            missing.append(name)
    for name, (title, script, note, document) in LINKED.items():
        path = ROOT / "doc" / name
        link = os.path.relpath(path, out)
        if path.is_file():
            lines += [f"![{title}]({link})", "",
                      f"{title}, drawn by {script}. The run it was drawn from is named in the "
                      f"[{note}]({os.path.relpath(ROOT / 'doc' / document, out)}) note.", ""]
            if name == "div2_layout.png":
                area, wiring = div2_figures.get("div2.area_um2"), div2_figures.get("div2.wiring_fF")
                area = f"{number(area)} µm²" if area is not None else "missing"
                wiring = f"{number(wiring)} fF" if wiring is not None else "missing"
                lines += table(["div2 layout in the run", "Value"],
                               [["area (div2.area_um2)", area], ["extracted wiring (div2.wiring_fF)", wiring]]) + [""]
        else:
            lines += [f"{title}: missing ({link} does not exist).", ""]
            missing.append(name)
    return lines, missing


def reference(build):
    rows = []
    for key, label in REFERENCE_FIGURES:
        row = [label]
        for corner in CORNERS:
            figures = bench_figures(build / "doglock" / "spec" / "model" / corner)
            row.append(number(figures.get(key)))
        rows.append(row)
    return table(["Figure", "Typical", "Slow", "Fast"], rows)


def diagram():
    text = README.read_text()
    match = re.search(r"^```\n(.*?)^```", text, re.S | re.M)
    if not match:
        raise DatasheetError(f"{README}: no block diagram (a fenced block)")
    return ["```", *match[1].rstrip("\n").split("\n"), "```"]


def command(run, build, out, partial):
    words = [f'make datasheet RUN="{run}"']
    if partial:
        words.append("DATASHEET_PARTIAL=1")
    if os.path.normpath(build) != DEFAULT_FROM:
        words.append(f"DATASHEET_FROM={build}")
    if os.path.normpath(out) != DEFAULT_TO:
        words.append(f"DATASHEET_TO={out}")
    return " ".join(words)


def write(build, run, out_path, partial=False):
    build, out_path = Path(build), Path(out_path)
    out = out_path.parent
    configs = {name: read_config(path) for name, path in CONFIGS.items()}
    pending, own = read_pending(PENDING)
    runs = {}
    for name in configs:
        runs[name] = {"report": read_report(build / name / "report.json"),
                      "values": read_values(build / name / "spec" / "values.csv")}
        if runs[name]["report"]["verdict"] == "PARTIAL" and not partial:
            raise DatasheetError(f"{build / name / 'report.json'}: the run is partial (--only); "
                                 "the datasheet needs a whole signoff run")
    starred = []
    verdicts = " and ".join(f"SIGNOFF {runs[name]['report']['verdict']} for {name}" for name in configs)
    rel_build = os.path.relpath(build, ROOT) if build.is_absolute() else str(build)
    rel_out = os.path.relpath(out, ROOT) if out.is_absolute() else str(out)

    lines = [
        f"<!-- Generated by doc/datasheet.py through `{command(run, rel_build, rel_out, partial)}` from the {run}. "
        "Do not edit by hand. -->",
        "# doglock datasheet",
        "",
        f"This datasheet is generated by `{command(run, rel_build, rel_out, partial)}` (doc/datasheet.py) from the "
        f"{run}, whose figures it reads from {rel_build}/doglock and {rel_build}/div2. "
        f"The run ended {verdicts}.",
        "",
        "## Design",
        "",
        "doglock is a 4 GHz bang-bang digital PLL with gear shifting on IHP SG13G2, at transistor level. "
        "A 125 MHz reference locks an LC DCO at 4.0 GHz through a CML divide-by-two and a TSPC "
        "divide-by-16 (N = 32), and the divide-by-two delivers the 2 GHz core clock. The IP runs from "
        "one 1.2 V supply (±5%) from -40 to 125 °C. The analog blocks are ngspice subcircuits on the "
        "kit's devices, and the logic (ctrl) is synthesisable SystemVerilog clocked at 125 MHz.",
        "",
        *diagram(),
        "",
        "## Specification",
        "",
        "Every row of the specification is listed with its figure at each corner of the run. Rows "
        "marked (own) are the project's own, and the others are the locked specification. A corner "
        "that a row does not cover is marked n/a, and a figure that the run does not hold is marked "
        "missing. The worst figure is the largest for a max row and the smallest for a min row, and "
        "for a row with both bounds it is the one nearest a bound. For samples the range is given.",
        "",
    ]
    lines += specification(build, configs, runs, pending, own, starred)
    if starred:
        lines += ["A status marked * was not judged in the run's report and is computed here from the "
                  "figures of values.csv.", ""]

    lines += ["### Goals", "", "Goals are figures or formulas of figures that the run checks beside the rows.", ""]
    lines += goals(configs, runs) + [""]

    lines += ["## Open items", "", "The project's own open items of signoff/pending, each with its reason.", ""]
    rows = [[key, reason] for key, reason in own.items() if key not in METHODS]
    rows_known = {(name, row["name"]) for name, config in configs.items() for row in config["rows"]}
    for parts, reason in pending:
        matched = parts[1] == "spec" and any(glob(parts[0]).fullmatch(name) and
                                             (len(parts) == 2 or glob(parts[2]).fullmatch(row))
                                             for name, row in rows_known)
        if not matched:
            rows.append([":".join(parts), reason])
    lines += table(["Item", "Reason"], rows) + [""]

    lines += ["## Blocks", "",
              "Every leaf block of the analog IP with its ports, as its subcircuit declares them, and its "
              "power at the typical corner where a bench of the run prints it.", ""]
    lines += blocks(build, configs["doglock"], runs) + [""]

    lines += ["## Logic", "",
              "The logic after the kit's OpenROAD flow, from the flow bench of the run (routed logic).", ""]
    lines += logic(build) + [""]

    lines += ["## Plots", ""]
    plot_lines, missing = plots(out, run, runs["div2"]["report"]["figures"])
    lines += plot_lines

    lines += [
        "## Reference phase noise",
        "",
        "The noise budget takes the reference source itself as noiseless. The loop model's ref_in is an "
        "ideal edge every reference period, and the budget's .noise run of the reference buffer counts "
        "the noise of the buffer's own devices alone, not that of the 50 Ω source. A reference's own "
        "phase noise is therefore not part of the random jitter below, and adds to it.",
        "",
        "- The buffer's output noise is referred to its input by its largest gain and to time by the "
        "slope of the specified square (0 to 1.2 V, 300 ps edges through 50 Ω). The same noise over the "
        "slope of a 0.6 V peak-to-peak 125 MHz sine through 50 Ω is given beside it.",
        "- The square's figure enters the model as white timing noise at each reference edge, added to the "
        "detector's, and the budget shapes it through L/(1 + L) of the linearised tracking gear.",
        "",
    ]
    lines += reference(build) + [""]
    lines += ["These figures are estimates from .noise at frozen operating points (model bench, schematic "
              "with the run's extracted cells).", ""]

    out.mkdir(parents=True, exist_ok=True)
    out_path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="doglock datasheet from a whole signoff run")
    parser.add_argument("build", nargs="?", default=DEFAULT_FROM, help="folder holding doglock/ and div2/ of the run")
    parser.add_argument("--run", required=True, help="label of the run, for example \"CI run of commit abc1234\"")
    parser.add_argument("--out", default=f"{DEFAULT_TO}/datasheet.md", help="Markdown file to write, beside its plots")
    parser.add_argument("--partial", action="store_true", help="accept a partial run (--only), for trials")
    arguments = parser.parse_args(argv)
    if not arguments.run.strip():
        print("datasheet: the run has no label (make datasheet RUN=\"CI run of commit abc1234\")", file=sys.stderr)
        return 1
    try:
        missing = write(arguments.build, arguments.run.strip(), arguments.out, arguments.partial)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    if missing:
        print(f"datasheet: {arguments.out} written, but these plots are missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"datasheet: {arguments.out} written from the {arguments.run.strip()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
