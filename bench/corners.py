#!/usr/bin/env python3
"""Fails unless a configuration, with the files it includes, defines every corner named."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class CornerError(Exception):
    pass


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{path}: cannot be read: {getattr(error, 'strerror', None) or error}") from None
    return config


def corners(path, root=ROOT, seen=None):
    """Names of the corners of the configuration at path and of every file it includes, in order.
    Included paths are relative to the project's root, as signoff reads them."""
    seen = set() if seen is None else seen
    key = Path(path).resolve()
    if key in seen:
        raise CornerError(f"{path} includes itself")
    seen.add(key)
    config = read_config(path)

    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CornerError(f"{path}: include must be a path or a list of paths")
    names = []
    for name in included:
        names += corners(Path(root) / name, root, seen)

    entries = config.get("corner", [])
    if not isinstance(entries, list):
        raise CornerError(f"{path}: corner must be a list of [[corner]] tables")
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise CornerError(f"{path}: a [[corner]] has no name")
        names.append(entry["name"])
    return names


def check(path, wanted, root=ROOT):
    """The corners of `wanted` (comma-separated, as signoff sim takes them) that path does not define."""
    known = corners(path, root)
    if not known:
        raise CornerError(f"{path} defines no corner")
    asked = [name.strip() for name in wanted.split(",")]
    if not all(asked):
        raise CornerError(f"'{wanted}' is not a list of corner names")
    missing = [name for name in asked if name not in known]
    if missing:
        raise CornerError(f"{path} defines no corner {', '.join(missing)}; its corners are {', '.join(known)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="configuration given to signoff sim")
    parser.add_argument("corner", help="corner or comma-separated corners given to signoff sim")
    args = parser.parse_args(argv)
    try:
        check(args.config, args.corner)
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
