import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from budget import combine, sources  # noqa: E402

BOLTZMANN_KELVIN = 1.380649e-23 * 300.15
CARRIER = 4e9
REFERENCE = 125e6


# ISF PHASE NOISE

def weighted_raw(phase, amplitude, current_density):
    """A noise plot as the core runs write it: one pair device whose white current density is
    weighted by a sine ISF at the bias point, plus a bench resistor."""
    gain = amplitude * math.sin(phase) * sources.GAIN_SCALE
    frequency = np.geomspace(1e3, 2e10, 74)
    device = np.full_like(frequency, gain ** 2 * current_density)
    bench = np.full_like(frequency, 1e-40)
    return {"frequency": frequency, "inoise_spectrum": device,
            "onoise_n.xdco.xmn1.nsg13_lv_nmos": device, "onoise_n.xdco.xmn1.nsg13_lv_nmos_idid": device,
            "onoise_rcode_band0": bench, "onoise_rcode_band0_thermal": bench, "onoise_spectrum": device + bench}


def test_sine_isf_with_white_noise_matches_closed_form():
    amplitude = 3e11                          # rad/C
    current = 4 * BOLTZMANN_KELVIN * 20e-3    # A^2/Hz of a 20 mS channel
    phases = 2 * math.pi * np.arange(16) / 16
    white = sources.core_white([weighted_raw(phase, amplitude, current) for phase in phases], CARRIER)
    assert white["bench"] < 1e-6 * white["pairs"]
    offset = 1e6
    measured = sources.isf_phase_noise(offset, white["pairs"])
    # Gamma_rms^2 / q_max^2 = amplitude^2 / 2 for a sine; L = Gamma_rms^2 i^2 / (2 q_max^2 dw^2)
    closed = (amplitude ** 2 / 2) * current / (2 * (2 * math.pi * offset) ** 2)
    assert measured == pytest.approx(closed, rel=1e-9)


def test_phase_noise_falls_as_inverse_square_of_offset():
    assert sources.isf_phase_noise(2e6, 1.0) == pytest.approx(sources.isf_phase_noise(1e6, 1.0) / 4)


def test_coherent_flicker_keeps_only_the_cycle_mean():
    phases = 2 * math.pi * np.arange(16) / 16
    mean, swing = 2e10, 3e11
    gains_p = mean + swing * np.cos(phases)
    gains_n = mean + swing * np.cos(phases + math.pi)
    density = 1e-20
    # a device into tp alone, then one from tp to tn, which the sum run shows as opposite signs
    alone = [({"xdco.xmn1": density}, {}, {"xdco.xmn1": density}) for _ in phases]
    across = [({"xdco.xmn1": density}, {"xdco.xmn1": density}, {"xdco.xmn1": 0.0}) for _ in phases]
    assert sources.coherent_flicker(alone, gains_p, gains_n)["pairs"] == pytest.approx(
        mean ** 2 * density * sources.FLICKER_HZ, rel=1e-9)
    assert sources.coherent_flicker(across, gains_p, gains_n)["pairs"] == pytest.approx(0.0, abs=1e-6)


def test_kicks_recover_a_known_isf():
    period = 250e-12
    step = 2e-12
    time = np.arange(0, 12e-9, step)
    kicks = [3e-9 + 0.8e-9 * k + period * ((k * 0.618034) % 1) for k in range(10)]

    def isf(phase):
        return 1e-2 * np.sin(phase) + 2e-3

    phase = 2 * math.pi * time / period
    expected, shifted = [], 0.0
    for moment in kicks:
        kick_phase = (2 * math.pi * moment / period + shifted) % (2 * math.pi)
        expected.append(kick_phase)
        shifted += isf(kick_phase)
        phase = phase + np.where(time > moment, isf(kick_phase), 0.0)
    wave = np.sin(phase)
    rising = sources.crossings(time, wave)
    falling = sources.crossings(time, wave, rising=False)
    phases, shifts = sources.kick_response(rising, falling, kicks, 0.2e-9, 1e-9, kicks[-1] + 0.8e-9)
    assert phases == pytest.approx(expected, abs=1e-4)
    assert shifts == pytest.approx(isf(np.array(expected)), abs=2e-4)


def test_fourier_fit_returns_the_series():
    phases = np.linspace(0, 2 * math.pi, 25, endpoint=False) + 0.1
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = sources.fourier_fit(phases, values, 3)
    assert coefficients[:5] == pytest.approx([1.0, 2.0, 0.0, 0.0, -0.5], abs=1e-9)
    with pytest.raises(sources.BudgetError):
        sources.fourier_fit(phases[:6], values[:6], 3)


def test_a_gap_in_the_kick_phases_fails():
    with pytest.raises(sources.BudgetError):
        sources.spread_check(np.linspace(0, 3, 20))
    sources.spread_check(np.linspace(0, 2 * math.pi, 20, endpoint=False))


# PERIOD JITTER

def test_period_jitter_from_phase_noise_and_back():
    # -100 dBc/Hz at 1 MHz from 4 GHz: sigma^2 = 1e-10 (1e6)^2 8e-9 / (4e9)^2
    sigma = sources.period_jitter_s(1e-10, 1e6, CARRIER, REFERENCE)
    assert sigma == pytest.approx(math.sqrt(5e-26), rel=1e-12)
    assert sources.phase_noise_from_period_jitter(sigma, 1e6, CARRIER, REFERENCE) == pytest.approx(1e-10, rel=1e-12)
    # the same white FM read at twice the offset
    assert sources.period_jitter_s(0.25e-10, 2e6, CARRIER, REFERENCE) == pytest.approx(sigma, rel=1e-12)


def test_flicker_corner():
    assert sources.flicker_corner_hz(10.0, 2e6) == pytest.approx(2e5)
    assert sources.flicker_corner_hz(10.0, 0.0) == 0.0
    with pytest.raises(sources.BudgetError):
        sources.flicker_corner_hz(0.0, 1.0)


def test_white_and_flicker_fit():
    frequency = np.geomspace(1e3, 1e8, 51)
    white, flicker = sources.white_flicker(frequency, 3e-20 + 6e-14 / frequency, (1e3, 1e8))
    assert white == pytest.approx(3e-20, rel=1e-6)
    assert flicker == pytest.approx(6e-14, rel=1e-6)


# LOOP SHAPING

def test_flat_spectrum_through_first_order_high_pass():
    corner = 4e6
    level = 1e-12
    offset = np.geomspace(1e4, 62.5e6, 20000)
    density = level * offset ** 2 / (offset ** 2 + corner ** 2)
    area = level * ((offset[-1] - offset[0]) - corner * (math.atan(offset[-1] / corner) - math.atan(offset[0] / corner)))
    expected = math.sqrt(area) / (2 * math.pi * CARRIER)
    assert combine.rms_jitter_s(density, offset, CARRIER) == pytest.approx(expected, rel=1e-4)


PARAMS = {"ref_hz": REFERENCE, "divide": 32, "dco_fine_hz": -263.4e3, "dco_fine_ref_hz": 3.99e9,
          "dco_half_hz": -135e3, "dco_prop_hz": -139e3}
FIGURES = {"model.sigma_trk_ps": 0.26, "model.dj_pp_ps": 1.8}


def found_with(white=0.0, flicker=0.0, tail=1e-40, refbuf=0.0, bbpd=0.0):
    frequency = np.geomspace(1e3, 1e8, 51)
    return {"corner": "test", "dco_core": {"white": white, "flicker": flicker},
            "dco_tail": {"frequency": frequency.tolist(), "current": np.full_like(frequency, tail).tolist(),
                         "sensitivity": -5e10},
            "timing": {"refbuf": refbuf, "bbpd": bbpd}, "figures": {}}


def expected_jitter_ps(density, weight):
    offset = np.geomspace(*combine.BAND, combine.GRID_POINTS)
    runner = combine.model_run()
    proportional, integral = runner.gear_gains_hz(PARAMS, "trk")
    loop = runner.open_loop(offset, REFERENCE, 32 * REFERENCE, 0.26e-12, proportional, integral)
    shape = np.abs(1 / (1 + loop)) ** 2 if weight == "high" else np.abs(loop / (1 + loop)) ** 2
    return combine.rms_jitter_s(density(offset) * shape, offset, 32 * REFERENCE) * 1e12


def test_dco_goes_through_the_high_pass_and_the_reference_through_the_low_pass(tmp_path):
    result = combine.jitter(found_with(white=100.0, refbuf=50e-15), PARAMS, FIGURES, tmp_path)
    core = expected_jitter_ps(lambda f: 100.0 / (2 * math.pi * f) ** 2, "high")
    edge = expected_jitter_ps(lambda f: (2 * math.pi * 4e9) ** 2 * 2 * (50e-15) ** 2 / REFERENCE + 0 * f, "low")
    assert result["model.rj_dco_core_ps"] == pytest.approx(core, rel=1e-9)
    assert result["model.rj_refbuf_ps"] == pytest.approx(edge, rel=1e-9)
    assert result["model.rj_bbpd_ps"] == 0.0
    assert result["model.rj_rms_ps"] == pytest.approx(math.hypot(core, edge, result["model.rj_dco_tail_ps"]), rel=1e-9)
    assert result["model.dj_rms_ps"] == pytest.approx(1.8 / math.sqrt(12))
    assert result["model.tj_rms_ps"] == pytest.approx(math.hypot(result["model.rj_rms_ps"], 1.8 / math.sqrt(12)))
    assert "estimate" in result["model.rj_label"] and "estimate" in result["model.tj_label"]
    record = json.loads((tmp_path / "budget.json").read_text())
    assert set(record["locked_dbc"]) == set(combine.SOURCES)
    assert "estimate" in record["label"]


def test_tail_noise_is_frequency_noise():
    found = found_with(tail=1e-22)
    offset = np.array([1e4, 1e6, 62.5e6])
    # L = K^2 S / (2 f^2): 2.5e21 1e-22 / (2e12) at 1 MHz
    assert combine.tail_phase(found, offset)[1] / 2 == pytest.approx(25e20 * 1e-22 / 2e12, rel=1e-9)


# EDGE REFERRAL

def test_referral_by_a_known_slope():
    frequency = np.geomspace(1e3, 1e9, 400)
    density = np.full_like(frequency, 4e-16)     # V^2/Hz at the output
    kept = frequency >= 1e4
    volts = math.sqrt(np.trapezoid(density[kept], frequency[kept])) / 10.0
    assert sources.referred_sigma_s(density, frequency, 10.0, 4e9) == pytest.approx(volts / 4e9, rel=1e-12)
    # a slope twice as steep halves the jitter
    assert sources.referred_sigma_s(density, frequency, 10.0, 8e9) == pytest.approx(volts / 8e9, rel=1e-12)


def test_edge_slope_and_edge_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((time - 0.2e-9) * 4e9, 0, 1.2)
    assert sources.edge_slope(time, ramp, 0.6) == pytest.approx(4e9, rel=1e-6)
    assert sources.edge_slope(time, 1.2 - ramp, 0.6, rising=False) == pytest.approx(4e9, rel=1e-6)
    assert sources.edge_time_10_90(time, ramp, 0.0, 1.2) == pytest.approx(0.8 * 0.3e-9, rel=1e-3)
    slower = np.clip(1.2 - (time - 0.2e-9) * 2e9, 0, 1.2)
    assert sources.edge_time_10_90(time, slower, 0.0, 1.2, rising=False) == pytest.approx(0.8 * 0.6e-9, rel=1e-3)
    with pytest.raises(sources.BudgetError):
        sources.edge_slope(time, np.zeros_like(time), 0.6)


# WORST SOURCE

def test_largest_source_in_both_orders():
    assert combine.largest({"dco_core": 0.3, "refbuf": 0.1}) == "dco_core"
    assert combine.largest({"refbuf": 0.1, "dco_core": 0.3}) == "dco_core"
    assert combine.largest({"bbpd": 0.5, "dco_tail": 0.2}) == "bbpd"
    with pytest.raises(combine.CombineError):
        combine.largest({"bbpd": math.nan, "dco_tail": 0.2})


def test_rms_of_the_limit_cycle():
    assert combine.limit_cycle_rms_ps({"model.dj_pp_ps": 3.0})[0] == pytest.approx(3.0 / math.sqrt(12))
    assert combine.limit_cycle_rms_ps({"model.dj_pp_ps": 3.0, "model.dj_rms_ps": 0.7})[0] == 0.7
    with pytest.raises(combine.CombineError):
        combine.limit_cycle_rms_ps({})


# DECK OUTPUT

def test_noise_groups_of_a_real_plot():
    raw = sources.read({"dir": CASES}, "budget_noise_resistors.raw")
    frequency, sums, total = sources.noise_groups(raw, [("first", r"^r1$"), ("rest", r"")])
    # r1 = 1k and r2 = 2k from in to out: 4kT/R1 into the 667 ohm of both in parallel
    assert sums["first"][0] == pytest.approx(4 * 1.380649e-23 * 300.15 / 1e3 * (2e3 / 3) ** 2, rel=1e-3)
    assert sums["first"] + sums["rest"] == pytest.approx(total)


def test_instance_paths():
    assert sources.instance_path("n.xdco.xmn1.nsg13_lv_nmos") == "xdco.xmn1"
    assert sources.instance_path("r.xcoil.rs") == "xcoil.rs"
    assert sources.instance_path("n.xrstep.nr1") == "xrstep"
    assert sources.instance_path("rcode_band0") == "rcode_band0"


def test_missing_or_garbled_output_fails(tmp_path):
    run = {"dir": CASES}
    with pytest.raises(sources.BudgetError):
        sources.read(run, "budget_noise_truncated.raw")
    with pytest.raises(sources.BudgetError):
        sources.read(run, "budget_no_such_file.raw")
    with pytest.raises(sources.BudgetError):
        sources.noise_groups(sources.read(run, "budget_noise_no_total.raw"))
    raw = sources.read(run, "budget_noise_resistors.raw")
    raw["onoise_r1"] = raw["onoise_r1"] * 2
    with pytest.raises(sources.BudgetError):
        sources.noise_groups(raw)
    plain = {name: values for name, values in sources.read(run, "budget_noise_resistors.raw").items()
             if not name.endswith("_1overf")}
    with pytest.raises(sources.BudgetError):
        sources.flicker_vectors(plain)


def test_edges_missing_from_a_window_fail():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.sin(2 * math.pi * 4e9 * time)
    rising = sources.crossings(time, wave)
    falling = sources.crossings(time, wave, rising=False)
    sources.window_fit(rising, falling, 0.1e-9, 1.9e-9)
    with pytest.raises(sources.BudgetError):
        sources.window_fit(np.delete(rising, 3), falling, 0.1e-9, 1.9e-9)
    with pytest.raises(sources.BudgetError):
        sources.window_fit(rising, falling, 0.1e-9, 0.2e-9)


def test_combine_fails_without_its_inputs(tmp_path):
    with pytest.raises(combine.CombineError):
        combine.jitter(found_with(white=1.0), PARAMS, {"model.dj_pp_ps": 1.8}, tmp_path)
    with pytest.raises(combine.CombineError):
        combine.jitter(found_with(white=1.0), PARAMS, {"model.sigma_trk_ps": 0.26}, tmp_path)
    broken = found_with(white=1.0)
    broken["dco_tail"]["current"] = broken["dco_tail"]["current"][:-3]
    with pytest.raises(combine.CombineError):
        combine.jitter(broken, PARAMS, FIGURES, tmp_path)
    missing = found_with(white=1.0)
    del missing["timing"]
    with pytest.raises(combine.CombineError):
        combine.jitter(missing, PARAMS, FIGURES, tmp_path)

