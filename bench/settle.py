#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_post  # noqa: E402
import loop  # noqa: E402
from codes import HALVES, INVERTED, CodeError, code_at, lines_high  # noqa: E402
import measure  # noqa: E402

STAND_INS = ["dco", "div2", "c2c", "tspc16"]
TANK_POWER = 0.5            # f = 1/sqrt(LC), every unit adding capacitance
LINEAR_POWER = -1           # the straight line f0 - s
# The plan's 4.27 GHz at band 0 with every unit off, 0.25 MHz an LSB, in the law's terms of the lines.
PLAN_LAW = {"f0": 4.25375e9, "kband": 8.5e6, "kfine": -0.25e6, "whalf": 0.5, "wprop": 0.5, "power": LINEAR_POWER}
START = 6e-9                # the tank's start from its kick
# The far bands are read to a few MHz, and 4 ns after the kick the tank sits within 50 kHz of
# its frequency at 6 ns (dco_span at the three corners), so the span deck starts sooner.
SPAN_START = 4e-9
FINE_SETTLE = 1e-9
# a band bit's settling after it turns on and after it turns off, bits 0 to 5, as the DCO bench waits
BIT_ON = [1.2e-9, 1.2e-9, 2.0e-9, 2.6e-9, 3.5e-9, 4.5e-9]
BIT_OFF = [1.4e-9, 2.2e-9, 3.0e-9, 5.0e-9, 7.0e-9, 7.0e-9]
WINDOW = 2e-9               # measured at the end of every dwell
SPAN_BANDS = [8, 56]
MARGIN = 16                 # least distance of the preset from either end of the fine range, in half LSB
ERROR_BOUND = 10e-12        # phase error over the lock window, as the loop bench holds it
# The stand-ins give the law's frequency at any step, so the closed loop runs with a 20 ps maximum,
# at half the CPU time of 5 ps. The transistor points that set the law keep the loop's 5 ps.
LOOP_STEP = 20e-12
TANH_10_90 = 2 * np.arctanh(0.8)
LAW_KEYS = ("f0", "kband", "kfine", "whalf", "wprop", "power")
PRESET_TOLERANCE = 0.5e6
SIGNALS = ["v(xcore.tp)", "v(xcore.tn)", "v(xcore.ip)", "v(xcore.in)", "v(xcore.qp)", "v(xcore.qn)", "v(xcore.ck16)",
           f"v({loop.REFBUF_INPUT})"]


DECK_CPU = {}               # CPU seconds of each transistor deck


class SettleError(Exception):
    pass


# FREQUENCY LAW

def law(codes, f0, kband, kfine, whalf, wprop, power):
    """Frequency at line levels given as rows of band, fine lines high, half line and prop line,
    the terms in which bench/behav.sp reads the lines."""
    codes = np.asarray(codes, dtype=float).reshape(-1, 4)
    drop = kband * codes[:, 0] + kfine * (codes[:, 1] + whalf * codes[:, 2] + wprop * codes[:, 3])
    return f0 * (1 + drop / (power * f0)) ** (-power)


def fit_law(codes, frequencies, power, inverted=INVERTED):
    """Fit the law to measured points. The fine, half and prop terms come from the band that holds
    most points, and kband from the other bands against it, so that the coarse bank's own step
    errors stay out of the fine terms. f^(-1/p) is linear in the codes, so each part is one
    least-squares solve, and the residual is taken on f itself."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 2 or codes.shape[1] != 4 or codes.shape[0] != frequencies.size:
        raise SettleError("codes must be rows of band, fine lines high, half and prop line, one row a frequency")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise SettleError("the points hold a frequency or code that is not a finite positive number")
    bands, counts = np.unique(codes[:, 0], return_counts=True)
    if bands.size < 2:
        raise SettleError("the points hold a single band")
    centre = bands[np.argmax(counts)]
    home = codes[:, 0] == centre
    design = np.column_stack([np.ones(np.count_nonzero(home)), codes[home, 1:]])
    if np.linalg.matrix_rank(design) < 4:
        raise SettleError(f"the points of band {centre:.0f} do not move fine, half and prop each on its own")

    transformed = frequencies ** (-1 / power)
    base, *units = np.linalg.lstsq(design, transformed[home], rcond=None)[0]
    offset = codes[~home, 0] - centre
    rest = transformed[~home] - base - codes[~home, 1:] @ np.array(units)
    band = np.dot(rest, offset) / np.dot(offset, offset)
    constant = base - band * centre
    f0 = constant ** (-power)
    slopes = power * f0 * np.array([band] + units) / constant

    fit = {"f0": f0, "kband": slopes[0], "kfine": slopes[1], "whalf": slopes[2] / slopes[1],
           "wprop": slopes[3] / slopes[1], "power": power}
    # a unit switched on by ctrl must lower the frequency, whichever way its line moves
    fine_sign = lines_high(1, inverted=inverted)[0] - lines_high(0, inverted=inverted)[0]
    if fit["kband"] <= 0 or fit["kfine"] * fine_sign <= 0:
        raise SettleError(f"the frequency rises with the code (band {fit['kband']:.4g} Hz a step, "
                          f"fine {fit['kfine']:.4g} Hz a line)")
    if not (0 < fit["whalf"] < 1 and 0 < fit["wprop"] < 1):
        raise SettleError(f"half and prop units of {fit['whalf']:.3f} and {fit['wprop']:.3f} LSB")
    return fit, law(codes, **fit) - frequencies


def code_law(band, halves, prop, fit, inverted=INVERTED):
    """The law at ctrl's code: a fine code in half LSB and the prop bit."""
    return law([[band, *lines_high(code // 2, code % 2, prop, inverted)] for code in np.atleast_1d(halves)], **fit)


def lock_code(fit, band, target=loop.TARGET_HZ, inverted=INVERTED):
    """Fine preset in half LSB that puts the law nearest target in the given band, and the law's
    error there; a target beyond the fine range gives the nearer end."""
    frequencies = code_law(band, np.arange(HALVES + 1), 0, fit, inverted)
    try:
        position = code_at(frequencies, target)
    except CodeError as error:
        raise SettleError(str(error)) from None
    best = int(np.clip(round(position), 0, HALVES))
    return best, float(frequencies[best] - target)


# LEVELS

def levels(time, positive, negative, start, stop):
    """Common mode and peak-to-peak swing of one side of a differential pair over a window."""
    time, positive, negative = (np.asarray(array, dtype=float) for array in (time, positive, negative))
    if not (time.shape == positive.shape == negative.shape):
        raise SettleError("time and both sides must have one length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise SettleError(f"fewer than 20 samples between {start:g} and {stop:g} s")
    positive, negative = positive[inside], negative[inside]
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise SettleError("the pair holds values that are not finite")
    common = measure.mean_over(time[inside], (positive + negative) / 2, time[inside][0], time[inside][-1])
    swing = (np.ptp(positive) + np.ptp(negative)) / 2
    return common, swing


def rise_time(time, signal, low, high, start, stop):
    """Mean 10 to 90% rise time of the edges between start and stop, for a signal from low to high."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise SettleError("time and signal must be finite and of one length")
    if not high > low:
        raise SettleError(f"high level {high:g} is not above low level {low:g}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise SettleError(f"fewer than 20 samples between {start:g} and {stop:g} s")
    time, signal = time[inside], signal[inside]
    starts = measure.crossings(time, signal, low + 0.1 * (high - low))
    ends = measure.crossings(time, signal, low + 0.9 * (high - low))
    rises = []
    for begin, after in zip(starts, np.append(starts[1:], np.inf)):
        end = ends[(ends > begin) & (ends < after)]
        if end.size:
            rises.append(end[0] - begin)
    if not rises:
        raise SettleError(f"no whole rising edge between {start:g} and {stop:g} s")
    return float(np.mean(rises))


# LOCK

def tracking_lock_time(log):
    """Time (ps) of the first log line from which lock stays high in the tracking gear, or None."""
    held = (log["lock"] == 1) & (log["gear"] == 1)
    if held.size == 0 or not held[-1]:
        return None
    broken = np.nonzero(~held)[0]
    return float(log["time_ps"][0 if broken.size == 0 else broken[-1] + 1])


def locked(log, errors, window, bound=ERROR_BOUND):
    """Lock high in the tracking gear over the last window cycles, with the phase error inside the bound."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < window or not np.all(np.isfinite(errors[-window:])):
        return False
    return measure.held_lock(log, window) and bool(np.all(np.abs(errors[-window:]) <= bound))


# TRANSISTOR POINTS

def settling(before, after, start=START):
    """Wait after the code moves from band before to band after: the slowest band bit that moves, or a fine change."""
    if before is None:
        return start
    moved = [bit for bit in range(6) if (before ^ after) >> bit & 1]
    return max([FINE_SETTLE] + [(BIT_ON if after >> bit & 1 else BIT_OFF)[bit] for bit in moved])


def report(folder, name, pid):
    print(f"progress {name}: {loop.cpu_seconds(pid) / 60:.1f} CPU min", flush=True)


def sweep(run, folder, name, points, start=START):
    """Hold each code (band, halves, prop) in turn on the transistor core, at the loop's step and trtol,
    and return the frequency at the end of each dwell with the waveform."""
    schedule, windows = [], []
    moment, previous = 0.0, None
    for band, halves, _ in points:
        schedule.append((moment, band, halves))
        moment += settling(previous, band, start) + WINDOW
        windows.append((moment - WINDOW, moment))
        previous = band

    text = loop.deck_head(run, f"doglock settle {name}", [])
    text += loop.core_instance() + loop.bench_sources(run["vdd"], 1.0, moment)
    text += loop.fixed_codes(run["vdd"], schedule, [prop for _, _, prop in points])
    text += loop.ics([], []) + loop.control(SIGNALS, f"{name}.raw")
    DECK_CPU[name] = loop.ngspice(folder, name, "\n".join(text) + "\n", watch=True, report=report)

    wave = measure.read_raw(folder / f"{name}.raw")
    tank = wave["v(xcore.tp)"] - wave["v(xcore.tn)"]
    frequencies = [dco_post.frequency(wave["time"], tank, begin, end) for begin, end in windows]
    return frequencies, wave, windows


def codes_of(points):
    """Rows of the law's line levels for points of (band, fine code in half LSB, prop bit)."""
    return [[band, *lines_high(halves // 2, halves % 2, prop)] for band, halves, prop in points]


def unit_step(frequencies, index):
    """Drop of the frequency when a unit turns on, against the plain code on both sides of it."""
    return (frequencies[index - 1] + frequencies[index + 1]) / 2 - frequencies[index]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transistor_fit(run, folder):
    """Measure the corner's transistor DCO and divider, fit the stand-ins, and return the lock band,
    the fine preset, the reference buffer's threshold and the stand-ins' parameters."""
    # TRANSISTOR DCO AND DIVIDER
    # The band comes from two far bands, by the tank's law, and the local deck then holds both
    # neighbours, a fine step, and the half and prop units each between two plain codes.
    span_points = [(band, 64, 0) for band in SPAN_BANDS]
    span, _, _ = sweep(run, folder, "dco_span", span_points, SPAN_START)
    inverse = np.array(span) ** -2
    guess = SPAN_BANDS[0] + (loop.TARGET_HZ ** -2 - inverse[0]) / (inverse[1] - inverse[0]) * (SPAN_BANDS[1] - SPAN_BANDS[0])
    band = int(np.clip(round(guess), 1, 62))
    local_points = [(band + 1, 64, 0), (band - 1, 64, 0), (band, 96, 0), (band, 64, 0), (band, 65, 0),
                    (band, 64, 0), (band, 64, 1), (band, 64, 0)]
    local, wave, windows = sweep(run, folder, "dco_local", local_points)

    time = wave["time"]
    plain = windows[3]
    tank = levels(time, wave["v(xcore.tp)"], wave["v(xcore.tn)"], *plain)
    in_phase = levels(time, wave["v(xcore.ip)"], wave["v(xcore.in)"], *plain)
    quadrature = levels(time, wave["v(xcore.qp)"], wave["v(xcore.qn)"], *plain)
    divider = ((in_phase[0] + quadrature[0]) / 2, (in_phase[1] + quadrature[1]) / 2)
    threshold = float(wave[f"v({loop.REFBUF_INPUT})"][0])
    edge = rise_time(time, wave["v(xcore.ck16)"], 0.0, run["vdd"], *plain)
    # The c2c stand-in's gain gives its output the measured edge, driven by the div2 stand-in's
    # difference, whose slope at the crossing is 8*pi*amplitude*f.
    gain = TANH_10_90 / (edge * 8 * np.pi * divider[1] / 2 * loop.TARGET_HZ)

    codes = np.array(codes_of(local_points), dtype=float)
    frequencies = np.array(local)
    far = np.array(codes_of(span_points), dtype=float)
    np.savetxt(folder / "dco_points.txt", np.column_stack([np.vstack([far, codes]), span + local]), fmt="%d %d %d %d %.1f",
               header="written by bench/settle.py: band fine_lines_high half_line prop_line frequency_hz (transistors, loop step and trtol)")

    # FIT
    # The law is fitted to the lock band and its neighbours, where the run stays. The two far bands
    # show how it holds over the bank, and the straight line and the plan's numbers are printed beside it.
    fit, residual = fit_law(codes, frequencies, TANK_POWER)
    line, line_residual = fit_law(codes, frequencies, LINEAR_POWER)
    halves, preset_error = lock_code(fit, band)
    if not MARGIN <= halves <= 128 - MARGIN:
        raise SettleError(f"4.0 GHz sits at {halves} half LSB in band {band}, within {MARGIN} of an end of the fine range")
    lsb = code_law(band, 2 * (halves // 2), 0, fit)[0] - code_law(band, 2 * (halves // 2) + 2, 0, fit)[0]
    print(f"lock_band = {band}")
    print(f"lock_fine_halves = {halves}")
    print(f"fine_lsb_khz = {lsb / 1e3:.2f}")
    print(f"half_unit_khz = {unit_step(local, 4) / 1e3:.1f}")
    print(f"prop_unit_khz = {unit_step(local, 6) / 1e3:.1f}")
    print(f"fit_f0_ghz = {fit['f0'] / 1e9:.6f}")
    print(f"fit_kband_mhz = {fit['kband'] / 1e6:.4f}")
    print(f"fit_kfine_khz = {fit['kfine'] / 1e3:.2f}")
    print(f"fit_half_lsb = {fit['whalf']:.3f}")
    print(f"fit_prop_lsb = {fit['wprop']:.3f}")
    print(f"fit_lock_band_max_khz = {np.max(np.abs(residual[codes[:, 0] == band])) / 1e3:.2f}")
    print(f"fit_neighbour_max_khz = {np.max(np.abs(residual[codes[:, 0] != band])) / 1e3:.2f}")
    print(f"fit_far_max_mhz = {np.max(np.abs(law(far, **fit) - span)) / 1e6:.3f}")
    print(f"linear_far_max_mhz = {np.max(np.abs(law(far, **line) - span)) / 1e6:.3f}")
    print(f"linear_neighbour_max_khz = {np.max(np.abs(line_residual[codes[:, 0] != band])) / 1e3:.2f}")
    print(f"plan_law_max_mhz = {np.max(np.abs(law(codes, **PLAN_LAW) - frequencies)) / 1e6:.3f}")
    print(f"tank_cm_v = {tank[0]:.4f}")
    print(f"tank_swing_mv = {tank[1] * 1e3:.1f}")
    print(f"div2_cm_v = {divider[0]:.4f}")
    print(f"div2_swing_mv = {divider[1] * 1e3:.1f}")
    print(f"c2c_rise_ps = {edge * 1e12:.1f}")
    print(f"c2c_gain = {gain:.3f}")

    params = {"f0": fit["f0"], "kband": fit["kband"], "kfine": fit["kfine"], "theta16": 0.0,
              "power": TANK_POWER, "whalf": fit["whalf"], "wprop": fit["wprop"],
              "tank_cm": tank[0], "tank_amp": tank[1] / 2, "div2_cm": divider[0], "div2_amp": divider[1] / 2,
              "c2c_gain": gain}
    print(f"law_preset_error_mhz = {preset_error / 1e6:.3f}")
    return band, halves, threshold, params


def still_carrier(params, stand_ins=STAND_INS):
    """Stand-in parameters with the tank and div2 carrier held still, which needs tspc16 as a stand-in."""
    if not {"dco", "div2", "tspc16"} <= set(stand_ins):
        raise SettleError("the carrier can be held only when dco, div2 and tspc16 are all stand-ins")
    return dict(params, carrier=0)


def settling_run(run, folder, band, halves, threshold, params, window, cycles, step=LOOP_STEP):
    """Timed start and closed loop on the stand-ins; True when lock holds in the tracking gear."""
    written = loop.regwrites(folder, band, halves, window)
    params = still_carrier(params)

    # TIMED START
    short = 50e-9
    presets = [f".ic v({loop.REFBUF_INPUT})={threshold - run['vdd'] / 2:.4f}"]
    presets += loop.code_presets(run["vdd"], band, halves)
    cpu_start = loop.closed_loop(run, folder, "loop_50ns", STAND_INS, params, loop.FIRST_REFERENCE_EDGE, short, presets, step)
    _, reference, feedback = loop.edges(folder, "loop_50ns", run["vdd"])
    if reference.size < 2:
        raise SettleError("the reference buffer gave fewer than two edges in 50 ns")
    start = measure.start_error(reference, feedback, 1 / loop.REFERENCE_HZ)
    # The stand-in tank starts at its preset frequency, so every period before the first correction counts.
    periods = np.diff(feedback)
    at_preset = periods[feedback[1:] <= reference[0] + 2 / loop.REFERENCE_HZ]
    if at_preset.size == 0:
        raise SettleError("no fdiv period at the preset before the first correction")
    preset_error = loop.DIVIDE / np.mean(at_preset) - loop.TARGET_HZ
    print(f"preset_error_mhz = {preset_error / 1e6:.3f}")
    # One or two fdiv periods read the stand-in to about 0.15 MHz, enough to show that the deck
    # took the fitted law rather than the defaults of bench/behav.sp, which sit tens of MHz away.
    expected = code_law(band, halves, 0, {key: params[key] for key in LAW_KEYS})[0] - loop.TARGET_HZ
    if abs(preset_error - expected) > PRESET_TOLERANCE:
        raise SettleError(f"the stand-in runs {preset_error / 1e6:.3f} MHz off at the preset, the law {expected / 1e6:.3f} MHz")

    # CLOSED LOOP
    delay = loop.FIRST_REFERENCE_EDGE + start - loop.START_ERROR
    while delay < 0.5e-9:
        delay += 1 / loop.REFERENCE_HZ
    stop = delay + cycles / loop.REFERENCE_HZ
    cpu_loop = loop.closed_loop(run, folder, "loop", STAND_INS, params, delay, stop, presets, step)
    wave, reference, feedback = loop.edges(folder, "loop", run["vdd"])
    errors = measure.phase_errors(reference, feedback)
    log = measure.read_ctrl_log(folder / "loop_ctrl_log.txt")
    if log["writes"] != written:
        raise SettleError(f"the logic applied {log['writes']} register writes of the {written} in regwrites.hex")
    settled = tracking_lock_time(log)

    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"last_error_max_ps = {np.max(np.abs(errors[-loop.HELD:])) * 1e12:.2f}")
    print(f"settle_ns = {(settled - log['time_ps'][0]) / 1e3 if settled is not None else -1:.2f}")
    print(f"run_ns = {wave['time'][-1] * 1e9:.1f}")
    print(f"cosim_time_reversals = {loop.TIME_REVERSALS.get('loop', 0)}")
    print(f"cpu_min_loop_50ns = {cpu_start / 60:.2f}")
    print(f"cpu_min_loop = {cpu_loop / 60:.2f}")
    return locked(log, errors, loop.HELD)


def main():
    parser = argparse.ArgumentParser(description="Settling run of doglock with stand-ins fitted to the corner's transistors")
    parser.add_argument("--cycles", type=int, default=260, help="longest closed-loop run in reference cycles; it stops once lock has held")
    parser.add_argument("--window", type=int, default=loop.LOCK_WINDOW, help="lock window written to the logic")
    parser.add_argument("--loop-step", type=float, default=LOOP_STEP, help="maximum step of the closed-loop runs (s)")
    args = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    run = loop.corner()
    cpu_start = children_cpu()
    loop.prepare(run["dir"])
    loop.spiceinit(run["dir"] / "transistors")
    band, halves, threshold, params = transistor_fit(run, run["dir"] / "transistors")
    for name, seconds in DECK_CPU.items():
        print(f"cpu_min_{name} = {seconds / 60:.2f}")
    print(f"cpu_min_transistors = {(children_cpu() - cpu_start) / 60:.2f}")
    held = settling_run(run, run["dir"], band, halves, threshold, params, args.window, args.cycles, args.loop_step)
    print(f"cpu_min = {(children_cpu() - cpu_start) / 60:.2f}")
    print(f"locked = {int(held)}")


if __name__ == "__main__":
    try:
        main()
    except (SettleError, loop.LoopError, measure.MeasureError, dco_post.MeasureError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
