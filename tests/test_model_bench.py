import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
model_run = model.model_run()


def parameters():
    return {
        "ref_hz": 125e6, "divide": 32,
        "dco_band": {0: 4.2699e9, 36: 4.0151e9, 37: 4.0069e9, 38: 3.9987e9, 63: 3.8487e9},
        "dco_fine_hz": 0.2704e6, "dco_fine_ref_hz": 3.9979e9, "dco_half_hz": 0.1337e6,
        "dco_prop_hz": 0.1416e6, "dco_settle_s": 19e-12, "div_delay_s": 854e-12, "ref_delay_s": 172e-12,
        "bbpd_offset_s": -1.9e-12, "bbpd_sigma_s": 0.0, "bbpd_window_s": 1e-60,
    }


# TANK WAVEFORMS

def tank(frequency_of, stop, step=5e-12):
    """Differential tank voltage with a third harmonic, its phase the integral of frequency_of."""
    time = np.arange(0, stop, step)
    fine = np.linspace(0, stop, 200001)
    phase = np.concatenate([[0], np.cumsum(frequency_of(fine[1:]) * np.diff(fine))])
    phase = np.interp(time, fine, phase)
    return time, 0.9 * np.sin(2 * np.pi * phase) + 0.08 * np.sin(6 * np.pi * phase + 0.7)


def edges(time, signal):
    return model.smooth_crossings(time, signal), model.smooth_crossings(time, signal, rising=False)


# PARAMETER FILE

def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, parameters(), ["a note"])
    read = model_run.read_params(path)
    for name, value in parameters().items():
        if name == "dco_band":
            assert read[name] == pytest.approx(value, rel=1e-9)
        else:
            assert read[name] == pytest.approx(value, rel=1e-5, abs=1e-300)


@pytest.mark.parametrize("change", [{"dco_half_hz": None}, {"dco_band": {0: 4.27e9, 37: 4.0e9, 63: 3.85e9}},
                                    {"dco_band": {0: 4.27e9, 30: 4.1e9, 37: 4.0e9, 62: 3.85e9}}])
def test_params_incomplete_refused(tmp_path, change):
    values = parameters()
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(model.ModelBenchError):
        model.write_params(tmp_path / "params.txt", values)


def test_params_optional_entries_written(tmp_path):
    path = tmp_path / "params.txt"
    values = parameters()
    values.update(bbpd_sigma_s=0.7e-12, refbuf_sigma_s=0.3e-12, dco_jitter_s=0.15e-12, dco_flicker_hz=3e5,
                  dco_push_hz_per_v=-2.47e8)
    model.write_params(path, values)
    read = model_run.read_params(path)
    for name in model.OPTIONAL + ["bbpd_sigma_s"]:
        assert read[name] == pytest.approx(values[name], rel=1e-7)


def test_params_optional_entries_left_out(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(path, parameters())
    text = path.read_text()
    assert not any(name in text for name in model.OPTIONAL)


@pytest.mark.parametrize("case", ["model_bench_params_garbled.txt", "model_bench_params_missing.txt",
                                  "model_bench_params_repeated.txt"])
def test_params_bad_files_fail(case):
    with pytest.raises(model_run.ParamsError):
        model_run.read_params(CASES / case)


# DCO

def test_window_frequency_known_sine():
    time, signal = tank(lambda t: np.full_like(t, 3.9979e9), 4e-9)
    rising, falling = edges(time, signal)
    found = model.window_frequency(rising, falling, 0.5e-9, 4e-9)
    assert found == pytest.approx(3.9979e9, rel=2e-6)


def test_unit_step_sign_and_size():
    step = -0.1337e6
    time, signal = tank(lambda t: 3.9979e9 + step * (t > 3e-9), 6e-9)
    rising, falling = edges(time, signal)
    before = model.window_frequency(rising, falling, 0.5e-9, 3e-9)
    after = model.window_frequency(rising, falling, 3.5e-9, 6e-9)
    assert after - before == pytest.approx(step, rel=0.1)


def test_window_frequency_too_few_edges():
    time, signal = tank(lambda t: np.full_like(t, 4e9), 2e-9)
    rising, falling = edges(time, signal)
    with pytest.raises(measure.MeasureError):
        model.window_frequency(rising, falling, 1.0e-9, 1.4e-9)


@pytest.mark.parametrize("tau", [0.4e-9, 1.1e-9])
def test_settling_first_order(tau):
    switch, before, after = 2e-9, 4.0022e9, 3.9979e9
    time, signal = tank(lambda t: after + (before - after) * np.exp(-np.clip(t - switch, 0, None) / tau), 2e-9 + 8 * tau)
    rising, _ = edges(time, signal)
    result = model.settling(rising, switch, before, after, time[-1])
    assert result["tau"] == pytest.approx(tau, rel=0.1)
    assert result["equivalent"] == pytest.approx(tau, rel=0.1)


def test_settling_instant_step():
    switch, before, after = 2e-9, 4.0022e9, 3.9979e9
    time, signal = tank(lambda t: np.where(t > switch, after, before), 5e-9)
    rising, _ = edges(time, signal)
    assert model.settling(rising, switch, before, after, time[-1])["equivalent"] < 30e-12


# DIVIDER DELAY

def test_chain_delay_known_stages():
    tank_period = 250e-12
    tank_edges = np.arange(0, 40e-9, tank_period / 2)
    stages = [tank_edges]
    delays = [40e-12, 215e-12, 60e-12, 70e-12, 80e-12, 90e-12, 45e-12]
    # each stage toggles on every second rising edge of the one before, after its own delay
    current = tank_edges[::2] + delays[0]
    stages.append(current)
    current = current + delays[1]
    stages.append(current)
    for delay in delays[2:-1]:
        current = current[::2] + delay
        stages.append(current)
    stages.append(current + delays[-1])
    assert model.chain_delay(stages, 0.0) == pytest.approx(sum(delays), abs=1e-15)


def test_chain_delay_stage_too_slow():
    inputs = np.arange(0, 10e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        model.last_edge_before(inputs, inputs[3:] + 1.2e-9, 1e-9)


# DETECTOR

def detector_wave(errors, offset, tau, vdd=1.2):
    """clk_ref edges every 8 ns, the StrongARM outputs parting after a - tau ln|error - offset|,
    early high for errors below the offset."""
    period, step = 8e-9, 5e-12
    time = np.arange(0, period * (len(errors) + 1), step)
    reference = period * (np.arange(len(errors)) + 0.5)
    o1, o2, early = np.full_like(time, vdd), np.full_like(time, vdd), np.zeros_like(time)
    for edge, error in zip(reference, errors):
        delay = 20e-12 - tau * math.log(abs(error - offset) / 1e-12)
        falling = np.clip((time - edge - delay) / 40e-12 + 0.5, 0, 1) * ((time > edge) & (time < edge + 4e-9))
        if error < offset:
            o1 = o1 - vdd * falling
        else:
            o2 = o2 - vdd * falling
        early = np.where(time > edge + delay + 50e-12, float(error < offset) * vdd, early)
    wave = {"time": time, model.DETECTOR[0]: o1, model.DETECTOR[1]: o2, "v(early)": early}
    return wave, reference


@pytest.mark.parametrize("offset", [-1.9e-12, 2.3e-12])
def test_offset_and_window(offset):
    errors = np.array([6, 3, 0, -3, -6, 2.5, 2, 1.5, 1, 0.5, -0.5, -1.5, -2.5]) * 1e-12 + offset + 0.2e-12
    tau = 8e-12
    wave, reference = detector_wave(errors, offset, tau)
    values, delays = model.decisions(wave, reference, 1.2, 3e-9)
    assert list(values) == [int(e < offset) for e in errors]
    found, gap = measure.decision_threshold(errors, values)
    assert found == pytest.approx(offset, abs=0.3e-12)
    window, regeneration = model.resolving_window(errors, delays, found, model.CAPTURE)
    assert regeneration == pytest.approx(tau, rel=0.15)
    assert window < 1e-100


def test_window_needs_slower_decisions():
    errors = np.array([2, 1, 0.5, -0.5, -1, -2]) * 1e-12
    delays = 50e-12 + np.abs(errors) * 5
    with pytest.raises(measure.MeasureError):
        model.resolving_window(errors, delays, 0.0, model.CAPTURE)


def test_no_decision_fails():
    wave, reference = detector_wave([1e-12, -1e-12], 0.0, 8e-12)
    wave[model.DETECTOR[0]] = np.full_like(wave["time"], 1.2)
    wave[model.DETECTOR[1]] = np.full_like(wave["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        model.decisions(wave, reference, 1.2, 3e-9)


# DCO PLAN AND STEPS

def test_unit_steps_known_levels():
    # a high line raises the frequency by these steps, and every unit switched on lowers it
    fine, half, prop, reference = 0.27e6, 0.133e6, 0.145e6, 3.9979e9
    low, high = reference + 8 * fine, reference - 8 * fine
    steps = model.unit_steps(low, high, reference, reference - half, reference - prop, reference)
    assert steps["dco_fine_hz"] == pytest.approx(fine, rel=1e-3)
    assert steps["dco_half_hz"] == pytest.approx(half, rel=1e-6)
    assert steps["dco_prop_hz"] == pytest.approx(prop, rel=1e-6)
    assert steps["dco_fine_ref_hz"] == pytest.approx(reference)


def test_unit_steps_of_lines_that_follow_the_bits():
    fine, half, prop, reference = -0.27e6, -0.133e6, -0.145e6, 3.9979e9
    low, high = reference - 8 * fine, reference + 8 * fine
    steps = model.unit_steps(low, high, reference, reference + half, reference + prop, reference, inverted=False)
    assert steps["dco_fine_hz"] == pytest.approx(fine, rel=1e-3)
    assert steps["dco_half_hz"] == pytest.approx(half, rel=1e-6)
    assert steps["dco_prop_hz"] == pytest.approx(prop, rel=1e-6)


def test_unit_steps_swapped_order_changes_sign():
    reference = 3.9979e9
    steps = model.unit_steps(reference + 2.16e6, reference - 2.16e6, reference, reference, reference, reference)
    assert steps["dco_fine_hz"] > 0
    steps = model.unit_steps(reference - 2.16e6, reference + 2.16e6, reference, reference, reference, reference)
    assert steps["dco_fine_hz"] < 0


def test_band_table_from_the_top_of_each_band():
    steps = {"dco_fine_hz": 0.27e6, "dco_half_hz": 0.135e6, "dco_prop_hz": 0.14e6, "dco_fine_ref_hz": 4.0e9}
    table = model.band_table({36: 4.0173e9, 37: 4.0088e9}, steps)
    for band, top in ((36, 4.0173e9), (37, 4.0088e9)):
        # every unit off is every line high: 64 fine lines, half and prop
        assert model_run.dco_hz(dict(steps, dco_band=table), band, 64, 1, 1) == pytest.approx(top, abs=1.0)
        assert top - table[band] == pytest.approx(17.555e6, rel=0.01)


def test_band_points_dwell():
    points = model.band_points([0, 32, 40, 63, 37])
    assert [point[3] for point in points] == [model.START_DWELL] + [model.BAND_ON_DWELL] * 3 + [model.BAND_OFF_DWELL]
    assert all(point[1:3] == (0, 0) for point in points)


def test_dco_points_schedule():
    points = model.dco_points()
    bands = [points[index][0] for index in model.band_indices(points)]
    assert bands == model.DCO_BANDS
    assert not any(model.slow_change(before[0], after[0]) for before, after in zip(points, points[1:]))
    high = 2 * model.STEP_CODE
    assert [point[1:3] for point in points if point[1:3] != (0, 0)] == [(high - 32, 0), (high, 0), (high, 0),
                                                                        (high + 1, 0), (high, 1), (high, 0)]
    assert all(point[0] == model.STEP_BAND for point in points if point[1:3] != (0, 0))
    assert points[0][3] == model.START_DWELL
    assert points[1][3] == model.BIT5_ON_DWELL
    assert sum(point[3] for point in points) == pytest.approx(42e-9)


def table(shift):
    """Bands 7 MHz apart with every line low, band 36 at its lock code 32 before the shift."""
    return {band: 3.99104e9 + 7.0e6 * (36 - band) + shift for band in model.DCO_BANDS}


STEPS = {"dco_fine_hz": 0.27e6, "dco_half_hz": 0.135e6, "dco_prop_hz": 0.14e6, "dco_fine_ref_hz": 4.0e9}


@pytest.mark.parametrize("shift", [-10e6, 0.0, 10e6])
def test_lock_band_in_the_deck(shift):
    assert model.unmeasured_lock_band(table(shift), STEPS) is None


@pytest.mark.parametrize("shift, expected", [(-30e6, 32), (45e6, 42)])
def test_lock_band_outside_the_deck(shift, expected):
    assert model.unmeasured_lock_band(table(shift), STEPS) == expected


@pytest.mark.parametrize("fall, expected", [(14e-9, (2e-9, False, 8e-9)), (7e-9, (3e-9, False, 7e-9)),
                                            (10e-9, (2e-9, True, 12e-9)), (16e-9, (4e-9, False, 6e-9))])
def test_reference_start_copies_probe_phase(fall, expected):
    delay, start_high, moment = model.reference_start(fall, 6e-9, 8e-9)
    assert (delay, start_high, moment) == pytest.approx(expected, abs=1e-18)
    first_fall = delay if start_high else delay + 4e-9
    assert (first_fall - fall) % 8e-9 == pytest.approx(0, abs=1e-18) or \
        (first_fall - fall) % 8e-9 == pytest.approx(8e-9, abs=1e-18)


def test_unit_steps_steady_drift_taken_out():
    reference, drift, half, prop = 3.9979e9, -2.4e3, 0.133e6, 0.145e6
    levels = [reference + 2.16e6, reference - 2.16e6, reference, reference + drift - half,
              reference + 2 * drift - prop, reference + 3 * drift]
    steps = model.unit_steps(*levels)
    assert steps["dco_half_hz"] == pytest.approx(half, abs=1.0)
    assert steps["dco_prop_hz"] == pytest.approx(prop, abs=1.0)


def test_settling_fast_transit_stays_bounded():
    # the cycle after the switch's own is still 2 MHz off, the next 0.17 MHz, the rest settled
    switch, before, after = 2e-9, 3.9958e9, 3.9916e9
    rising = list(np.arange(0, switch, 1 / before)) + [switch + 0.8 / before]
    for excess in [2.0e6, 0.17e6] + [0.0] * 20:
        rising.append(rising[-1] + 1 / (after + excess))
    result = model.settling(np.array(rising), switch, before, after, rising[-1])
    assert 0 <= result["share"] <= 1
    assert result["equivalent"] < model.CODE_DWELL / 6


def test_settling_drift_bounded_by_window():
    switch, before, after = 2e-9, 4.0022e9, 3.9979e9
    time, signal = tank(lambda t: np.where(t > switch, after + 5e3 * (t - switch) / 1e-9, before), 5e-9)
    rising, _ = edges(time, signal)
    result = model.settling(rising, switch, before, after, time[-1])
    assert result["tau"] <= time[-1] - switch
    assert result["equivalent"] < 30e-12


# NOISE BUDGET

def found(**change):
    params = {"bbpd_sigma_s": 0.7e-12, "refbuf_sigma_s": 0.3e-12, "dco_jitter_s": 0.15e-12, "dco_flicker_hz": 3e5}
    params.update(change)
    return {"params": params, "figures": {"budget.dco_rms_ps": 0.4}}


def test_budget_missing_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "budget", None)
    with pytest.raises(model.ModelBenchError, match="noise budget cannot be imported"):
        model.noise_budget()


def test_bench_without_the_budget_stops_at_once(tmp_path):
    # The budget is hidden even once it is built. The corner's variables are removed, so that a
    # bench that did not stop at the import still runs no deck.
    script = ("import runpy, sys; sys.modules['budget'] = None; sys.argv = ['bench/model.py']; "
              "runpy.run_path('bench/model.py', run_name='__main__')")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("model: the noise budget cannot be imported")


def test_budget_noise_taken():
    entries = model.noise_params(found())
    assert entries["dco_jitter_s"] == 0.15e-12
    assert entries["bbpd_sigma_s"] == 0.7e-12


@pytest.mark.parametrize("change", [{"dco_jitter_s": None}, {"bbpd_sigma_s": math.nan}, {"refbuf_sigma_s": -1e-13},
                                    {"dco_flicker_hz": "3e5"}])
def test_budget_bad_noise_fails(change):
    result = found(**change)
    for name, value in change.items():
        if value is None:
            del result["params"][name]
    with pytest.raises(model.ModelBenchError, match="noise budget gave"):
        model.noise_params(result)


@pytest.mark.parametrize("result", [{"params": found()["params"]}, {"figures": {}}, None])
def test_budget_result_without_its_parts_fails(result):
    with pytest.raises(model.ModelBenchError):
        model.noise_params(result)


def test_figures_printed_without_the_prefix(capsys):
    model.print_figures({"model.rj_rms_ps": 1.23456789, "budget.dco_jitter_fs": 150.0, "model.dj_positions": 24,
                         "model.rj_label": "estimate"})
    assert capsys.readouterr().out.splitlines() == ["rj_rms_ps = 1.23457", "budget_dco_jitter_fs = 150",
                                                    "dj_positions = 24", "model rj_label: estimate"]


@pytest.mark.parametrize("value", [None, [1.2], {"ps": 1.2}])
def test_figure_that_is_no_number_nor_label_fails(value):
    with pytest.raises(model.ModelBenchError, match="neither a number nor a label"):
        model.print_figures({"model.rj_rms_ps": value})


# SUPPLY PUSHING

RUN = {"header": "header.sp", "netlist": "netlist.sp", "dir": Path("."), "vdd": 1.2}


def elements(deck):
    """Every element line of a deck with its continuation lines joined, by name."""
    joined = []
    for line in deck.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += line[1:]
        elif line and not line.startswith(("*", ".")):
            joined.append(line)
    return {line.split()[0]: line.split() for line in joined[1:]}


def core_ports():
    header = []
    for line in (ROOT / "analog/core.sp").read_text().splitlines():
        if line.startswith(".subckt") or (header and line.startswith("+")):
            header += line.lstrip("+").split()
        elif header:
            break
    return header[2:]


def test_push_deck_steps_every_analog_block_and_the_code_lines():
    deck, stop = model.push_deck(RUN)
    parts = elements(deck)
    assert stop == pytest.approx(14e-9)

    # every block of the core on the analog pin, nothing on the corner's vdd
    pins = dict(zip(core_ports(), parts["xcore"][1:-1]))
    assert pins["vdd"] == "vdd_analog" and pins["vss"] == "0"
    blocks = {"xrefbuf", "xbbpd", "xbias", "xdco", "xdiv2", "xc2c_q", "xtspc16", "xc2c_i", "xobuf"}
    inside = elements("title\n" + (ROOT / "analog/core.sp").read_text().split(".ends")[0].split("\n", 1)[1])
    powered = {name for name, words in inside.items() if "vdd" in words}
    assert blocks <= powered
    assert not any("vdd" in words for words in parts.values())
    assert [name for name, words in parts.items() if "vdd_analog" in words] == ["xcore", "rsupply"]

    # the source steps, the analog pin behind 1 ohm, every high line on the source
    assert parts["vsupply"][1:3] == ["vdd_logic", "0"]
    assert " ".join(parts["vsupply"][3:]) == "pwl(0 1.14 8e-09 1.14 9e-09 1.26)"
    assert parts["rsupply"][1:] == ["vdd_logic", "vdd_analog", "1.0"]
    high = {words[2] for name, words in parts.items() if name.startswith("rcode_") and words[1] == "vdd_logic"}
    low = {words[2] for name, words in parts.items() if name.startswith("rcode_") and words[1] == "0"}
    assert high == {"band2", "band5", "half", "prop", "bias_en", "dco_en"} | {f"fine{i}" for i in range(24, 64)}
    assert low == {"band0", "band1", "band3", "band4"} | {f"fine{i}" for i in range(24)}

    # div_rstn through a kit buffer on the source, released after the operating point
    assert parts["xrstn"][1:] == ["div_rstn", "rstn_logic", "vdd_logic", "0", "sg13g2_buf_1"]
    assert " ".join(parts["vrstn"][3:]) == "pwl(0 0 2e-10 0 2.3e-10 1.14 8e-09 1.14 9e-09 1.26)"


def test_push_deck_settled_run_holds_the_high_supply():
    deck, stop = model.push_deck(RUN, settled=True)
    parts = elements(deck)
    assert stop == pytest.approx(8e-9)
    assert parts["vsupply"][1:] == ["vdd_logic", "0", "1.26"]
    assert " ".join(parts["vrstn"][3:]) == "pwl(0 0 2e-10 0 2.3e-10 1.26)"
    assert "write push_settled.raw" in deck
    assert model.stepped_codes(36, 48) == [line for line in deck.splitlines() if line.startswith("rcode_")]


def supply(time, low, high, start=8e-9, ramp=1e-9):
    return low + (high - low) * np.clip((time - start) / ramp, 0, 1)


def push_wave(frequency_of, analog, logic, stop=14e-9):
    """A tank whose frequency follows frequency_of, and both supplies as functions of time."""
    time, signal = tank(frequency_of, stop + 0.1e-9)
    return {"time": time, "v(xcore.tp)": 0.8 + signal / 2, "v(xcore.tn)": 0.8 - signal / 2,
            "v(vdd_analog)": analog(time), "v(vdd_logic)": logic(time)}


def push_pair(before, after, settled, analog=(1.137, 1.256), logic=(1.14, 1.26), step_stop=14e-9, settled_stop=8e-9):
    """A step run ramping from before to after over 8 to 9 ns, and a run held at settled."""
    step = push_wave(lambda t: supply(t, before, after), lambda t: supply(t, *analog),
                     lambda t: supply(t, *logic), step_stop)
    held = push_wave(lambda t: np.full_like(t, settled), lambda t: np.full_like(t, analog[1]),
                     lambda t: np.full_like(t, logic[1]), settled_stop)
    return step, held


@pytest.mark.parametrize("before, after, settled", [(4.0100e9, 4.0070e9, 4.0082e9), (4.0070e9, 4.0100e9, 4.0088e9)])
def test_pushing_of_a_known_step(before, after, settled):
    result = model.pushing(*push_pair(before, after, settled))
    assert result["dco_push_hz_per_v"] == pytest.approx((after - before) / 0.119, rel=0.01)
    assert result["settled_hz_per_v"] == pytest.approx((settled - before) / 0.119, rel=0.01)
    assert result["before"] == pytest.approx(before, rel=1e-6)
    assert result["after"] == pytest.approx(after, rel=1e-6)
    assert result["settled"] == pytest.approx(settled, rel=1e-6)
    assert result["low"] == pytest.approx(1.137, abs=1e-4) and result["high"] == pytest.approx(1.256, abs=1e-4)
    assert abs(result["drift"]) < 20e3


def test_pushing_reads_the_window_that_ends_5_ns_after_the_ramp():
    """After the ramp the frequency keeps falling by 2 MHz a ns, so the reading lands at the
    middle of the window that is read (13 ns)."""
    def frequency(t):
        return 4.01e9 - 2e6 * np.clip(t - 9e-9, 0, None) * 1e9
    step = push_wave(frequency, lambda t: supply(t, 1.14, 1.26), lambda t: supply(t, 1.14, 1.26))
    _, held = push_pair(4.01e9, 4.0e9, 4.0e9)
    result = model.pushing(step, held)
    assert result["after"] == pytest.approx(4.01e9 - 8e6, abs=0.2e6)
    assert result["drift"] == pytest.approx(-4e6, abs=0.2e6)


def test_pushing_without_a_supply_step_fails():
    with pytest.raises(measure.MeasureError, match="analog supply of the step run"):
        model.pushing(*push_pair(4.01e9, 4.008e9, 4.008e9, analog=(1.14, 1.16)))


def test_pushing_with_the_code_lines_held_fails():
    with pytest.raises(measure.MeasureError, match="code lines did not step"):
        model.pushing(*push_pair(4.01e9, 4.008e9, 4.008e9, logic=(1.2, 1.2)))


def test_pushing_settled_at_the_low_supply_fails():
    step, _ = push_pair(4.01e9, 4.008e9, 4.008e9)
    _, low = push_pair(4.01e9, 4.008e9, 4.008e9, analog=(1.137, 1.137), logic=(1.14, 1.14))
    with pytest.raises(measure.MeasureError, match="settled run"):
        model.pushing(step, low)


@pytest.mark.parametrize("which, stop", [("step", 12e-9), ("settled", 6e-9)])
def test_pushing_of_a_short_run_fails(which, stop):
    pair = push_pair(4.01e9, 4.008e9, 4.008e9, **{f"{which}_stop": stop})
    with pytest.raises(measure.MeasureError, match=f"{which} run stopped"):
        model.pushing(*pair)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_pushing_of_a_garbled_run_fails(garble):
    step, held = push_pair(4.01e9, 4.008e9, 4.008e9)
    if garble == "missing":
        del step["v(vdd_logic)"]
    else:
        held["v(xcore.tn)"][1000] = np.nan
    with pytest.raises(measure.MeasureError, match="no finite"):
        model.pushing(step, held)
