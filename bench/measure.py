"""Waveform measurements shared by the loop benches."""

import math
import numbers
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """Read an ngspice binary or ASCII raw file with one real plot; returns {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    data = path.read_bytes()
    names, points, header_end, binary = [], None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            break
        line = data[offset:end].decode("latin-1").strip()
        offset = end + 1
        if line.lower().startswith("no. points:"):
            points = int(line.split(":")[1])
        elif line.lower().startswith("no. variables:"):
            count = int(line.split(":")[1])
        elif line.lower() == "variables:":
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if end < 0 or len(fields) < 3:
                    raise MeasureError(f"{path}: the variable list is cut short")
                names.append(fields[1].lower())
        elif line.lower() in ("binary:", "values:"):
            header_end, binary = offset, line.lower() == "binary:"
            break
    if header_end is None or not names or points is None:
        raise MeasureError(f"{path} is not an ngspice raw file")
    if binary:
        values = np.frombuffer(data[header_end:], dtype="<f8")
        if values.size < points * len(names):
            raise MeasureError(f"{path} holds {values.size} values, short of {points} points")
        table = values[: points * len(names)].reshape(points, len(names))
    else:
        numbers = [float(word) for word in re.split(r"\s+", data[header_end:].decode("latin-1").strip())[: points * (len(names) + 1)]]
        table = np.array(numbers).reshape(points, len(names) + 1)[:, 1:]
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# EDGES

def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in the given direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be arrays of the same length, at least 2")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def phase_errors(reference_edges, feedback_edges):
    """For each reference edge, feedback edge time minus reference edge time, to the nearest
    feedback edge. Positive means the feedback edge came late (the oscillator is slow)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size == 0 or reference_edges.size == 0:
        raise MeasureError("no edges to compare")
    index = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(index - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(index, 0, feedback_edges.size - 1)]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    return nearest - reference_edges


def start_error(reference_edges, feedback_edges, period, tolerance=0.01, least=5, skip=0):
    """Phase error at the first reference edge, known only once the divider runs: at least
    `least` feedback edges, the first within half a period after that reference edge, and every
    feedback period after the first `skip` within `tolerance` of the reference period."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0:
        raise MeasureError("no reference edge")
    if feedback_edges.size < least:
        raise MeasureError(f"{feedback_edges.size} feedback edges, fewer than {least}")
    if feedback_edges[0] > reference_edges[0] + period / 2:
        raise MeasureError(f"the first feedback edge at {feedback_edges[0]:.4g} s comes over half a period "
                           f"after the first reference edge at {reference_edges[0]:.4g} s")
    periods = np.diff(feedback_edges)[skip:]
    if np.any(np.abs(periods / period - 1) > tolerance):
        raise MeasureError(f"feedback periods {periods.min():.5g} to {periods.max():.5g} s stray over "
                           f"{tolerance:.0%} from {period:.5g} s")
    return phase_errors(reference_edges[:1], feedback_edges)[0]


def decision_threshold(errors, decisions):
    """Phase error at which the detector's decision flips, with the gap that brackets it. early (1)
    must be the decision for every error below the flip and late (0) for every error above it."""
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.size == 0 or errors.size != decisions.size:
        raise MeasureError("errors and decisions must be non-empty and of one length")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    early, late = errors[decisions == 1], errors[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise MeasureError("the sweep never crossed the detector's threshold")
    if early.max() >= late.min():
        raise MeasureError(f"decisions overlap: early up to {early.max():.4g}, late from {late.min():.4g}")
    return (early.max() + late.min()) / 2, late.min() - early.max()


def frequency(time, signal, level, start, stop):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(time, signal, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2:
        raise MeasureError(f"fewer than two rising edges between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal between start and stop (trapezoidal)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


# CONTROL LOG

LOG_FIELDS = ("time_ps", "early", "integrator", "integrator_lsb", "thermometer", "half", "prop", "gear", "lock", "lol", "band")


def read_ctrl_log(path):
    """Read the logic's per-cycle log: one line a reference edge, whitespace-separated fields. The
    count of register writes that the wrapper applied is returned as "writes"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no control log at {path}")
    rows, writes = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            note = text.lstrip("#").strip()
            if note.lower().startswith(("error", "warning")):
                raise MeasureError(f"{path}:{number}: {note}")
            applied = re.match(r"(\d+) register writes applied\b", note)
            if applied:
                writes = int(applied[1])
            continue
        words = line.split()
        if len(words) < len(LOG_FIELDS):
            raise MeasureError(f"{path}:{number}: {len(words)} fields, expected {len(LOG_FIELDS)}")
        try:
            rows.append([float(word) for word in words[: len(LOG_FIELDS)]])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if writes is None:
        raise MeasureError(f"{path} does not say how many register writes were applied")
    if not rows:
        raise MeasureError(f"{path} holds no cycles")
    table = np.array(rows)
    log = {name: table[:, column] for column, name in enumerate(LOG_FIELDS)}
    log["writes"] = writes
    return log


def held_lock(log, cycles, tracking_gear=1):
    """True when lock is high and the gear is tracking on each of the last `cycles` log lines."""
    if log["lock"].size < cycles:
        return False
    return bool(np.all(log["lock"][-cycles:] == 1) and np.all(log["gear"][-cycles:] == tracking_gear))


def settle_time(log):
    """Time (ps) of the first log line from which lock stays high to the end, or None."""
    lock = log["lock"]
    if lock.size == 0 or lock[-1] != 1:
        return None
    low = np.nonzero(lock != 1)[0]
    first = 0 if low.size == 0 else low[-1] + 1
    return float(log["time_ps"][first])


# STEP RESPONSE

def step_error_pct(measured, modelled, step):
    """rms difference of two per-cycle phase error sequences, as a percentage of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != modelled.shape:
        raise MeasureError(f"sequences of {measured.size} and {modelled.size} cycles cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasureError("a phase error sequence holds a value that is not a number")
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise MeasureError(f"no phase step to compare against ({step})")
    return float(np.sqrt(np.mean((measured - modelled) ** 2)) / abs(step) * 100)


# SIMULATOR ACCOUNTS

def transient_counts(text):
    """Accepted time points and Newton iterations of the one transient in an ngspice log, from the
    lines that `rusage tranpoints traniter` prints."""
    counts = {}
    for line in text.splitlines():
        for key, name in (("Transient timepoints", "points"), ("Transient iterations", "iterations")):
            if line.strip().startswith(key):
                value = line.split("=", 1)[-1].strip()
                if not value.isdigit():
                    raise MeasureError(f"unreadable count in the log: {line.strip()}")
                if name in counts:
                    raise MeasureError(f"the log holds more than one '{key}' line")
                counts[name] = int(value)
    missing = {"points", "iterations"} - set(counts)
    if missing:
        raise MeasureError(f"the log has no transient {' or '.join(sorted(missing))} count")
    return counts



# DIVIDER AND TANK

def whole_cycles(time, signal, start, stop):
    """Rising zero crossings of a differential signal between start and stop, at least three."""
    edges = crossings(time, signal, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"fewer than three rising crossings between {start:g} and {stop:g} s")
    return edges


def tank_levels(time, positive, negative, start, stop):
    """Frequency, common mode and peak amplitude of each side of a differential oscillation,
    over the whole cycles between start and stop. The amplitude of a side is half its
    peak-to-peak, averaged over the cycles."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if not (time.shape == positive.shape == negative.shape):
        raise MeasureError("time and both sides must be arrays of one length")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasureError("a tank side holds a value that is not a number")
    edges = whole_cycles(time, positive - negative, start, stop)
    sides = []
    for side in (positive, negative):
        halves = []
        for begin, end in zip(edges[:-1], edges[1:]):
            inside = (time >= begin) & (time < end)
            if np.count_nonzero(inside) < 8:
                raise MeasureError(f"fewer than 8 samples in the cycle from {begin:g} s")
            halves.append((side[inside].max() - side[inside].min()) / 2)
        sides.append(float(np.mean(halves)))
    common = mean_over(time, (positive + negative) / 2, edges[0], edges[-1])
    return {"frequency": (edges.size - 1) / (edges[-1] - edges[0]), "common_mode": common,
            "amplitude_positive": sides[0], "amplitude_negative": sides[1]}


def differential_swing(time, signal, period, start, stop):
    """Least half peak-to-peak of a differential signal over the whole periods from start to stop,
    which for a CML output is the swing of each side."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise MeasureError("the signal must be finite and as long as the time")
    if not (period > 0 and time[0] <= start and start + period <= stop <= time[-1] + 1e-6 * period):
        raise MeasureError(f"no whole period of {period:g} s between {start:g} and {stop:g} s in the run")
    count = int(np.floor((stop - start) / period + 1e-6))
    least = None
    for index in range(count):
        begin = start + index * period
        inside = (time >= begin) & (time < begin + period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError(f"fewer than 8 samples in the period from {begin:g} s")
        half = (signal[inside].max() - signal[inside].min()) / 2
        least = half if least is None else min(least, half)
    return float(least)


def divides_by_two(time, signal, frequency, first=12, last=36, least=0.1, samples=40):
    """True when a differential output, sampled on a grid of `samples` points an input cycle over
    input cycles first to last, swings at least `least`, repeats after two input cycles within
    10% of its peak and inverts after one within 20%."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise MeasureError("the signal must be finite and as long as the time")
    if not frequency > 0:
        raise MeasureError(f"no input frequency ({frequency})")
    step = 1 / frequency / samples
    span = (last - first) * samples
    if (last + 2) / frequency > time[-1] * (1 + 1e-9) or first < 0 or span <= 0:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before input cycle {last + 2}")
    grid = np.interp((np.arange(span + 2 * samples) + first * samples) * step, time, signal)
    base, once, twice = grid[:span], grid[samples:span + samples], grid[2 * samples:]
    peak = np.max(np.abs(base))
    if peak <= least:
        return False
    return bool(np.max(np.abs(twice - base)) / peak < 0.1 and np.max(np.abs(once + base)) / peak < 0.2)


def highest_dividing(frequencies, divides):
    """Highest frequency of an ascending sweep up to which every point divides; 0 if the first fails."""
    frequencies = np.asarray(frequencies, dtype=float)
    divides = list(divides)
    if frequencies.size == 0 or frequencies.size != len(divides):
        raise MeasureError("frequencies and verdicts must be non-empty and of one length")
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the sweep's frequencies must rise")
    if not all(isinstance(verdict, (bool, np.bool_)) for verdict in divides):
        raise MeasureError("every verdict must be true or false")
    highest = 0.0
    for frequency, verdict in zip(frequencies, divides):
        if not verdict:
            break
        highest = float(frequency)
    return highest


def hold_point(balanced, plus, minus, pushed, vdd, step, push):
    """Regeneration gain and swing of a latch strapped at its balanced point. plus and minus are
    the strap currents with +step and -step across it, and pushed the common mode with push
    into one strapped side. The strap sees 1/RD - gm, the push 1/RD, and at balance each side
    carries ISS/2, so the swing ISS*RD is twice the drop from vdd."""
    values = [balanced, plus, minus, pushed, vdd, step, push]
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
        raise MeasureError(f"hold-point values must be finite numbers: {values}")
    if step <= 0 or push <= 0 or pushed <= balanced:
        raise MeasureError(f"the push of {push:g} A moved the common mode by {pushed - balanced:g} V")
    differential = -(plus - minus) / step
    load = push / (2 * (pushed - balanced))
    return {"gain": 1 - differential / load, "swing": 2 * (vdd - balanced), "load_ohms": 1 / load}


def printed(text, names):
    """Values that a deck printed as 'name = number' lines; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise MeasureError(f"{match[1]} printed more than once")
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"unreadable value: {line.strip()}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match[1]} is not a finite number: {line.strip()}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found
