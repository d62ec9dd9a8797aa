#!/usr/bin/env python3
import argparse
import math
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "bench") not in sys.path:
    sys.path.insert(0, str(ROOT / "bench"))
import codes  # noqa: E402
SOURCES = [ROOT / "model" / "doglock_model.sv", ROOT / "model" / "doglock_run.sv"]

# PARAMETERS
SCALARS = ["ref_hz", "divide", "dco_fine_hz", "dco_fine_ref_hz", "dco_half_hz", "dco_prop_hz",
           "dco_settle_s", "div_delay_s", "ref_delay_s", "bbpd_offset_s", "bbpd_sigma_s",
           "bbpd_window_s"]
OPTIONAL = {"refbuf_sigma_s": 0.0, "dco_jitter_s": 0.0, "dco_flicker_hz": 0.0, "dco_push_hz_per_v": 0.0}
NONZERO = ["ref_hz", "divide", "dco_fine_hz", "dco_fine_ref_hz"]   # divisors of the loop figures
NONNEGATIVE = ["refbuf_sigma_s", "dco_jitter_s", "dco_flicker_hz"]

# ctrl's reset values (register table of the ctrl note)
ACQ_PROP_LSB = 4
ACQ_INT_LSB = 16 / 64
TRK_INT_LSB = 1 / 64

# model bench register settings: lock window 32, threshold 4, tracking threshold 1, check
# window 32 cycles, search window 512; the runner adds the presets and the go
REG_WINDOW, REG_THRESHOLD, REG_COUNT_LOG, REG_TIMEOUT, REG_TRACK_THRESHOLD = 0x5, 0x6, 0x8, 0xB, 0xF
BENCH_WRITES = [(REG_WINDOW, 32), (REG_THRESHOLD, 4), (REG_TRACK_THRESHOLD, 1),
                (REG_COUNT_LOG, 9 << 4 | 5)]

# CASES
DJ_POSITIONS = 24
DJ_HOLD = 1024                # cycles held in lock in the tracking gear
DJ_WINDOW = 768               # last cycles of the run that are measured
LOCK_PHASES = 16
LOCK_LIMIT = 25000            # 200 us, beyond the specification's 100 us
SIGMA_POSITIONS = 4
SIGMA_CYCLES = 2048
SIGMA_WINDOW = 1024
WORKERS = 2


class ParamsError(ValueError):
    pass


class CaseError(RuntimeError):
    """A model case that ran but gave no figure. Its folders are removed unless keep is set,
    which a case whose console must be read needs."""

    def __init__(self, message, keep=False):
        super().__init__(message)
        self.keep = keep


def read_params(path):
    """Model parameters as a dict, with the bands under "dco_band" as {band: Hz}."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = error.strerror if isinstance(error, OSError) and error.strerror else str(error)
        raise ParamsError(f"{path}: cannot be read: {reason}") from None
    values = {}
    lines = {}
    bands = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        name = line[0]
        try:
            if name == "dco_band":
                if len(line) != 3:
                    raise ValueError
                band, frequency = int(line[1]), float(line[2])
                if not 0 <= band <= 63 or not frequency > 0 or not math.isfinite(frequency):
                    raise ValueError
            else:
                if len(line) != 2:
                    raise ValueError
                value = float(line[1])
                if not math.isfinite(value):
                    raise ValueError
        except ValueError:
            raise ParamsError(f"{path}:{number}: garbled entry: {raw.strip()}") from None
        if name == "dco_band":
            if band in bands:
                raise ParamsError(f"{path}:{number}: band {band} listed twice")
            bands[band] = frequency
            continue
        if name not in SCALARS and name not in OPTIONAL:
            raise ParamsError(f"{path}:{number}: unknown entry {name}")
        if name in values:
            raise ParamsError(f"{path}:{number}: entry {name} repeated")
        values[name] = value
        lines[name] = number
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    for name in NONZERO:
        if values[name] == 0:
            raise ParamsError(f"{path}:{lines[name]}: entry {name} is zero")
    for name in NONNEGATIVE:
        if values.get(name, 0.0) < 0:
            raise ParamsError(f"{path}:{lines[name]}: entry {name} is negative")
    if len(bands) < 4 or 0 not in bands or 63 not in bands:
        raise ParamsError(f"{path}: needs at least 4 bands, band 0 and 63 among them")
    for name, default in OPTIONAL.items():
        values.setdefault(name, default)
    values["dco_band"] = dict(sorted(bands.items()))
    return values


# DCO
# The table holds each band with every fine, half and prop line low, and every high line adds its
# measured step, scaled by the cube of the frequency. ctrl's code reaches the lines through
# bench/codes.py, the one place that holds their polarity.
def band_hz(params, band):
    listed = params["dco_band"]
    return float(np.interp(band, list(listed), list(listed.values())))


def unit_scale(params, frequency):
    return (frequency / params["dco_fine_ref_hz"]) ** 3


def dco_hz(params, band, fine_lines, half_line=0, prop_line=0, offset=0.0):
    base = band_hz(params, band) + offset
    steps = fine_lines * params["dco_fine_hz"] + half_line * params["dco_half_hz"] + prop_line * params["dco_prop_hz"]
    return base + unit_scale(params, base) * steps


def code_hz(params, band, units, half=0, prop=0, offset=0.0):
    """Frequency at ctrl's code: units fine units on (real for a code between steps), half and prop bits."""
    return dco_hz(params, band, *codes.lines_high(units, half, prop), offset=offset)


def nominal_hz(params):
    return params["divide"] * params["ref_hz"]


def lock_code(params, band):
    """Fine code (LSB, continuous, half and prop off) that puts the DCO at the nominal frequency
    in a band. The lines are a straight function of the code, of either sign."""
    base = band_hz(params, band)
    fine, half, prop = codes.lines_high(0)
    slope = codes.lines_high(1)[0] - fine
    steps = (nominal_hz(params) - base) / unit_scale(params, base)
    return (steps - half * params["dco_half_hz"] - prop * params["dco_prop_hz"] - fine * params["dco_fine_hz"]) / (
        slope * params["dco_fine_hz"])


def lock_point(params, bands=range(64)):
    """The band whose lock code lies farthest inside the fine range, and that code."""
    try:
        band, _, _ = codes.lock_point(lambda b, halves: code_hz(params, b, halves // 2, halves % 2), bands,
                                      nominal_hz(params))
    except codes.CodeError as error:
        raise ParamsError(f"no lock point in the DCO table: {error}") from None
    return band, lock_code(params, band)


def table_lock_point(params_path, params):
    try:
        return lock_point(params)
    except ParamsError as error:
        raise ParamsError(f"{params_path}: {error}") from None


def lock_offset_hz(params, band, units):
    """Offset of the whole table that puts the nominal frequency at a code between steps."""
    offset = 0.0
    for _ in range(4):
        offset += nominal_hz(params) - code_hz(params, band, units, offset=offset)
    return offset


# LOG
COLUMNS = ["cycle", "time_ps", "early", "error_ps", "noise_ps", "deviation_ps", "deviation_peak_ps",
           "frequency_hz", "integ", "thermometer", "half", "prop", "gear", "lock", "lol", "cal_fail",
           "band", "state"]


class LogError(ValueError):
    pass


def read_log(path):
    """Columns of a model log as arrays, with release_ps and the end line's fields."""
    rows = []
    meta = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            words = line[1:].split()
            if words[:1] == ["release_ps"] and len(words) == 2:
                meta["release_ps"] = float(words[1])
            elif words[:1] == ["end"]:
                meta["end"] = dict(zip(words[1::2], (int(w) for w in words[2::2])))
            continue
        words = line.split()
        if len(words) != len(COLUMNS):
            raise LogError(f"{path}:{number}: {len(words)} columns, {len(COLUMNS)} expected")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise LogError(f"{path}:{number}: unreadable line") from None
    if "end" not in meta or "release_ps" not in meta:
        raise LogError(f"{path}: the run did not finish (no release or end line)")
    if not rows:
        raise LogError(f"{path}: no cycles")
    table = np.array(rows)
    log = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    log.update(meta)
    return log


# MEASUREMENTS
def worst(values):
    """The largest value; a NaN (a run that gave no figure) wins."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if any(math.isnan(v) for v in values):
        return math.nan
    return max(values)


def worst_index(values):
    """Index of the largest value, the first of equal ones."""
    values = list(values)
    if not values or any(math.isnan(v) for v in values):
        raise ValueError("no values, or a missing one")
    return int(np.argmax(values))


def peak_to_peak(*series):
    joined = np.concatenate([np.asarray(s, dtype=float) for s in series])
    if joined.size == 0 or not np.all(np.isfinite(joined)):
        raise ValueError("no finite samples")
    return float(joined.max() - joined.min())


def limit_cycle_pp_ps(log, window):
    """Peak-to-peak deviation of the DCO phase, in time, over the last window cycles.

    The 2 GHz output's edges sit on every second DCO cycle, so their deviation from the ideal
    grid is the DCO phase deviation expressed in time, sampled at each code change and at its
    extreme inside each cycle."""
    if log["cycle"].size < window:
        raise ValueError("run shorter than the window")
    tail = slice(-window, None)
    if not (np.all(log["gear"][tail] == 1) and np.all(log["lock"][tail] == 1)):
        raise ValueError("not held in lock in the tracking gear over the window")
    return peak_to_peak(log["deviation_ps"][tail], log["deviation_peak_ps"][tail])


def lock_time_us(log, limit_cycles):
    """Reset release to the first edge with lock high, or None when the run never locked."""
    locked = np.nonzero(log["lock"] == 1)[0]
    if locked.size == 0 or log["cycle"][locked[0]] > limit_cycles:
        return None
    return (log["time_ps"][locked[0]] - log["release_ps"]) / 1e6


def rms_timing_error_s(log, offset_s, window):
    """rms of the timing error that the detector decides on, about its switching point."""
    tail = slice(-window, None)
    error = (log["error_ps"][tail] + log["noise_ps"][tail]) * 1e-12 - offset_s
    if error.size < window or not np.all(np.isfinite(error)):
        raise ValueError("window holds cycles without a detector error")
    return float(np.sqrt(np.mean(error ** 2)))


# LOOP
def gear_gains_hz(params, gear):
    """Proportional step (Hz for a decision of +-1) and integral step (Hz a cycle) at the DCO."""
    scale = unit_scale(params, nominal_hz(params))
    lsb = abs(params["dco_fine_hz"]) * scale
    if gear == "acq":
        return ACQ_PROP_LSB * lsb, ACQ_INT_LSB * lsb
    # the proportional unit is on for early and off for late, so +-half its step
    return abs(params["dco_prop_hz"]) * scale / 2, TRK_INT_LSB * lsb


def open_loop(frequency_hz, ref_hz, nominal, sigma_s, proportional_hz, integral_hz, latency=2):
    """L(z) = Kpd z^-latency (Kp + Ki / (1 - z^-1)) T / (f0 (z - 1)), Kpd = sqrt(2/pi) / sigma."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) / ref_hz)
    detector = math.sqrt(2 / math.pi) / sigma_s
    path = proportional_hz + integral_hz / (1 - 1 / z)
    return detector * z ** -latency * path * (1 / ref_hz) / nominal / (z - 1)


def unity_gain_hz(loop, ref_hz):
    grid = np.geomspace(ref_hz * 1e-6, ref_hz / 2 * (1 - 1e-9), 4000)
    magnitude = np.abs(loop(grid))
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ValueError("the open loop does not cross unity below half the reference")
    index = int(np.nonzero(~above)[0][0])
    return brentq(lambda f: abs(loop(f)) - 1, grid[index - 1], grid[index])


def closed_loop(loop, ref_hz):
    """-3 dB frequency and peaking (dB) of L / (1 + L) up to half the reference."""
    grid = np.geomspace(ref_hz * 1e-6, ref_hz / 2 * (1 - 1e-9), 8000)
    value = loop(grid)
    magnitude = np.abs(value / (1 + value))
    peak = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop stays above -3 dB up to half the reference")
    index = peak + int(below[0])

    def excess(f):
        v = loop(f)
        return abs(v / (1 + v)) - 1 / math.sqrt(2)
    corner = brentq(excess, grid[index - 1], grid[index]) if index > 0 else grid[0]
    return corner, 20 * math.log10(magnitude[peak])


# RUNS
def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    binary = folder / "doglock_model.vvp"
    sources = SOURCES + sorted((ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    return binary


def write_words(path, entries):
    words = [f"{address:02x}{data & 0xff:02x}" for address, data in entries] + ["ff00"]
    Path(path).write_text("\n".join(words) + "\n")


def preset(band, halves):
    return ["+mode=preset", f"+preset_band={band}", f"+preset_halves={halves}"]


def run_case(binary, params_path, folder, name, plusargs, writes=None):
    """One vvp run in folder/name; returns its parsed log."""
    case = Path(folder) / name
    case.mkdir(parents=True, exist_ok=True)
    arguments = ["vvp", "-n", str(Path(binary).resolve()), f"+params={Path(params_path).resolve()}",
                 "+log=model_log.txt"] + list(plusargs)
    if writes is not None:
        write_words(case / "writes.hex", writes)
        arguments.append("+writes=writes.hex")
    with open(case / "console.txt", "w") as console:
        result = subprocess.run(arguments, cwd=case, stdout=console, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise CaseError(f"{params_path}: model run {name} failed, see {case / 'console.txt'}", keep=True)
    log = read_log(case / "model_log.txt")
    print(f"progress model: {name} ended at cycle {log['end'].get('cycle')}", file=sys.stderr, flush=True)
    return log


def run_all(jobs, check=None):
    """Logs of the jobs in order. check(k, log) may raise on a log, and the jobs not yet started
    are then dropped, so that a table the loop cannot lock on fails after a case or two."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_case, *job) for job in jobs]
        logs = []
        try:
            for k, future in enumerate(futures):
                logs.append(future.result())
                if check is not None:
                    check(k, logs[-1])
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return logs


def step_response(params_path, folder, band, halves, start_error_s, cycles, binary=None, writes=BENCH_WRITES):
    """Noiseless preset start with the given register writes; the detector error (s) a cycle
    from the first decision on."""
    binary = binary or build(folder)
    log = run_case(binary, params_path, folder, "step",
                   ["+noiseless", f"+start_error_s={start_error_s:.6e}", f"+cycles={cycles + 16}"]
                   + preset(band, halves), writes)
    valid = np.nonzero(np.isfinite(log["error_ps"]))[0]
    if valid.size == 0:
        raise ValueError("the step run gave no detector error")
    return log["error_ps"][valid[0]:valid[0] + cycles] * 1e-12


def limit_cycle(params_path, folder, binary=None):
    """Noiseless limit cycle in the tracking gear, worst over DJ_POSITIONS positions of the
    nominal frequency between the two fine codes around the lock point."""
    params = read_params(params_path)
    band, code = table_lock_point(params_path, params)
    binary = binary or build(folder)
    base = math.floor(code)
    jobs = []
    for k in range(DJ_POSITIONS):
        position = base + k / DJ_POSITIONS
        jobs.append((binary, params_path, folder, f"dj_{k:02d}",
                     ["+noiseless", f"+dco_offset_hz={lock_offset_hz(params, band, position):.6f}",
                      "+start_error_s=20e-12", f"+hold={DJ_HOLD}", f"+cycles={DJ_HOLD + 4000}"]
                     + preset(band, round(2 * position)), BENCH_WRITES))
    positions = []

    def held(k, log):
        try:
            positions.append(limit_cycle_pp_ps(log, DJ_WINDOW))
        except ValueError as error:
            raise CaseError(f"{params_path}: limit-cycle case dj_{k:02d} (band {band}, fine code "
                            f"{base + k / DJ_POSITIONS:.3f}): {error}") from None
    run_all(jobs, held)
    return {"model.dj_pp_ps": worst(positions), "model.dj_positions": DJ_POSITIONS,
            "model.dj_lock_band": band, "model.dj_fine_code": base}


def figures(params_path, folder):
    params = read_params(params_path)
    folder = Path(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, code = table_lock_point(params_path, params)
    binary = build(folder)
    base = math.floor(code)
    result = limit_cycle(params_path, folder, binary)

    # cold start over reference phases at release
    jobs = [(binary, params_path, folder, f"lock_{k:02d}",
             [f"+seed={k + 1}", f"+ref_phase={k / LOCK_PHASES:.6f}", "+hold=1", f"+cycles={LOCK_LIMIT}"])
            for k in range(LOCK_PHASES)]
    limit_us = LOCK_LIMIT / params["ref_hz"] * 1e6
    measured = [lock_time_us(log, LOCK_LIMIT) for log in run_all(jobs)]
    times = [limit_us if time is None else time for time in measured]
    result["model.lock_time_us"] = worst(times)
    result["model.lock_time_best_us"] = min(times)
    result["model.lock_unlocked_runs"] = sum(time is None for time in measured)
    result["model.lock_limit_us"] = limit_us

    # noisy steady states at a few positions between codes: acquisition held by a threshold
    # that no window reaches and no timeout, tracking after lock
    jobs = []
    for k in range(SIGMA_POSITIONS):
        position = base + k / SIGMA_POSITIONS
        shift = [f"+dco_offset_hz={lock_offset_hz(params, band, position):.6f}", "+start_error_s=20e-12"]
        jobs.append((binary, params_path, folder, f"sigma_acq_{k}",
                     [f"+seed={101 + k}", f"+cycles={SIGMA_CYCLES}"] + shift
                     + preset(band, round(2 * position)),
                     BENCH_WRITES + [(REG_THRESHOLD, 255), (REG_TIMEOUT, 0)]))
        jobs.append((binary, params_path, folder, f"sigma_trk_{k}",
                     [f"+seed={201 + k}", f"+hold={SIGMA_CYCLES}", f"+cycles={SIGMA_CYCLES + 4000}"] + shift
                     + preset(band, round(2 * position)), BENCH_WRITES))
    logs = run_all(jobs)
    for gear, wanted in (("acq", 0), ("trk", 1)):
        proportional, integral = gear_gains_hz(params, gear)
        candidates = []
        for k in range(SIGMA_POSITIONS):
            log = logs[2 * k + wanted]
            if np.any(log["gear"][-SIGMA_WINDOW:] != wanted):
                raise CaseError(f"{params_path}: noisy case sigma_{gear}_{k} is not in its gear over the window")
            if wanted and np.any(log["lock"][-SIGMA_WINDOW:] != 1):
                raise CaseError(f"{params_path}: noisy case sigma_{gear}_{k} loses lock in the window")
            sigma = rms_timing_error_s(log, params["bbpd_offset_s"], SIGMA_WINDOW)

            def loop(f, sigma=sigma):
                return open_loop(f, params["ref_hz"], nominal_hz(params), sigma, proportional, integral)
            candidates.append((unity_gain_hz(loop, params["ref_hz"]), sigma, loop))
        unity, sigma, loop = candidates[worst_index(candidate[0] for candidate in candidates)]
        corner, peaking = closed_loop(loop, params["ref_hz"])
        result[f"model.bw_{gear}_mhz"] = unity / 1e6
        result[f"model.bw_{gear}_3db_mhz"] = corner / 1e6
        result[f"model.bw_{gear}_peaking_db"] = peaking
        result[f"model.sigma_{gear}_ps"] = sigma * 1e12

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["model.cpu_min"] = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60
    return result


def remove_new(folder, before):
    """Everything in folder that was not in before, and folder itself if it was not there."""
    if before is None:
        shutil.rmtree(folder, ignore_errors=True)
        return
    for path in folder.iterdir():
        if path.name in before:
            continue
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()


def main():
    parser = argparse.ArgumentParser(description="doglock model figures")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args()
    out = Path(args.out)
    before = {path.name for path in out.iterdir()} if out.is_dir() else None
    try:
        result = figures(args.params, out)
    except CaseError as error:
        if not error.keep:
            remove_new(out, before)
        raise
    # printed without the bench's prefix, which sign-off adds
    for name, value in result.items():
        name = name.removeprefix("model.")
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ParamsError, CaseError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(2)
