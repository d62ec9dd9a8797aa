#!/usr/bin/env python3
"""The coarse bank as m= copies against the same bank as separate unit cells, at fixed codes."""

import importlib.util
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_post  # noqa: E402
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STEP = 2.5e-12
START = 6e-9                # start-up of the first band
BAND_SETTLE = 6e-9          # longer than the dco bench's slowest band wait
FINE_SETTLE = 2.5e-9
WINDOW = 1.2e-9
PAIRS = (7, 15, 31)         # band b against b + 1: the carries into bits 3, 4 and 5
WIRES = [
    "ctp tp 0 6f         $ wire estimate: tank to div2 clock pair, 60 um of M5",
    "ctn tn 0 6f         $ wire estimate: tank to div2 clock pair, 60 um of M5",
    "cip ip 0 5f         $ c2c input gate (3 fF) and 20 um of wire",
    "cin in 0 5f",
    "cqp qp 0 5f",
    "cqn qn 0 5f",
]


def generator():
    spec = importlib.util.spec_from_file_location("gen_dco", ROOT / "analog/gen_dco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schedule():
    """Codes as (band, fine lines high), with the time each is held and measured."""
    codes = [(0, 1), (0, 0)]
    for band in PAIRS:
        codes += [(band, 0), (band, 1), (band + 1, 1), (band + 1, 0)]
    codes += [(63, 0), (63, 1)]
    result = []
    for index, code in enumerate(codes):
        if index == 0:
            hold = START
        elif code[0] != codes[index - 1][0]:
            hold = BAND_SETTLE
        else:
            hold = FINE_SETTLE
        result.append((code, hold))
    return result


def pwl(points):
    return "pwl(" + " ".join(f"{value:.6g}" for value in points) + ")"


def deck(run, include, cell):
    vdd = run["vdd"]
    edge = 40e-12
    waves = {f"b{bit}": [] for bit in range(6)}
    waves["fine"] = []
    windows = []
    time = 0.0
    previous = None
    for code, hold in schedule():
        band, fine = code
        levels = {f"b{bit}": vdd * ((band >> bit) & 1) for bit in range(6)}
        levels["fine"] = vdd * fine
        for name, wave in waves.items():
            if previous is None:
                wave += [0, levels[name]]
            elif levels[name] != previous[name]:
                wave += [time, previous[name], time + edge, levels[name]]
        time += hold + WINDOW
        windows.append((code, time - WINDOW, time))
        previous = levels
    for wave in waves.values():
        wave += [time + 1e-9, wave[-1]]

    fine_ports = " ".join(f"fine{line}" for line in range(64))
    lines = [
        f"DCO bank at fixed codes ({cell})",
        f".include {run['header']}",
        f".include {run['netlist']}",
    ] + ([f".include {include}"] if include else []) + [
        ".include sg13g2_stdcell.spice",
        f".include {ROOT / 'analog/coil.sp'}",
        ".options method=trap",
        ".option trtol=3",
        "",
        f"vdco vdd_dco 0 {vdd}",
        f"vsup vdd 0 {vdd}",
        f"ven den 0 {vdd}",
        "xbiasen bias_en den vdd 0 sg13g2_buf_1",
        "xdcoen dco_en den vdd 0 sg13g2_buf_1",
        "xbias vbn idco bias_en vdd 0 bias",
        "cwvbn vbn 0 10f",
        "cwidco idco 0 5f",
        "xc2cqtail vdd vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u",
        "xc2citail vdd vbn 0 0 sg13_lv_nmos w=7.5u l=0.5u",
        "",
        "xdco tp tn band0 band1 band2 band3 band4 band5",
        f"+ {fine_ports}",
        f"+ half prop idco dco_en vdd_dco 0 {cell}",
        "xcoil tp tn 0 coil",
        "xdiv2 tp tn ip in qp qn vbn vdd 0 div2",
    ] + WIRES + [""]

    # Code lines through the output resistance of the logic's drivers, as in the dco bench
    for bit in range(6):
        lines += [f"vb{bit} db{bit} 0 {pwl(waves[f'b{bit}'])}", f"rb{bit} db{bit} band{bit} 100"]
    lines.append(f"vfine dfine 0 {pwl(waves['fine'])}")
    lines += [f"rf{line} dfine fine{line} 2k" for line in range(64)]
    lines += [
        "rhalf 0 half 2k",
        "rprop 0 prop 2k",
        "",
        ".ic v(tp)=0.7 v(tn)=0.5",
        ".control",
        "set num_threads=1",
        "option klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tp) v(tn)",
        f"tran {STEP:.4g} {time:.6g}",
        f"wrdata {cell}_wave.txt v(tp) v(tn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", windows


def measure(run, include, cell):
    text, windows = deck(run, include, cell)
    loop.ngspice(run["dir"], cell, text)
    data = dco_post.load(run["dir"] / f"{cell}_wave.txt", ["time", "v(tp)", "v(tn)"])
    difference = data["v(tp)"] - data["v(tn)"]
    table = {code: dco_post.frequency(data["time"], difference, begin, end) for code, begin, end in windows}

    # Fine lines high leave the units small: the top of each band
    span = {band: table[(band, 1)] - table[(band, 0)] for band, _ in table}
    result = {
        "f_high_ghz": max(table.values()) / 1e9,
        "f_low_ghz": min(table.values()) / 1e9,
        "fine_range_31_mhz": span[31] / 1e6,
    }
    overlaps = []
    for band in PAIRS:
        share = 100 * (table[(band + 1, 1)] - table[(band, 0)]) / min(span[band], span[band + 1])
        result[f"overlap_{band}_pct"] = share
        result[f"step_{band}_mhz"] = (table[(band, 0)] - table[(band + 1, 0)]) / 1e6
        overlaps.append(share)
    result["overlap_min_pct"] = min(overlaps)
    result["step_mean_mhz"] = (table[(0, 0)] - table[(63, 0)]) / 63e6
    return result


def main():
    run = loop.corner()
    loop.spiceinit(run["dir"])
    separate = run["dir"] / "separate_cells.sp"
    separate.write_text(generator().netlist(separate=True, name="dco_cells"))
    merged = measure(run, None, "dco")
    cells = measure(run, separate, "dco_cells")
    for name, value in merged.items():
        print(f"merged_{name} = {value:.6g}")
        print(f"cells_{name} = {cells[name]:.6g}")
    print(f"overlap_diff_pct = {cells['overlap_min_pct'] - merged['overlap_min_pct']:.4g}")
    print(f"f_high_diff_mhz = {1e3 * (cells['f_high_ghz'] - merged['f_high_ghz']):.4g}")
    print(f"f_low_diff_mhz = {1e3 * (cells['f_low_ghz'] - merged['f_low_ghz']):.4g}")
    loop.print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (loop.LoopError, dco_post.MeasureError) as error:
        print(f"dco_cells: {error}", file=sys.stderr)
        sys.exit(1)
