import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from codes import FINES, line_levels  # noqa: E402
import cycles  # noqa: E402

VDD = 1.2
TANK_HZ = 4.0e9
CASES = Path(__file__).resolve().parent / "cases"


def read_edges(name):
    edges = {"tank": [], "fdiv": []}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        kind, value = line.split()
        edges[kind].append(float(value))
    return np.array(edges["tank"]), np.array(edges["fdiv"])


def tank_and_divider(periods, delay=0.4e-9):
    """Tank rising edges at 4 GHz and fdiv edges after the given number of tank cycles each."""
    total = sum(periods) + 40
    tank = 0.1e-9 + np.arange(total) / TANK_HZ
    marks = np.concatenate(([4], 4 + np.cumsum(periods)))
    return tank, tank[marks] + delay


def acquisition_trace(start_error, offset, cycles=12, lsb_ps=0.537):
    """Reference-edge recursion of the acquisition gear: the detector decides early below its
    offset, the integrator moves 1/4 LSB and the thermometer 4 LSB two edges after the decision.
    Returns the error at each edge and the code after each edge, in LSB about the lock point."""
    errors, codes, decisions = [], [], []
    integrator, error, offset = 0.0, start_error * 1e12, offset * 1e12
    for edge in range(cycles):
        errors.append(error)
        decisions.append(1 if error < offset else -1)
        step = decisions[edge - LATENCY] if edge >= LATENCY else 0
        integrator += 0.25 * step
        code = np.floor(2 * integrator) / 2 + 4 * step
        codes.append(code)
        error += lsb_ps * code
    return np.array(errors) * 1e-12, np.array(codes)


LATENCY = cycles.LATENCY


def code_lines(levels):
    """Code line waveforms as ctrl drives them, a sample for each (units on, half bit, prop bit)."""
    samples = [line_levels(0, 2 * count + half, prop) for count, half, prop in levels]
    return {name: np.array([VDD * sample[name] for sample in samples], dtype=float)
            for name in FINES + ["half", "prop"]}


# DIVIDER PERIODS

def test_every_period_of_a_divide_by_32_counts_32():
    tank, feedback = tank_and_divider([32] * 10)
    assert list(cycles.period_counts(tank, feedback)) == [32] * 10


def test_a_period_of_31_or_33_is_caught():
    tank, feedback = tank_and_divider([32, 32, 31, 33, 32])
    assert list(cycles.period_counts(tank, feedback)) == [32, 32, 31, 33, 32]
    tank, feedback = tank_and_divider([32, 33, 32])
    assert list(cycles.period_counts(tank, feedback)) == [32, 33, 32]


def test_a_delay_near_a_whole_tank_period_still_counts_32():
    # fdiv lags its tank edge by 249 ps, one edge by 3 ps more and the first by 23 ps more, as the
    # dividers do while the tank starts
    tank, feedback = tank_and_divider([32] * 8, delay=0.499e-9)
    feedback[0] += 23e-12
    feedback[3] += 3e-12
    feedback[5] -= 3e-12
    assert list(cycles.period_counts(tank, feedback)) == [32] * 8
    tank, feedback = tank_and_divider([32, 32, 31, 32, 33, 32, 32], delay=0.499e-9)
    feedback[0] += 23e-12
    assert list(cycles.period_counts(tank, feedback)) == [32, 32, 31, 32, 33, 32, 32]


def test_run_edges_count_32_where_the_first_fdiv_edge_is_late():
    tank, feedback = read_edges("cycles_edges_start.txt")
    assert list(cycles.period_counts(tank, feedback)) == [32]
    # counted from the raw fdiv edges, this period reads 31
    assert np.diff(np.searchsorted(tank, feedback))[0] == 31


def test_run_edges_of_the_closed_loop_count_32():
    tank, feedback = read_edges("cycles_edges_closed.txt")
    assert list(cycles.period_counts(tank, feedback)) == [32] * 10
    swallowed = np.delete(tank, 100)
    assert sorted(cycles.period_counts(swallowed, feedback)) == [31] + [32] * 9


def test_a_divide_by_16_counts_16():
    tank, feedback = tank_and_divider([16] * 6)
    assert list(cycles.period_counts(tank, feedback)) == [16] * 6


def test_periods_fail_on_missing_or_garbled_edges():
    tank, feedback = tank_and_divider([32] * 4)
    with pytest.raises(cycles.CyclesError):
        cycles.period_counts(tank, feedback[:1])
    with pytest.raises(cycles.CyclesError):
        cycles.period_counts(np.array([]), feedback)
    with pytest.raises(cycles.CyclesError):
        cycles.period_counts(tank, feedback[::-1])
    with pytest.raises(cycles.CyclesError):
        cycles.period_counts(tank[40:], feedback)
    garbled = tank.copy()
    garbled[7] = np.nan
    with pytest.raises(cycles.CyclesError):
        cycles.period_counts(garbled, feedback)


# CODES

def test_code_from_the_lines():
    lines = code_lines([(25, 1, 0), (29, 0, 1)])
    read = cycles.line_codes(np.array([0.0, 1e-9]), lines, np.array([0.0, 1e-9]), VDD)
    assert list(read) == [25.5, 29.5]


def test_code_from_lines_of_the_wrong_sign_reads_otherwise():
    # 25 fine lines and the half line high: 25.5 LSB were the lines high, 39 + 0.5 + 0.5 as ctrl drives them
    lines = {name: np.full(2, VDD * (name in FINES[:25] + ["half"])) for name in FINES + ["half", "prop"]}
    read = cycles.line_codes(np.array([0.0, 1e-9]), lines, np.array([0.0, 1e-9]), VDD)
    assert list(read) == [39.5, 39.5]


def test_code_fails_on_a_missing_or_half_driven_line():
    lines = code_lines([(25, 1, 0), (25, 1, 0)])
    time = np.array([0.0, 1e-9])
    missing = dict(lines)
    del missing["fine17"]
    with pytest.raises(cycles.CyclesError):
        cycles.line_codes(time, missing, time, VDD)
    lines["fine30"] = np.array([0.0, VDD / 2])
    with pytest.raises(cycles.CyclesError):
        cycles.line_codes(time, lines, time, VDD)
    with pytest.raises(cycles.CyclesError):
        cycles.line_codes(time, code_lines([(25, 1, 0), (25, 1, 0)]), np.array([2e-9]), VDD)


# PAIRING AND SIGN

def test_correction_is_the_step_at_the_edge_the_decision_reaches():
    codes = np.array([25.5, 29.5, 30.0, 21.5, 21.5, 22.0])
    assert list(cycles.corrections(codes)) == [0.5, -8.5, 0.0, 0.5]
    assert list(cycles.corrections(codes, latency=1)) == [4.0, 0.5, -8.5, 0.0, 0.5]


def test_corrections_fail_without_enough_codes():
    with pytest.raises(cycles.CyclesError):
        cycles.corrections(np.array([25.5, 26.0]))
    with pytest.raises(cycles.CyclesError):
        cycles.corrections(np.array([25.5, 26.0, 26.5]), latency=0)


def test_a_loop_with_the_right_sign_passes():
    errors, codes = acquisition_trace(2.5e-12, 0.0)
    check = cycles.sign_check(errors, cycles.corrections(codes), 0.0, 0.25e-12)
    assert check["ok"] and check["wrong"] == 0 and check["judged"] >= 4


def test_a_swapped_sign_is_caught():
    errors, codes = acquisition_trace(2.5e-12, 0.0)
    check = cycles.sign_check(errors, -cycles.corrections(codes), 0.0, 0.25e-12)
    assert not check["ok"] and check["wrong"] == check["judged"]


def test_an_off_by_one_pairing_is_caught_both_ways():
    errors, codes = acquisition_trace(1e-12, 0.0)
    for latency in (1, 3):
        check = cycles.sign_check(errors, cycles.corrections(codes, latency=latency), 0.0, 0.25e-12)
        assert not check["ok"] and check["wrong"] > 0


def test_the_detector_offset_is_taken_off_the_error():
    # A detector that switches at -2 ps sees an edge 1 ps early as late, and lowers the code.
    errors, codes = acquisition_trace(-1e-12, -2e-12)
    steps = cycles.corrections(codes)
    assert cycles.sign_check(errors, steps, -2e-12, 0.25e-12)["ok"]
    assert not cycles.sign_check(errors, steps, 0.0, 0.25e-12)["ok"]


def test_errors_near_the_offset_and_held_codes_are_not_judged():
    errors = np.array([0.1, 3.0, -3.0, 2.0]) * 1e-12
    steps = np.array([4.5, -8.5, 0.0, -0.5])
    check = cycles.sign_check(errors, steps, 0.0, 0.5e-12)
    assert check == {"judged": 2, "wrong": 0, "held": 1, "near_offset": 1, "ok": False}
    steps[2] = 8.5
    assert cycles.sign_check(errors, steps, 0.0, 0.5e-12)["ok"]


def test_sign_check_fails_on_missing_or_garbled_input():
    with pytest.raises(cycles.CyclesError):
        cycles.sign_check(np.array([]), np.array([]), 0.0, 0.5e-12)
    with pytest.raises(cycles.CyclesError):
        cycles.sign_check(np.array([1e-12]), np.array([0.5, -0.5]), 0.0, 0.5e-12)
    with pytest.raises(cycles.CyclesError):
        cycles.sign_check(np.array([1e-12, np.nan]), np.array([0.5, -0.5]), 0.0, 0.5e-12)
    with pytest.raises(cycles.CyclesError):
        cycles.sign_check(np.array([1e-12, -1e-12]), np.array([-0.5, 0.5]), float("nan"), 0.5e-12)


# OFFSET SWEEP

def test_sweep_starts_at_the_second_fdiv_edge_when_an_unused_edge_fits():
    late = cycles.EARLIEST_DELAY + cycles.PERIOD + 0.1e-9
    assert cycles.sweep_start(late) == late
    assert cycles.sweep_start(16e-9) == 16e-9


def test_sweep_moves_one_fdiv_period_when_no_unused_edge_fits():
    early = cycles.EARLIEST_DELAY + cycles.PERIOD - 0.1e-9
    assert cycles.sweep_start(early) == pytest.approx(early + 8.001e-9, abs=1e-15)
    assert cycles.sweep_start(4.7e-9) == pytest.approx(12.701e-9, abs=1e-15)
    assert cycles.OFFSET_FDIV - cycles.PERIOD == pytest.approx(cycles.OFFSET_STEP, rel=1e-6)


def test_start_slope_takes_the_last_two_runs():
    assert cycles.start_slope([(50, 4.001448e9)], 0.3e6) == pytest.approx(-0.15e6)
    history = [(50, 4.001448e9), (67, 3.998822e9)]
    assert cycles.start_slope(history, 0.3e6) == pytest.approx(-2.626e6 / 17)
    assert cycles.start_slope(history[::-1], 0.3e6) == pytest.approx(-2.626e6 / 17)


def test_start_slope_ignores_a_rising_pair():
    assert cycles.start_slope([(50, 4.0e9), (60, 4.001e9)], 0.3e6) == pytest.approx(-0.15e6)


def test_carry_into_the_next_band():
    # a code under the range moves to the lower band (higher frequency), over it to the higher band
    assert cycles.carry(32, -25, 128, 59.0) == (31, 34)
    assert cycles.carry(32, 140, 128, 59.0) == (33, 81)
    assert cycles.carry(32, 60, 128, 59.0) == (32, 60)
    assert cycles.carry(0, -3, 128, 59.0) == (0, -3)
    assert cycles.carry(63, 130, 128, 59.0) == (63, 130)


def test_band_step_from_the_coarse_sweep():
    assert cycles.band_hz({"coarse": [4.28e9, 4.0e9, 3.776e9]}) == pytest.approx(8e6)
