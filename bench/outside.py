#!/usr/bin/env python3
"""Run a command bench at one corner of the locked limits, outside sign-off, for runs longer than CI allows."""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/doglock.limits.toml"
CONFIG = ROOT / "signoff/doglock.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def header(corner):
    process = corner["process"]
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{'tt' if process == 'tt' else process}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="a corner name of the locked limits file")
    parser.add_argument("folder", help="run folder, emptied first")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="the bench command and its arguments")
    args = parser.parse_args()

    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if args.corner not in corners:
        sys.exit(f"outside: no corner {args.corner!r} in {LIMITS.name}; there are {', '.join(corners)}")
    if not args.command:
        sys.exit("outside: no bench command given")
    corner = corners[args.corner]
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]

    folder = Path(args.folder).resolve()
    if folder.exists():
        subprocess.run(["rm", "-rf", str(folder)], check=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text("".join((ROOT / f"analog/{cell}.sp").read_text() for cell in cells))

    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=corner["name"],
               SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
               SIGNOFF_SEED="1")
    env.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.get("params", {}).items()})
    sys.exit(subprocess.run(args.command, cwd=ROOT, env=env).returncode)


if __name__ == "__main__":
    main()
