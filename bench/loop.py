#!/usr/bin/env python3
"""Closed loop of doglock on transistors at one corner, with the logic through d_cosim."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import codes  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The kit lies under PDK_ROOT, which the machine sets; an unset PDK_ROOT stops the first deck.
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"

REFERENCE_HZ = 125e6
DIVIDE = 32
TARGET_HZ = REFERENCE_HZ * DIVIDE
MAX_STEP = 5e-12            # 50 steps a DCO cycle, the step of every run that feeds the loop
# XSPICE devices force trtol to 1 unless xtrtol is set, and a deck without them keeps the default
# of 7. Every deck here runs at the same trtol, so the lock point is measured with the numerics of
# the closed loop (at one code the two defaults read about 10 fine LSB apart).
TRTOL = 3
PROGRESS_SECONDS = 60
DRIVER_OHMS = 1400          # sg13g2_buf_2 output resistance, from its 10-90% edges into 50 fF
BAND_DRIVER_OHMS = 160      # sg13g2_buf_16, from its edges into 500 fF; a band line carries up to 10 pF of switch gates
EDGE = 30e-12
START_ERROR = 50e-12        # feedback edge this much late at the first decision
LOCK_WINDOW = 32            # lock window written to the logic
HELD = 32                   # cycles of held lock that the figures are taken over
FIRST_REFERENCE_EDGE = 2e-9
# The reference buffer's coupling node settles with a 100 ns time constant. The closed-loop runs
# start it at its steady state for a 50% square, its own threshold less half the supply, because
# otherwise the clk_ref edges drift by several hundred ps over the first microsecond.
REFBUF_INPUT = "xcore.xrefbuf.a"

BANDS = codes.BANDS
FINES = codes.FINES

# ctrl_cosim's vectors in the order that d_cosim lists them, most significant bit first
OUTPUTS = FINES[::-1] + BANDS[::-1] + ["half", "prop", "div_rstn", "bias_en", "dco_en", "div_en", "lock", "lol", "cal_fail", "gear", "done"]
INPUTS = ["fdiv", "early", "clk_ref", "rst_n"]
CORE_PORTS = ["ref_in", "clk_out", "early", "late", "fdiv", "fdivb", "clk_ref"] + BANDS + FINES + [
    "half", "prop", "bias_en", "dco_en", "div_rstn", "vdd", "0"]

# ctrl registers written before the run (doc/ctrl.md)
REG_CONTROL = 0x0
REG_BAND_PRESET = 0x1
REG_FINE_PRESET = 0x2
REG_LOCK_WINDOW = 0x5
REG_LOCK_THRESHOLD = 0x6
REG_COUNT_WINDOWS = 0x8
REG_TRACK_THRESHOLD = 0xF
SEARCH_WINDOW_LOG2 = 9
CONTROL_PRESET_GO = 0x03


class LoopError(Exception):
    pass


# RUN FOLDER AND NGSPICE

def corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LoopError(f"run it through signoff: {', '.join(missing)} not set")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    init = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + f"\nset num_threads=1\nset ngbehavior=hsa\nset xtrtol={TRTOL}\n")


def prepare(folder):
    spiceinit(folder)
    vvp = folder / "ctrl_cosim.vvp"
    sources = [str(ROOT / "bench/ctrl_cosim.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + sources, capture_output=True, text=True)
    if result.returncode:
        raise LoopError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def cpu_seconds(pid):
    """CPU time of a running child from /proc, user and system."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def progress(folder, name, pid):
    """One line from the last record of the logic's log: simulated time, CPU so far, gear, lock, codes."""
    log = folder / "ctrl_log.txt"
    last = ""
    if log.exists():
        lines = [line for line in log.read_text(errors="replace").splitlines() if line and not line.startswith("#")]
        last = lines[-1] if lines else ""
    cpu = cpu_seconds(pid) / 60
    words = last.split()
    if len(words) >= len(measure.LOG_FIELDS):
        record = dict(zip(measure.LOG_FIELDS, words))
        print(f"progress {name}: {float(record['time_ps']) / 1e3:.1f} ns simulated, {cpu:.1f} CPU min, "
              f"gear {record['gear']}, lock {record['lock']}, band {record['band']}, "
              f"fine {record['integrator_lsb']} LSB", flush=True)
    else:
        print(f"progress {name}: {cpu:.1f} CPU min, no reference cycle logged yet", flush=True)


def ngspice(folder, name, text, watch=False, report=None):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    started = time.monotonic()
    # The console goes to a file, because a pipe that nobody reads while the run is watched
    # would stall ngspice once it filled.
    console = folder / f"{name}.console"
    with open(console, "w") as sink, subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, env=env,
                                                      stdin=subprocess.DEVNULL, stdout=sink, stderr=subprocess.STDOUT) as child:
        if watch:
            # The progress line is only a report; the run's length is set by its stop time and done.
            while child.poll() is None:
                time.sleep(1)
                if time.monotonic() - started >= PROGRESS_SECONDS:
                    started = time.monotonic()
                    (report or progress)(folder, name, child.pid)
        child.wait()
    result = subprocess.CompletedProcess(child.args, child.returncode, "", console.read_text(errors="replace"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace") if log.exists() else ""
    # The Icarus shim reports a rejected analog step after a digital event as a time reversal;
    # the logic cannot step back, so each one is counted and printed rather than hidden.
    reversals = sum("time reversal" in line for line in text.splitlines())
    failed = [line for line in text.splitlines() if (line.lower().startswith(("error", "fatal")) and "time reversal" not in line)
              or "simulation(s) aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode or failed:
        raise LoopError(f"ngspice failed on {deck}: rc {result.returncode}\n" + "\n".join(failed[:10]) + result.stderr[-2000:])
    TIME_REVERSALS[name] = reversals
    DECK_CPU[name] = cpu
    if "rusage tranpoints" in deck.read_text():
        DECK_COUNTS[name] = measure.transient_counts(text)
    return cpu


TIME_REVERSALS = {}
DECK_CPU = {}               # CPU seconds of each ngspice deck run by this process
DECK_COUNTS = {}            # accepted time points and Newton iterations of each deck's transient


def print_cpu():
    """CPU minutes of each deck this process ran, of the decks together, and of the whole bench."""
    for name, seconds in DECK_CPU.items():
        print(f"cpu_min_{name} = {seconds / 60:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_min_decks = {sum(DECK_CPU.values()) / 60:.2f}")
    print(f"cpu_min_total = {total / 60:.2f}")


# DECK

def stand_ins(folder, names):
    """The stand-ins of bench/behav.sp for the named cells, with the file's global lines."""
    kept, inside = [], None
    for line in (ROOT / "bench/behav.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1]
        if inside is None or inside in names:
            kept.append(line)
        if words[:1] == [".ends"]:
            inside = None
    path = folder / "stand_ins.sp"
    path.write_text("\n".join(kept) + "\n")
    return path


def deck_head(run, title, behavioural):
    lines = [title, f".include {run['header']}"]
    if behavioural:
        lines.append(f".include {stand_ins(run['dir'], behavioural)}")
    lines += [f".include {run['netlist']}", f".include {ROOT / 'analog/coil.sp'}", f".include {ROOT / 'analog/core.sp'}"]
    return lines


def behavioural_params(params):
    """Any key past the first four replaces a default of bench/behav.sp (bench/settle.py fits them)."""
    further = [f".param behav_{key}={params[key]:.10g}" for key in sorted(params) if key not in ("f0", "kband", "kfine", "theta16")]
    return [f".param behav_f0={params['f0']:.6g} behav_kband={params['kband']:.6g} "
            f"behav_kfine={params['kfine']:.6g} behav_theta16={params['theta16']:.6g}"] + further


def core_instance():
    words = ["xcore"] + CORE_PORTS + ["core"]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return lines + [line]


def bench_sources(vdd, reference_delay, stop, step=MAX_STEP):
    return [
        f"vdd vdd 0 {vdd}",
        "* reference: 0 to vdd square, 300 ps edges, through 50 ohm",
        f"vref ref_source 0 pulse(0 {vdd} {reference_delay:.6g} 300p 300p 3.7n 8n)",
        "rref ref_source ref_in 50",
        "cclkroot clk_ref 0 20f",
        "cearly early 0 3f",
        "ccount fdiv 0 3f",
        "cload clk_out 0 100f",
        f".option method=trap klu trtol={TRTOL}",
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
    ]


def driver(name):
    return BAND_DRIVER_OHMS if name in BANDS else DRIVER_OHMS


def fixed_codes(vdd, schedule, prop=None):
    """Code lines from PWL sources through the driver resistance; schedule is [(t, band, fine_halves)],
    and prop, where given, the prop bit of each entry. The lines take ctrl's levels for each code."""
    lines = []

    def pwl(levels):
        points = [f"0 {levels[0][1]}"]
        for (_, before), (moment, after) in zip(levels, levels[1:]):
            points += [f"{moment:.6g} {before}", f"{moment + EDGE:.6g} {after}"]
        return " ".join(points)

    nets = {}
    for entry, (moment, band, halves) in enumerate(schedule):
        values = codes.line_levels(band, halves, prop[entry] if prop else 0)
        values.update(bias_en=1, dco_en=1, div_rstn=1)
        for name, value in values.items():
            nets.setdefault(name, []).append((moment, vdd * value))
    for name, levels in nets.items():
        merged = [levels[0]] + [point for previous, point in zip(levels, levels[1:]) if point[1] != previous[1]]
        lines.append(f"vcode_{name} {name}_drive 0 pwl({pwl(merged)})")
        lines.append(f"rcode_{name} {name}_drive {name} {driver(name)}")
    return lines


def cosim_lines(vdd):
    half = vdd / 2
    lines = [
        "* logic through d_cosim, each line through the driver resistance of a kit buffer",
        f".model to_logic adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=1e-12 fall_delay=1e-12)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={half:.4g} t_rise={EDGE:.3g} t_fall={EDGE:.3g})",
        "* d_cosim delays its outputs by 1 ns unless told otherwise",
        ".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"ctrl_cosim.vvp\"] delay=1e-12",
        f"vrst rst_source 0 pwl(0 0 5p 0 10p {vdd})",
        "aresetin [fdiv early clk_ref rst_source] [d_fdiv d_early d_clk_ref d_rst_n] to_logic",
    ]
    inputs = " ".join(f"d_{name}" for name in INPUTS)
    outputs = " ".join(f"d_{name}" for name in OUTPUTS)
    lines.append(f"actrl [{inputs}] [{outputs}] ctrl")
    drives = " ".join(f"{name}_drive" for name in OUTPUTS)
    lines.append(f"aout [{outputs}] [{drives}] from_logic")
    for name in OUTPUTS:
        if name in BANDS + FINES + ["half", "prop", "bias_en", "dco_en", "div_rstn"]:
            lines.append(f"rdrive_{name} {name}_drive {name} {driver(name)}")
        else:
            lines.append(f"rdrive_{name} {name}_drive {name} 1meg")
    return lines


def ics(behavioural, extra):
    """A differential kick starts the tank; the stand-in tank needs none."""
    return ([".ic v(phase_dco)=0"] if "dco" in behavioural else [".ic v(xcore.tp)=0.9 v(xcore.tn)=0.3"]) + extra


def code_presets(vdd, band, halves):
    """The code lines are held at the preset through the operating point, so the DCO starts in the
    preset band rather than in the band of ctrl's reset, which the run would first have to leave."""
    values = codes.line_levels(band, halves)
    return [f".ic v({name})={vdd * value:.4g}" for name, value in values.items()]


def enabled(vdd):
    """The operating point of a closed-loop run is taken with the bias and the DCO enabled.
    ctrl drives both enables low from reset until the go of its preset start, about 25 ps later,
    which the bias's gate nodes and the tail mirror ride through."""
    return [f".ic v(bias_en)={vdd} v(dco_en)={vdd}"]


def control(signals, raw, stop_on_done=False):
    """Only the written signals are kept: without .save the whole loop deck stores every unknown
    at every step, about 35 GB a simulated us."""
    stop = ["stop when v(done_drive) > 0.6"] if stop_on_done else []
    saved = signals + (["v(done_drive)"] if stop_on_done else [])
    return ([".save " + " ".join(saved), ".control", "set filetype=binary"] + stop +
            ["run", "rusage tranpoints traniter", f"write {raw} " + " ".join(signals), "quit", ".endc", ".end"])


# LOCK POINT

def lock_point(run, folder, behavioural, params, dwell=6e-9, neighbours=1):
    """Measure the DCO frequency at a few codes, at the loop's own step, and return the band and
    fine preset (in half LSB) that put it nearest 4.0 GHz, with the reference buffer's threshold.
    The fine codes are measured in the guessed band and `neighbours` bands either side of it."""
    threshold = []
    def sweep(name, points):
        schedule = [(index * dwell, band, halves) for index, (band, halves) in enumerate(points)]
        stop = len(points) * dwell
        text = deck_head(run, f"doglock lock point {name}", behavioural)
        text += behavioural_params(params) if behavioural else []
        text += core_instance() + bench_sources(run["vdd"], 1.0, stop) + fixed_codes(run["vdd"], schedule)
        text += ics(behavioural, [])
        text += control(["v(xcore.tp)", "v(xcore.tn)", f"v({REFBUF_INPUT})"], f"{name}.raw")
        ngspice(folder, name, "\n".join(text) + "\n", watch=True)
        wave = measure.read_raw(folder / f"{name}.raw")
        threshold.append(float(wave[f"v({REFBUF_INPUT})"][0]))
        differential = wave["v(xcore.tp)"] - wave["v(xcore.tn)"]
        # the band lines settle within about 2 ns; the last 2 ns of each point are measured
        return [measure.frequency(wave["time"], differential, 0.0, (index + 1) * dwell - 2.05e-9, (index + 1) * dwell - 0.05e-9)
                for index in range(len(points))]

    coarse_bands = [0, 32, 63]
    coarse = sweep("lockpoint_coarse", [(band, 64) for band in coarse_bands])
    order = np.argsort(coarse)
    guess = int(round(np.interp(TARGET_HZ, np.array(coarse)[order], np.array(coarse_bands)[order])))
    bands = [band for band in range(guess - neighbours, guess + neighbours + 1) if 0 <= band <= 63]
    fine = sweep("lockpoint_fine", [(band, halves) for band in bands for halves in (32, 96)])
    measured = {band: (fine[2 * index], fine[2 * index + 1]) for index, band in enumerate(bands)}

    def line(band, halves):
        low, high = measured[band]
        return low + (high - low) * (halves - 32) / 64.0

    try:
        band, halves, margin = codes.lock_point(line, bands, TARGET_HZ)
    except codes.CodeError as error:
        raise LoopError(f"fine codes 32 and 96 read {fine}: {error}") from None
    if margin < 8:
        raise LoopError(f"4.0 GHz lies outside the fine range of every band measured: {fine}")
    low, high = measured[band]
    return {"band": band, "halves": int(round(halves)), "lsb_hz": (low - high) / 32.0, "coarse": coarse, "fine": fine,
            "threshold": threshold[0]}


# LOCK POINT AND MODEL FROM THE BLOCK DECKS

def model_bench():
    """bench/model.py imports this module, so it is loaded only when a run needs it."""
    import model
    return model


def block_parameters(run):
    """The model bench's DCO and detector decks at this corner, in the run folder, and params.txt
    from them. Returns the parameters and the reference buffer's threshold at its operating point."""
    bench = model_bench()
    notes = [f"doglock model parameters at the {run['name']} corner, measured on transistors by bench/loop.py "
             "with the decks of bench/model.py",
             "bbpd_sigma_s is 0: the comparison runs the model without noise"]
    bench.measure_blocks(run, {}, notes)
    start = measure.read_raw(run["dir"] / "bbpd_start.raw")
    # read back as the model reads it, with the bands in order for the table's interpolation
    return bench.model_run().read_params(run["dir"] / "params.txt"), float(start["v(xrefbuf.a)"][0])


def model_lock_point(params, threshold):
    """The measured band nearest 4.0 GHz in mid-range and its fine preset in half LSB, from the
    model's own DCO table. Only bands that the DCO decks measured are candidates, because the
    table is drawn straight between the others."""
    runner = model_bench().model_run()
    if list(params["dco_band"]) != sorted(params["dco_band"]):
        raise LoopError("the DCO table's bands are out of order")
    measured = [band for band in params["dco_band"] if 0 < band < 63]
    try:
        band, code = runner.lock_point(params, measured)
    except runner.ParamsError as error:
        raise LoopError(str(error)) from None
    if not 4 <= code <= 60:
        raise LoopError(f"4.0 GHz falls at fine code {code:.1f} in band {band}, too near an end of the range")
    lsb = abs(params["dco_fine_hz"]) * runner.unit_scale(params, TARGET_HZ)
    return {"band": band, "halves": int(round(2 * code)), "lsb_hz": lsb, "threshold": threshold}


def model_step(folder, point, start_error, cycles, window):
    """The model's noiseless response from the same preset, registers and start error, with its log."""
    runner = model_bench().model_run()
    errors = runner.step_response(folder / "params.txt", folder / "model", point["band"], point["halves"],
                                  start_error, cycles, writes=window_writes(window))
    return errors, runner.read_log(folder / "model" / "step" / "model_log.txt")


# CLOSED LOOP

def window_writes(window):
    """Lock window, its thresholds and the count windows, as (address, data)."""
    return [
        (REG_LOCK_WINDOW, window),
        (REG_LOCK_THRESHOLD, window // 8),
        (REG_TRACK_THRESHOLD, max(1, window // 64)),
        (REG_COUNT_WINDOWS, SEARCH_WINDOW_LOG2 << 4 | int(np.log2(window))),
    ]


def regwrites(folder, band, halves, window):
    entries = window_writes(window) + [
        (REG_BAND_PRESET, band),
        (REG_FINE_PRESET, halves),
        (REG_CONTROL, CONTROL_PRESET_GO),
    ]
    words = [f"{address:02x}{data & 0xff:02x}" for address, data in entries] + ["ff00"]
    (folder / "regwrites.hex").write_text("\n".join(words) + "\n")
    return len(entries)


def closed_loop(run, folder, name, behavioural, params, reference_delay, stop, presets, step=MAX_STEP):
    text = deck_head(run, f"doglock closed loop {name}", behavioural)
    text += behavioural_params(params) if behavioural else []
    text += core_instance() + bench_sources(run["vdd"], reference_delay, stop, step) + cosim_lines(run["vdd"])
    text += ics(behavioural, presets) + enabled(run["vdd"])
    text += control(["v(clk_ref)", "v(fdiv)", "v(early)", "i(vdd)"], f"{name}.raw", stop_on_done=True)
    log = folder / "ctrl_log.txt"
    if log.exists():
        log.unlink()
    cpu = ngspice(folder, name, "\n".join(text) + "\n", watch=True)
    if log.exists():
        shutil.copy(log, folder / f"{name}_ctrl_log.txt")
    return cpu


def first_cycle(reference, log, field):
    """Reference edge, counted from the first, at whose log line `field` is first 1; -1 if never.
    The logic logs on each rising clk_ref edge, a few ps after the edge that crossings finds."""
    high = np.nonzero(log[field] == 1)[0]
    if high.size == 0:
        return -1
    moment = log["time_ps"][high[0]] * 1e-12
    return int(np.searchsorted(reference, moment + 0.25 / REFERENCE_HZ)) - 1


def edges(folder, name, vdd):
    wave = measure.read_raw(folder / f"{name}.raw")
    reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
    feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    return wave, reference, feedback


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="cells to replace by the stand-ins of bench/behav.sp, "
                        "comma-separated (dco, div2, c2c, tspc16)")
    parser.add_argument("--cycles", type=int, default=260, help="longest closed-loop run in reference cycles; it stops once lock has held")
    parser.add_argument("--window", type=int, default=LOCK_WINDOW, help="lock window written to the logic")
    args = parser.parse_args()

    run = corner()
    folder = run["dir"]
    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(behavioural) - {"dco", "div2", "c2c", "tspc16"}
    if unknown:
        raise LoopError(f"no stand-in for {', '.join(sorted(unknown))}")
    if "dco" not in behavioural and {"div2", "tspc16"} & set(behavioural):
        raise LoopError("the div2 and tspc16 stand-ins follow the stand-in oscillator's phase, so they need it")
    prepare(folder)
    # the plan's law, every line low at band 0 (see PLAN_LAW in bench/settle.py)
    params = {"f0": 4.25375e9, "kband": 8.5e6, "kfine": -0.25e6, "theta16": 0.0}

    # The stand-ins have their own lock point. On transistors the model's DCO decks give it, with
    # the same loads, drivers, step and trtol as the closed loop.
    if behavioural:
        point = lock_point(run, folder, behavioural, params)
    else:
        blocks, threshold = block_parameters(run)
        point = model_lock_point(blocks, threshold)
    print(f"lock_band = {point['band']}")
    print(f"lock_fine_halves = {point['halves']}")
    print(f"fine_lsb_mhz = {point['lsb_hz'] / 1e6:.4f}")
    written = regwrites(folder, point["band"], point["halves"], args.window)

    # timing run: open loop over the first two decisions, gives the start error and the CPU rate
    short = 50e-9
    trial_delay = FIRST_REFERENCE_EDGE
    presets = [f".ic v({REFBUF_INPUT})={point['threshold'] - run['vdd'] / 2:.4f}"]
    presets += code_presets(run["vdd"], point["band"], point["halves"])
    cpu_short = closed_loop(run, folder, "loop_50ns", behavioural, params, trial_delay, short, presets)
    wave, reference, feedback = edges(folder, "loop_50ns", run["vdd"])
    if reference.size < 2:
        raise LoopError("the reference buffer gave fewer than two edges in 50 ns")
    # tspc16 leaves reset 20 ps after the start, while the converter's output is still leaving
    # its operating point, and that move can count as the first ck edge: the first period then
    # holds one short ck cycle (about 200 ps short at typical). It is not checked; every later
    # period must be within 1%.
    start = measure.start_error(reference, feedback, 1 / REFERENCE_HZ, skip=1)
    periods = np.diff(feedback)
    # The first period holds the tank's start from its kick, and the first correction reaches the
    # DCO two reference edges after the first, so the periods in between are at the preset.
    at_preset = periods[1:][feedback[2:] <= reference[0] + 2 / REFERENCE_HZ]
    if at_preset.size:
        print(f"preset_error_mhz = {(DIVIDE / np.mean(at_preset) - TARGET_HZ) / 1e6:.3f}")
    print(f"cpu_min_per_us_50ns = {cpu_short / 60 / (short * 1e6):.3f}")

    # shift the reference so that the first decision sees the feedback edge START_ERROR late
    delay = trial_delay + start - START_ERROR
    while delay < 0.5e-9:
        delay += 1 / REFERENCE_HZ
    stop = delay + args.cycles / REFERENCE_HZ
    cpu = closed_loop(run, folder, "loop", behavioural, params, delay, stop, presets)
    wave, reference, feedback = edges(folder, "loop", run["vdd"])
    errors = measure.phase_errors(reference, feedback)
    log = measure.read_ctrl_log(folder / "loop_ctrl_log.txt")
    if log["writes"] != written:
        raise LoopError(f"the logic applied {log['writes']} register writes of the {written} in regwrites.hex")

    last = HELD
    held = measure.held_lock(log, last)
    settled = bool(errors.size >= last and np.all(np.abs(errors[-last:]) <= 10e-12))
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"last_error_max_ps = {np.max(np.abs(errors[-last:])) * 1e12:.2f}")
    settle = measure.settle_time(log)
    print(f"settle_ns = {settle / 1e3 if settle is not None else -1:.2f}")
    window_start = reference[-last - 1] if reference.size > last else wave["time"][0]
    current = measure.mean_over(wave["time"], -wave["i(vdd)"], window_start, wave["time"][-1])
    print(f"power_mw = {current * run['vdd'] * 1e3:.3f}")
    print(f"cosim_time_reversals = {TIME_REVERSALS.get('loop', 0)}")
    # The run's cost as counts, which do not depend on the machine: its accepted time points
    # and Newton iterations, and the reference cycles it simulated.
    counts = DECK_COUNTS.get("loop")
    if counts is None:
        raise LoopError("the closed-loop log holds no transient counts")
    print(f"tran_points = {counts['points']}")
    print(f"tran_iterations = {counts['iterations']}")
    print(f"ref_cycles = {wave['time'][-1] * REFERENCE_HZ:.1f}")
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"cpu_min_per_us = {cpu / 60 / (wave['time'][-1] * 1e6):.3f}")
    print(f"locked = {int(held and settled)}", flush=True)

    # STEP RESPONSE AGAINST THE MODEL
    if not behavioural:
        # The response runs from the first decision until lock is first asserted on transistors,
        # or over the whole run if it never is.
        loop_shift = first_cycle(reference, log, "gear")
        loop_lock = first_cycle(reference, log, "lock")
        count = errors.size if loop_lock < 0 else min(errors.size, loop_lock + 1)
        model_errors, model_log = model_step(folder, point, float(errors[0]), errors.size, args.window)
        agreement = measure.step_error_pct(errors[:count], model_errors[:count], errors[0])
        first = int(np.nonzero(np.isfinite(model_log["error_ps"]))[0][0])
        model_lock = np.nonzero(model_log["lock"][first:] == 1)[0]
        model_shift = np.nonzero(model_log["gear"][first:] == 1)[0]
        print(f"step_cycles = {count}")
        print(f"step_loop_shift_cycle = {loop_shift}")
        print(f"step_loop_lock_cycle = {loop_lock}")
        print(f"step_model_shift_cycle = {model_shift[0] if model_shift.size else -1}")
        print(f"step_model_lock_cycle = {model_lock[0] if model_lock.size else -1}")
        print(f"step_err_pct = {agreement:.2f}")

    print_cpu()


if __name__ == "__main__":
    try:
        main()
    except (LoopError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
