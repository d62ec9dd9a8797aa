import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "dco_post.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))
import dco_post  # noqa: E402

STEP = 4e-12             # s, sample spacing of the synthetic waveforms
VDD = 1.2
START = 3e-9             # s, first code held before its window ends
HOLD = 0.9e-9            # s, every later code
UNIT_HOLD = 2.0e-9       # s, the half and prop codes and the plain codes between them


def gray(index):
    return index ^ (index >> 1)


def schedule():
    """Codes in the deck's order: Gray bands, alternating fine ends, then half and prop between plain codes."""
    codes = []
    for index in range(64):
        fine_first = index % 2
        codes.append((gray(index), fine_first, 0, 0))
        codes.append((gray(index), 1 - fine_first, 0, 0))
    band, fine = codes[-1][:2]
    codes += [(band, fine, 1, 0), (band, fine, 0, 0), (band, fine, 0, 1), (band, fine, 0, 0)]
    return codes


def write_run(path, codes, frequency_of, amplitude=0.4, common_mode=0.6, current=3e-3, first_offset=0.0,
              settle_of=None, hold=HOLD, tail=0.35, levels=None):
    """Writes a wrdata-style file of a sine whose frequency follows the code schedule. settle_of(k)
    gives the time constant with which code k approaches its frequency from the one before. The
    tail node rides 10 mV either side of its level at twice the frequency. levels maps a band to
    its own (common mode, tail level)."""
    durations = [START] + [UNIT_HOLD if code[2] or code[3] or k >= 127 else hold
                           for k, code in enumerate(codes[1:], start=1)]
    time = np.arange(0, sum(durations), STEP)
    bounds = np.cumsum(durations)
    which = np.minimum(np.searchsorted(bounds, time, side="right"), len(codes) - 1)
    freq = np.array([frequency_of(code) for code in codes])
    freq[0] += first_offset
    instant = freq[which]
    if settle_of is not None:
        for k in range(1, len(codes)):
            tau = settle_of(k)
            if tau > 0:
                mask = which == k
                instant[mask] += (freq[k - 1] - freq[k]) * np.exp(-(time[mask] - bounds[k - 1]) / tau)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(instant[:-1] * STEP)))
    vd = 2 * amplitude * np.sin(phase + 0.3)
    states = np.array(codes)[which]
    middle = np.full_like(time, common_mode)
    bottom = np.full_like(time, tail)
    for band, (band_mode, band_tail) in (levels or {}).items():
        middle[states[:, 0] == band] = band_mode
        bottom[states[:, 0] == band] = band_tail
    columns = {
        "time": time,
        "v(tp)": middle + vd / 2,
        "v(tn)": middle - vd / 2,
        "i(vdco)": np.full_like(time, -current),
        "v(vdd_dco)": np.full_like(time, VDD),
        "v(xdco.tail)": bottom + 0.01 * np.cos(2 * (phase + 0.3)),
    }
    for bit in range(6):
        columns[f"v(db{bit})"] = VDD * ((states[:, 0] >> bit) & 1)
    columns["v(dfine)"] = VDD * states[:, 1]
    columns["v(dhalf)"] = VDD * states[:, 2]
    columns["v(dprop)"] = VDD * states[:, 3]
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def linear_dco(top=4.30e9, step=7e6, span=16e6, wide=None, half=120e3, prop=130e3):
    """f = top - band*step - code*span, the fine code ctrl's (1 - fine line), and a half or prop line
    raised turns its unit off; wide = (band, extra step below that band)."""
    def frequency_of(code):
        band, fine_line, half_line, prop_line = code
        f = top - band * step - (1 - fine_line) * span + half_line * half + prop_line * prop
        if wide is not None and band > wide[0]:
            f -= wide[1]
        return f
    return frequency_of


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)],
                          capture_output=True, text=True)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def write_tail_run(path, frequency, current, tail=0.15):
    time = np.arange(0, 8e-9, STEP)
    vd = 0.8 * np.sin(2 * np.pi * frequency * time + 0.3)
    columns = [time, 0.6 + vd / 2, 0.6 - vd / 2, np.full_like(time, -current), np.full_like(time, tail)]
    with open(path, "w") as handle:
        handle.write("time v(tp) v(tn) i(vdco) v(xdco.tail)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def write_noise(path, density_of):
    offset = np.logspace(3, 8, 101)
    with open(path, "w") as handle:
        handle.write("frequency onoise_spectrum\n")
        np.savetxt(handle, np.column_stack([offset, density_of(offset)]), fmt="%.9e")


PUSH_CODE = (1, 1, 1, 1, 1, 0, 1, 0, 1, 1)   # band 31, fine0 to fine31 high, half and prop units off


def write_push_run(path, before, after, supplies=(1.14, 1.26), stop=14e-9, step_at=8e-9, held=None,
                   code=PUSH_CODE):
    """A sine at `before` on the first supply that moves to `after` on the second through the
    1 ns supply edge at step_at; a step_at beyond stop holds the first level throughout. The
    logic supply and every high code line follow the supply, or stay at `held`."""
    time = np.arange(0, stop + STEP / 2, STEP)
    ramp = np.clip((time - step_at) / 1e-9, 0, 1)
    instant = before + (after - before) * ramp
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(instant[:-1] * STEP)))
    vd = 0.8 * np.sin(phase + 0.3)
    supply = supplies[0] + (supplies[1] - supplies[0]) * ramp
    logic = supply if held is None else np.full_like(time, held)
    columns = [time, 0.75 + vd / 2, 0.75 - vd / 2, np.full_like(time, -2.5e-3), supply, logic,
               np.full_like(time, 0.38)] + [level * logic for level in code]
    with open(path, "w") as handle:
        handle.write(" ".join(dco_post.PUSH_COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def write_push_case(folder, case, before, after, settled, held=1.2, code=PUSH_CODE):
    level = held if case == "held" else None
    write_push_run(folder / f"dco_push_{case}_step.txt", before, after, held=level, code=code)
    write_push_run(folder / f"dco_push_{case}_high.txt", settled, settled, supplies=(1.26, 1.26), stop=8e-9,
                   held=level, code=code)


def mirror_current(voltage, knee=0.25, saturated=2.4e-3, slope=0.8e-3):
    """Square-law triode below the knee, a straight saturated line above it."""
    line = saturated + slope * voltage
    share = np.where(voltage < knee, 1 - (1 - voltage / knee) ** 2, 1.0)
    return line * share


def write_curve(path, current_of=mirror_current, idco=100e-6):
    sweep = np.arange(0, 0.8001, 5e-3)
    tail = sweep - 1.0 * current_of(sweep)       # the 1 ohm hold in series
    columns = [sweep, tail, -current_of(tail), np.full_like(sweep, idco)]
    with open(path, "w") as handle:
        handle.write("v-sweep v(xdco.tail) i(vtailhold) i(vidco)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")


def make_case(folder, frequency_of, half_offset=0.0, tail_step=(4.0013e9, 3.625e-3),
              density_of=lambda offset: np.full_like(offset, 100e-12),
              push_ip=(4.0e9, 4.003e9, 4.0024e9), push_held=(4.0e9, 3.9994e9, 3.9964e9), **options):
    folder.mkdir(parents=True, exist_ok=True)
    codes = schedule()
    write_run(folder / "dco_wave.txt", codes, frequency_of, **options)
    options.pop("settle_of", None)
    options.pop("hold", None)
    options.pop("levels", None)
    write_run(folder / "dco_half.txt", codes[:1], frequency_of, first_offset=half_offset, **options)
    write_tail_run(folder / "dco_kt_base.txt", 4.0e9, 3.6e-3)
    write_tail_run(folder / "dco_kt_step.txt", *tail_step)
    write_noise(folder / "dco_tail_noise.txt", density_of)
    write_push_case(folder, "ip", *push_ip)
    write_push_case(folder, "held", *push_held)
    write_curve(folder / "dco_tail_iv.txt")
    return folder


@pytest.fixture(scope="module")
def plain_case(tmp_path_factory):
    return make_case(tmp_path_factory.mktemp("plain"), linear_dco(), half_offset=0.4e6)


def test_known_frequencies_and_overlap(plain_case):
    result = run_script(plain_case)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["f_high_ghz"] == pytest.approx(4.30, rel=2e-5)
    assert figures["f_low_ghz"] == pytest.approx(4.30 - 0.063 * 7 - 0.016, rel=2e-5)
    assert figures["overlap_min_pct"] == pytest.approx(100 * (16 - 7) / 16, abs=0.2)
    assert figures["band_step_mhz"] == pytest.approx(7.0, abs=0.02)
    assert figures["fine_lsb_khz"] == pytest.approx(250, abs=1)
    assert figures["kdco_half_khz"] == pytest.approx(120, abs=5)
    assert figures["kdco_prop_khz"] == pytest.approx(130, abs=5)
    assert figures["halfstep_diff_mhz"] == pytest.approx(0.4, abs=0.02)


def test_levels(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    assert figures["amp_min_mv"] == pytest.approx(400, rel=0.01)
    assert figures["cm_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["idd_ma"] == pytest.approx(3.0, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)


def test_lock_point(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    # Band 42 spans 4.006 to 3.990 GHz, the range centred nearest 4.000 GHz, at code 24.
    assert figures["lock_band"] == 42
    assert figures["lock_fine"] == pytest.approx(24, abs=0.1)


@pytest.mark.parametrize("worst", [10, 50])
def test_worst_overlap_in_either_half(tmp_path, worst):
    case = make_case(tmp_path / f"wide{worst}", linear_dco(wide=(worst, 4e6)))
    figures = figures_of(run_script(case).stdout)
    assert figures["overlap_min_band"] == worst
    assert figures["overlap_min_pct"] == pytest.approx(100 * (16 - 11) / 16, abs=0.2)
    assert figures["overlap_max_pct"] == pytest.approx(100 * (16 - 7) / 16, abs=0.2)


def test_narrower_band_sets_the_share():
    # Band 1 is the narrower (12 MHz against 16 MHz); then band 0 is.
    first = dco_post.overlaps(np.array([[4.300e9, 4.284e9], [4.292e9, 4.280e9]]))
    second = dco_post.overlaps(np.array([[4.300e9, 4.288e9], [4.292e9, 4.276e9]]))
    assert first[0] == pytest.approx(100 * 8 / 12)
    assert second[0] == pytest.approx(100 * 4 / 12)


def test_missing_band_fails(tmp_path):
    case = make_case(tmp_path / "gap", linear_dco())
    codes = [code for code in schedule() if code[0] != 17]
    write_run(case / "dco_wave.txt", codes, linear_dco())
    result = run_script(case)
    assert result.returncode != 0
    assert "17/0" in result.stderr


def test_missing_file_fails(tmp_path, plain_case):
    shutil.copy(plain_case / "dco_wave.txt", tmp_path / "dco_wave.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dco_half.txt" in result.stderr


@pytest.mark.parametrize("name", ["dco_wave_garbled.txt", "dco_wave_columns.txt", "dco_wave_flat.txt"])
def test_bad_input_fails(tmp_path, plain_case, name):
    # The flat case predates the tail column; it gets one, so that it still fails on its own fault.
    lines = (CASES / name).read_text().splitlines()
    if name == "dco_wave_flat.txt":
        lines = [lines[0] + " v(xdco.tail)"] + [line + " 3.5e-01" for line in lines[1:]]
    (tmp_path / "dco_wave.txt").write_text("\n".join(lines) + "\n")
    shutil.copy(plain_case / "dco_half.txt", tmp_path / "dco_half.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("dco_post:")


@pytest.mark.parametrize("low_band, high_band", [(20, 45), (45, 20)])
def test_extremes_found_anywhere(tmp_path, low_band, high_band):
    plain = linear_dco()

    def frequency_of(code):
        shift = {low_band: -500e6, high_band: +400e6}.get(code[0], 0.0)
        return plain(code) + shift

    figures = figures_of(run_script(make_case(tmp_path / "extremes", frequency_of)).stdout)
    assert figures["f_low_ghz"] == pytest.approx((4.30e9 - low_band * 7e6 - 16e6 - 500e6) / 1e9, rel=2e-5)
    assert figures["f_high_ghz"] == pytest.approx((4.30e9 - high_band * 7e6 + 400e6) / 1e9, rel=2e-5)


def test_tail_sensitivity_and_noise(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    # 1.3 MHz for 25 uA, and 100 pA/rtHz of white tail noise through it.
    assert figures["kitail_mhz_per_ma"] == pytest.approx(52.0, rel=0.01)
    assert figures["kt_idd_ma"] == pytest.approx(3.6, rel=1e-3)
    assert figures["tail_noise_1mhz_pa"] == pytest.approx(100, rel=1e-3)
    assert figures["tail_pn_1mhz_dbc"] == pytest.approx(-108.69, abs=0.1)
    assert figures["tail_pn_10mhz_dbc"] == pytest.approx(-128.69, abs=0.1)
    # (K S)^2 / fb * (atan(62.5M/fb) - atan(10k/fb)) rad^2 at 4.0 GHz
    assert figures["tail_jitter_ps"] == pytest.approx(0.1269, rel=0.01)


def test_tail_sensitivity_sign(tmp_path):
    case = make_case(tmp_path / "falling", linear_dco(), tail_step=(3.9987e9, 3.625e-3))
    figures = figures_of(run_script(case).stdout)
    assert figures["kitail_mhz_per_ma"] == pytest.approx(-52.0, rel=0.01)


def test_flicker_noise(tmp_path):
    # 1/f noise through the same sensitivity: (K S)^2 1e6 / (2 fb^2) * ln((1 + (fb/10k)^2) / (1 + (fb/62.5M)^2))
    case = make_case(tmp_path / "flicker", linear_dco(), density_of=lambda offset: 100e-12 * np.sqrt(1e6 / offset))
    figures = figures_of(run_script(case).stdout)
    assert figures["tail_pn_1mhz_dbc"] == pytest.approx(-108.69, abs=0.1)
    assert figures["tail_pn_10mhz_dbc"] == pytest.approx(-138.69, abs=0.1)
    assert figures["tail_jitter_ps"] == pytest.approx(0.1266, rel=0.01)


def test_tail_step_without_current_change_fails(tmp_path):
    case = make_case(tmp_path / "nostep", linear_dco(), tail_step=(4.0013e9, 3.6e-3))
    result = run_script(case)
    assert result.returncode != 0
    assert "tail step" in result.stderr


@pytest.mark.parametrize("name", ["dco_kt_step.txt", "dco_tail_noise.txt", "dco_push_ip_step.txt",
                                  "dco_push_ip_high.txt", "dco_push_held_step.txt", "dco_push_held_high.txt",
                                  "dco_tail_iv.txt"])
def test_missing_tail_file_fails(tmp_path, plain_case, name):
    for path in plain_case.iterdir():
        if path.name != name:
            shutil.copy(path, tmp_path / path.name)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert name in result.stderr


def test_short_noise_run_fails(tmp_path):
    case = make_case(tmp_path / "short", linear_dco())
    offset = np.logspace(3, 7, 81)
    with open(case / "dco_tail_noise.txt", "w") as handle:
        handle.write("frequency onoise_spectrum\n")
        np.savetxt(handle, np.column_stack([offset, np.full_like(offset, 1e-10)]), fmt="%.9e")
    result = run_script(case)
    assert result.returncode != 0
    assert "jitter band" in result.stderr


def test_settled_codes_read_no_settling(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    assert figures["fine_settle_ns"] < 0.2
    assert figures["band_settle_ns"] < 0.2
    assert figures["settle_margin_ns"] == pytest.approx((HOLD - dco_post.WINDOW) * 1e9 - figures["fine_settle_ns"], abs=0.2)


@pytest.mark.parametrize("kind, slow", [("fine", 21), ("fine", 101), ("band", 22), ("band", 100)])
def test_slowest_code_change_found_anywhere(tmp_path, kind, slow):
    # Code k approaches its frequency with a 0.3 ns time constant, so a step of s is within one
    # 250 kHz LSB after 0.3 ns * ln(s / 250 kHz): 1.25 ns for a 16 MHz fine step. The figure is the
    # middle of the last cycle outside, up to one 0.25 ns period earlier.
    codes = schedule()
    step = abs(linear_dco()(codes[slow]) - linear_dco()(codes[slow - 1]))
    assert (codes[slow][0] != codes[slow - 1][0]) == (kind == "band")
    case = make_case(tmp_path / f"{kind}{slow}", linear_dco(), hold=3e-9,
                     settle_of=lambda k: 0.3e-9 if k == slow else 0.0)
    figures = figures_of(run_script(case).stdout)
    expected = 0.3 * np.log(step / 250e3)
    other = "band" if kind == "fine" else "fine"
    assert expected - 0.3 < figures[f"{kind}_settle_ns"] <= expected
    # The last fine toggle holds for UNIT_HOLD only, so its 1.4 ns is the margin where settling leaves more.
    assert figures["settle_margin_ns"] == pytest.approx(min(2.4 - figures[f"{kind}_settle_ns"], 1.4), abs=0.01)
    assert figures[f"{other}_settle_ns"] < 0.2


# TANK LEVELS AND TAIL MARGIN

def test_tank_levels_and_tail(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    assert figures["tank_low_v"] == pytest.approx(0.2, abs=2e-3)
    assert figures["tank_high_v"] == pytest.approx(1.0, abs=2e-3)
    assert figures["tail_min_v"] == pytest.approx(0.34, abs=1e-3)


@pytest.mark.parametrize("low_band, high_band", [(20, 45), (45, 20)])
def test_tank_extremes_found_anywhere(tmp_path, low_band, high_band):
    levels = {low_band: (0.5, 0.30), high_band: (0.7, 0.40)}
    figures = figures_of(run_script(make_case(tmp_path / "levels", linear_dco(), levels=levels)).stdout)
    assert figures["tank_low_v"] == pytest.approx(0.1, abs=2e-3)
    assert figures["tank_high_v"] == pytest.approx(1.1, abs=2e-3)
    assert figures["cm_min_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["cm_max_v"] == pytest.approx(0.7, abs=1e-3)
    assert figures["tail_min_v"] == pytest.approx(0.29, abs=1e-3)


def test_saturation_edge_known_knee(tmp_path):
    # Square law: the current is 3% under the line where (1 - V/knee)^2 = 0.03, at 0.8268 knee.
    for knee in (0.25, 0.125):
        write_curve(tmp_path / "curve.txt", lambda v: mirror_current(v, knee=knee))
        curve = dco_post.load(tmp_path / "curve.txt", dco_post.CURVE_COLUMNS, "v-sweep")
        edge, idco = dco_post.saturation_edge(curve)
        assert edge == pytest.approx((1 - np.sqrt(0.03)) * knee, abs=1e-3)
        assert idco == pytest.approx(100e-6)


def test_tail_margin_and_design(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    edge = (1 - np.sqrt(0.03)) * 0.25
    assert figures["tail_edge_v"] == pytest.approx(edge, abs=1e-3)
    assert figures["tail_margin_v"] == pytest.approx(0.34 - edge, abs=2e-3)
    assert figures["tail_design_ma"] == pytest.approx(2.4, rel=1e-6)
    assert figures["tail_share_pct"] == pytest.approx(150, rel=1e-3)


def test_swapped_mirror_current_fails(tmp_path):
    write_curve(tmp_path / "curve.txt", lambda v: -mirror_current(v))
    curve = dco_post.load(tmp_path / "curve.txt", dco_post.CURVE_COLUMNS, "v-sweep")
    with pytest.raises(dco_post.MeasureError, match="no saturated current"):
        dco_post.saturation_edge(curve)


def test_mirror_in_triode_throughout_fails(tmp_path):
    write_curve(tmp_path / "curve.txt", lambda v: mirror_current(v, knee=1.2))
    curve = dco_post.load(tmp_path / "curve.txt", dco_post.CURVE_COLUMNS, "v-sweep")
    with pytest.raises(dco_post.MeasureError, match="out of saturation"):
        dco_post.saturation_edge(curve)


def test_garbled_curve_fails(tmp_path, plain_case):
    for path in plain_case.iterdir():
        shutil.copy(path, tmp_path / path.name)
    text = (tmp_path / "dco_tail_iv.txt").read_text().splitlines()
    text[40] = text[40].replace("e-0", "x-0", 1)
    (tmp_path / "dco_tail_iv.txt").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dco_tail_iv.txt" in result.stderr


# SUPPLY PUSHING

def copy_case(source, target):
    for path in source.iterdir():
        shutil.copy(path, target / path.name)
    return target


def test_pushing_known_answer(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    # ip: 3 MHz 5 ns after the step and 2.4 MHz settled; held: -0.6 and -3.6 MHz; all over 0.12 V
    assert figures["push_ip_5ns_mhz_per_v"] == pytest.approx(25.0, abs=0.05)
    assert figures["push_ip_settled_mhz_per_v"] == pytest.approx(20.0, abs=0.05)
    assert figures["push_held_5ns_mhz_per_v"] == pytest.approx(-5.0, abs=0.05)
    assert figures["push_held_settled_mhz_per_v"] == pytest.approx(-30.0, abs=0.05)
    assert figures["push_worst_mhz_per_v"] == pytest.approx(30.0, abs=0.05)
    assert figures["push_f_low_ghz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["push_f_high_ghz"] == pytest.approx(4.0024, rel=1e-6)


def test_pushing_code(plain_case):
    figures = figures_of(run_script(plain_case).stdout)
    assert figures["push_band"] == 31
    assert figures["push_fine_high"] == 32
    assert figures["push_half_line"] == 1
    assert figures["push_prop_line"] == 1
    assert figures["push_held_logic_v"] == pytest.approx(1.2, abs=1e-6)


def test_pushing_sign(tmp_path):
    case = make_case(tmp_path / "down", linear_dco(), push_ip=(4.0e9, 3.994e9, 3.997e9),
                     push_held=(4.0e9, 4.0012e9, 4.0006e9))
    figures = figures_of(run_script(case).stdout)
    assert figures["push_ip_5ns_mhz_per_v"] == pytest.approx(-50.0, abs=0.05)
    assert figures["push_ip_settled_mhz_per_v"] == pytest.approx(-25.0, abs=0.05)
    assert figures["push_held_5ns_mhz_per_v"] == pytest.approx(10.0, abs=0.05)
    assert figures["push_held_settled_mhz_per_v"] == pytest.approx(5.0, abs=0.05)
    assert figures["push_worst_mhz_per_v"] == pytest.approx(50.0, abs=0.05)


# Each slope in turn is the largest in magnitude, with both signs, against smaller ones of the other sign.
@pytest.mark.parametrize("ip, held, worst", [
    ((4.0e9, 3.9928e9, 4.0012e9), (4.0e9, 4.0024e9, 3.9976e9), 60.0),
    ((4.0e9, 4.0012e9, 3.9928e9), (4.0e9, 4.0024e9, 3.9976e9), 60.0),
    ((4.0e9, 4.0012e9, 3.9976e9), (4.0e9, 4.0084e9, 3.9976e9), 70.0),
    ((4.0e9, 4.0012e9, 3.9976e9), (4.0e9, 3.9976e9, 4.0084e9), 70.0),
])
def test_pushing_worst_found_in_either_case(tmp_path, ip, held, worst):
    case = make_case(tmp_path / "worst", linear_dco(), push_ip=ip, push_held=held)
    figures = figures_of(run_script(case).stdout)
    assert figures["push_worst_mhz_per_v"] == pytest.approx(worst, abs=0.05)


def test_pushing_without_step_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_run(tmp_path / "dco_push_ip_step.txt", 4.0e9, 4.0e9, step_at=1.0)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "supply reads" in result.stderr


def test_pushing_upper_run_at_wrong_supply_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_run(tmp_path / "dco_push_held_high.txt", 4.0e9, 4.0e9, supplies=(1.2, 1.2), stop=8e-9, held=1.2)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "supply reads" in result.stderr


def test_pushing_short_step_run_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_run(tmp_path / "dco_push_ip_step.txt", 4.0e9, 4.003e9, stop=12e-9)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "5 ns after its ramp" in result.stderr


def test_swapped_cases_fail(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    for run in ("step", "high"):
        (tmp_path / f"dco_push_ip_{run}.txt").rename(tmp_path / "swap.txt")
        (tmp_path / f"dco_push_held_{run}.txt").rename(tmp_path / f"dco_push_ip_{run}.txt")
        (tmp_path / "swap.txt").rename(tmp_path / f"dco_push_held_{run}.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "logic supply of the ip case" in result.stderr


def test_held_logic_that_steps_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_case(tmp_path, "ip", 4.0e9, 4.003e9, 4.0024e9)
    for run in ("step", "high"):
        shutil.copy(tmp_path / f"dco_push_ip_{run}.txt", tmp_path / f"dco_push_held_{run}.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "logic supply of the held case moves" in result.stderr


def test_cases_at_different_codes_fail(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_case(tmp_path, "held", 4.0e9, 3.9994e9, 3.9964e9, code=(1, 1, 1, 1, 1, 0, 1, 1, 0, 0))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "different codes" in result.stderr


def test_code_line_off_level_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    write_push_run(tmp_path / "dco_push_ip_step.txt", 4.0e9, 4.003e9, code=(1, 1, 1, 1, 1, 0, 0.5, 0, 0, 0))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "v(dfine) sits neither" in result.stderr


def test_garbled_pushing_run_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    text = (tmp_path / "dco_push_held_step.txt").read_text().splitlines()
    text[100] = text[100].replace("e-0", "e-", 1).replace(" ", " nan ", 1)
    (tmp_path / "dco_push_held_step.txt").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dco_push_held_step.txt" in result.stderr


def test_pushing_run_without_logic_column_fails(tmp_path, plain_case):
    copy_case(plain_case, tmp_path)
    lines = (tmp_path / "dco_push_ip_high.txt").read_text().splitlines()
    names = lines[0].split()
    drop = names.index("v(vdd_logic)")
    rows = [" ".join(field for k, field in enumerate(line.split()) if k != drop) for line in lines]
    (tmp_path / "dco_push_ip_high.txt").write_text("\n".join(rows) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing columns v(vdd_logic)" in result.stderr
