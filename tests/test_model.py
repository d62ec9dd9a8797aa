import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RUNNER = Path(__file__).resolve().parent.parent / "model" / "run.py"
TYPICAL = CASES / "model_params_typical.txt"
NOISE = CASES / "model_params_noise.txt"


def edited(tmp_path, old, new):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def appended(tmp_path, line):
    path = tmp_path / "params.txt"
    path.write_text(TYPICAL.read_text() + line + "\n")
    return path


# PARAMETERS

def test_typical_params_read():
    params = run.read_params(TYPICAL)
    assert params["ref_hz"] == 125e6
    assert params["dco_fine_hz"] == 0.2685e6
    assert params["dco_band"][37] == 3.98945e9
    assert params["refbuf_sigma_s"] == 0.0


def test_missing_entry_fails(tmp_path):
    with pytest.raises(run.ParamsError, match="missing div_delay_s"):
        run.read_params(edited(tmp_path, "div_delay_s 250e-12", ""))


def test_unknown_entry_fails(tmp_path):
    with pytest.raises(run.ParamsError, match="unknown entry dco_gain_hz"):
        run.read_params(appended(tmp_path, "dco_gain_hz 1e6"))


def test_repeated_entry_fails(tmp_path):
    with pytest.raises(run.ParamsError, match="repeated"):
        run.read_params(appended(tmp_path, "bbpd_sigma_s 0.1e-12"))


def test_repeated_band_fails(tmp_path):
    with pytest.raises(run.ParamsError, match="band 37 listed twice"):
        run.read_params(appended(tmp_path, "dco_band 37 4.0e9"))


@pytest.mark.parametrize("line", ["ref_hz 125 MHz", "ref_hz 125e6x", "dco_band 70 4.0e9",
                                  "dco_band 12", "divide", "ref_hz nan"])
def test_garbled_entry_fails(tmp_path, line):
    with pytest.raises(run.ParamsError, match="garbled"):
        run.read_params(edited(tmp_path, "ref_hz 125e6", line))


def test_too_few_bands_fail(tmp_path):
    with pytest.raises(run.ParamsError, match="band 0 and 63"):
        run.read_params(edited(tmp_path, "dco_band 63 3.84589e9", ""))


def test_zero_fine_step_fails_on_its_line():
    with pytest.raises(run.ParamsError, match=r"model_params_zero_fine.txt:7: entry dco_fine_hz is zero"):
        run.read_params(CASES / "model_params_zero_fine.txt")


@pytest.mark.parametrize("old, new, number", [("dco_fine_ref_hz 4.0e9", "dco_fine_ref_hz 0", 20),
                                               ("divide 32", "divide 0.0", 6)])
def test_other_zero_divisors_fail(tmp_path, old, new, number):
    name = new.split()[0]
    with pytest.raises(run.ParamsError, match=rf"params.txt:{number}: entry {name} is zero"):
        run.read_params(edited(tmp_path, old, new))


def test_missing_file_fails(tmp_path):
    with pytest.raises(run.ParamsError, match="cannot be read"):
        run.read_params(tmp_path / "absent.txt")


def test_noise_entries_read():
    params = run.read_params(NOISE)
    assert (params["bbpd_sigma_s"], params["refbuf_sigma_s"]) == (0.7e-12, 0.3e-12)
    assert (params["dco_jitter_s"], params["dco_flicker_hz"]) == (0.15e-12, 3e5)
    assert params["dco_push_hz_per_v"] == 0.0


def test_noise_entries_are_optional():
    params = run.read_params(TYPICAL)
    assert params["dco_jitter_s"] == params["dco_flicker_hz"] == params["dco_push_hz_per_v"] == 0.0


@pytest.mark.parametrize("line", ["dco_jitter_s -0.15e-12", "dco_flicker_hz -3e5", "refbuf_sigma_s -1e-13"])
def test_negative_noise_entry_fails(tmp_path, line):
    name = line.split()[0]
    with pytest.raises(run.ParamsError, match=rf"params.txt:\d+: entry {name} is negative"):
        run.read_params(appended(tmp_path, line))


@pytest.mark.parametrize("line", ["dco_jitter_s 0.15ps", "dco_flicker_hz 3e5 Hz", "dco_push_hz_per_v -"])
def test_garbled_noise_entry_fails(tmp_path, line):
    with pytest.raises(run.ParamsError, match="garbled"):
        run.read_params(appended(tmp_path, line))


# COMMAND LINE

def command(tmp_path, params):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path / "out"), str(params)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Traceback" not in result.stderr
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / "out").exists()
    return result.stderr.strip()


def test_command_names_a_garbled_line(tmp_path):
    case = CASES / "model_bench_params_garbled.txt"
    assert command(tmp_path, case) == f"run.py: {case}:8: garbled entry: dco_fine_ref_hz 4.0e9x"


def test_command_names_a_missing_file(tmp_path):
    absent = tmp_path / "absent.txt"
    assert command(tmp_path, absent) == f"run.py: {absent}: cannot be read: No such file or directory"


def test_command_names_a_missing_entry(tmp_path):
    case = CASES / "model_bench_params_missing.txt"
    assert command(tmp_path, case) == f"run.py: {case}: missing dco_prop_hz"


def test_command_names_a_zero_fine_step(tmp_path):
    case = CASES / "model_params_zero_fine.txt"
    assert command(tmp_path, case) == f"run.py: {case}:7: entry dco_fine_hz is zero"


# DCO TABLE

def test_bands_between_listed_ones_are_interpolated():
    params = run.read_params(TYPICAL)
    assert run.band_hz(params, 18) == pytest.approx((4.25877e9 + 3.99783e9) / 2)
    assert run.band_hz(params, 50) == pytest.approx(3.98106e9 - 12 / 25 * (3.98106e9 - 3.84589e9))


def test_unit_steps_scale_with_the_cube_of_frequency():
    params = run.read_params(TYPICAL)
    params["dco_band"] = {0: 8.0e9, 1: 8.0e9, 62: 8.0e9, 63: 8.0e9}
    assert run.dco_hz(params, 5, 1) - 8.0e9 == pytest.approx(8 * 0.2685e6)
    assert run.dco_hz(params, 5, 0, half_line=1) - 8.0e9 == pytest.approx(8 * 0.1316e6)
    assert run.dco_hz(params, 5, 0, prop_line=1) - 8.0e9 == pytest.approx(8 * 0.145e6)


def test_high_lines_raise_and_high_codes_lower_the_frequency():
    params = run.read_params(TYPICAL)
    assert run.dco_hz(params, 37, 30) > run.dco_hz(params, 37, 20)
    assert run.code_hz(params, 37, 30) < run.code_hz(params, 37, 20) < run.code_hz(params, 36, 20)


def test_frequency_of_a_code_from_its_lines():
    params = run.read_params(TYPICAL)
    scale = (3.98945 / 4.0) ** 3
    # 20 units and half on, prop off: 44 fine lines and the prop line high, the half line low
    expected = 3.98945e9 + scale * (44 * 0.2685e6 + 0.145e6)
    assert run.code_hz(params, 37, 20, half=1) == pytest.approx(expected, abs=1.0)
    # read with the lines as the bits, the same table would sit about 6 MHz higher
    assert run.dco_hz(params, 37, 20, 1, 0) == pytest.approx(3.98945e9 + scale * (20 * 0.2685e6 + 0.1316e6), abs=1.0)
    assert run.code_hz(params, 37, 20, half=1) - run.dco_hz(params, 37, 20, 1, 0) > 5e6


def test_lock_point_of_the_typical_table():
    band, code = run.lock_point(run.read_params(TYPICAL))
    assert band == 37
    scale = (3.98945 / 4.0) ** 3
    assert code == pytest.approx(64 + (0.1316e6 + 0.145e6) / 0.2685e6 - 10.55e6 / (scale * 0.2685e6), abs=0.001)
    assert code == pytest.approx(25.43, abs=0.01)


def test_lock_offset_puts_the_nominal_frequency_between_codes():
    params = run.read_params(TYPICAL)
    offset = run.lock_offset_hz(params, 37, 30.25)
    assert run.code_hz(params, 37, 30.25, offset=offset) == pytest.approx(4.0e9, abs=0.01)
    # 4.82 LSB above the lock code at about 0.266 MHz an LSB
    assert offset == pytest.approx(4.82 * 0.2664e6, rel=0.01)


def test_a_table_of_the_old_sign_has_no_lock_point():
    with pytest.raises(run.ParamsError, match="disagree on the sign"):
        run.lock_point(run.read_params(CASES / "model_params_gate_on_line.txt"))


# MEASUREMENTS

def synthetic_log(deviation, peak=None, gear=1, lock=1):
    size = len(deviation)
    return {"cycle": np.arange(1, size + 1, dtype=float), "deviation_ps": np.asarray(deviation, float),
            "deviation_peak_ps": np.asarray(deviation if peak is None else peak, float),
            "gear": np.full(size, gear, float), "lock": np.full(size, lock, float)}


def test_limit_cycle_of_a_known_triangle():
    cycle = np.arange(600)
    triangle = 0.9 * (2 * np.abs((cycle / 40) % 1 - 0.5) * 2 - 1) + 5000.0
    assert run.limit_cycle_pp_ps(synthetic_log(triangle), 400) == pytest.approx(1.8, abs=1e-9)


def test_limit_cycle_takes_the_extreme_inside_a_cycle():
    deviation = np.tile([0.0, 1.0], 50)
    peak = deviation.copy()
    peak[-7] = -0.5
    assert run.limit_cycle_pp_ps(synthetic_log(deviation, peak), 64) == pytest.approx(1.5)


def test_limit_cycle_ignores_cycles_before_the_window():
    deviation = np.concatenate([[100.0, -100.0], np.tile([0.0, 0.4], 100)])
    assert run.limit_cycle_pp_ps(synthetic_log(deviation), 100) == pytest.approx(0.4)


def test_limit_cycle_outside_lock_fails():
    with pytest.raises(ValueError, match="tracking gear"):
        run.limit_cycle_pp_ps(synthetic_log(np.zeros(100), gear=0), 64)


def test_lock_time_from_a_known_log():
    log = run.read_log(CASES / "model_log_lock.txt")
    assert run.lock_time_us(log, 100) == pytest.approx((10056150.0 - 20100.0) / 1e6)


def test_lock_time_beyond_the_limit_is_no_lock():
    log = run.read_log(CASES / "model_log_lock.txt")
    assert run.lock_time_us(log, 5) is None


def test_lock_time_of_a_run_that_never_locks():
    log = run.read_log(CASES / "model_log_lock.txt")
    log["lock"][:] = 0
    assert run.lock_time_us(log, 100) is None


def test_unfinished_log_fails():
    with pytest.raises(run.LogError, match="did not finish"):
        run.read_log(CASES / "model_log_unfinished.txt")


def test_garbled_log_fails():
    with pytest.raises(run.LogError, match="unreadable"):
        run.read_log(CASES / "model_log_garbled.txt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.read_log(tmp_path / "model_log.txt")


def test_sigma_of_a_square_about_the_offset():
    error = np.tile([-1.96 + 0.6, -1.96 - 0.6], 32)
    log = {"error_ps": error, "noise_ps": np.zeros(64)}
    assert run.rms_timing_error_s(log, -1.96e-12, 64) == pytest.approx(0.6e-12)


def test_sigma_counts_the_detector_noise():
    log = {"error_ps": np.full(64, 2.0), "noise_ps": np.tile([1.0, -1.0], 32)}
    assert run.rms_timing_error_s(log, 2.0e-12, 64) == pytest.approx(1.0e-12)
    log = {"error_ps": np.full(64, 2.0), "noise_ps": np.full(64, 1.0)}
    assert run.rms_timing_error_s(log, -2.0e-12, 64) == pytest.approx(5.0e-12)


def test_sigma_needs_a_detector_error_every_cycle():
    log = {"error_ps": np.array([np.nan] + [0.1] * 63), "noise_ps": np.zeros(64)}
    with pytest.raises(ValueError):
        run.rms_timing_error_s(log, 0.0, 64)


@pytest.mark.parametrize("values", [[1.2, 3.4, 2.1], [3.4, 2.1, 1.2]])
def test_worst_in_both_orders(values):
    assert run.worst(values) == 3.4


@pytest.mark.parametrize("values, index", [([5.6, 3.7, 4.1], 0), ([3.7, 4.1, 5.6], 2)])
def test_worst_index_in_both_orders(values, index):
    assert run.worst_index(values) == index


def test_worst_index_refuses_a_missing_figure():
    with pytest.raises(ValueError):
        run.worst_index([1.0, math.nan])


def test_worst_takes_a_missing_figure():
    assert math.isnan(run.worst([1.0, math.nan, 2.0]))


# LOOP

def proportional_loop(gain, latency=2, sigma=1e-12, ref=125e6, nominal=4e9):
    kp = gain * sigma * nominal * ref / math.sqrt(2 / math.pi)
    return lambda f: run.open_loop(f, ref, nominal, sigma, kp, 0.0, latency=latency)


def test_unity_gain_of_the_limit_cycle_loop():
    # gain 0.53 a cycle with two cycles of latency: 10.7 MHz, 13 degrees, 17 dB, -3 dB at 19.7 MHz
    loop = proportional_loop(0.53)
    unity = run.unity_gain_hz(loop, 125e6)
    assert unity == pytest.approx(10.67e6, rel=2e-3)
    assert 180 + np.degrees(np.angle(loop(unity))) == pytest.approx(13.2, abs=0.2)
    corner, peaking = run.closed_loop(loop, 125e6)
    assert corner == pytest.approx(19.7e6, rel=3e-3)
    assert peaking == pytest.approx(17.25, abs=0.1)


def test_unity_gain_follows_the_gain_and_the_sigma():
    assert run.unity_gain_hz(proportional_loop(0.265), 125e6) == pytest.approx(5.30e6, rel=5e-3)
    assert run.unity_gain_hz(proportional_loop(0.53, sigma=2e-12), 125e6) == pytest.approx(
        run.unity_gain_hz(proportional_loop(0.53), 125e6), rel=1e-9)


def test_latency_costs_phase_margin():
    one = proportional_loop(0.53, latency=1)
    unity = run.unity_gain_hz(one, 125e6)
    assert 180 + np.degrees(np.angle(one(unity))) == pytest.approx(13.2 + np.degrees(2 * np.pi * unity / 125e6), abs=0.05)
    assert run.closed_loop(one, 125e6)[1] < 5


def test_integral_path_adds_gain_at_low_frequency():
    ref, nominal, sigma = 125e6, 4e9, 1e-12
    plain = abs(run.open_loop(1e5, ref, nominal, sigma, 1e6, 0.0))
    with_integral = abs(run.open_loop(1e5, ref, nominal, sigma, 1e6, 1e5))
    assert with_integral / plain == pytest.approx(abs(1 + 0.1 / (1 - np.exp(-2j * np.pi * 1e5 / ref))), rel=1e-9)


def test_gear_gains_from_the_register_values():
    params = run.read_params(TYPICAL)
    proportional, integral = run.gear_gains_hz(params, "acq")
    assert proportional == pytest.approx(4 * 0.2685e6)
    assert integral == pytest.approx(0.2685e6 / 4)
    proportional, integral = run.gear_gains_hz(params, "trk")
    assert proportional == pytest.approx(0.145e6 / 2)
    assert integral == pytest.approx(0.2685e6 / 64)


# ICARUS (a few seconds each)

def test_icarus_step_response_settles_from_a_late_start(tmp_path):
    error = run.step_response(TYPICAL, tmp_path, 37, 51, 100e-12, 60)
    assert error.size == 60
    assert error[0] == pytest.approx(100e-12, abs=0.01e-12)
    # a late feedback edge speeds the DCO up, about 2.5 ps a cycle with 4 LSB of proportional step
    assert 2.0e-12 < (error[3] - error[21]) / 18 < 4.0e-12
    crossing = int(np.argmax(error < 0))
    assert 20 < crossing < 40
    assert np.min(error) > -40e-12


def test_icarus_model_refuses_a_garbled_params_file(tmp_path):
    params = edited(tmp_path, "divide 32", "divide 3two")
    with pytest.raises(RuntimeError, match="failed"):
        run.step_response(params, tmp_path, 37, 51, 100e-12, 10)
    assert "garbled" in (tmp_path / "step" / "console.txt").read_text()


def test_icarus_cold_start_realigns_and_locks(tmp_path):
    params = run.read_params(TYPICAL)
    binary = run.build(tmp_path)
    log = run.run_case(binary, TYPICAL, tmp_path, "cold", ["+ref_phase=0.3", "+hold=1", "+cycles=12500"])
    assert log["cal_fail"][-1] == 0
    assert run.lock_time_us(log, 12500) < 100
    # the first decision after the realignment sees the divider's delay plus up to two DCO cycles
    released = int(np.nonzero(log["state"] == 3)[0][-1]) + 2
    first = log["error_ps"][released] * 1e-12
    # 32 DCO cycles at band 36 or 37 with the fine code at 32 LSB differ from 8 ns by under 5 ps
    assert params["div_delay_s"] - 5e-12 < first < params["div_delay_s"] + 2 / 4.0e9 + 5e-12
    assert np.isnan(log["error_ps"][released - 1])


# DCO NOISE IN ICARUS

PERIOD = 8e-9


def free_run(tmp_path, lines, cycles, seed=1, extra=()):
    """Timing deviation (s) at every edge with the DCO running at 4.0 GHz and the codes ignored."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    params = tmp_path / "params.txt"
    params.write_text(TYPICAL.read_text() + "\n".join(lines) + "\n")
    binary = run.build(tmp_path)
    log = run.run_case(binary, params, tmp_path, f"free_{seed}", ["+free_run", f"+seed={seed}", f"+cycles={cycles}"]
                       + list(extra))
    running = log["frequency_hz"] > 0
    assert np.all(log["frequency_hz"][running] == 4.0e9)
    # the first running edge still holds the start of the phase
    return log["deviation_ps"][running][2:] * 1e-12


def test_icarus_white_fm_walks_by_the_jitter_a_period(tmp_path):
    jitter = 1e-12
    deviation = free_run(tmp_path, [f"dco_jitter_s {jitter:g}"], 8192)
    for periods in (1, 16):
        walk = np.diff(deviation[::periods])
        assert np.var(walk) / (periods * jitter ** 2) == pytest.approx(1.0, abs=0.2)


@pytest.mark.parametrize("corner", [5e6, 10e6])
def test_icarus_flicker_fm_follows_its_corner(tmp_path, corner):
    # Fractional frequency density h0 (1 + corner / f), h0 = 2 jitter^2 / T, over 0.2 to 2 MHz,
    # where the flicker part is 2.5 to 50 times the white one.
    jitter = 1e-12
    deviation = free_run(tmp_path, [f"dco_jitter_s {jitter:g}", f"dco_flicker_hz {corner:g}"], 16384)
    frequency, density = welch(-np.diff(deviation) / PERIOD, fs=1 / PERIOD, nperseg=1024)
    band = (frequency >= 0.2e6) & (frequency <= 2e6)
    white = 2 * jitter ** 2 / PERIOD
    level = np.mean(density[band] / (white * (1 + corner / frequency[band])))
    assert level == pytest.approx(1.0, abs=0.3)


def test_icarus_noiseless_dco_holds_its_phase(tmp_path):
    deviation = free_run(tmp_path, ["dco_jitter_s 1e-12", "dco_flicker_hz 1e6"], 600, extra=["+noiseless"])
    assert np.ptp(deviation) < 1e-16


def test_icarus_dco_noise_repeats_with_its_seed(tmp_path):
    lines = ["dco_jitter_s 1e-12", "dco_flicker_hz 1e6"]
    first = free_run(tmp_path / "a", lines, 600, seed=5)
    again = free_run(tmp_path / "b", lines, 600, seed=5)
    other = free_run(tmp_path / "c", lines, 600, seed=6)
    assert np.array_equal(first, again)
    assert np.std(np.diff(first) - np.diff(other)) > 0.5e-12


def test_icarus_dco_noise_leaves_the_detector_stream_alone(tmp_path):
    binary = run.build(tmp_path)
    noisy = tmp_path / "params.txt"
    noisy.write_text(TYPICAL.read_text() + "dco_jitter_s 0.15e-12\n")
    case = ["+seed=3", "+ref_phase=0.3", "+cycles=400"]
    quiet = run.run_case(binary, TYPICAL, tmp_path, "quiet", case)
    loud = run.run_case(binary, noisy, tmp_path, "loud", case)
    valid = np.isfinite(quiet["noise_ps"])
    assert np.count_nonzero(valid) > 100
    assert np.array_equal(quiet["noise_ps"][valid], loud["noise_ps"][valid])
    assert not np.array_equal(quiet["deviation_ps"], loud["deviation_ps"])


@pytest.mark.parametrize("line, reason", [("dco_jitter_s 0.15ps", "garbled"), ("dco_flicker_hz -3e5", "negative")])
def test_icarus_model_refuses_a_bad_noise_entry(tmp_path, line, reason):
    with pytest.raises(RuntimeError, match="failed"):
        run.step_response(appended(tmp_path, line), tmp_path, 37, 51, 100e-12, 10)
    assert reason in (tmp_path / "step" / "console.txt").read_text()
