#!/usr/bin/env python3
import importlib.util
import math
import numbers
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bbpd_offset  # noqa: E402
import codes  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

START_DWELL = 6e-9              # tank start-up from its kick, then the first window
BAND_ON_DWELL = 4e-9            # band changes leave a tail of about 0.55 ns at slow
BIT5_ON_DWELL = 6e-9
BAND_OFF_DWELL = 7e-9           # bit 4 or 5 turning off drags the frequency for about 5 ns
SLOW_BITS = 0b110000
CODE_DWELL = 3e-9               # fine steps settle within a few cycles
UNIT_DWELL = 3e-9
BAND_WINDOW = 1.5e-9            # last part of a band point that is measured
SKIP_CYCLES = 2                 # cycles after a fine, half or prop edge left out of its level
FINE_SPAN = 8                   # half the fine step, in units
STEP_BAND = 36                  # mid-range band of the unit steps, which the model scales by f^3
STEP_CODE = 24                  # fine code of the unit-step points
DCO_BANDS = [0, 35, STEP_BAND, 37, 63]

TANK = ["v(xcore.tp)", "v(xcore.tn)"]
# fdiv traced back to the tank one stage at a time, each stage's edge by the last edge of its input
DIVIDER_CHAIN = ["v(xcore.qp)", "v(xcore.qn)", "v(xcore.ck16)", "v(xcore.xtspc16.q1)", "v(xcore.xtspc16.q2)",
                 "v(xcore.xtspc16.q3)", "v(xcore.xtspc16.q4)", "v(fdiv)"]

CLOCK_HZ = 2e9                  # converter input exactly 16 times the reference, so fdiv holds its phase
PROBE = 19e-9                   # at least two fdiv edges, the second already on the reference's grid
SWEEP_START = 3e-12
SWEEP_RATE = 1e-12
SWEEP_COUNT = 8                 # the plan runs +3 to -4 ps, and the sweep lands up to 1.2 ps higher
CAPTURE = 4e-9                  # ctrl takes early on the falling clk_ref edge, half a period on
EARLY_WAIT = 1.5e-9             # early settles within 1 ns of the clk_ref edge
DETECTOR = ["v(xbbpd.o1)", "v(xbbpd.o2)"]

PUSH_LOW, PUSH_HIGH = 1.14, 1.26    # the supply range, 5% either side of 1.2 V
PUSH_WINDOW = 2e-9
PUSH_AT = START_DWELL + PUSH_WINDOW     # the window before the ramp starts once the tank is up
PUSH_EDGE = 1e-9
PUSH_AFTER = 5e-9               # from the end of the ramp to the end of the step run, as in the dco bench
SUPPLY_OHMS = 1.0
RELEASE = 0.2e-9                # tspc16's reset released after the operating point
PUSH_SIGNALS = ["v(xcore.tp)", "v(xcore.tn)", "v(vdd_analog)", "v(vdd_logic)"]


class ModelBenchError(Exception):
    pass


# PARAMETER FILE

SCALARS = ["ref_hz", "divide", "dco_fine_hz", "dco_fine_ref_hz", "dco_half_hz", "dco_prop_hz", "dco_settle_s",
           "div_delay_s", "ref_delay_s", "bbpd_offset_s", "bbpd_sigma_s", "bbpd_window_s"]
OPTIONAL = ["refbuf_sigma_s", "dco_jitter_s", "dco_flicker_hz", "dco_push_hz_per_v"]
NOISE = ["bbpd_sigma_s", "refbuf_sigma_s", "dco_jitter_s", "dco_flicker_hz"]


def write_params(path, params, notes=()):
    missing = [name for name in SCALARS if name not in params]
    bands = params.get("dco_band", {})
    if missing or len(bands) < 4 or 0 not in bands or 63 not in bands:
        raise ModelBenchError(f"incomplete parameters: missing {missing}, bands {sorted(bands)}")
    lines = [f"# {note}" for note in notes] + [f"ref_hz {params['ref_hz']:.10g}", f"divide {params['divide']:d}", ""]
    lines += [f"dco_band {band} {bands[band]:.10g}" for band in sorted(bands)] + [""]
    lines += [f"{name} {params[name]:.8g}" for name in SCALARS[2:]]
    lines += [f"{name} {params[name]:.8g}" for name in OPTIONAL if name in params]
    Path(path).write_text("\n".join(lines) + "\n")


def model_run():
    """model/run.py, loaded under a name of its own because its file name is a common word."""
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "model" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DCO MEASUREMENTS

def smooth_crossings(time, signal, rising=True):
    """Zero crossings on the cubic through the two points either side. At 50 points a cycle,
    straight-line crossings scatter the tank's periods by about 55 kHz, the cubic by 22 kHz."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    linear = measure.crossings(time, signal, 0.0, rising)
    above = signal > 0
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    inner = (index >= 1) & (index + 2 < time.size)
    result = linear.copy()
    for slot in np.nonzero(inner)[0]:
        window = slice(index[slot] - 1, index[slot] + 3)
        knots, values = time[window], signal[window]
        origin = knots[1]
        polynomial = np.polyfit(knots - origin, values, 3)
        derivative = np.polyder(polynomial)
        moment = linear[slot] - origin
        for _ in range(4):
            moment -= np.polyval(polynomial, moment) / np.polyval(derivative, moment)
        if 0.0 <= moment <= knots[2] - origin:
            result[slot] = moment + origin
    return result


def tank_edges(wave):
    time = wave["time"]
    differential = wave[TANK[0]] - wave[TANK[1]]
    return smooth_crossings(time, differential), smooth_crossings(time, differential, rising=False)


def consecutive(edges, name):
    periods = np.diff(edges)
    if periods.size and np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise measure.MeasureError(f"{name}: edges missing or doubled (periods {periods.min():.4g} to {periods.max():.4g} s)")


def window_frequency(rising, falling, start, stop):
    """Frequency from a straight-line fit of edge time against cycle count. Rising and falling
    edges share the slope and keep offsets of their own, because the two crossings of a
    distorted sine are not half a period apart."""
    counts, offsets, times = [], [], []
    for column, edges in enumerate((rising, falling)):
        kept = np.asarray(edges)[(edges >= start) & (edges <= stop)]
        if kept.size < 3:
            raise measure.MeasureError(f"fewer than three edges between {start:.4g} and {stop:.4g} s")
        consecutive(kept, "tank")
        counts += list(range(kept.size))
        offsets += [column] * kept.size
        times += list(kept)
    design = np.column_stack([counts, np.equal(offsets, 0), np.equal(offsets, 1)]).astype(float)
    solution = np.linalg.lstsq(design, np.array(times), rcond=None)[0]
    return 1.0 / solution[0]


def settling(rising, switch, before, after, stop):
    """First-order time constant with the same phase lag as the frequency's response to a step
    at `switch`. The cycle holding the switch is left out, because the code edge kicks the tank's
    phase there. The rest is fitted as after + B exp(-t / tau), averaged over each cycle; the slow
    part's share of the step times tau is the equivalent first-order time constant."""
    rising = np.asarray(rising, dtype=float)
    first = np.searchsorted(rising, switch)
    edges = rising[first:]
    edges = edges[edges <= stop]
    if edges.size < 6:
        raise measure.MeasureError("too few cycles after the code change to fit its settling")
    starts, ends = edges[:-1], edges[1:]
    measured = 1.0 / (ends - starts)
    origin = starts[0]
    step = before - after
    if abs(step) <= 0:
        raise measure.MeasureError("no frequency step to fit")

    def shape(tau):
        return tau * (np.exp(-(starts - origin) / tau) - np.exp(-(ends - origin) / tau)) / (ends - starts)

    def residual(tau):
        basis = shape(tau)
        amplitude = float(np.dot(basis, measured - after) / np.dot(basis, basis))
        return float(np.sum((measured - after - amplitude * basis) ** 2)), amplitude

    # A tail slower than the fit's own window is a drift, and is taken as the window.
    grid = np.geomspace(5e-12, stop - switch, 200)
    errors = [residual(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]
    for _ in range(60):
        middle_low, middle_high = low + (high - low) * 0.382, low + (high - low) * 0.618
        if residual(middle_low)[0] < residual(middle_high)[0]:
            high = middle_high
        else:
            low = middle_low
    tau = (low + high) / 2
    amplitude = residual(tau)[1]
    # A tail much faster than a cycle leaves the fit on cycle noise, and taking it back to the
    # switch multiplies that noise by a huge exponential. Its share is held to the whole step.
    share = amplitude * math.exp(min((origin - switch) / tau, 50.0)) / step
    share = min(max(share, 0.0), 1.0)
    return {"tau": tau, "share": share, "equivalent": share * tau}


def last_edge_before(inputs, outputs, longest):
    """For each output edge, the delay from the last input edge before it; each must be shorter
    than `longest`, or the stage's edge is not the one that caused it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    index = np.searchsorted(inputs, outputs) - 1
    valid = index >= 0
    if not np.any(valid):
        raise measure.MeasureError("no input edge before any output edge")
    delays = outputs[valid] - inputs[index[valid]]
    if np.any(delays > longest):
        raise measure.MeasureError(f"a stage delay of {delays.max():.4g} s exceeds {longest:.4g} s")
    return outputs[valid], delays


def chain_delay(stages, start):
    """Delay from the tank to fdiv, summed stage by stage from fdiv back. stages holds the edge
    arrays of the tank (both crossings), div2's q, ck16, q1 to q4 and fdiv, in that order."""
    tank, quadrature, *clocked = stages
    total = []
    for edge in clocked[-1][clocked[-1] >= start]:
        delay, moment = 0.0, np.array([edge])
        for upstream in reversed([quadrature] + clocked[:-1]):
            spacing = np.median(np.diff(upstream)) if upstream.size > 1 else np.inf
            moment, stage = last_edge_before(upstream, moment, spacing)
            delay += stage[0]
            moment = moment - stage
        spacing = np.median(np.diff(tank))
        moment, stage = last_edge_before(tank, moment, spacing)
        total.append(delay + stage[0])
    if not total:
        raise measure.MeasureError("no fdiv edge after the start")
    return float(np.mean(total))


def divider_edges(wave, vdd):
    time = wave["time"]
    differential = wave[TANK[0]] - wave[TANK[1]]
    tank = np.sort(np.concatenate([measure.crossings(time, differential, 0.0),
                                   measure.crossings(time, differential, 0.0, rising=False)]))
    quadrature = measure.crossings(time, wave["v(xcore.qp)"] - wave["v(xcore.qn)"], 0.0)
    clocked = [measure.crossings(time, wave[name], vdd / 2) for name in DIVIDER_CHAIN[2:]]
    return [tank, quadrature] + clocked


# SUPPLY PUSHING

def analog_core():
    """The core instance of the loop decks with its supply pin on vdd_analog."""
    return [" ".join("vdd_analog" if word == "vdd" else word for word in line.split()) for line in loop.core_instance()]


def stepped_codes(band, halves):
    """Code lines, bias_en and dco_en at ctrl's levels for a band and a fine code in half LSB,
    each through its driver's resistance to the logic supply when high and to ground when low."""
    levels = codes.line_levels(band, halves)
    levels.update(bias_en=1, dco_en=1)
    return [f"rcode_{name} {'vdd_logic' if level else '0'} {name} {loop.driver(name)}" for name, level in levels.items()]


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


def push_deck(run, settled=False):
    """The step run, or with settled the run that starts from the operating point at the high
    supply. Returns the deck and its stop time."""
    if settled:
        stop, supply = PUSH_AT, [(0.0, PUSH_HIGH)]
    else:
        stop = PUSH_AT + PUSH_EDGE + PUSH_AFTER
        supply = [(0.0, PUSH_LOW), (PUSH_AT, PUSH_LOW), (PUSH_AT + PUSH_EDGE, PUSH_HIGH)]
    name = "push_settled" if settled else "push"
    text = loop.deck_head(run, f"doglock model supply pushing at band {STEP_BAND}, {name}", [])
    text.append(".include sg13g2_stdcell.spice")

    # The corner's vdd source is dropped, because no block is left on it. The reference comes
    # from outside the IP and keeps the corner's level.
    sources = [line for line in loop.bench_sources(run["vdd"], 1.0, stop) if line.split()[:1] != ["vdd"]]
    text += analog_core() + sources

    # The code drivers sit on the source itself and the analog pin behind its lead, so the
    # lines' high level steps with the analog blocks.
    text += ["* ONE SUPPLY ON TWO PINS", f"vsupply vdd_logic 0 {pwl(supply) if len(supply) > 1 else supply[0][1]}",
             f"rsupply vdd_logic vdd_analog {SUPPLY_OHMS}"]
    text += stepped_codes(STEP_BAND, 2 * STEP_CODE)

    # tspc16 is held in reset through the operating point and released through a kit buffer, as
    # the logic drives div_rstn. With tspc16 running from the start at 1.14 V, Newton found no
    # operating point at typical and ngspice fell back to a transient one of many CPU minutes.
    release = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + loop.EDGE, supply[0][1])] + supply[1:]
    text += [f"vrstn rstn_logic 0 {pwl(release)}", "xrstn div_rstn rstn_logic vdd_logic 0 sg13g2_buf_1"]
    text += loop.ics([], [])
    text += loop.control(PUSH_SIGNALS, f"{name}.raw")
    return "\n".join(text) + "\n", stop


def push_readings(wave, stop, name):
    """Tank edges of a pushing run, checked for its signals and its length."""
    for signal in ["time"] + PUSH_SIGNALS:
        values = wave.get(signal)
        if values is None or np.size(values) < 2 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"the {name} run holds no finite {signal}")
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the {name} run stopped at {wave['time'][-1]:.4g} s, short of {stop:.4g} s")
    differential = wave[PUSH_SIGNALS[0]] - wave[PUSH_SIGNALS[1]]
    return smooth_crossings(wave["time"], differential), smooth_crossings(wave["time"], differential, rising=False)


def push_window(wave, edges, start, stop):
    """Frequency, analog supply and logic supply over one window."""
    time = wave["time"]
    return (window_frequency(*edges, start, stop), measure.mean_over(time, wave["v(vdd_analog)"], start, stop),
            measure.mean_over(time, wave["v(vdd_logic)"], start, stop))


def pushing(step, settled, window=PUSH_WINDOW):
    """Frequency against supply. The step run's window before the ramp is the reference for both
    figures: the fast one is read over the window that ends PUSH_AFTER past the ramp, and the
    settled one over the same window as the reference in the run started at the high supply.
    Both supplies must step, so that the code lines' high level follows the analog pin."""
    stop = PUSH_AT + PUSH_EDGE + PUSH_AFTER
    step_edges = push_readings(step, stop, "step")
    settled_edges = push_readings(settled, PUSH_AT, "settled")

    before, low, logic_low = push_window(step, step_edges, PUSH_AT - window, PUSH_AT)
    after, high, logic_high = push_window(step, step_edges, stop - window, stop)
    earlier = window_frequency(*step_edges, stop - 2 * window, stop - window)
    final, settled_supply, logic_settled = push_window(settled, settled_edges, PUSH_AT - window, PUSH_AT)

    least = (PUSH_HIGH - PUSH_LOW) / 2
    for label, analog, logic in (("step", high, logic_high), ("settled", settled_supply, logic_settled)):
        if not analog - low > least:
            raise measure.MeasureError(f"the analog supply of the {label} run moved by {analog - low:.4g} V")
        if not logic - logic_low > least:
            raise measure.MeasureError(f"the logic supply of the {label} run moved by {logic - logic_low:.4g} V, "
                                       "so the code lines did not step")
    return {"dco_push_hz_per_v": (after - before) / (high - low),
            "settled_hz_per_v": (final - before) / (settled_supply - low),
            "before": before, "after": after, "settled": final, "drift": after - earlier,
            "low": low, "high": high, "settled_supply": settled_supply}


def measure_push(run, cpu):
    waves = {}
    for settled in (False, True):
        text, _ = push_deck(run, settled)
        name = "push_settled" if settled else "push"
        cpu[name] = loop.ngspice(run["dir"], name, text, watch=True, report=bbpd_offset.progress)
        waves[name] = measure.read_raw(run["dir"] / f"{name}.raw")
    return pushing(waves["push"], waves["push_settled"])


# DETECTOR MEASUREMENTS

def decisions(wave, reference, vdd, wait):
    """early at `wait` after each clk_ref edge, and the time the StrongARM took to decide: from
    the edge until its two outputs part by half the supply."""
    time = wave["time"]
    split = np.abs(wave[DETECTOR[0]] - wave[DETECTOR[1]])
    moments = np.asarray(reference) + wait
    if moments.size == 0 or moments[-1] > time[-1]:
        raise measure.MeasureError("the run ends before the last decision is read")
    values = (np.interp(moments, time, wave["v(early)"]) > vdd / 2).astype(int)
    delays = []
    for edge in reference:
        after = (time > edge) & (time < edge + wait)
        parted = measure.crossings(time[after], split[after], vdd / 2)
        if parted.size == 0:
            raise measure.MeasureError(f"the detector did not decide within {wait:.3g} s of {edge:.4g} s")
        delays.append(parted[0] - edge)
    return values, np.array(delays)


def resolving_window(errors, delays, offset, capture, span=3e-12):
    """Regeneration fitted as delay = a - tau ln|error - offset| over the errors within span of
    the offset; the window is the distance from the offset inside which the decision would come
    later than capture."""
    distance = np.abs(np.asarray(errors, dtype=float) - offset)
    delays = np.asarray(delays, dtype=float)
    near = (distance < span) & (distance > 0)
    if np.count_nonzero(near) < 3:
        raise measure.MeasureError("fewer than three decisions near the offset to fit the regeneration")
    slope, intercept = np.polyfit(np.log(distance[near]), delays[near], 1)
    tau = -slope
    if tau <= 0:
        raise measure.MeasureError(f"decisions near the offset are not slower ({tau:.3g} s a neper)")
    return math.exp((intercept - capture) / tau), tau


# DECKS

def dco_deck(run, name, points, signals, cpu):
    """points: (band, fine halves, prop, dwell). Returns the wave and the switch times."""
    schedule, prop, moment = [], [], 0.0
    for band, halves, level, dwell in points:
        schedule.append((moment, band, halves))
        prop.append(level)
        moment += dwell
    text = loop.deck_head(run, f"doglock model {name}", [])
    text += loop.core_instance() + loop.bench_sources(run["vdd"], 1.0, moment)
    text += loop.fixed_codes(run["vdd"], schedule, prop)
    text += loop.ics([], [])
    text += loop.control(signals, f"{name}.raw")
    cpu[name] = loop.ngspice(run["dir"], name, "\n".join(text) + "\n", watch=True, report=bbpd_offset.progress)
    wave = measure.read_raw(run["dir"] / f"{name}.raw")
    switches = [when + loop.EDGE / 2 for when, _, _ in schedule] + [moment]
    return wave, switches


def slow_change(before, after):
    return bool(before & ~after & SLOW_BITS)


def band_points(bands):
    """(band, halves, prop, dwell) at fine 0; the first point also holds the tank's start."""
    points = [(bands[0], 0, 0, START_DWELL)]
    for before, after in zip(bands, bands[1:]):
        points.append((after, 0, 0, BAND_OFF_DWELL if slow_change(before, after) else BAND_ON_DWELL))
    return points


def dco_points():
    """Bands 0, 35 and 36 at fine 0, the 16-unit fine step, half and prop in band 36, then bands
    37 and 63, so that no band bit turns off."""
    points = band_points(DCO_BANDS[:3])
    # Band 35 follows band 0 and carries the tail of bit 5 turning on, which at slow still reads
    # 1.2 MHz high after 4 ns. It is the lock band there, so it gets 6 ns.
    points[1] = points[1][:3] + (BIT5_ON_DWELL,)
    low, high = 2 * (STEP_CODE - 2 * FINE_SPAN), 2 * STEP_CODE
    # Fine 24 is held for a second point, because the step's slow tail at fast still lifts the
    # first by about 0.05 MHz, a fifth of half.
    points += [(STEP_BAND, low, 0, CODE_DWELL), (STEP_BAND, high, 0, CODE_DWELL), (STEP_BAND, high, 0, CODE_DWELL)]
    points += [(STEP_BAND, high + half, prop, UNIT_DWELL) for half, prop in ((1, 0), (0, 1), (0, 0))]
    points += [(band, 0, 0, BAND_ON_DWELL) for band in DCO_BANDS[3:]]
    return points


def band_indices(points):
    return [index for index, point in enumerate(points) if point[1:3] == (0, 0)]


def band_frequencies(rising, falling, points, switches, indices):
    return {points[index][0]: window_frequency(rising, falling, switches[index + 1] - BAND_WINDOW, switches[index + 1])
            for index in indices}


def code_levels(rising, falling, switches, indices):
    """Frequency of each point listed, leaving out the kicked cycles after its edge."""
    levels = []
    for index in indices:
        start = rising[np.searchsorted(rising, switches[index]) + SKIP_CYCLES]
        levels.append(window_frequency(rising, falling, start, switches[index + 1]))
    return levels


def unit_steps(low, high, middle, half, prop, again, inverted=codes.INVERTED):
    """Steps of the model's table, each for one line raised, from the levels of the fine step and
    the points after it. The deck's points are ctrl codes, so each difference is divided by the
    change that its two codes make on the lines. The fine step is the 2 FINE_SPAN step, scaled to
    the middle code by the cube of the frequency, and half and prop are taken against the middle
    code's level drawn straight between its two points, which takes out a steady drift."""
    fine_lines = (codes.lines_high(STEP_CODE, inverted=inverted)[0]
                  - codes.lines_high(STEP_CODE - 2 * FINE_SPAN, inverted=inverted)[0])
    unit_line = codes.lines_high(0, 1, 1, inverted)[1] - codes.lines_high(0, 0, 0, inverted)[1]
    reference = (middle + again) / 2
    fine = (high - low) / fine_lines * (reference / ((low + high) / 2)) ** 3
    return {"dco_fine_hz": fine, "dco_fine_ref_hz": reference,
            "dco_half_hz": (half - (2 * middle + again) / 3) / unit_line,
            "dco_prop_hz": (prop - (middle + 2 * again) / 3) / unit_line}


def band_table(measured, steps, inverted=codes.INVERTED):
    """The model's band frequencies, every fine, half and prop line low, from the frequencies that
    band_points measured at fine code 0 with prop off."""
    fine, half, prop = codes.lines_high(0, 0, 0, inverted)
    raised = fine * steps["dco_fine_hz"] + half * steps["dco_half_hz"] + prop * steps["dco_prop_hz"]
    scale = model_run().unit_scale
    table = {}
    for band, frequency in measured.items():
        base = frequency
        for _ in range(4):
            base = frequency - scale(steps, base) * raised
        table[band] = base
    return table


def unmeasured_lock_band(bands, steps):
    """The model's lock band if the DCO deck did not measure it, else None. bands is the model's
    table, every line low."""
    table = {"dco_band": dict(sorted(bands.items())), "divide": loop.DIVIDE, "ref_hz": loop.REFERENCE_HZ}
    table.update(steps)
    runner = model_run()
    try:
        band, _ = runner.lock_point(table)
    except runner.ParamsError as error:
        raise ModelBenchError(str(error)) from None
    return None if band in bands else band


def measure_dco(run, cpu):
    points = dco_points()
    wave, switches = dco_deck(run, "dco", points, TANK + DIVIDER_CHAIN, cpu)
    rising, falling = tank_edges(wave)
    measured = band_frequencies(rising, falling, points, switches, band_indices(points))
    steps = [index for index, point in enumerate(points) if point[0] == STEP_BAND and point[1:3] != (0, 0)]
    low, high, middle, half, prop, again = code_levels(rising, falling, switches, steps)
    result = unit_steps(low, high, middle, half, prop, again)
    settle = settling(rising, switches[steps[1]], low, high, switches[steps[2]])
    if settle["equivalent"] > CODE_DWELL / 6:
        raise ModelBenchError(f"the DCO settles with {settle['equivalent']:.3g} s, too slow for the {CODE_DWELL:.3g} s dwell")
    result.update(settle=settle, repeat_hz=again - middle,
                  div_delay_s=chain_delay(divider_edges(wave, run["vdd"]), switches[steps[0]]))

    # A lock band outside the deck gets a deck of its own with its neighbours, so that the
    # table holds the band that the loop settles in.
    bands = band_table(measured, result)
    lock = unmeasured_lock_band(bands, result)
    if lock is not None:
        around = [band for band in (lock - 1, lock + 1, lock) if 0 < band < 63]
        orders = [around, around[1::-1] + around[2:]]
        points = min((band_points(order) for order in orders), key=lambda points: sum(point[3] for point in points))
        wave, switches = dco_deck(run, "dco_lock", points, TANK, cpu)
        rising, falling = tank_edges(wave)
        bands.update(band_table(band_frequencies(rising, falling, points, switches, range(len(points))), result))
    result.update(dco_band=dict(sorted(bands.items())), dco_settle_s=settle["equivalent"])
    return result


def reference_start(fall, probe_fall, period):
    """Start of a reference square whose source falls at `fall`, as a copy of the probe's steady
    square, whose source falls at probe_fall and 8 ns after. Returns the pulse delay, whether the
    source starts high, and the probe time at the same point of the cycle, where the coupling
    node's preset is read. The copy starts within half a period of its first edge, at a point of
    the cycle that the probe's own second cycle holds."""
    rise = probe_fall + period / 2
    moment = rise - period / 2 + (probe_fall - fall - (rise - period / 2)) % period
    if moment < rise:
        return rise - moment, False, moment
    return probe_fall + period - moment, True, moment


def measure_detector(run, cpu):
    vdd = run["vdd"]
    period = 1 / loop.REFERENCE_HZ

    def deck(name, stop, delay=loop.FIRST_REFERENCE_EDGE, preset=None, clock_hz=CLOCK_HZ, start_high=False, saved=()):
        result = bbpd_offset.deck(run, name, delay, stop, preset, clock_hz=clock_hz, watch=True, saved=saved,
                                  start_high=start_high)
        cpu[name] = result[0]
        return result[1:]

    wave, _, _ = deck("bbpd_start", 20e-12)
    preset = float(wave["v(xrefbuf.a)"][0]) - vdd / 2
    probe, reference, feedback = deck("bbpd_probe", PROBE, preset=preset, saved=["v(ref_in)"])
    if reference.size < 1 or feedback.size < 2:
        raise ModelBenchError("the detector probe gave too few clk_ref or fdiv edges")
    ref_in = measure.crossings(probe["time"], probe["v(ref_in)"], vdd / 2, rising=False)
    ref_delay = float(reference[0] - ref_in[ref_in < reference[0]][-1])
    probe_fall = loop.FIRST_REFERENCE_EDGE + 4e-9
    source_delay = reference[0] - probe_fall

    def sweep(name, start_error, rate, count):
        """A copy of the probe's reference, moved so that the error at the detector is start_error
        at the second fdiv edge, with the converter input a little fast so that the error falls by
        `rate` a reference cycle. A decision before the planned ones comes too soon after the
        start to trust (the first at the fast corner went early at +5.7 ps), so it is dropped."""
        clock_hz = 16 / (period - rate)
        edge = feedback[1] * (1 + CLOCK_HZ * (1 / clock_hz - 1 / CLOCK_HZ))
        fall = edge - start_error - source_delay
        delay, start_high, moment = reference_start(fall, probe_fall, period)
        node = float(np.interp(moment, probe["time"], probe["v(xrefbuf.a)"]))
        stop = fall + (count - 1) * period + source_delay + EARLY_WAIT + 0.2e-9
        wave, edges, fdiv = deck(name, stop, delay, node, clock_hz, start_high, DETECTOR)
        edges = edges[edges < stop - EARLY_WAIT]
        if edges.size < count:
            raise ModelBenchError(f"{name}: {edges.size} clk_ref edges for {count} decisions")
        edges = edges[-count:]
        errors = measure.phase_errors(edges, fdiv)
        values, delays = decisions(wave, edges, vdd, EARLY_WAIT)
        return errors, values, delays

    errors, values, delays = sweep("bbpd_sweep", SWEEP_START, SWEEP_RATE, SWEEP_COUNT)
    offset, resolution = measure.decision_threshold(errors, values)
    window, tau = resolving_window(errors, delays, offset, CAPTURE)
    return {"bbpd_offset_s": offset, "resolution": resolution, "bbpd_window_s": window, "regeneration": tau,
            "ref_delay_s": ref_delay, "errors": errors, "values": values, "delays": delays}


# NOISE BUDGET

def noise_budget():
    """budget.sources and budget.combine, imported only when the bench runs."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        from budget import sources, combine
    except ImportError as error:
        raise ModelBenchError(f"the noise budget cannot be imported ({error}), so the model has no noise to run with") from None
    return sources, combine


def noise_params(found):
    """The budget's noise entries, checked: each present, a finite number and not negative."""
    try:
        entries, figures = found["params"], found["figures"]
    except (KeyError, TypeError) as error:
        raise ModelBenchError(f"the noise budget returned no {error}") from None
    for name in NOISE:
        value = entries.get(name) if isinstance(entries, dict) else None
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise ModelBenchError(f"the noise budget gave {name} = {value!r}")
    if not isinstance(figures, dict):
        raise ModelBenchError("the noise budget's figures are not a table")
    return entries


def print_figures(figures):
    """One `name = value` line a number and one note line a label. A name loses the model's
    prefix, which sign-off adds, and any other prefix joins it with an underscore (budget.x
    prints as budget_x). A NaN is printed as it is, so that its row fails."""
    for name, value in figures.items():
        short = name.removeprefix("model.").replace(".", "_")
        if isinstance(value, numbers.Real):
            print(f"{short} = {value:.6g}", flush=True)
        elif isinstance(value, str):
            print(f"model {short}: {value}", flush=True)
        else:
            raise ModelBenchError(f"figure {name} is {value!r}, neither a number nor a label")


# MAIN

def block_params(run, cpu):
    """The DCO and detector decks at this corner, and the model's parameters from them."""
    dco = measure_dco(run, cpu)
    detector = measure_detector(run, cpu)
    params = {"ref_hz": loop.REFERENCE_HZ, "divide": loop.DIVIDE, "bbpd_sigma_s": 0.0}
    params.update({key: value for key, value in dco.items() if key in SCALARS or key == "dco_band"})
    params.update({key: value for key, value in detector.items() if key in SCALARS})
    return params, dco, detector


def measure_blocks(run, cpu, notes):
    """block_params, and params.txt in the run folder from them, without noise."""
    params, dco, detector = block_params(run, cpu)
    write_params(run["dir"] / "params.txt", params, notes)
    return params, dco, detector


def main():
    sources, combine = noise_budget()
    run = loop.corner()
    folder = run["dir"]
    loop.spiceinit(folder)
    cpu = {}

    notes = [f"doglock model parameters at the {run['name']} corner, measured on transistors by bench/model.py",
             "the noise entries come from the noise budget and are estimates",
             "ref_delay_s runs from the falling ref_in edge, because the reference buffer inverts"]
    params, dco, detector = block_params(run, cpu)
    push = measure_push(run, cpu)
    params["dco_push_hz_per_v"] = push["dco_push_hz_per_v"]
    print(f"progress model: block decks done, {sum(cpu.values()) / 60:.1f} CPU min", flush=True)
    found = sources.measure(run, cpu)
    params.update(noise_params(found))
    path = folder / "params.txt"
    write_params(path, params, notes)

    for band, frequency in sorted(params["dco_band"].items()):
        print(f"dco_band{band}_ghz = {frequency / 1e9:.6f}")
    print(f"dco_fine_mhz = {params['dco_fine_hz'] / 1e6:.5f}")
    print(f"dco_fine_ref_ghz = {params['dco_fine_ref_hz'] / 1e9:.6f}")
    print(f"dco_half_lsb = {params['dco_half_hz'] / params['dco_fine_hz']:.3f}")
    print(f"dco_prop_lsb = {params['dco_prop_hz'] / params['dco_fine_hz']:.3f}")
    print(f"dco_settle_ns = {params['dco_settle_s'] * 1e9:.4f}")
    print(f"dco_settle_slow_ns = {dco['settle']['tau'] * 1e9:.4f}")
    print(f"dco_settle_slow_share = {dco['settle']['share']:.4f}")
    print(f"dco_repeat_khz = {dco['repeat_hz'] / 1e3:.2f}")
    print(f"dco_push_mhz_per_v = {push['dco_push_hz_per_v'] / 1e6:.3f}")
    print(f"dco_push_settled_mhz_per_v = {push['settled_hz_per_v'] / 1e6:.3f}")
    print(f"dco_push_before_ghz = {push['before'] / 1e9:.6f}")
    print(f"dco_push_after_ghz = {push['after'] / 1e9:.6f}")
    print(f"dco_push_settled_ghz = {push['settled'] / 1e9:.6f}")
    print(f"dco_push_drift_khz = {push['drift'] / 1e3:.1f}")
    print(f"dco_push_supply_low_v = {push['low']:.4f}")
    print(f"dco_push_supply_high_v = {push['high']:.4f}")
    print(f"dco_push_supply_settled_v = {push['settled_supply']:.4f}")
    print(f"div_delay_ps = {params['div_delay_s'] * 1e12:.2f}")
    print(f"ref_delay_ps = {params['ref_delay_s'] * 1e12:.2f}")
    print(f"bbpd_offset_ps = {params['bbpd_offset_s'] * 1e12:.3f}")
    print(f"bbpd_resolution_ps = {detector['resolution'] * 1e12:.3f}")
    print(f"bbpd_regeneration_ps = {detector['regeneration'] * 1e12:.3f}")
    print(f"bbpd window {params['bbpd_window_s']:.3g} s: the decision would come after ctrl takes it only that near the offset")
    print(f"bbpd_sigma_ps = {params['bbpd_sigma_s'] * 1e12:.4f}")
    print(f"refbuf_sigma_ps = {params['refbuf_sigma_s'] * 1e12:.4f}")
    print(f"dco_jitter_ps = {params['dco_jitter_s'] * 1e12:.4f}")
    print(f"dco_flicker_khz = {params['dco_flicker_hz'] / 1e3:.2f}")
    print_figures(found["figures"])
    for name, seconds in cpu.items():
        print(f"cpu_min_{name} = {seconds / 60:.2f}")
    print(f"cpu_min_blocks = {sum(cpu.values()) / 60:.2f}", flush=True)

    # MODEL
    runner = model_run()
    runner.read_params(path)
    figures = runner.figures(path, folder / "model")
    print_figures(figures)
    print_figures(combine.jitter(found, params, figures, folder))


if __name__ == "__main__":
    try:
        main()
    except (ModelBenchError, loop.LoopError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
