#!/usr/bin/env python3
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from codes import INVERTED  # noqa: E402

BANDS = 64
FINE_UNITS = 64
WINDOW = 0.6e-9          # s, measured before every code change, as the deck schedules it
UNIT_WINDOW = 1.2e-9     # s, for the half and prop steps, where the deck holds codes longer
SETTLE = 0.8e-9          # s, least settling left before a unit window
TARGET = 4.0e9           # Hz, the loop's lock frequency
KT_WINDOW = 2e-9         # s, the end of each tail-sensitivity run
LOOP_CORNER = 4e6        # Hz, tracking bandwidth, the first-order high-pass applied to the tail noise
JITTER_BAND = (1e4, 62.5e6)
MIRROR_RATIO = 24        # tail fingers a reference finger in analog/gen_dco.py
SATURATED = (0.55, 0.75)  # V, tail voltages where the mirror is saturated at every corner
EDGE_SHARE = 0.03        # current below the saturated line that marks the edge of saturation
PUSH_SUPPLY = (1.14, 1.26)  # V, the supply before and after the step
PUSH_STEP = 8e-9         # s, when the step starts; it takes 1 ns
PUSH_WINDOW = 2e-9       # s, measured before the step and at the end of each pushing run
PUSH_AFTER = 5e-9        # s, from the end of the ramp to the end of the step run
PUSH_CASES = ("ip", "held")
LEVEL_TOLERANCE = 5e-3   # V
BAND_LINES = [f"v(db{bit})" for bit in range(6)]
CODE_LINES = BAND_LINES + ["v(dfine)", "v(dhalf)", "v(dprop)"]
COLUMNS = ["time", "v(tp)", "v(tn)", "i(vdco)", "v(vdd_dco)", "v(xdco.tail)"] + CODE_LINES
KT_COLUMNS = ["time", "v(tp)", "v(tn)", "i(vdco)", "v(xdco.tail)"]
PUSH_LINES = BAND_LINES + ["v(dfine)", "v(dfineb)", "v(dhalf)", "v(dprop)"]
PUSH_COLUMNS = ["time", "v(tp)", "v(tn)", "i(vdco)", "v(vdd_dco)", "v(vdd_logic)", "v(xdco.tail)"] + PUSH_LINES
NOISE_COLUMNS = ["frequency", "onoise_spectrum"]
CURVE_COLUMNS = ["v-sweep", "v(xdco.tail)", "i(vtailhold)", "i(vidco)"]


class MeasureError(Exception):
    pass


def load(path, columns=COLUMNS, scale="time"):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable data ({error})") from None
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if rows.shape[0] < 20 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, header names {len(names)}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    data = {name: rows[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return data


def crossings(time, value, rising):
    """Zero crossings, each placed by a cubic through the four samples around it."""
    if rising:
        index = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.where((value[:-1] > 0) & (value[1:] <= 0))[0]
    index = index[(index >= 1) & (index <= len(time) - 3)]
    result = np.empty(len(index))
    for position, k in enumerate(index):
        span = time[k + 1] - time[k]
        coefficients = np.polyfit(time[k - 1:k + 3] - time[k], value[k - 1:k + 3], 3)
        roots = np.roots(coefficients)
        roots = roots[np.abs(roots.imag) < 1e-3 * span].real
        roots = roots[(roots >= 0) & (roots <= span)]
        if len(roots):
            result[position] = time[k] + roots[0]
        else:
            result[position] = time[k] - value[k] * span / (value[k + 1] - value[k])
    return result


def frequency(time, value, begin, end):
    """Mean frequency over whole periods between rising and between falling crossings."""
    mask = (time >= begin) & (time <= end)
    if np.count_nonzero(mask) < 8:
        raise MeasureError(f"too few samples in {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    segment_time, segment_value = time[mask], value[mask]
    periods = 0
    duration = 0.0
    for rising in (True, False):
        edges = crossings(segment_time, segment_value, rising)
        if len(edges) >= 2:
            periods += len(edges) - 1
            duration += edges[-1] - edges[0]
    if periods < 2:
        raise MeasureError(f"no oscillation in {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    return periods / duration


def code_states(data):
    """Band, fine end, half and prop as driven, from the ideal driver nodes against half the supply."""
    supply = np.mean(data["v(vdd_dco)"])
    if supply < 0.5:
        raise MeasureError(f"supply at {supply:.3f} V")
    bits = {name: data[name] > supply / 2 for name in CODE_LINES}
    band = sum(bits[name].astype(int) << bit for bit, name in enumerate(BAND_LINES))
    return np.stack([band, bits["v(dfine)"], bits["v(dhalf)"], bits["v(dprop)"]], axis=1).astype(int)


def segments(data, window):
    """Every stretch of constant code, measured over its last window."""
    time = data["time"]
    states = code_states(data)
    change = np.where(np.any(states[1:] != states[:-1], axis=1))[0] + 1
    starts = np.concatenate(([0], change))
    ends = np.concatenate((change, [len(time)]))
    vd = data["v(tp)"] - data["v(tn)"]
    result = []
    for start, stop in zip(starts, ends):
        begin, end = time[start], time[stop - 1]
        if end - begin < window:
            continue
        mask = (time >= end - window) & (time <= end)
        result.append({
            "state": tuple(int(x) for x in states[start]),
            "begin": begin,
            "end": end,
            "frequency": frequency(time, vd, end - window, end),
            "amplitude": (np.max(vd[mask]) - np.min(vd[mask])) / 4,
            "common_mode": np.mean((data["v(tp)"][mask] + data["v(tn)"][mask]) / 2),
            "low": min(np.min(data["v(tp)"][mask]), np.min(data["v(tn)"][mask])),
            "high": max(np.max(data["v(tp)"][mask]), np.max(data["v(tn)"][mask])),
            "tail_min": np.min(data["v(xdco.tail)"][mask]),
            "current": -np.mean(data["i(vdco)"][mask]),
            "power": -np.mean(data["i(vdco)"][mask] * data["v(vdd_dco)"][mask]),
        })
    return result


def band_table(records):
    """f[band, end] at the fine code's ends as ctrl counts it, end 0 for code 0 and 1 for code 64.
    The deck drives every fine line together, so a line level is one end or the other, and with
    the units' gate on the tank code 0 is every line high."""
    table = np.full((BANDS, 2), np.nan)
    for record in records:
        band, fine, half, prop = record["state"]
        end = fine ^ int(INVERTED)
        if half == 0 and prop == 0 and np.isnan(table[band, end]):
            table[band, end] = record["frequency"]
    missing = [f"{band}/{FINE_UNITS * end}" for band, end in zip(*np.where(np.isnan(table)))]
    if missing:
        raise MeasureError(f"no measurement of band/fine {', '.join(missing[:8])}"
                           + (" ..." if len(missing) > 8 else ""))
    return table


def overlaps(table):
    """Overlap of bands b and b+1 as a share of the narrower band's fine range, in %."""
    span = table[:, 0] - table[:, 1]
    if np.any(span <= 0):
        band = int(np.argmin(span))
        raise MeasureError(f"band {band}: the fine code does not lower the frequency")
    overlap = table[1:, 0] - table[:-1, 1]
    return 100 * overlap / np.minimum(span[1:], span[:-1])


def lock_point(table):
    """Band whose fine range holds the target nearest its middle, and the fine code there."""
    inside = np.where((table[:, 1] <= TARGET) & (table[:, 0] >= TARGET))[0]
    if len(inside) == 0:
        return None, None
    middle = (table[inside, 0] + table[inside, 1]) / 2
    band = int(inside[np.argmin(np.abs(middle - TARGET))])
    code = FINE_UNITS * (table[band, 0] - TARGET) / (table[band, 0] - table[band, 1])
    return band, code


def unit_steps(records, data):
    """Frequency drop when the half or the prop unit turns on, against the plain code around it.
    The deck raises the line for one measurement, which turns a unit with its gate on the tank off."""
    time, vd = data["time"], data["v(tp)"] - data["v(tn)"]

    def measured(record):
        window = UNIT_WINDOW if record["end"] - record["begin"] >= UNIT_WINDOW + SETTLE else WINDOW
        return frequency(time, vd, record["end"] - window, record["end"])

    steps = {}
    for name, state_index in (("half", 2), ("prop", 3)):
        tagged = [k for k, record in enumerate(records) if record["state"][state_index] == 1]
        if len(tagged) != 1:
            raise MeasureError(f"expected one {name} measurement, found {len(tagged)}")
        k = tagged[0]
        plain = (*records[k]["state"][:2], 0, 0)
        before = [j for j in range(k - 1, -1, -1) if records[j]["state"] == plain][:1]
        after = [j for j in range(k + 1, len(records)) if records[j]["state"] == plain][:1]
        if not before or not after:
            raise MeasureError(f"no plain code on both sides of the {name} measurement")
        reference = np.mean([measured(records[j]) for j in before + after])
        drop = reference - measured(records[k])
        steps[name] = -drop if INVERTED else drop
    return steps


def settling(data, tolerance):
    """Longest time after a fine-code toggle and after a band change until every later cycle is
    within tolerance of the frequency the segment ends at, and the least time left between that
    and the start of the measured window."""
    time, vd = data["time"], data["v(tp)"] - data["v(tn)"]
    edges = crossings(time, vd, True)
    if len(edges) < 3:
        raise MeasureError("no oscillation in the range run")
    period = np.diff(edges)
    middle = edges[:-1] + period / 2
    cycle = 1 / period
    states = code_states(data)
    change = np.where(np.any(states[1:] != states[:-1], axis=1))[0] + 1
    worst = {"fine": 0.0, "band": 0.0, "margin": np.inf}
    for index, start in enumerate(change[:-1]):
        before, after = states[start - 1], states[start]
        if before[0] != after[0]:
            kind = "band"
        elif before[1] != after[1] and not any(before[2:]) and not any(after[2:]):
            kind = "fine"
        else:
            continue
        begin, end = time[start], time[change[index + 1]]
        inside = (edges[:-1] > begin) & (edges[1:] < end)
        final = np.mean(cycle[inside & (middle > end - WINDOW)])
        late = middle[inside & (np.abs(cycle - final) > tolerance)]
        settle = late[-1] - begin if len(late) else 0.0
        worst[kind] = max(worst[kind], settle)
        worst["margin"] = min(worst["margin"], end - WINDOW - begin - settle)
    return worst


def tail_sensitivity(base, step):
    """Frequency change for a change of the DCO's supply current (its tail current), in Hz/A."""
    measured = []
    for data in (base, step):
        end = data["time"][-1]
        vd = data["v(tp)"] - data["v(tn)"]
        mask = data["time"] >= end - KT_WINDOW
        measured.append((frequency(data["time"], vd, end - KT_WINDOW, end),
                         -np.mean(data["i(vdco)"][mask]), np.mean(data["v(xdco.tail)"][mask])))
    (f0, i0, v0), (f1, i1, _) = measured
    if abs(i1 - i0) < 1e-3 * abs(i0):
        raise MeasureError(f"the tail step moved the current by only {1e6 * (i1 - i0):.2f} uA")
    return (f1 - f0) / (i1 - i0), f0, i0, v0


def saturation_edge(curve):
    """Tail voltage below which the mirror's current falls EDGE_SHARE under the straight line
    through its saturated part, and the mean idco of the sweep."""
    voltage, current = curve["v(xdco.tail)"], -curve["i(vtailhold)"]
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("the tail voltage of the mirror sweep does not increase")
    fit = (voltage >= SATURATED[0]) & (voltage <= SATURATED[1])
    if np.count_nonzero(fit) < 5:
        raise MeasureError(f"the mirror sweep has {np.count_nonzero(fit)} points between "
                           f"{SATURATED[0]} and {SATURATED[1]} V")
    slope, offset = np.polyfit(voltage[fit], current[fit], 1)
    line = offset + slope * voltage
    if np.min(current[fit]) <= 0 or slope < 0:
        raise MeasureError("the mirror carries no saturated current in the sweep")
    bend = np.max(np.abs(current[fit] - line[fit])) / np.mean(current[fit])
    if bend > 2e-3:
        raise MeasureError(f"the mirror is out of saturation between {SATURATED[0]} and {SATURATED[1]} V "
                           f"(its current bends {100 * bend:.2f}% off a line)")
    shortfall = current - (1 - EDGE_SHARE) * line
    below = np.where(shortfall < 0)[0]
    if len(below) == 0:
        raise MeasureError("the mirror sweep never leaves saturation")
    last = below[-1]
    if voltage[last] >= SATURATED[0]:
        raise MeasureError(f"the mirror is out of saturation at {voltage[last]:.3f} V")
    edge = voltage[last] - shortfall[last] * (voltage[last + 1] - voltage[last]) / (shortfall[last + 1] - shortfall[last])
    idco = np.mean(curve["i(vidco)"])
    if idco <= 0:
        raise MeasureError(f"idco reads {1e6 * idco:.2f} uA")
    return edge, idco


def push_code(data):
    """Line levels of a pushing run as a tuple of 0 and 1. Every line must sit at ground or at the
    logic supply throughout."""
    logic = data["v(vdd_logic)"]
    if np.min(logic) < 0.5:
        raise MeasureError(f"the logic supply reads {np.min(logic):.3f} V")
    levels = []
    for name in PUSH_LINES:
        line = data[name]
        if np.all(np.abs(line) < LEVEL_TOLERANCE):
            levels.append(0)
        elif np.all(np.abs(line - logic) < LEVEL_TOLERANCE):
            levels.append(1)
        else:
            raise MeasureError(f"{name} sits neither at ground nor at the logic supply")
    if not any(levels):
        raise MeasureError("no code line of the pushing run is high")
    return tuple(levels)


def window_mean(data, name, begin, end):
    mask = (data["time"] >= begin) & (data["time"] <= end)
    if not np.any(mask):
        raise MeasureError(f"no samples of {name} in {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
    return np.mean(data[name][mask])


def supply_pushing(step, high, held):
    """Frequency change over the supply step, 5 ns after the ramp (end of the step run) and
    settled (the run started at the upper supply), in Hz/V, with the frequency before the step and
    the settled one. With held set the logic supply must stay put, otherwise it must follow the
    stepping supply."""
    low, high_supply = PUSH_SUPPLY
    if abs(step["time"][-1] - (PUSH_STEP + 1e-9 + PUSH_AFTER)) > 0.1e-9:
        raise MeasureError(f"the pushing step run ends at {step['time'][-1] * 1e9:.2f} ns, not 5 ns after its ramp")
    code = push_code(step)
    if push_code(high) != code:
        raise MeasureError("the two pushing runs of a case hold different codes")

    spans = [(step, PUSH_STEP - PUSH_WINDOW, PUSH_STEP, low),
             (step, step["time"][-1] - PUSH_WINDOW, step["time"][-1], high_supply),
             (high, high["time"][-1] - PUSH_WINDOW, high["time"][-1], high_supply)]
    measured = []
    for data, begin, end, supply in spans:
        reading = window_mean(data, "v(vdd_dco)", begin, end)
        if not abs(reading - supply) < LEVEL_TOLERANCE:
            raise MeasureError(f"the supply reads {reading:.4f} V in {begin * 1e9:.2f} to {end * 1e9:.2f} ns, not {supply} V")
        logic = window_mean(data, "v(vdd_logic)", begin, end)
        vd = data["v(tp)"] - data["v(tn)"]
        measured.append((frequency(data["time"], vd, begin, end), reading, logic))

    logic_levels = [logic for _, _, logic in measured]
    if held:
        if max(logic_levels) - min(logic_levels) > LEVEL_TOLERANCE:
            raise MeasureError("the logic supply of the held case moves: "
                               + ", ".join(f"{level:.4f}" for level in logic_levels) + " V")
    elif any(abs(logic - supply) > LEVEL_TOLERANCE for _, supply, logic in measured):
        raise MeasureError("the logic supply of the ip case does not follow the stepping supply")

    (before, v0, _), (after, v1, _), (settled, v2, _) = measured
    return {
        "fast": (after - before) / (v1 - v0),
        "settled": (settled - before) / (v2 - v0),
        "before": before,
        "after": settled,
        "code": code,
        "logic": logic_levels[0],
    }


def pushing_figures(runs):
    """Both cases from {case: (step, high)}, with the worst magnitude of the four slopes."""
    result = {}
    cases = {}
    for case in PUSH_CASES:
        if case not in runs:
            raise MeasureError(f"no pushing runs of the {case} case")
        cases[case] = supply_pushing(*runs[case], held=(case == "held"))
    if cases["ip"]["code"] != cases["held"]["code"]:
        raise MeasureError("the ip and held cases hold different codes")
    code = cases["ip"]["code"]
    band = sum(level << bit for bit, level in enumerate(code[:6]))
    slopes = []
    for case in PUSH_CASES:
        for name, key in (("5ns", "fast"), ("settled", "settled")):
            value = cases[case][key] / 1e6
            result[f"push_{case}_{name}_mhz_per_v"] = value
            slopes.append(value)
    result["push_worst_mhz_per_v"] = max(abs(value) for value in slopes)
    result.update({
        "push_band": band,
        "push_fine_high": (code[6] + code[7]) * FINE_UNITS // 2,
        "push_half_line": code[8],
        "push_prop_line": code[9],
        "push_held_logic_v": cases["held"]["logic"],
        "push_f_low_ghz": cases["ip"]["before"] / 1e9,
        "push_f_high_ghz": cases["ip"]["after"] / 1e9,
    })
    return result


def tail_noise(spectrum, sensitivity, carrier):
    """Phase noise from the tail current's noise at 1 and 10 MHz, and its jitter over the band
    after a first-order high-pass at the loop's tracking bandwidth."""
    offset, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    low, high = JITTER_BAND
    if offset[0] > low or offset[-1] < high:
        raise MeasureError(f"the noise run covers {offset[0]:.3g} to {offset[-1]:.3g} Hz, short of the jitter band")
    if np.any(density <= 0):
        raise MeasureError("the noise spectrum holds values that are not positive")
    grid = np.logspace(np.log10(low), np.log10(high), 4000)
    current = np.exp(np.interp(np.log(grid), np.log(offset), np.log(density)))
    phase = (sensitivity * current) ** 2 / (2 * grid ** 2)
    weighted = phase * grid ** 2 / (grid ** 2 + LOOP_CORNER ** 2)
    radians = np.sqrt(2 * np.trapezoid(weighted, grid))
    at = {mark: np.exp(np.interp(np.log(mark), np.log(offset), np.log(density))) for mark in (1e6, 1e7)}
    return {
        "tail_noise_1mhz_pa": 1e12 * at[1e6],
        "tail_noise_10mhz_pa": 1e12 * at[1e7],
        "tail_pn_1mhz_dbc": 10 * np.log10((sensitivity * at[1e6]) ** 2 / (2 * 1e6 ** 2)),
        "tail_pn_10mhz_dbc": 10 * np.log10((sensitivity * at[1e7]) ** 2 / (2 * 1e7 ** 2)),
        "tail_jitter_ps": 1e12 * radians / (2 * np.pi * carrier),
    }


def figures(main, half, kt_base, kt_step, noise, push_runs, curve):
    records = segments(main, WINDOW)
    table = band_table(records)
    share = overlaps(table)
    worst = int(np.argmin(share))
    band, code = lock_point(table)
    if band is None:
        raise MeasureError(f"no band holds {TARGET / 1e9:.3f} GHz")
    upper = band if band < BANDS - 1 else band - 1
    step = table[upper, :] - table[upper + 1, :]
    units = unit_steps(records, main)
    plain = [record for record in records if record["state"][2:] == (0, 0)]
    first = records[0]
    if first["state"] != (0, 0, 0, 0):
        raise MeasureError("the run does not start on band 0 with every code line low")
    finer = segments(half, WINDOW)
    if not finer or finer[0]["state"] != first["state"]:
        raise MeasureError("the half-step run does not repeat the first code")
    fine_lsb = (table[band, 0] - table[band, 1]) / FINE_UNITS
    settle = settling(main, fine_lsb)
    result = {
        "f_low_ghz": np.min(table) / 1e9,
        "f_high_ghz": np.max(table) / 1e9,
        "overlap_min_pct": share[worst],
        "overlap_min_band": worst,
        "overlap_max_pct": np.max(share),
        "band_step_mhz": np.mean(step) / 1e6,
        "band_step_max_mhz": np.max(table[:-1, 0] - table[1:, 0]) / 1e6,
        "fine_lsb_khz": fine_lsb / 1e3,
        "kdco_half_khz": units["half"] / 1e3,
        "kdco_prop_khz": units["prop"] / 1e3,
        "lock_band": band,
        "lock_fine": code,
        "amp_min_mv": 1e3 * min(record["amplitude"] for record in plain),
        "amp_max_mv": 1e3 * max(record["amplitude"] for record in plain),
        "cm_min_v": min(record["common_mode"] for record in plain),
        "cm_max_v": max(record["common_mode"] for record in plain),
        "tank_low_v": min(record["low"] for record in plain),
        "tank_high_v": max(record["high"] for record in plain),
        "tail_min_v": min(record["tail_min"] for record in plain),
        "idd_ma": 1e3 * np.mean([record["current"] for record in plain]),
        "power_mw": 1e3 * np.mean([record["power"] for record in plain]),
        "halfstep_diff_mhz": (finer[0]["frequency"] - first["frequency"]) / 1e6,
        "halfstep_diff_ppm": 1e6 * (finer[0]["frequency"] / first["frequency"] - 1),
        "fine_settle_ns": 1e9 * settle["fine"],
        "band_settle_ns": 1e9 * settle["band"],
        "settle_margin_ns": 1e9 * settle["margin"],
    }
    sensitivity, carrier, current, tail = tail_sensitivity(kt_base, kt_step)
    result.update({
        "kitail_mhz_per_ma": sensitivity / 1e9,
        "kt_freq_ghz": carrier / 1e9,
        "kt_idd_ma": 1e3 * current,
        "kt_tail_v": tail,
    })
    edge, idco = saturation_edge(curve)
    result.update({
        "tail_edge_v": edge,
        "tail_margin_v": result["tail_min_v"] - edge,
        "tail_design_ma": 1e3 * MIRROR_RATIO * idco,
        "tail_share_pct": 100 * current / (MIRROR_RATIO * idco),
    })
    result.update(tail_noise(noise, sensitivity, carrier))
    result.update(pushing_figures(push_runs))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the DCO bench from its data files.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder holding the bench's dco_*.txt files")
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir)
    try:
        result = figures(load(folder / "dco_wave.txt"), load(folder / "dco_half.txt"),
                         load(folder / "dco_kt_base.txt", KT_COLUMNS), load(folder / "dco_kt_step.txt", KT_COLUMNS),
                         load(folder / "dco_tail_noise.txt", NOISE_COLUMNS, "frequency"),
                         {case: tuple(load(folder / f"dco_push_{case}_{run}.txt", PUSH_COLUMNS) for run in ("step", "high"))
                          for case in PUSH_CASES},
                         load(folder / "dco_tail_iv.txt", CURVE_COLUMNS, "v-sweep"))
    except MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
