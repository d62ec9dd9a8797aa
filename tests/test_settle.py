import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
# rows are band, fine lines high, half line and prop line; a high line raises the frequency
TANK = {"f0": 4.3e9, "kband": 9.0e6, "kfine": -0.27e6, "whalf": 0.48, "wprop": 0.54, "power": settle.TANK_POWER}
CODES = np.array([[36, 16, 0, 0], [36, 48, 0, 0], [37, 16, 0, 0], [37, 48, 0, 0], [38, 16, 0, 0],
                  [38, 48, 0, 0], [37, 12, 0, 0], [37, 12, 1, 0], [37, 12, 0, 1]])


# FREQUENCY LAW

def test_law_of_a_known_tank():
    assert settle.law([0, 0, 0, 0], **TANK)[0] == pytest.approx(4.3e9)
    drop = 9.0e6 * 37 - 0.27e6 * (12 + 0.54)
    assert settle.law([37, 12, 0, 1], **TANK)[0] == pytest.approx(4.3e9 / np.sqrt(1 + 2 * drop / 4.3e9), rel=1e-12)
    line = dict(TANK, power=settle.LINEAR_POWER)
    assert settle.law([37, 12, 1, 0], **line)[0] == pytest.approx(4.3e9 - 9.0e6 * 37 + 0.27e6 * 12.48)


def test_fit_recovers_a_tank_exactly():
    fit, residual = settle.fit_law(CODES, settle.law(CODES, **TANK), settle.TANK_POWER)
    for key in TANK:
        assert fit[key] == pytest.approx(TANK[key], rel=1e-6)
    assert np.max(np.abs(residual)) < 1.0


def test_fit_catches_a_doubled_fine_step():
    doubled = dict(TANK, kfine=2 * TANK["kfine"])
    fit, _ = settle.fit_law(CODES, settle.law(CODES, **doubled), settle.TANK_POWER)
    assert fit["kfine"] == pytest.approx(-0.54e6, rel=1e-6)
    assert fit["whalf"] == pytest.approx(0.48, rel=1e-6)


def test_straight_line_misses_the_tank_curvature_far_from_the_fit():
    far = [[0, 32, 0, 0], [63, 32, 0, 0]]
    truth = settle.law(far, **TANK)
    line, _ = settle.fit_law(CODES, settle.law(CODES, **TANK), settle.LINEAR_POWER)
    assert np.max(np.abs(settle.law(far, **line) - truth)) > 1e6
    tank, _ = settle.fit_law(CODES, settle.law(CODES, **TANK), settle.TANK_POWER)
    assert np.max(np.abs(settle.law(far, **tank) - truth)) < 1e3


def test_fit_fails_on_a_swapped_sign():
    rising = dict(TANK, kfine=-TANK["kfine"])
    with pytest.raises(settle.SettleError):
        settle.fit_law(CODES, settle.law(CODES, **rising), settle.TANK_POWER)
    swapped = CODES.copy()
    swapped[:, [2, 3]] = 1 - swapped[:, [2, 3]]
    with pytest.raises(settle.SettleError):
        settle.fit_law(swapped, settle.law(CODES, **TANK), settle.TANK_POWER)


def test_fit_fails_on_missing_or_garbled_points():
    frequencies = settle.law(CODES, **TANK)
    with pytest.raises(settle.SettleError):
        settle.fit_law(CODES[:6], frequencies[:6], settle.TANK_POWER)
    with pytest.raises(settle.SettleError):
        settle.fit_law(CODES, frequencies[:-1], settle.TANK_POWER)
    garbled = frequencies.copy()
    garbled[3] = np.nan
    with pytest.raises(settle.SettleError):
        settle.fit_law(CODES, garbled, settle.TANK_POWER)
    with pytest.raises(settle.SettleError):
        settle.fit_law(CODES[:, :3], frequencies, settle.TANK_POWER)


def test_fit_keeps_band_errors_out_of_the_fine_terms():
    frequencies = settle.law(CODES, **TANK)
    frequencies[CODES[:, 0] == 38] += 0.4e6
    frequencies[CODES[:, 0] == 36] += 0.4e6
    fit, residual = settle.fit_law(CODES, frequencies, settle.TANK_POWER)
    for key in ("whalf", "wprop"):
        assert fit[key] == pytest.approx(TANK[key], rel=1e-6)
    step = [[37, 12, 0, 0], [37, 13, 0, 0]]
    assert -np.diff(settle.law(step, **fit)) == pytest.approx(-np.diff(settle.law(step, **TANK)), rel=1e-6)
    assert np.max(np.abs(residual[CODES[:, 0] == 37])) < 1e3
    assert np.max(np.abs(residual[CODES[:, 0] != 37])) > 0.3e6


def test_fit_of_the_recorded_typical_points():
    # recorded on fine units with the gate on the code line, which a high line made large
    table = np.loadtxt(CASES / "settle_points_typical.txt")
    local = table[2:]
    with pytest.raises(settle.SettleError, match="rises with the code"):
        settle.fit_law(local[:, :4], local[:, 4], settle.TANK_POWER)
    fit, residual = settle.fit_law(local[:, :4], local[:, 4], settle.TANK_POWER, inverted=False)
    assert np.max(np.abs(residual[local[:, 0] == 36])) < 20e3
    assert 0.2e6 < fit["kfine"] < 0.35e6
    assert 0.4 < fit["whalf"] < 0.6 and 0.4 < fit["wprop"] < 0.6
    assert settle.lock_code(fit, 36, inverted=False)[0] == pytest.approx(70, abs=2)
    with pytest.raises(settle.SettleError):
        settle.lock_code(fit, 36)


def test_lock_code_of_a_known_law():
    # 20 units and half on: 44 fine lines high, the half line low and the prop line high
    target = settle.law([37, 44, 0, 1], **TANK)[0]
    assert settle.code_law(37, 41, 0, TANK)[0] == target
    assert settle.lock_code(TANK, 37, target) == (41, pytest.approx(0.0, abs=1e-3))
    target = settle.law([37, 54, 1, 1], **TANK)[0]
    assert settle.lock_code(TANK, 37, target)[0] == 20
    assert settle.lock_code(TANK, 38, target)[0] == 0


def test_settling_waits_for_the_slowest_bit():
    assert settle.settling(None, 37) == settle.START
    assert settle.settling(37, 37) == settle.FINE_SETTLE
    assert settle.settling(37, 38) == settle.BIT_OFF[0]
    assert settle.settling(31, 32) == settle.BIT_OFF[4]
    assert settle.settling(32, 31) == settle.BIT_OFF[5]
    assert settle.settling(8, 56) == settle.BIT_ON[5]
    assert settle.settling(None, 8, settle.SPAN_START) == settle.SPAN_START
    assert settle.settling(8, 56, settle.SPAN_START) == settle.BIT_ON[5]


# LEVELS

def test_levels_of_a_known_pair():
    time = np.arange(0, 3e-9, 2.5e-12)
    wave = 0.175 * np.sin(2 * np.pi * 2e9 * time)
    common, swing = settle.levels(time, 1.0 + wave, 1.0 - wave, 0.5e-9, 2.5e-9)
    assert common == pytest.approx(1.0, abs=1e-4)
    assert swing == pytest.approx(0.35, rel=1e-3)
    common, swing = settle.levels(time, 0.9 + 2 * wave, 0.9 - 2 * wave, 0.5e-9, 2.5e-9)
    assert common == pytest.approx(0.9, abs=1e-4)
    assert swing == pytest.approx(0.70, rel=1e-3)


def test_levels_fail_on_an_empty_window_or_garbled_pair():
    time = np.arange(0, 3e-9, 2.5e-12)
    wave = np.sin(2 * np.pi * 2e9 * time)
    with pytest.raises(settle.SettleError):
        settle.levels(time, wave, -wave, 4e-9, 5e-9)
    with pytest.raises(settle.SettleError):
        settle.levels(time, wave[:-1], -wave, 0.5e-9, 2.5e-9)
    broken = wave.copy()
    broken[300] = np.nan
    with pytest.raises(settle.SettleError):
        settle.levels(time, broken, -wave, 0.5e-9, 2.5e-9)


# LOCK

def test_tracking_lock_time_of_a_recorded_log():
    log = measure.read_ctrl_log(CASES / "ctrl_log_locked.txt")
    assert settle.tracking_lock_time(log) == pytest.approx(24000)
    assert settle.tracking_lock_time(measure.read_ctrl_log(CASES / "ctrl_log_lost.txt")) is None


def test_tracking_lock_time_needs_the_tracking_gear():
    log = measure.read_ctrl_log(CASES / "settle_log_acquisition.txt")
    assert settle.tracking_lock_time(log) is None
    assert not settle.locked(log, np.zeros(log["lock"].size), 4)


def test_locked_needs_lock_and_a_small_error():
    log = measure.read_ctrl_log(CASES / "ctrl_log_locked.txt")
    quiet = np.array([90e-12, 20e-12, 4e-12, -3e-12, 2e-12, -1e-12])
    assert settle.locked(log, quiet, 4)
    assert not settle.locked(log, quiet, 6)
    loud = quiet.copy()
    loud[-2] = -12e-12
    assert not settle.locked(log, loud, 4)
    loud[-2] = 12e-12
    assert not settle.locked(log, loud, 4)
    assert not settle.locked(log, quiet[-3:], 4)
    assert not settle.locked(log, np.full(6, np.nan), 4)


# EDGES

def test_rise_time_of_known_ramps():
    time = np.arange(0, 2e-9, 1e-12)
    ramp = np.clip((time % 0.5e-9 - 0.1e-9) / 40e-12, 0, 1) * 1.2
    assert settle.rise_time(time, ramp, 0.0, 1.2, 0.05e-9, 1.95e-9) == pytest.approx(32e-12, abs=0.5e-12)
    assert settle.rise_time(time, 2 * ramp, 0.0, 2.4, 0.05e-9, 1.95e-9) == pytest.approx(32e-12, abs=0.5e-12)
    slow = np.clip((time % 0.5e-9 - 0.1e-9) / 80e-12, 0, 1) * 1.2
    assert settle.rise_time(time, slow, 0.0, 1.2, 0.05e-9, 1.95e-9) == pytest.approx(64e-12, abs=0.5e-12)


def test_rise_time_ignores_falling_edges():
    time = np.arange(0, 2e-9, 1e-12)
    rise = np.clip((time % 0.5e-9 - 0.1e-9) / 40e-12, 0, 1)
    fall = np.clip((time % 0.5e-9 - 0.3e-9) / 100e-12, 0, 1)
    assert settle.rise_time(time, 1.2 * (rise - fall), 0.0, 1.2, 0.05e-9, 1.95e-9) == pytest.approx(32e-12, abs=0.5e-12)


def test_rise_time_fails_without_an_edge_or_on_garbled_input():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(settle.SettleError):
        settle.rise_time(time, np.full(time.size, 0.6), 0.0, 1.2, 0.05e-9, 1.95e-9)
    ramp = np.clip((time % 0.5e-9 - 0.1e-9) / 40e-12, 0, 1) * 1.2
    with pytest.raises(settle.SettleError):
        settle.rise_time(time, ramp, 0.0, 1.2, 3e-9, 4e-9)
    with pytest.raises(settle.SettleError):
        settle.rise_time(time, ramp, 1.2, 0.0, 0.05e-9, 1.95e-9)
    ramp[500] = np.nan
    with pytest.raises(settle.SettleError):
        settle.rise_time(time, ramp, 0.0, 1.2, 0.05e-9, 1.95e-9)


# STAND-INS

def test_still_carrier_sets_only_the_carrier():
    params = {"f0": 4.27e9, "kband": 8.5e6, "tank_amp": 0.5}
    still = settle.still_carrier(params)
    assert still == {"f0": 4.27e9, "kband": 8.5e6, "tank_amp": 0.5, "carrier": 0}
    assert "carrier" not in params


def test_still_carrier_needs_every_divider_stand_in():
    with pytest.raises(settle.SettleError):
        settle.still_carrier({}, ["dco", "div2", "c2c"])
    with pytest.raises(settle.SettleError):
        settle.still_carrier({}, ["dco", "c2c", "tspc16"])


def test_stand_in_divider_follows_the_phase_whatever_the_carrier():
    text = (Path(settle.__file__).parent / "behav.sp").read_text()
    assert "behav_carrier=1" in text
    inside, carried = None, set()
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1]
        if "behav_carrier" in line and inside:
            carried.add(inside)
    assert carried == {"dco", "div2"}
