#!/usr/bin/env python3
"""The failing rows of one signoff sim run, each with its reason when signoff/pending lists it."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
VERDICT = re.compile(r"^row ([^\s,]+), ([^:]+): (.*)$")
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STRETCH = " (stretch)"


class ReportError(Exception):
    pass


def config_names(path):
    """The names that NAME in a pending key can take: the file's own, and its name key with [vars]."""
    try:
        config = corners.read_config(path)
    except corners.CornerError as error:
        raise ReportError(str(error)) from None
    names = {Path(path).stem}
    name = config.get("name")
    if isinstance(name, str):
        for key, value in config.get("vars", {}).items():
            name = name.replace(f"${key}", str(value))
        names.add(name)
    return names


def read_pending(path):
    """Keys of signoff rows (NAME:CHECK or NAME:CHECK:ITEM) with their reasons. Keys with no
    colon are the project's own and left out."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read: {error}") from None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#") or ":" not in words[0]:
            continue
        parts = words[0].split(":")
        if len(parts) not in (2, 3) or not all(parts) or len(words) < 2:
            raise ReportError(f"{path}:{number}: garbled pending row: {line.strip()}")
        entries.append((parts, words[1].strip()))
    return entries


def pattern(text):
    return re.compile("".join(".*" if part == "*" else re.escape(part) for part in re.split(r"(\*)", text)))


def reason(entries, names, row):
    """The reason of the first pending row whose key covers spec row `row`, or None."""
    for parts, text in entries:
        if parts[1] != "spec" or not any(pattern(parts[0]).fullmatch(name) for name in names):
            continue
        if len(parts) == 2 or pattern(parts[2]).fullmatch(row):
            return text
    return None


def read_console(path):
    """(row, status, detail) of every row line that signoff sim printed."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read: {error.strerror}") from None
    return [match.groups() for match in map(VERDICT.match, lines) if match]


def read_table(path):
    """Status column of spec/table.md, one entry a row, in the table's order."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read: {getattr(error, 'strerror', None) or error}") from None

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            return None
        return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]
    if len(lines) < 2 or cells(lines[0]) != HEADER or set(lines[1]) != {"|", "-"}:
        raise ReportError(f"{path}: not a table of signoff sim")
    statuses = []
    for number, line in enumerate(lines[2:], 3):
        row = cells(line)
        if row is None or len(row) != len(HEADER) or not row[-1]:
            raise ReportError(f"{path}:{number}: garbled table row")
        statuses.append(row[-1])
    return statuses


def failing_rows(console, table):
    """(row, status, detail) of every row that gates and is not met. The console names the rows,
    and the table, which follows the same order, marks the stretch rows."""
    verdicts = read_console(console)
    statuses = read_table(table)
    if len(verdicts) != len(statuses):
        raise ReportError(f"{console} names {len(verdicts)} rows and {table} holds {len(statuses)}")
    failing = []
    for (row, status, detail), listed in zip(verdicts, statuses):
        if listed.removesuffix(STRETCH) != status:
            raise ReportError(f"row {row} is '{status}' in {console} and '{listed}' in {table}")
        if not status.startswith("met") and not listed.endswith(STRETCH):
            failing.append((row, status, detail))
    return failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration given to signoff sim")
    parser.add_argument("console", help="what signoff sim printed")
    parser.add_argument("table", help="spec/table.md under the run folder")
    parser.add_argument("--status", type=int, required=True, help="exit status of signoff sim")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        failing = failing_rows(args.console, args.table)
        names = config_names(args.config)
        entries = read_pending(args.pending)
    except ReportError as error:
        print(f"pending_rows: {error}", file=sys.stderr)
        return 2

    unlisted = 0
    for row, status, detail in failing:
        text = reason(entries, names, row)
        if text is None:
            unlisted += 1
            print(f"row {row} {status}, not pending: {detail}")
        else:
            print(f"row {row} {status}, pending: {text}")
    if unlisted:
        return 1
    if args.status != 0 and not failing:
        print(f"signoff sim exited with {args.status} and no failing row; see {args.console}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
