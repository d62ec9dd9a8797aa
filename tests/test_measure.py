import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def sine(frequency, stop, step=1e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# EDGES

def test_frequency_of_a_known_sine():
    time, signal = sine(4.0e9, 5e-9, step=2.5e-12)
    assert measure.frequency(time, signal, 0.0, 0.5e-9, 4.9e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_frequency_catches_a_factor_of_two():
    time, signal = sine(2.0e9, 5e-9, step=2.5e-12)
    assert measure.frequency(time, signal, 0.0, 0.5e-9, 4.9e-9) == pytest.approx(2.0e9, rel=1e-5)


def test_rising_and_falling_crossings_differ():
    time, signal = sine(1e9, 2e-9, phase=np.pi / 4)
    rising = measure.crossings(time, signal, 0.0, rising=True)
    falling = measure.crossings(time, signal, 0.0, rising=False)
    assert rising[0] == pytest.approx(0.875e-9, abs=1e-15)
    assert falling[0] == pytest.approx(0.375e-9, abs=1e-15)


def test_phase_error_sign_late_feedback_is_positive():
    reference = np.array([8e-9, 16e-9, 24e-9])
    assert measure.phase_errors(reference, reference + 100e-12) == pytest.approx([100e-12] * 3)
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx([-30e-12] * 3)


def test_phase_error_takes_the_nearest_edge_in_both_orders():
    reference = np.array([10e-9])
    assert measure.phase_errors(reference, np.array([9.9e-9, 10.3e-9]))[0] == pytest.approx(-0.1e-9)
    assert measure.phase_errors(reference, np.array([9.7e-9, 10.1e-9]))[0] == pytest.approx(0.1e-9)


def test_start_error_of_a_running_divider():
    reference = 6.3e-9 + 8e-9 * np.arange(6)
    assert measure.start_error(reference, reference + 100e-12, 8e-9) == pytest.approx(100e-12)
    assert measure.start_error(reference, reference - 250e-12, 8e-9) == pytest.approx(-250e-12)
    assert measure.start_error(reference, reference + 200e-12, 8e-9) == pytest.approx(200e-12)


def test_start_error_fails_on_a_divider_that_starts_late_or_runs_off():
    reference = 6.3e-9 + 8e-9 * np.arange(6)
    with pytest.raises(measure.MeasureError):
        measure.start_error(reference, 27.5e-9 + 8e-9 * np.arange(5), 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.start_error(reference, 6.4e-9 + 7.84e-9 * np.arange(6), 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.start_error(reference, reference[:3], 8e-9)
    with pytest.raises(measure.MeasureError):
        measure.start_error([], reference, 8e-9)


def test_start_error_skips_only_the_leading_periods_asked():
    # the loop's first fdiv period, 206 ps short, from a start edge of the converter
    feedback = np.concatenate([[0.845e-9], 8.638e-9 + 7.998e-9 * np.arange(6)])
    reference = 6.32e-9 + 8e-9 * np.arange(6)
    with pytest.raises(measure.MeasureError):
        measure.start_error(reference, feedback, 8e-9)
    assert measure.start_error(reference, feedback, 8e-9, skip=1) == pytest.approx(8.638e-9 - 6.32e-9)
    # a short second period still fails with the first skipped
    late = feedback.copy()
    late[2:] -= 206e-12
    with pytest.raises(measure.MeasureError):
        measure.start_error(reference, late, 8e-9, skip=1)


def test_decision_threshold_of_a_known_offset():
    errors = np.linspace(20e-12, -20e-12, 41)
    threshold, gap = measure.decision_threshold(errors, (errors < -5.5e-12).astype(int))
    assert threshold == pytest.approx(-5.5e-12, abs=1e-15)
    assert gap == pytest.approx(1e-12)
    threshold, _ = measure.decision_threshold(errors[::-1], (errors[::-1] < 7.5e-12).astype(int))
    assert threshold == pytest.approx(7.5e-12, abs=1e-15)


def test_decision_threshold_fails_on_a_swapped_or_uncrossed_sweep():
    errors = np.linspace(20e-12, -20e-12, 41)
    with pytest.raises(measure.MeasureError):
        measure.decision_threshold(errors, (errors > -5e-12).astype(int))
    with pytest.raises(measure.MeasureError):
        measure.decision_threshold(errors, np.zeros(errors.size, dtype=int))
    with pytest.raises(measure.MeasureError):
        measure.decision_threshold(errors, np.full(errors.size, 2))
    with pytest.raises(measure.MeasureError):
        measure.decision_threshold(errors[:5], np.ones(4, dtype=int))


def test_frequency_without_edges_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.5, 0, 1e-9)


def test_mean_over_a_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.mean_over(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0.5e-6, 2e-6)


# RAW FILES

def test_raw_ascii_case():
    wave = measure.read_raw(CASES / "tiny_ascii.raw")
    assert list(wave) == ["time", "v(a)"]
    assert wave["v(a)"] == pytest.approx([0.0, 0.6, 1.2])


def test_raw_binary_round_trip(tmp_path):
    values = np.array([[0.0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    header = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(b)\tvoltage\nBinary:\n")
    path = tmp_path / "b.raw"
    path.write_bytes(header.encode() + values.astype("<f8").tobytes())
    wave = measure.read_raw(path)
    assert wave["v(b)"] == pytest.approx([1.0, 2.0, 3.0])


def test_raw_missing_and_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    (tmp_path / "bad.raw").write_text("this is not a raw file\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "bad.raw")


# CONTROL LOG

def test_lock_held_and_settle_time():
    log = measure.read_ctrl_log(CASES / "ctrl_log_locked.txt")
    assert log["writes"] == 7
    assert measure.held_lock(log, 4)
    assert not measure.held_lock(log, 6)
    assert measure.settle_time(log) == pytest.approx(16000)


def test_lock_lost_at_the_end_is_not_held():
    log = measure.read_ctrl_log(CASES / "ctrl_log_lost.txt")
    assert not measure.held_lock(log, 2)
    assert measure.settle_time(log) is None


def test_garbled_log_fails(tmp_path):
    (tmp_path / "log.txt").write_text("8000 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_ctrl_log(tmp_path / "log.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_ctrl_log(tmp_path / "absent.txt")


@pytest.mark.parametrize("case, says", [
    ("ctrl_log_bad_address.txt", "entry 1 has address 20"),
    ("ctrl_log_warning.txt", "clk_ref rose at 9000 ps"),
    ("ctrl_log_no_writes.txt", "register writes"),
])
def test_log_with_an_error_a_warning_or_no_write_count_fails(case, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.read_ctrl_log(CASES / case)


# STEP RESPONSE AGAINST THE MODEL

def ramp(start, slope, cycles):
    return np.maximum(start - slope * np.arange(cycles), 0.0)


def test_step_error_of_a_constant_miss():
    measured = ramp(100e-12, 5e-12, 30)
    assert measure.step_error_pct(measured, measured + 3e-12, 100e-12) == pytest.approx(3.0, rel=1e-9)
    assert measure.step_error_pct(measured + 3e-12, measured, -100e-12) == pytest.approx(3.0, rel=1e-9)
    assert measure.step_error_pct(measured, measured + 6e-12, 100e-12) == pytest.approx(6.0, rel=1e-9)


def test_step_error_of_a_model_slewing_at_half_the_rate():
    measured = ramp(100e-12, 5e-12, 40)
    modelled = ramp(100e-12, 2.5e-12, 40)
    difference = modelled - measured
    expected = np.sqrt(np.mean(difference ** 2)) / 100e-12 * 100
    assert measure.step_error_pct(measured, modelled, 100e-12) == pytest.approx(expected, rel=1e-9)
    assert measure.step_error_pct(measured, modelled, 100e-12) > 20
    assert measure.step_error_pct(measured, measured, 100e-12) == 0


@pytest.mark.parametrize("measured, modelled, step", [
    ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12], 1e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12, 3e-12], 1e-12),
    ([], [], 1e-12),
    ([1e-12, np.nan], [1e-12, 2e-12], 1e-12),
    ([1e-12, 2e-12], [1e-12, np.inf], 1e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], [1e-12, 2e-12], np.nan),
])
def test_step_error_refuses_unequal_empty_or_garbled_input(measured, modelled, step):
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(measured, modelled, step)


def test_step_error_refuses_text():
    with pytest.raises(ValueError):
        measure.step_error_pct(["1e-12", "late"], [1e-12, 2e-12], 1e-12)


# SIMULATOR ACCOUNTS

def test_transient_counts_of_a_logged_run():
    text = (CASES / "ngspice_counts_log.txt").read_text()
    assert measure.transient_counts(text) == {"points": 2011, "iterations": 4020}


def test_transient_counts_keep_points_and_iterations_apart():
    text = "Transient iterations = 7\nTransient timepoints = 3\n"
    assert measure.transient_counts(text) == {"points": 3, "iterations": 7}


def test_transient_counts_missing_fail():
    with pytest.raises(measure.MeasureError, match="no transient points"):
        measure.transient_counts("Transient iterations = 7\n")


def test_transient_counts_garbled_fail():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.transient_counts("Transient timepoints = 2e3\nTransient iterations = 7\n")


def test_transient_counts_of_two_runs_fail():
    with pytest.raises(measure.MeasureError, match="more than one"):
        measure.transient_counts("Transient timepoints = 3\nTransient timepoints = 4\nTransient iterations = 7\n")


# DIVIDER AND TANK

def tank(frequency=4.0e9, common=0.59, positive=0.5, negative=0.5, stop=6e-9, step=5e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    return time, common + positive * np.sin(phase), common - negative * np.sin(phase)


def test_tank_levels_of_a_known_tank():
    levels = measure.tank_levels(*tank(), 1e-9, 5e-9)
    assert levels["frequency"] == pytest.approx(4.0e9, rel=1e-6)
    assert levels["common_mode"] == pytest.approx(0.59, abs=1e-3)
    assert levels["amplitude_positive"] == pytest.approx(0.5, rel=3e-3)
    assert levels["amplitude_negative"] == pytest.approx(0.5, rel=3e-3)


def test_tank_levels_catch_a_factor_of_two_and_keep_the_sides_apart():
    levels = measure.tank_levels(*tank(frequency=2.0e9, common=0.52, positive=0.25, negative=0.21), 1e-9, 5e-9)
    assert levels["frequency"] == pytest.approx(2.0e9, rel=1e-6)
    assert levels["common_mode"] == pytest.approx(0.52, abs=1e-3)
    assert levels["amplitude_positive"] == pytest.approx(0.25, rel=3e-3)
    assert levels["amplitude_negative"] == pytest.approx(0.21, rel=3e-3)
    swapped = measure.tank_levels(*tank(frequency=2.0e9, common=0.52, positive=0.21, negative=0.25), 1e-9, 5e-9)
    assert swapped["amplitude_positive"] == pytest.approx(0.21, rel=3e-3)
    assert swapped["amplitude_negative"] == pytest.approx(0.25, rel=3e-3)


def test_tank_levels_fail_on_a_dead_short_or_garbled_tank():
    time, positive, negative = tank()
    with pytest.raises(measure.MeasureError):
        measure.tank_levels(time, np.full_like(time, 0.6), np.full_like(time, 0.6), 1e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.tank_levels(time, positive, negative, 1e-9, 1.3e-9)
    with pytest.raises(measure.MeasureError):
        measure.tank_levels(time, positive[:-1], negative, 1e-9, 5e-9)
    positive[300] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tank_levels(time, positive, negative, 1e-9, 5e-9)


def cml(frequency, swing, periods=40, step=2.5e-12, weak=None):
    """A divided output: a differential square of +-swing at frequency/2 with 20 ps edges, one
    period of which (index weak) swings less."""
    period = 2 / frequency
    time = np.arange(0, periods * period, step)
    signal = swing * np.clip(np.sin(2 * np.pi * time / period) * 8, -1, 1)
    if weak is not None:
        index, level = weak
        inside = (time >= index * period) & (time < (index + 1) * period)
        signal[inside] *= level / swing
    return time, signal


def test_differential_swing_of_a_known_output():
    time, signal = cml(4.0e9, 0.35)
    assert measure.differential_swing(time, signal, 0.5e-9, 3e-9, 9e-9) == pytest.approx(0.35, rel=1e-3)
    time, signal = cml(4.0e9, 0.175)
    assert measure.differential_swing(time, signal, 0.5e-9, 3e-9, 9e-9) == pytest.approx(0.175, rel=1e-3)


@pytest.mark.parametrize("index", [7, 16])
def test_differential_swing_takes_the_weakest_period_wherever_it_falls(index):
    time, signal = cml(4.0e9, 0.35, weak=(index, 0.26))
    assert measure.differential_swing(time, signal, 0.5e-9, 3e-9, 9e-9) == pytest.approx(0.26, rel=1e-3)


def test_differential_swing_fails_outside_the_run_or_on_garbled_input():
    time, signal = cml(4.0e9, 0.35)
    with pytest.raises(measure.MeasureError):
        measure.differential_swing(time, signal, 0.5e-9, 3e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.differential_swing(time, signal, 0.5e-9, 3e-9, 3.2e-9)
    with pytest.raises(measure.MeasureError):
        measure.differential_swing(time, signal[:-1], 0.5e-9, 3e-9, 9e-9)
    signal[2000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.differential_swing(time, signal, 0.5e-9, 3e-9, 9e-9)


def test_divides_by_two_on_a_halved_output_only():
    frequency = 4.0e9
    time, signal = cml(frequency, 0.3)
    assert measure.divides_by_two(time, signal, frequency)
    assert measure.divides_by_two(time, -signal, frequency)
    assert not measure.divides_by_two(*cml(2 * frequency, 0.3, periods=80), frequency)
    assert not measure.divides_by_two(*cml(frequency / 2, 0.3, periods=20), frequency)
    assert not measure.divides_by_two(*cml(frequency, 0.08), frequency)


def test_divides_by_two_refuses_a_short_or_garbled_run():
    frequency = 4.0e9
    time, signal = cml(frequency, 0.3, periods=18)
    with pytest.raises(measure.MeasureError):
        measure.divides_by_two(time, signal, frequency)
    time, signal = cml(frequency, 0.3)
    with pytest.raises(measure.MeasureError):
        measure.divides_by_two(time, signal, 0.0)
    signal[100] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.divides_by_two(time, signal, frequency)


def test_highest_dividing_stops_at_the_first_failure():
    sweep = [3.4, 3.7, 4.0, 4.3]
    assert measure.highest_dividing(sweep, [True, True, False, True]) == 3.7
    assert measure.highest_dividing(sweep, [True, True, True, True]) == 4.3
    assert measure.highest_dividing(sweep, [False, True, True, True]) == 0.0


@pytest.mark.parametrize("frequencies, divides", [
    ([], []),
    ([3.4, 3.7], [True]),
    ([3.7, 3.4], [True, True]),
    ([3.4, 3.7], [1, "yes"]),
])
def test_highest_dividing_refuses_garbled_sweeps(frequencies, divides):
    with pytest.raises(measure.MeasureError):
        measure.highest_dividing(frequencies, divides)


def strapped(gain=1.7, load=280.0, swing=0.35, vdd=1.2, step=1e-3, push=10e-6):
    """Strap currents and common modes of a latch with gm*RD = gain."""
    difference = 1 / load - gain / load
    return {"balanced": vdd - swing / 2, "plus": -step / 2 * difference, "minus": step / 2 * difference,
            "pushed": vdd - swing / 2 + push * load / 2, "vdd": vdd, "step": step, "push": push}


def test_hold_point_of_a_known_latch():
    hold = measure.hold_point(**strapped())
    assert hold["gain"] == pytest.approx(1.7, rel=1e-9)
    assert hold["swing"] == pytest.approx(0.35, rel=1e-9)
    assert hold["load_ohms"] == pytest.approx(280.0, rel=1e-9)
    hold = measure.hold_point(**strapped(gain=0.85, load=140.0, swing=0.175))
    assert hold["gain"] == pytest.approx(0.85, rel=1e-9)
    assert hold["swing"] == pytest.approx(0.175, rel=1e-9)


def test_hold_point_catches_swapped_strap_currents():
    values = strapped()
    values["plus"], values["minus"] = values["minus"], values["plus"]
    assert measure.hold_point(**values)["gain"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("key, value", [("balanced", np.nan), ("plus", "1e-6"), ("pushed", 1.025), ("step", 0.0)])
def test_hold_point_refuses_garbled_values(key, value):
    values = strapped()
    values[key] = value
    with pytest.raises(measure.MeasureError):
        measure.hold_point(**values)


HOLD_NAMES = [f"{side}_{name}" for side in "iq" for name in ("balanced", "iss", "vbn", "plus", "minus", "pushed")]


def test_printed_values_of_a_logged_hold_point():
    values = measure.printed((CASES / "div2_hold_log.txt").read_text(), HOLD_NAMES)
    assert values["i_balanced"] == pytest.approx(1.0279412)
    assert values["q_minus"] < 0 < values["q_plus"]
    hold = measure.hold_point(values["i_balanced"], values["i_plus"], values["i_minus"], values["i_pushed"],
                              1.2, 1e-3, 10e-6)
    assert hold["gain"] == pytest.approx(1.691, abs=2e-3)
    assert hold["swing"] * 1e3 == pytest.approx(344.12, abs=0.01)


@pytest.mark.parametrize("text, says", [
    ("i_balanced = 1.0\n", "not printed"),
    ("i_balanced = 1.0\ni_balanced = 1.1\n", "more than once"),
    ("i_balanced = 1.0e+0x\n", "unreadable"),
    ("i_balanced = nan\n", "not a finite"),
])
def test_printed_values_missing_repeated_or_garbled_fail(text, says):
    with pytest.raises(measure.MeasureError, match=says):
        measure.printed(text, ["i_balanced", "i_iss"] if says == "not printed" else ["i_balanced"])


def test_read_raw_fails_on_a_cut_variable_list(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text("Title: cut\nPlotname: Transient Analysis\nNo. Variables: 3\nNo. Points: 2\n"
                    "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
