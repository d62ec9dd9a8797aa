import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import spectrum  # noqa: E402
import spur  # noqa: E402

VDD = 1.2
CARRIER_HZ = 2e9
MODULATION_HZ = 125e6
PERIOD = 1 / MODULATION_HZ
EDGE = 20e-12
START = 4e-9
STOP = START + 16 * PERIOD
CASES = Path(__file__).resolve().parent / "cases"


def ngspice_grid(stop, seed=3):
    """Time points of uneven spacing, 0.5 to 2.5 ps apart, as the transistor decks write them."""
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2.5e-12, int(stop / 1.5e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(carrier_hz=CARRIER_HZ, phase_index=0.0, am_index=0.0, modulation_hz=MODULATION_HZ, stop=STOP + 1e-9):
    """A 2 GHz square wave from 0 to VDD with tanh edges of about EDGE, phase modulated by
    phase_index*sin and amplitude modulated by am_index*cos at modulation_hz. Returns the
    wave and its rising edges."""
    time = ngspice_grid(stop)
    angle = 2 * np.pi * carrier_hz * time + phase_index * np.sin(2 * np.pi * modulation_hz * time)
    steepness = 2 * np.pi * carrier_hz * EDGE / 2
    level = 0.5 * (1 + np.tanh(np.cos(angle) / steepness * 1.5))
    level *= 1 + am_index * np.cos(2 * np.pi * modulation_hz * time)
    wave = {"time": time, "v(clk_out)": VDD * level}
    return wave, measure.crossings(time, wave["v(clk_out)"], VDD / 2)


def expected(phase_index, am_index):
    """Upper and lower sideband at the fundamental in dBc, from the Bessel expansion of the
    phase modulation and the product with the amplitude modulation."""
    carrier = jv(0, phase_index)
    upper = jv(1, phase_index) + am_index / 2 * (jv(0, phase_index) + jv(2, phase_index))
    lower = -jv(1, phase_index) + am_index / 2 * (jv(0, phase_index) + jv(2, phase_index))
    return 20 * np.log10(abs(upper) / carrier), 20 * np.log10(abs(lower) / carrier)


def indices(upper_dbc, lower_dbc):
    """Phase and amplitude index that give the two sidebands to first order."""
    upper, lower = 10 ** (upper_dbc / 20), 10 ** (lower_dbc / 20)
    return upper - lower, upper + lower


def read(wave, edges):
    return spectrum.sidebands(wave["time"], wave["v(clk_out)"], edges, [MODULATION_HZ], START, STOP)


# KNOWN SIDEBANDS

@pytest.mark.parametrize("upper_dbc, lower_dbc", [(-40, -60), (-60, -40)])
def test_unequal_sidebands_read_within_half_db(upper_dbc, lower_dbc):
    phase_index, am_index = indices(upper_dbc, lower_dbc)
    wave, edges = square(phase_index=phase_index, am_index=am_index)
    bands = read(wave, edges)
    want_upper, want_lower = expected(phase_index, am_index)
    assert abs(want_upper - upper_dbc) < 0.2 and abs(want_lower - lower_dbc) < 0.2
    assert bands["upper"][MODULATION_HZ] == pytest.approx(want_upper, abs=0.5)
    assert bands["lower"][MODULATION_HZ] == pytest.approx(want_lower, abs=0.5)
    assert spectrum.worst(bands["upper"][MODULATION_HZ], bands["lower"][MODULATION_HZ]) == pytest.approx(-40, abs=0.5)


def test_pure_phase_modulation_gives_equal_sidebands():
    wave, edges = square(phase_index=0.02)
    bands = read(wave, edges)
    want, _ = expected(0.02, 0.0)
    assert bands["upper"][MODULATION_HZ] == pytest.approx(want, abs=0.5)
    assert bands["lower"][MODULATION_HZ] == pytest.approx(want, abs=0.5)


@pytest.mark.parametrize("offset_hz", [1.37e6, -2.9e6, 0.31e6])
def test_carrier_offset_does_not_move_the_sidebands(offset_hz):
    phase_index, am_index = indices(-40, -60)
    centred = read(*square(phase_index=phase_index, am_index=am_index))
    moved = read(*square(carrier_hz=CARRIER_HZ + offset_hz, phase_index=phase_index, am_index=am_index))
    assert moved["carrier_hz"] == pytest.approx(CARRIER_HZ + offset_hz, abs=2e3)
    for side in ("upper", "lower"):
        assert moved[side][MODULATION_HZ] == pytest.approx(centred[side][MODULATION_HZ], abs=0.2)


def test_twice_the_modulation_reads_6_db_more():
    small = read(*square(phase_index=0.005))
    large = read(*square(phase_index=0.01))
    for side in ("upper", "lower"):
        assert large[side][MODULATION_HZ] - small[side][MODULATION_HZ] == pytest.approx(6.02, abs=0.1)


def test_half_rate_tone_is_read_apart_from_the_reference_tone():
    time = ngspice_grid(STOP + 1e-9)
    half, full = 0.02, 0.002
    angle = (2 * np.pi * CARRIER_HZ * time + half * np.sin(2 * np.pi * MODULATION_HZ / 2 * time)
             + full * np.sin(2 * np.pi * MODULATION_HZ * time))
    signal = VDD * 0.5 * (1 + np.tanh(np.cos(angle) * 10))
    edges = measure.crossings(time, signal, VDD / 2)
    bands = spectrum.sidebands(time, signal, edges, [MODULATION_HZ, MODULATION_HZ / 2], START, STOP)

    # every product of the two Bessel series that lands on each offset, in units of 62.5 MHz
    def line(units):
        return sum(jv(k, half) * jv(n, full) for k in range(-8, 9) for n in range(-8, 9) if k + 2 * n == units)

    for units, offset in ((1, MODULATION_HZ / 2), (2, MODULATION_HZ)):
        want = 20 * np.log10(abs(line(units) / line(0)))
        assert bands["upper"][offset] == pytest.approx(want, abs=0.5)
        assert bands["lower"][offset] == pytest.approx(20 * np.log10(abs(line(-units) / line(0))), abs=0.5)
    assert bands["upper"][MODULATION_HZ / 2] == pytest.approx(-40, abs=0.1)


def test_worst_picks_the_larger_in_both_orders():
    assert spectrum.worst(-52.0, -47.5) == -47.5
    assert spectrum.worst(-47.5, -52.0) == -47.5


def test_ripple_reads_a_small_tone_on_a_large_level():
    time = ngspice_grid(STOP + 1e-9)
    supply = 1.19 - 2e-4 * time / STOP + 3e-4 * np.cos(2 * np.pi * MODULATION_HZ * time + 0.4) \
        + 1e-3 * np.cos(2 * np.pi * 4e9 * time)
    assert spectrum.ripple(time, supply, MODULATION_HZ, START, STOP) == pytest.approx(3e-4, rel=0.01)
    doubled = 1.19 + 6e-4 * np.cos(2 * np.pi * MODULATION_HZ * time)
    assert spectrum.ripple(time, doubled, MODULATION_HZ, START, STOP) == pytest.approx(6e-4, rel=0.01)


def test_bench_figures_from_a_synthetic_run():
    phase_index, am_index = indices(-60, -40)
    wave, _ = square(phase_index=phase_index, am_index=am_index)
    wave["v(vdd)"] = 1.19 + 1e-4 * np.sin(2 * np.pi * MODULATION_HZ * wave["time"])
    figures = spur.spur_figures(wave, VDD, START, STOP)
    want_upper, want_lower = expected(phase_index, am_index)
    assert figures["spur"] == pytest.approx(max(want_upper, want_lower), abs=0.5)
    assert figures["lower"] > figures["upper"]
    assert figures["ripple"] == pytest.approx(1e-4, rel=0.01)
    assert figures["floor"] < -80


# CODE PATTERN

def test_pattern_switches_a_thermometer_line_with_prop_against_half():
    (low_halves, low_prop), (high_halves, high_prop) = spur.pattern(34)
    assert divmod(low_halves, 2) == (33, 1) and low_prop == 0
    assert divmod(high_halves, 2) == (34, 0) and high_prop == 1
    low = 33 + 0.5 * 1 + 0.5 * low_prop
    high = 34 + 0.5 * 0 + 0.5 * high_prop
    assert (low + high) / 2 == 34 and high - low == 1


def test_schedule_alternates_from_the_first_edge():
    entries, prop = spur.schedule(20, 34, [10e-9, 18e-9, 26e-9])
    assert [halves for _, _, halves in entries] == [67, 68, 67, 68]
    assert prop == [0, 1, 0, 1]
    assert [moment for moment, _, _ in entries] == [0.0, 10e-9, 18e-9, 26e-9]


def test_static_schedule_holds_the_mean_code():
    entries, prop = spur.schedule(20, 34, [10e-9, 18e-9], static=True)
    assert entries == [(0.0, 20, 68)] and prop == [0]


@pytest.mark.parametrize("integer", [0, 64])
def test_pattern_needs_a_line_to_switch(integer):
    with pytest.raises(spur.SpurError):
        spur.pattern(integer)


def test_code_lags_against_the_nearest_edge():
    reference = np.array([2e-9, 10e-9, 18e-9])
    lags = spur.code_lags(reference[::-1] + np.array([3e-12, -1e-12, 2e-12]), reference)
    assert lags == pytest.approx([3e-12, -1e-12, 2e-12], abs=1e-15)


# MISSING OR GARBLED INPUT

def test_window_outside_the_run_fails():
    wave, edges = square(stop=STOP - 10e-9)
    with pytest.raises(spectrum.SpectrumError):
        read(wave, edges)


def test_lost_edge_fails():
    wave, edges = square()
    with pytest.raises(spectrum.SpectrumError):
        read(wave, np.delete(edges, 100))


def test_too_few_edges_fail():
    wave, edges = square()
    with pytest.raises(spectrum.SpectrumError):
        read(wave, edges[:2])


def test_not_finite_samples_fail():
    wave, edges = square()
    wave["v(clk_out)"][5000] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        read(wave, edges)


def test_time_that_steps_back_fails():
    wave, edges = square()
    wave["time"][3000], wave["time"][3001] = wave["time"][3001], wave["time"][3000]
    with pytest.raises(spectrum.SpectrumError):
        read(wave, edges)


def test_missing_signal_fails():
    wave = spur.read_wave(CASES / "spur_no_clk_out.raw")
    with pytest.raises(spur.SpurError):
        spur.spur_figures(wave, VDD, 0.0, 1e-9)


def test_garbled_raw_fails():
    with pytest.raises(spur.SpurError):
        spur.read_wave(CASES / "spur_garbled.raw")


def test_absent_raw_fails():
    with pytest.raises(spur.SpurError):
        spur.read_wave(CASES / "spur_absent.raw")


def test_flat_output_has_no_carrier():
    time = ngspice_grid(STOP + 1e-9)
    wave = {"time": time, "v(clk_out)": np.full(time.size, VDD), "v(vdd)": np.full(time.size, 1.19)}
    with pytest.raises(spectrum.SpectrumError):
        spur.spur_figures(wave, VDD, START, STOP)


# SUPPLY IMPEDANCE LOG

def test_impedance_log_is_read():
    values = spur.printed_values((CASES / "spur_ac_log.txt").read_text(), spur.IMPEDANCE)
    assert values["z_peak"] == pytest.approx(1.873608) and values["z_peak_at"] == pytest.approx(309.0295e6)
    assert values["z_4g"] == pytest.approx(0.8065023)


@pytest.mark.parametrize("name", ["spur_ac_log_missing.txt", "spur_ac_log_garbled.txt"])
def test_impedance_log_missing_or_garbled_fails(name):
    with pytest.raises(spur.SpurError):
        spur.printed_values((CASES / name).read_text(), spur.IMPEDANCE)


def test_decoupling_lines_come_from_the_section():
    text = "* OUTPUT\nxobuf a b vdd vss obuf\n\n* DECOUPLING\n* sized for the lead\nxc vss vdd vss vss nmos\n\n* WIRE ESTIMATES\nc1 a vss 1f\n"
    assert spur.decoupling_lines(text) == ["xc vss vdd vss vss nmos"]
    with pytest.raises(spur.SpurError):
        spur.decoupling_lines("* OUTPUT\nxobuf a b vdd vss obuf\n")


def test_core_holds_its_decoupling():
    lines = spur.decoupling_lines((Path(__file__).resolve().parent.parent / "analog/core.sp").read_text())
    assert len(lines) == 3 and all(line.startswith("x") for line in lines)
