#!/usr/bin/env python3
"""Ten reference cycles of the whole doglock loop on transistors at one corner, started in lock."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bbpd_offset  # noqa: E402
from codes import units_on  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

CYCLES = 10
LATENCY = 2                 # reference edges from a decision to the code that it sets
PERIOD = 1 / loop.REFERENCE_HZ
START_MARGIN = 1.5e-12      # first decision this far on the late side of the switching point
START_LIMIT = 8e-12         # the acquisition gear's limit cycle, from a reference-edge recursion
PRESET_LIMIT_LSB = 3
PRESET_RETRIM_LSB = 0.75
START_ATTEMPTS = 4           # start runs, each at the code retrimmed from the last
FINE_MARGIN = 20            # half LSB to either end of the fine range, over the prop step and drift
CODE_SETTLE = 0.5e-9        # code lines read this long after each reference edge
DECISION_WAIT = 3e-9
# The reference buffer's coupling node is preset to its mean over a low half period, so a source
# that waits half of that before its first edge starts the buffer in its steady state. The node
# drifts while the source waits (about 13 mV and 3 ps of clk_ref a ns at fast), so a run whose
# source waits longer or shorter moves the preset by the drift that its probe showed.
STEADY_WAIT = 2e-9
START_DELAY = STEADY_WAIT
START_STOP = 5e-9
LOCK_DWELL = 4e-9           # a code, 2 ns under the loop bench's dwell
EARLIEST_DELAY = 0.2e-9
LINE_LEVEL = 0.25           # a code line more than this fraction of vdd from either rail is garbled

# Detector switching point: a shorter form of the offset bench, fdiv 1 ps a reference cycle
# slower than the reference from 5 ps early, for 10 decisions
OFFSET_STEP = 1e-12
OFFSET_CLOCK_HZ = 2e9 / (1 + OFFSET_STEP / PERIOD)
OFFSET_START = -5e-12
OFFSET_CYCLES = 10
OFFSET_FDIV = loop.DIVIDE / 2 / OFFSET_CLOCK_HZ
OFFSET_PROBE = 14.5e-9      # past the second fdiv edge
REFBUF_NODE = "xrefbuf.a"

TANK = ["v(xcore.tp)", "v(xcore.tn)"]
LINES = [f"v({name})" for name in loop.FINES + ["half", "prop"] + loop.BANDS]


class CyclesError(Exception):
    pass


# MEASUREMENTS

def period_counts(tank_edges, feedback_edges):
    """Tank rising crossings in each divider period, from one fdiv rising edge to the next. The
    divider's delay puts each fdiv edge at a fixed lag after a tank edge, and that lag can sit
    close to a whole tank period, so every window boundary is moved back by the mean lag and half
    a tank period. A delay that wanders by less than half a tank period then leaves the count at
    the number of tank cycles that the divider took."""
    tank_edges = np.asarray(tank_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.ndim != 1 or feedback_edges.size < 2:
        raise CyclesError("fewer than two fdiv edges, so no divider period to count")
    if tank_edges.ndim != 1 or tank_edges.size == 0:
        raise CyclesError("no tank edges")
    if not (np.all(np.isfinite(tank_edges)) and np.all(np.isfinite(feedback_edges))):
        raise CyclesError("edge times are not all finite")
    if np.any(np.diff(tank_edges) <= 0) or np.any(np.diff(feedback_edges) <= 0):
        raise CyclesError("edge times must rise strictly")
    if tank_edges.size < 3 or tank_edges[0] > feedback_edges[0] or tank_edges[-1] < feedback_edges[-1]:
        raise CyclesError("the tank edges do not span the divider periods")

    tank_period = float(np.median(np.diff(tank_edges)))
    previous = tank_edges[np.searchsorted(tank_edges, feedback_edges, side="right") - 1]
    angle = 2 * np.pi * (feedback_edges - previous) / tank_period
    lag = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) % 1) * tank_period
    boundaries = feedback_edges - lag - tank_period / 2
    if boundaries[0] < tank_edges[0]:
        raise CyclesError("the first divider period starts before the first tank edge")
    return np.diff(np.searchsorted(tank_edges, boundaries))


def line_codes(time, lines, moments, vdd):
    """ctrl's fine code in LSB at each moment, read back from the thermometer lines with half and
    prop as half units. lines maps fine0..fine63, half and prop to their waveforms."""
    names = loop.FINES + ["half", "prop"]
    missing = [name for name in names if name not in lines]
    if missing:
        raise CyclesError(f"code lines missing: {', '.join(missing[:4])}")
    time = np.asarray(time, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0 or moments.min() < time[0] or moments.max() > time[-1]:
        raise CyclesError("code sampled outside the run")
    levels = np.array([np.interp(moments, time, lines[name]) for name in names]) / vdd
    if np.any(~np.isfinite(levels)) or np.any((levels > LINE_LEVEL) & (levels < 1 - LINE_LEVEL)):
        raise CyclesError("a code line sits between the rails when it is read")
    bits = levels > 0.5
    return units_on(bits[:64].sum(axis=0), bits[64].astype(int), bits[65].astype(int))


def corrections(codes, latency=LATENCY):
    """Correction caused by each decision: the code step at the edge that the decision reaches.
    codes[k] is the code after reference edge k; entry n of the result belongs to decision n."""
    codes = np.asarray(codes, dtype=float)
    if latency < 1:
        raise CyclesError("the latency is at least one reference edge")
    if codes.size <= latency:
        raise CyclesError(f"{codes.size} codes give no correction at a latency of {latency}")
    return codes[latency:] - codes[latency - 1:-1]


def sign_check(errors, steps, offset, margin):
    """Compare each correction with the error that its decision saw, less the detector's offset.
    A late edge (error above the offset) must lower the code. An error within margin of the
    offset, or a step of zero, is counted but not judged. The check passes with no wrong sign
    and at least one judged correction of each sign."""
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size == 0 or steps.size == 0:
        raise CyclesError("no corrections to check")
    if errors.size < steps.size:
        raise CyclesError(f"{steps.size} corrections but only {errors.size} errors")
    if not (np.isfinite(offset) and np.isfinite(margin) and margin >= 0):
        raise CyclesError("offset and margin must be finite, margin not negative")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise CyclesError("errors and corrections must be finite")
    seen = errors[: steps.size] - offset
    expected = -np.sign(seen)
    judged = (np.abs(seen) > margin) & (steps != 0)
    wrong = judged & (np.sign(steps) != expected)
    both = np.any(judged & (steps > 0)) and np.any(judged & (steps < 0))
    return {
        "judged": int(judged.sum()),
        "wrong": int(wrong.sum()),
        "held": int(np.sum(steps == 0)),
        "near_offset": int(np.sum((np.abs(seen) <= margin) & (steps != 0))),
        "ok": bool(both and not wrong.any()),
    }


# DECKS

def refbuf_preset(level):
    return f".ic v({loop.REFBUF_INPUT})={level:.4f}"


def divider_presets(vdd, converters):
    """Every divider node at a consistent state: div2 with qp and ip high while the tank kick holds
    ckp high, so ck16 starts high, and tspc16 counting down from 8 (q4 high, fdiv high). The first
    ck16 rise after its low phase takes fdiv low and the ninth raises it, about 5 ns in, once the
    tank and the converters have settled. converters gives each c2c coupling node's steady-state
    level, read at an operating point with the same div2 state."""
    low = vdd - 0.35
    lines = [f".ic v(xcore.ip)={vdd} v(xcore.in)={low:.4g} v(xcore.qp)={vdd} v(xcore.qn)={low:.4g}"]
    stage = "xcore.xtspc16"
    lines.append(f".ic v({stage}.q1)=0 v({stage}.a1)=0 v({stage}.b1)={vdd}")
    for index in (2, 3):
        lines.append(f".ic v({stage}.q{index})=0 v({stage}.a{index})={vdd} v({stage}.b{index})={vdd}")
    lines.append(f".ic v({stage}.q4)={vdd} v({stage}.a4)=0 v({stage}.b4)={vdd}")
    lines.append(f".ic v({stage}.xa)=0 v(fdiv)={vdd} v({stage}.xb)={vdd} v(fdivb)=0")
    for node, level in converters.items():
        lines.append(f".ic v({node})={level:.4f}")
    return lines


def converter_levels(wave):
    """Coupling node of each c2c where a 50% input holds it: its threshold plus half the step that
    the present input state puts on the other side of the capacitor."""
    levels = {}
    for instance in ("xcore.xc2c_q", "xcore.xc2c_i"):
        a, b = (float(wave[f"v({instance}.{node})"][0]) for node in ("a", "b"))
        threshold = float(wave[f"v({instance}.ga)"][0])
        levels[f"{instance}.ga"] = threshold + (a - b) / 2
        levels[f"{instance}.gb"] = threshold + (b - a) / 2
    return levels


def fixed_run(run, name, band, halves, delay, stop, presets, signals):
    text = loop.deck_head(run, f"doglock cycles {name}", [])
    text += loop.core_instance() + loop.bench_sources(run["vdd"], delay, stop)
    text += loop.fixed_codes(run["vdd"], [(0.0, band, halves)])
    text += loop.ics([], presets)
    text += loop.control(signals, f"{name}.raw")
    cpu = loop.ngspice(run["dir"], name, "\n".join(text) + "\n", watch=True, report=bbpd_offset.progress)
    return cpu, measure.read_raw(run["dir"] / f"{name}.raw")


def closed_run(run, name, delay, stop, presets):
    text = loop.deck_head(run, f"doglock cycles {name}", [])
    text += loop.core_instance() + loop.bench_sources(run["vdd"], delay, stop) + loop.cosim_lines(run["vdd"])
    text += loop.ics([], presets) + loop.enabled(run["vdd"])
    text += loop.control(["v(clk_ref)", "v(fdiv)", "v(early)"] + TANK + LINES, f"{name}.raw")
    log = run["dir"] / "ctrl_log.txt"
    if log.exists():
        log.unlink()
    cpu = loop.ngspice(run["dir"], name, "\n".join(text) + "\n", watch=True)
    return cpu, measure.read_raw(run["dir"] / f"{name}.raw")


def start_slope(history, lsb):
    """Hz a half LSB between the last two start runs, or the lock-point sweep's -lsb/2 before
    there are two. The sweep's own slope carries the drift of the mirror gate between its points."""
    if len(history) >= 2:
        (before, low), (after, high) = history[-2], history[-1]
        if after != before and (high - low) / (after - before) < 0:
            return (high - low) / (after - before)
    return -lsb / 2


def band_hz(point):
    """Mean band step of the lock-point sweep's coarse bands 0, 32 and 63, in Hz."""
    return (point["coarse"][0] - point["coarse"][-1]) / 63.0


def carry(band, code, top, step):
    """A code retrimmed past either end of the fine range (0 to top) carried into the next band,
    step being the band step in the code's units. A higher band has the lower frequency."""
    if code <= 0 and band > 0:
        return band - 1, code + int(round(step))
    if code >= top and band < 63:
        return band + 1, code - int(round(step))
    return band, code


def guessed_lock_point(run, folder):
    """Lock point from the fine codes of the guessed band alone, or of it and its neighbours when
    that band misses 4.0 GHz (slow_cold, fast_wcs) or leaves too little fine range."""
    try:
        point = loop.lock_point(run, folder, [], {}, dwell=LOCK_DWELL, neighbours=0)
    except loop.LoopError as error:
        print(f"lock point in the guessed band alone: {error}")
        point = None
    if point is None or min(point["halves"], 128 - point["halves"]) < FINE_MARGIN:
        point = loop.lock_point(run, folder, [], {}, dwell=LOCK_DWELL, neighbours=1)
    return point


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tank_edges(wave):
    return measure.crossings(wave["time"], wave["v(xcore.tp)"] - wave["v(xcore.tn)"], 0.0)


def write_edges(path, title, tank, feedback):
    """Rising edges of the tank and of fdiv, one a line, for a look at the counts after the run."""
    lines = [f"# {title}"] + [f"tank {edge:.6e}" for edge in tank] + [f"fdiv {edge:.6e}" for edge in feedback]
    Path(path).write_text("\n".join(lines) + "\n")


# DETECTOR OFFSET

def sweep_start(first):
    """Source time of the first swept reference edge, one fdiv period later when no unused
    reference edge would fit before it."""
    return first if first >= EARLIEST_DELAY + PERIOD else first + OFFSET_FDIV


def detector_offset(run):
    vdd = run["vdd"]
    cpu, wave, _, _ = bbpd_offset.deck(run, "offset_start", STEADY_WAIT, 20e-12)
    preset = float(wave[f"v({REFBUF_NODE})"][0]) - vdd / 2

    used, wave, reference, feedback = bbpd_offset.deck(run, "offset_probe", STEADY_WAIT, OFFSET_PROBE, preset,
                                                       clock_hz=OFFSET_CLOCK_HZ)
    cpu += used
    if reference.size < 1 or feedback.size < 2:
        raise CyclesError("the offset probe gave too few clk_ref or fdiv edges")
    latency = reference[0] - STEADY_WAIT
    coupling = wave[f"v({REFBUF_NODE})"]
    drift = (np.interp(STEADY_WAIT, wave["time"], coupling) - coupling[0]) / STEADY_WAIT

    # The first fdiv period after the converter starts runs up to 270 ps long (slow), and the
    # later ones hold within 0.03 ps. The sweep starts against the second fdiv edge, or the third
    # where the second comes too soon to leave a clk_ref edge before it that is not used. The
    # reference is moved for that, and the coupling node's preset with it by the drift that the
    # probe showed while the reference waited.
    first = sweep_start(feedback[1] - OFFSET_START - latency)
    delay = EARLIEST_DELAY + (first - EARLIEST_DELAY) % PERIOD
    skipped = int(round((first - delay) / PERIOD))
    moved = preset + drift * (STEADY_WAIT - delay)
    stop = first + latency + (OFFSET_CYCLES - 1) * PERIOD + DECISION_WAIT + 0.5e-9
    used, wave, reference, feedback = bbpd_offset.deck(run, "offset_sweep", delay, stop, moved,
                                                       clock_hz=OFFSET_CLOCK_HZ, watch=True)
    cpu += used
    errors = measure.phase_errors(reference, feedback)
    moments = reference + DECISION_WAIT
    kept = (moments < wave["time"][-1]) & (np.arange(reference.size) >= skipped)
    early = np.interp(moments[kept], wave["time"], wave["v(early)"])
    threshold, gap = measure.decision_threshold(errors[kept], (early > vdd / 2).astype(int))
    return {"offset": threshold, "resolution": gap, "from": errors[kept][0], "to": errors[kept][-1], "cpu": cpu}


# MAIN

def main():
    run = loop.corner()
    folder = run["dir"]
    vdd = run["vdd"]
    loop.prepare(folder)
    cpu = {}

    detector = detector_offset(run)
    cpu["offset"] = detector["cpu"]
    print(f"offset_ps = {detector['offset'] * 1e12:.2f}")
    print(f"offset_resolution_ps = {detector['resolution'] * 1e12:.2f}")
    print(f"offset_swept_from_ps = {detector['from'] * 1e12:.2f}")
    print(f"offset_swept_to_ps = {detector['to'] * 1e12:.2f}")

    # lock point
    started = children_cpu()
    point = guessed_lock_point(run, folder)
    cpu["lock_point"] = children_cpu() - started
    band, halves, lsb = point["band"], point["halves"], point["lsb_hz"]
    coupling = point["threshold"] - vdd / 2
    probe = [f"v(xcore.{instance}.{node})" for instance in ("xc2c_q", "xc2c_i") for node in ("a", "b", "ga")]
    cpu["operating_point"] = cpu["start"] = 0.0

    # The DCO's mirror gate keeps, behind its 16 us filter, the charge that the sweep's band
    # changes couple into it, so the sweep's code can read several LSB off in a run that starts at
    # that code. The start run is repeated at a retrimmed code until it lies within the limit.
    history = []
    for attempt in range(START_ATTEMPTS):
        # operating point with the divider state, for the converters' coupling nodes
        codes = loop.code_presets(vdd, band, halves)
        seconds, wave = fixed_run(run, "cycles_op", band, halves, START_DELAY, 20e-12,
                                  [refbuf_preset(coupling)] + codes + divider_presets(vdd, {}), probe)
        cpu["operating_point"] += seconds
        dividers = divider_presets(vdd, converter_levels(wave))

        # start run at fixed codes: the preset's frequency and the divider phase at the first decision
        stop = START_DELAY + START_STOP
        seconds, wave = fixed_run(run, "cycles_start", band, halves, START_DELAY, stop,
                                  [refbuf_preset(coupling)] + codes + dividers,
                                  ["v(clk_ref)", "v(fdiv)", f"v({loop.REFBUF_INPUT})"] + TANK)
        cpu["start"] += seconds
        waiting = wave[f"v({loop.REFBUF_INPUT})"]
        drift = (np.interp(START_DELAY, wave["time"], waiting) - waiting[0]) / START_DELAY
        reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
        feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
        tank = tank_edges(wave)
        if reference.size < 1 or feedback.size < 1:
            raise CyclesError("the start run gave no clk_ref or fdiv rising edge")
        measured = tank[tank > 2e-9]
        frequency = (measured.size - 1) / (measured[-1] - measured[0])
        history.append((halves, frequency))
        slope = start_slope(history, lsb)
        error_lsb = (frequency - loop.TARGET_HZ) / (-2 * slope)
        print(f"start_run_{attempt}_halves = {halves}")
        print(f"start_run_{attempt}_preset_error_mhz = {(frequency - loop.TARGET_HZ) / 1e6:.3f}")
        if abs(error_lsb) <= PRESET_LIMIT_LSB or attempt == START_ATTEMPTS - 1:
            break
        halves += int(round(-(frequency - loop.TARGET_HZ) / slope))
        if not 0 < halves < 128:
            # the sweep's guess lay a band off: the next band, with this band's measured slope
            band, halves = carry(band, halves, 128, band_hz(point) / -slope)
            history, lsb = [], -2 * slope
            print(f"start_run_{attempt}_carried_to_band = {band}")
        if not 0 < halves < 128:
            raise CyclesError(f"the retrimmed preset {halves} half LSB leaves the fine range of band {band}")
    print(f"lock_band = {band}")
    print(f"lock_fine_halves = {halves}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.4f}")
    print(f"start_run_preset_error_mhz = {(frequency - loop.TARGET_HZ) / 1e6:.3f}")
    if abs(error_lsb) > PRESET_LIMIT_LSB:
        raise CyclesError(f"the preset runs {error_lsb:.2f} LSB from 4.0 GHz, so the loop would not start in lock")
    if abs(error_lsb) > PRESET_RETRIM_LSB:
        # a fast DCO needs more capacitance, so more half LSB
        halves += int(round(2 * error_lsb))
        codes = loop.code_presets(vdd, band, halves)
        print(f"lock_fine_halves_retrimmed = {halves}")

    # reference placed so that the first decision sees the feedback edge just late of the offset
    target = detector["offset"] + START_MARGIN
    first = measure.phase_errors(reference[:1], feedback)[0]
    shift = (first - target + PERIOD / 2) % PERIOD - PERIOD / 2
    delay = START_DELAY + shift
    if delay < EARLIEST_DELAY:
        delay += PERIOD
        shift += PERIOD
    presets = [refbuf_preset(coupling + drift * (START_DELAY - delay))] + codes + dividers
    loop.regwrites(folder, band, halves, 32)
    stop = reference[0] + shift + CYCLES * PERIOD + CODE_SETTLE + 0.2e-9
    cpu["closed"], wave = closed_run(run, "cycles", delay, stop, presets)

    # edges, errors and decisions
    reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
    feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    if reference.size < CYCLES + 1:
        raise CyclesError(f"{reference.size} clk_ref edges in the run, fewer than {CYCLES + 1}")
    reference = reference[: CYCLES + 1]
    errors = measure.phase_errors(reference, feedback)
    decisions = (np.interp(reference + DECISION_WAIT, wave["time"], wave["v(early)"]) > vdd / 2).astype(int)
    if abs(errors[0]) > START_LIMIT:
        raise CyclesError(f"the first decision saw {errors[0] * 1e12:.2f} ps, outside the limit cycle")

    # preset held by the logic until the first correction, two edges after the first decision
    tank = tank_edges(wave)
    held = tank[(tank > 2e-9) & (tank < reference[LATENCY])]
    print(f"preset_error_mhz = {((held.size - 1) / (held[-1] - held[0]) - loop.TARGET_HZ) / 1e6:.3f}")

    # count of every divider period
    write_edges(folder / "cycles_edges.txt", f"tank and fdiv rising edges of the cycles bench at {run['name']}", tank, feedback)
    counts = period_counts(tank, feedback)
    if counts.size < CYCLES:
        raise CyclesError(f"{counts.size} divider periods in the run, fewer than {CYCLES}")

    # sign of every correction, paired with the decision two edges before it
    lines = {name: wave[f"v({name})"] for name in loop.FINES + ["half", "prop"]}
    codes = line_codes(wave["time"], lines, reference + CODE_SETTLE, vdd)
    steps = corrections(codes)
    check = sign_check(errors, steps, detector["offset"], detector["resolution"] / 2)
    # ctrl drives its reset band for about 25 ps before the preset's go, which dips the lightly
    # loaded band lines from their preset; only a move after the first reference edge is a band step
    judged = wave["time"] >= reference[0]
    bands = [wave[f"v({name})"][judged] for name in loop.BANDS]
    if any(np.ptp(level) > vdd / 2 for level in bands):
        raise CyclesError("a band line moved during the run")

    total = sum(cpu.values()) / 60
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"errors at the reference edges (ps): {' '.join(f'{value * 1e12:.2f}' for value in errors)}")
    print(f"decisions (1 early): {' '.join(str(value) for value in decisions)}")
    print(f"codes after the reference edges (LSB): {' '.join(f'{value:g}' for value in codes)}")
    print(f"corrections of the decisions (LSB): {' '.join(f'{value:+g}' for value in steps)}")
    print(f"tank cycles a divider period: {' '.join(str(count) for count in counts)}")
    print(f"periods = {counts.size}")
    print(f"corrections = {steps.size}")
    print(f"corrections_judged = {check['judged']}")
    print(f"corrections_held = {check['held']}")
    print(f"corrections_near_offset = {check['near_offset']}")
    print(f"corrections_wrong = {check['wrong']}")
    print(f"cosim_time_reversals = {loop.TIME_REVERSALS.get('cycles', 0)}")
    for part, seconds in cpu.items():
        print(f"cpu_min_{part} = {seconds / 60:.2f}")
    print(f"cpu_min = {total:.2f}")
    print(f"count_ok = {int(np.all(counts == loop.DIVIDE))}")
    print(f"sign_ok = {int(check['ok'])}")


if __name__ == "__main__":
    try:
        main()
    except (CyclesError, loop.LoopError, measure.MeasureError) as error:
        print(f"cycles: {error}", file=sys.stderr)
        sys.exit(1)
