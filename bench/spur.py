#!/usr/bin/env python3
"""Reference spur of doglock on transistors at one corner, the whole IP on one supply lead."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bbpd_offset  # noqa: E402
import cycles  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402

PERIOD = 1 / loop.REFERENCE_HZ
REFERENCE_HZ = loop.REFERENCE_HZ
HALF_RATE_HZ = REFERENCE_HZ / 2
TWICE_RATE_HZ = 2 * REFERENCE_HZ
# Offsets midway between tones of the code pattern, for the spectrum's floor. An offset of a
# quarter of the reference rate is left out, because the carrier's own drift leaks there.
FLOOR_OFFSETS = (3 * REFERENCE_HZ / 4, 5 * REFERENCE_HZ / 4)
SUPPLY_OHMS = 0.5
SUPPLY_HENRY = 1e-9
START_DELAY = cycles.STEADY_WAIT
PROBE_STOP = 5e-9
EARLIEST_DELAY = cycles.EARLIEST_DELAY
# The loop deck's code lines leave ctrl through an adc_bridge and d_cosim of 1 ps each, so a
# line starts its 30 ps edge 2 ps after clk_ref crosses vdd/2.
CODE_LAG = 2e-12
LAG_LIMIT = 10e-12          # measured lag of a code edge behind its clk_ref edge, either way of CODE_LAG
PRESET_LIMIT_LSB = 16       # the probe has read up to 1.8 MHz (10 LSB) fast of the lock point
PROBE_ATTEMPTS = 4          # probes, each at the code retrimmed from the last
SETTLE_PERIODS = 2
WINDOW_PERIODS = 16         # a multiple of 4, so every offset printed falls on a whole bin

TANK = ["v(xcore.tp)", "v(xcore.tn)"]


class SpurError(Exception):
    pass


# CODE PATTERN

def pattern(integer):
    """The two codes that the tracking gear alternates between when the integrator sits on the
    boundary of integer LSB and early changes every cycle: unit integer-1 and prop switch on while
    half switches off, then back. Returns (half LSB, prop bit) of the low and the high code."""
    if not 1 <= integer <= 63:
        raise SpurError(f"a mean code of {integer} LSB leaves no thermometer line to switch")
    return (2 * integer - 1, 0), (2 * integer, 1)


def schedule(band, integer, edges, static=False):
    """Code schedule for fixed_codes: the low code from the start, then the high and the low
    code in turn from each moment in edges. static holds the mean code instead."""
    if static:
        return [(0.0, band, 2 * integer)], [0]
    low, high = pattern(integer)
    entries = [(0.0, band, low[0])]
    prop = [low[1]]
    for index, moment in enumerate(edges):
        halves, level = high if index % 2 == 0 else low
        entries.append((float(moment), band, halves))
        prop.append(level)
    return entries, prop


def code_lags(moments, reference):
    """Lag of each scheduled code edge behind the clk_ref edge nearest it."""
    moments = np.asarray(moments, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if moments.size == 0 or reference.size == 0:
        raise SpurError("no code edges or no clk_ref edges to compare")
    after = np.clip(np.searchsorted(reference, moments), 0, reference.size - 1)
    before = np.clip(after - 1, 0, reference.size - 1)
    nearest = np.where(np.abs(moments - reference[before]) < np.abs(moments - reference[after]),
                       reference[before], reference[after])
    return moments - nearest


# DECKS

def supply_sources(vdd, reference_delay, stop):
    """The loop deck's bench sources with its ideal supply replaced by the lead."""
    lines = loop.bench_sources(vdd, reference_delay, stop)
    if not lines[0].startswith("vdd vdd 0 "):
        raise SpurError("the loop deck's sources no longer start with the supply")
    return [
        f"* supply lead from the corner's vdd to the IP's pin, {SUPPLY_OHMS} ohm and {SUPPLY_HENRY * 1e9:g} nH",
        f"vsupply supply 0 {vdd}",
        f"rsupply supply lead {SUPPLY_OHMS}",
        f"lsupply lead vdd {SUPPLY_HENRY:.3g}",
    ] + lines[1:]


def spur_deck(run, name, delay, stop, codes, prop, presets, signals):
    text = loop.deck_head(run, f"doglock spur {name}", [])
    text += loop.core_instance() + supply_sources(run["vdd"], delay, stop)
    text += loop.fixed_codes(run["vdd"], codes, prop)
    text += loop.ics([], presets)
    text += loop.control(signals, f"{name}.raw")
    cpu = loop.ngspice(run["dir"], name, "\n".join(text) + "\n", watch=True, report=bbpd_offset.progress)
    return cpu, read_wave(run["dir"] / f"{name}.raw")


def read_wave(path):
    """measure.read_raw, with a raw file cut short in its header turned into a bench error."""
    try:
        return measure.read_raw(path)
    except (measure.MeasureError, IndexError, ValueError) as error:
        raise SpurError(f"unreadable raw file {path}: {error}") from error


IMPEDANCE = {"z_peak": "max z", "z_125m": "find z at=125e6", "z_250m": "find z at=250e6",
             "z_2g": "find z at=2e9", "z_4g": "find z at=4e9"}


def decoupling_lines(text):
    """The device lines of the DECOUPLING section of analog/core.sp."""
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("* "):
            heading = line[2:].strip()
            if heading.isupper():
                inside = heading == "DECOUPLING"
                continue
        if inside and line.strip() and not line.startswith("*"):
            lines.append(line)
    if not lines:
        raise SpurError("analog/core.sp holds no DECOUPLING section")
    return lines


def supply_impedance(run):
    """Impedance at the IP's pin into the lead and the IP's decoupling, from a unit AC current.
    The rest of the IP adds about 1 pF, and the whole IP at rest has no operating point at
    slow_cold that ngspice finds, so the deck holds the decoupling alone."""
    text = ["doglock spur supply impedance", f".include {run['header']}", ".subckt decoupling vdd vss"]
    text += decoupling_lines((loop.ROOT / "analog/core.sp").read_text()) + [".ends decoupling"]
    text += [f"vsupply supply 0 {run['vdd']}", f"rsupply supply lead {SUPPLY_OHMS}",
             f"lsupply lead vdd {SUPPLY_HENRY:.3g}", "xdecoupling vdd 0 decoupling", "iprobe 0 vdd dc 0 ac 1",
             ".control", "ac dec 100 10meg 10g", "let z = mag(v(vdd))"]
    text += [f"meas ac {name} {how}" for name, how in IMPEDANCE.items()]
    text += ["quit", ".endc", ".end"]
    loop.ngspice(run["dir"], "spur_ac", "\n".join(text) + "\n")
    return printed_values((run["dir"] / "spur_ac.log").read_text(errors="replace"), IMPEDANCE)


def printed_values(text, names):
    """Each measure's value, and the frequency of a max (its at=), from the lines
    'name = number [at= number]'. A name never printed fails."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in names and words[1] == "=":
            try:
                values[words[0]] = float(words[2])
                if len(words) >= 5 and words[3] == "at=":
                    values[words[0] + "_at"] = float(words[4])
            except ValueError as error:
                raise SpurError(f"unreadable value in '{line.strip()}'") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SpurError(f"the impedance run printed no {', '.join(missing)}")
    if "z_peak" in names and "z_peak_at" not in values:
        raise SpurError("the impedance run gave no frequency for its peak")
    return values


def tank_frequency(wave, start):
    edges = cycles.tank_edges(wave)
    edges = edges[edges > start]
    if edges.size < 3:
        raise SpurError("the tank gave too few edges to measure its frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def required(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise SpurError(f"the run wrote no {', '.join(missing)}")
    return wave


# MEASUREMENT

def spur_figures(wave, vdd, start, stop):
    """Sidebands of clk_out at the reference rate, at half and at twice it, the floor between
    the pattern's tones, and the supply's tones at the IP's pin."""
    required(wave, ["time", "v(clk_out)", "v(vdd)"])
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk_out)"], vdd / 2)
    offsets = (REFERENCE_HZ, HALF_RATE_HZ, TWICE_RATE_HZ) + FLOOR_OFFSETS
    bands = spectrum.sidebands(time, wave["v(clk_out)"], edges, offsets, start, stop)
    upper, lower = bands["upper"], bands["lower"]
    floor = max(max(upper[offset], lower[offset]) for offset in FLOOR_OFFSETS)
    return {
        "carrier_hz": bands["carrier_hz"],
        "upper": upper[REFERENCE_HZ],
        "lower": lower[REFERENCE_HZ],
        "spur": spectrum.worst(upper[REFERENCE_HZ], lower[REFERENCE_HZ]),
        "half_upper": upper[HALF_RATE_HZ],
        "half_lower": lower[HALF_RATE_HZ],
        "twice_upper": upper[TWICE_RATE_HZ],
        "twice_lower": lower[TWICE_RATE_HZ],
        "floor": floor,
        "ripple": spectrum.ripple(time, wave["v(vdd)"], REFERENCE_HZ, start, stop),
        "ripple_twice": spectrum.ripple(time, wave["v(vdd)"], TWICE_RATE_HZ, start, stop),
    }


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static", action="store_true", help="hold the mean code in the spur run, to separate "
                        "the code lines' share of the spur from that of the reference path and the dividers")
    args = parser.parse_args()
    run = loop.corner()
    folder = run["dir"]
    vdd = run["vdd"]
    loop.spiceinit(folder)

    # lock point, as the cycles bench measures it
    point = cycles.guessed_lock_point(run, folder)
    band, lsb = point["band"], point["lsb_hz"]
    integer = int(round(point["halves"] / 2))
    coupling = point["threshold"] - vdd / 2
    print(f"lock_band = {band}")
    print(f"lock_fine_halves = {point['halves']}")
    print(f"fine_lsb_mhz = {lsb / 1e6:.4f}")

    # operating point on the lead, for the converters' coupling nodes
    low = pattern(integer)[0]
    codes = loop.code_presets(vdd, band, low[0])
    probe = [f"v(xcore.{instance}.{node})" for instance in ("xc2c_q", "xc2c_i") for node in ("a", "b", "ga")]
    entries, prop = schedule(band, integer, [])
    _, wave = spur_deck(run, "spur_op", START_DELAY, 20e-12, entries, prop,
                        [cycles.refbuf_preset(coupling)] + codes + cycles.divider_presets(vdd, {}), probe)
    dividers = cycles.divider_presets(vdd, cycles.converter_levels(wave))
    impedance = supply_impedance(run)
    print(f"supply_peak_ohm = {impedance['z_peak']:.3f}")
    print(f"supply_peak_mhz = {impedance['z_peak_at'] / 1e6:.1f}")
    for name, label in (("z_125m", "125m"), ("z_250m", "250m"), ("z_2g", "2g"), ("z_4g", "4g")):
        print(f"supply_{label}_ohm = {impedance[name]:.3f}")

    # probe at the low code: DCO frequency, clk_ref latency and the divider's phase
    # The lock-point sweep's codes and slope carry the drift of the DCO's mirror gate between its
    # points, so the probe is repeated at a code retrimmed by the slope of the last two probes.
    signals = ["v(clk_ref)", "v(fdiv)", f"v({loop.REFBUF_INPUT})"] + TANK
    history = []
    for attempt in range(PROBE_ATTEMPTS):
        low = pattern(integer)[0]
        codes = loop.code_presets(vdd, band, low[0])
        entries, prop = schedule(band, integer, [])
        _, wave = spur_deck(run, "spur_probe", START_DELAY, START_DELAY + PROBE_STOP, entries, prop,
                            [cycles.refbuf_preset(coupling)] + codes + dividers, signals)
        required(wave, signals)
        frequency = tank_frequency(wave, START_DELAY)
        history.append((2 * integer, frequency))
        step = -2 * cycles.start_slope(history, lsb)
        mean_error = frequency - step / 2 - loop.TARGET_HZ
        print(f"probe_{attempt}_code_lsb = {integer}")
        print(f"probe_{attempt}_error_mhz = {mean_error / 1e6:.3f}")
        if abs(mean_error) <= step / 2 or attempt == PROBE_ATTEMPTS - 1:
            break
        # a fast DCO needs more capacitance, so a higher code
        integer += int(round(mean_error / step))
        if not 1 <= integer <= 63:
            # the sweep's guess lay a band off: the next band, with this band's measured step
            band, integer = cycles.carry(band, integer, 64, cycles.band_hz(point) / step)
            history, lsb = [], step
            print(f"probe_{attempt}_carried_to_band = {band}")
        if not 1 <= integer <= 63:
            raise SpurError(f"the retrimmed mean code {integer} leaves the fine range of band {band}")
    print(f"probe_error_mhz = {mean_error / 1e6:.3f}")
    if abs(mean_error) > PRESET_LIMIT_LSB * step:
        raise SpurError(f"the mean code runs {mean_error / step:.1f} LSB from 4.0 GHz on the lead")
    print(f"mean_code_lsb = {integer}")
    print(f"mean_code_band = {band}")
    # clk_ref can cross vdd/2 once as the reference buffer leaves its operating point, before
    # the source's first edge, so only edges after that edge are counted
    reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
    reference = reference[reference > START_DELAY]
    feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    if reference.size < 1 or feedback.size < 1:
        raise SpurError("the probe gave no clk_ref or fdiv rising edge")
    waiting = wave[f"v({loop.REFBUF_INPUT})"]
    drift = (np.interp(START_DELAY, wave["time"], waiting) - waiting[0]) / START_DELAY

    # reference moved onto the fdiv edge, as in lock; the coupling preset follows the drift
    shift = (measure.phase_errors(reference[:1], feedback)[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    delay = START_DELAY + shift
    if delay < EARLIEST_DELAY:
        delay += PERIOD
        shift += PERIOD
    first = reference[0] + shift
    start = first + SETTLE_PERIODS * PERIOD
    stop = start + WINDOW_PERIODS * PERIOD
    moments = first + PERIOD * np.arange(int((stop - first) / PERIOD) + 1) + CODE_LAG
    entries, prop = schedule(band, integer, moments, args.static)
    line = loop.FINES[integer - 1]
    signals = ["v(clk_out)", "v(vdd)", "i(vsupply)", "v(clk_ref)", "v(fdiv)", f"v({line})", "v(half)", "v(prop)"] + TANK
    if args.static:
        codes = loop.code_presets(vdd, band, 2 * integer)
    presets = [cycles.refbuf_preset(coupling + drift * (START_DELAY - delay))] + codes + dividers
    _, wave = spur_deck(run, "spur", delay, stop + 0.1e-9, entries, prop, presets, signals)
    required(wave, signals)

    # code edges against the clk_ref edges of the run
    reference = measure.crossings(wave["time"], wave["v(clk_ref)"], vdd / 2)
    reference = reference[reference > delay]
    lags = code_lags(moments[moments < wave["time"][-1]], reference)
    print(f"code_lag_min_ps = {lags.min() * 1e12:.2f}")
    print(f"code_lag_max_ps = {lags.max() * 1e12:.2f}")
    if np.any(np.abs(lags - CODE_LAG) > LAG_LIMIT):
        raise SpurError("a code edge strays more than 10 ps from 2 ps after its clk_ref edge")
    moving = [np.ptp(wave[f"v({name})"][wave["time"] > start]) > vdd / 2 for name in (line, "half", "prop")]
    if args.static:
        print("codes held at the mean code")
        if any(moving):
            raise SpurError("a code line moved in the static run")
    elif not all(moving):
        raise SpurError("a switched code line did not move in the window")

    # spectrum of clk_out and the supply's tone
    feedback = measure.crossings(wave["time"], wave["v(fdiv)"], vdd / 2)
    errors = measure.phase_errors(reference[(reference > start) & (reference < stop)], feedback)
    figures = spur_figures(wave, vdd, start, stop)
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    current = -measure.mean_over(time, wave["i(vsupply)"], start, stop)
    pin = measure.mean_over(time, wave["v(vdd)"], start, stop)

    print(f"window: four-term Blackman-Harris over {WINDOW_PERIODS} reference periods of clk_out, "
          f"resampled at {spectrum.STEP * 1e12:g} ps, each tone taken at its own frequency from the carrier")
    print(f"window_ns = {WINDOW_PERIODS * PERIOD * 1e9:.1f}")
    print(f"resolution_mhz = {1e-6 / (WINDOW_PERIODS * PERIOD):.4f}")
    print(f"carrier_ghz = {figures['carrier_hz'] / 1e9:.6f}")
    print(f"dco_error_mhz = {(2 * figures['carrier_hz'] - loop.TARGET_HZ) / 1e6:.3f}")
    print(f"fdiv_error_first_ps = {errors[0] * 1e12:.2f}")
    print(f"fdiv_error_last_ps = {errors[-1] * 1e12:.2f}")
    print(f"spur_upper_dbc = {figures['upper']:.2f}")
    print(f"spur_lower_dbc = {figures['lower']:.2f}")
    print(f"half_rate_upper_dbc = {figures['half_upper']:.2f}")
    print(f"half_rate_lower_dbc = {figures['half_lower']:.2f}")
    print(f"twice_rate_upper_dbc = {figures['twice_upper']:.2f}")
    print(f"twice_rate_lower_dbc = {figures['twice_lower']:.2f}")
    print(f"floor_dbc = {figures['floor']:.2f}")
    print(f"ripple_125_mv = {figures['ripple'] * 1e3:.4f}")
    print(f"ripple_250_mv = {figures['ripple_twice'] * 1e3:.4f}")
    print(f"ripple_pp_mv = {np.ptp(wave['v(vdd)'][inside]) * 1e3:.3f}")
    print(f"pin_v = {pin:.5f}")
    print(f"supply_ma = {current * 1e3:.4f}")
    print(f"power_mw = {current * vdd * 1e3:.3f}")
    counts = loop.DECK_COUNTS.get("spur")
    if counts is None:
        raise SpurError("the spur run's log holds no transient counts")
    print(f"tran_points = {counts['points']}")
    loop.print_cpu()
    print(f"cpu_min = {sum(loop.DECK_CPU.values()) / 60:.2f}")
    print(f"ref_spur_dbc = {figures['spur']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SpurError, spectrum.SpectrumError, cycles.CyclesError, loop.LoopError, measure.MeasureError) as error:
        print(f"spur: {error}", file=sys.stderr)
        sys.exit(1)
