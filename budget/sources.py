import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import bbpd_offset  # noqa: E402
import loop  # noqa: E402
import measure as waves  # noqa: E402

# DCO OPERATING POINT
BAND = 36
FINE_HALVES = 64                # half the fine code, 32 units on
STEP = 2.5e-12                  # 100 steps a cycle, as the dco bench's range run
START = 8e-9                    # tank start from its .ic, the sensitivity window ends here
BASE_WINDOW = 2e-9
KICK_START = 6e-9               # first kick; the tank is within a fine LSB of its final frequency by 4 ns
KICKS = 30
KICK_CYCLES = 4                 # whole cycles between kicks, plus the golden fraction
KICK_SETTLE = 0.4e-9            # the phase step is complete within two cycles of a kick
KICK_CHARGE = 20e-15            # about 1.2% of the tank's charge swing a side
KICK_WIDTH = 10e-12
HARMONICS = 4                   # Fourier order of the fitted ISF
BIAS_POINTS = 16
TAIL_STEP_VOLTS = 0.5           # vstep rest level, as the dco bench; the sensitivity run puts it at vdd

# NOISE RUNS
NOISE_START = 1e3
NOISE_STOP = 20e9
NOISE_POINTS = 10               # a decade
FLICKER_HZ = 1e4                # where the flicker transfer of each device is taken
FLICKER_SUFFIXES = ("_flicker", "_1overf")
GAIN_SCALE = 1e-12              # ISF in rad/pC in the hold sources, so the gains stay near one
JITTER_LOW = 1e4                # lower end of the specified jitter band

# DETECTOR AND REFERENCE BUFFER
EDGE_STOP = 11e-9               # fdiv rises again near 9.3 ns, a divided period after its start
SINE_PEAK = 0.3
SINE_HZ = 125e6
SINE_PERIODS = 3

# Device groups of the tank, by instance path, the first match counting. The bench's own
# elements are left out. The tail mirror and the bias reach the tank at low offsets through the
# tail current, which the tail source counts, so only their white part at the carrier is kept here.
GROUPS = [
    ("bench", r"^(xrstep|rcode_|rnoisein|vnoisein)"),
    ("tail", r"^(xdco\.(xmtail|xmref|xrf|xcf|xbyp|xmoff\w*|xmen\w*|xmep\w*|xinv\w*|xrt|xct)|xbias\.)"),
    ("pairs", r"^xdco\.xm[np]\d"),
    ("switches", r"^xdco\.x[su][pn]\d"),
    ("fine", r"^xdco\.x(f[pn]\d|half|prop)"),
    ("coil", r"^xcoil\."),
    ("loads", r"^x(div2|c2c|obuf)"),
    ("other", r""),
]
# Unweighted runs for the flicker part: each hold current alone and their sum, whose excess over
# the two gives the sign of a device's injection into one node against the other.
FLICKER_RUNS = [(1, 0, "positive"), (0, 1, "negative"), (1, 1, "both")]
CORE_GROUPS = ["pairs", "switches", "fine", "coil", "loads", "other", "tail"]
WHITE_ONLY = ["tail"]


class BudgetError(Exception):
    pass


# EDGES AND FITS

def crossings(time, signal, level=0.0, rising=True):
    """Crossings placed on the cubic through the four samples around each one."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(signal, dtype=float) - level
    if time.size != value.size or time.size < 4:
        raise BudgetError("a waveform needs at least four samples and one time a sample")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    index = index[(index >= 1) & (index + 2 < time.size)]
    result = np.empty(index.size)
    for slot, i in enumerate(index):
        knots = time[i - 1:i + 3] - time[i]
        polynomial = np.polyfit(knots, value[i - 1:i + 3], 3)
        derivative = np.polyder(polynomial)
        moment = -value[i] / (value[i + 1] - value[i]) * knots[2]
        for _ in range(6):
            moment -= np.polyval(polynomial, moment) / np.polyval(derivative, moment)
        if not 0.0 <= moment <= knots[2]:
            moment = -value[i] / (value[i + 1] - value[i]) * knots[2]
        result[slot] = time[i] + moment
    return result


def window_fit(rising, falling, start, stop):
    """Period and the rising and falling offsets of the edges in a window, t = offset + n period.
    The two crossings of a distorted sine are not half a period apart, so each keeps its own."""
    counts, columns, times = [], [], []
    for column, edges in enumerate((rising, falling)):
        edges = np.asarray(edges)
        kept = edges[(edges >= start) & (edges <= stop)]
        if kept.size < 2:
            raise BudgetError(f"fewer than two edges between {start:.4g} and {stop:.4g} s")
        steps = np.diff(kept)
        if np.any(np.abs(steps / np.median(steps) - 1) > 0.2):
            raise BudgetError(f"edges missing or doubled between {start:.4g} and {stop:.4g} s")
        counts += list(np.rint((kept - kept[0]) / np.median(steps)))
        columns += [column] * kept.size
        times += list(kept)
    design = np.column_stack([counts, np.equal(columns, 0), np.equal(columns, 1)]).astype(float)
    period, first_rising, first_falling = np.linalg.lstsq(design, np.array(times), rcond=None)[0]
    return period, first_rising, first_falling


def phase_at(fit, moment, column=0):
    """Phase (rad) of the tank at `moment` against the fitted rising (0) or falling (1) edges."""
    period = fit[0]
    return 2 * math.pi * (moment - fit[1 + column]) / period


def kick_response(rising, falling, kicks, settle, start, stop):
    """For each kick, the tank phase at the kick (rad from a rising differential crossing) and the
    phase shift it left (rad, positive when the edges came earlier), from straight-line fits of
    the edges between the kicks. The window before the first kick opens at `start`, and the
    window after the last closes at `stop`."""
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= settle) or kicks[0] <= start or kicks[-1] + settle >= stop:
        raise BudgetError("kicks must be in order, apart by more than the settling, inside the run")
    opens = np.concatenate(([start], kicks + settle))
    closes = np.concatenate((kicks, [stop]))
    fits = [window_fit(rising, falling, low, high) for low, high in zip(opens, closes)]
    phases, shifts = [], []
    for index, moment in enumerate(kicks):
        before, after = fits[index], fits[index + 1]
        changes = []
        for column in (0, 1):
            change = phase_at(after, moment, column) - phase_at(before, moment, column)
            changes.append((change + math.pi) % (2 * math.pi) - math.pi)
        phases.append(phase_at(before, moment) % (2 * math.pi))
        shifts.append(float(np.mean(changes)))
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics):
    """Least-squares Fourier series of a periodic function sampled at the given phases; returns
    the coefficients [a0, a1, b1, a2, b2, ...]."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 3:
        raise BudgetError(f"{phases.size} kicks are too few for {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise BudgetError("kick responses that are not finite")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, dtype=float), harmonics) @ coefficients


# PHASE NOISE

def isf_phase_noise(offset_hz, rate_density):
    """Single-sideband phase noise from the density of the phase rate, which is each noise
    current weighted by the ISF (rad/C) at its bias point and averaged over the cycle
    ((rad/s)^2/Hz). Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators": L = Gamma_rms^2 i^2 / (2 q_max^2 dw^2)."""
    offset_hz = np.asarray(offset_hz, dtype=float)
    return np.asarray(rate_density, dtype=float) / (2 * (2 * math.pi * offset_hz) ** 2)


def white_flicker(frequency, density, band):
    """White level and 1/f coefficient of a density, A + B/f, fitted over `band`."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    kept = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(kept) < 3:
        raise BudgetError(f"fewer than three noise points between {band[0]:.3g} and {band[1]:.3g} Hz")
    design = np.column_stack([np.ones(np.count_nonzero(kept)), 1 / frequency[kept]])
    # relative weights, so the fit holds over the decades and not only at the lowest point
    weight = 1 / density[kept]
    white, flicker = np.linalg.lstsq(design * weight[:, None], density[kept] * weight, rcond=None)[0]
    return max(white, 0.0), max(flicker, 0.0)


def log_interp(x, xs, ys):
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if np.any(ys <= 0):
        raise BudgetError("a density that is not positive cannot be interpolated")
    return np.exp(np.interp(np.log(x), np.log(xs), np.log(ys)))


def period_jitter_s(phase_noise, offset_hz, carrier_hz, reference_hz):
    """rms jitter over one reference period of a free-running oscillator with 1/f^2 phase noise
    L at offset df: sigma^2 = L df^2 T / f0^2."""
    return math.sqrt(phase_noise * offset_hz ** 2 / reference_hz / carrier_hz ** 2)


def phase_noise_from_period_jitter(sigma_s, offset_hz, carrier_hz, reference_hz):
    return sigma_s ** 2 * carrier_hz ** 2 * reference_hz / offset_hz ** 2


def flicker_corner_hz(white, flicker):
    """Offset where the 1/f^3 part of the phase noise meets its 1/f^2 part; 0 with no 1/f part."""
    if white <= 0:
        raise BudgetError("no white part in the phase-rate density")
    return flicker / white if flicker > 0 else 0.0


def referred_sigma_s(output_density, frequency, gain, slope, low=JITTER_LOW):
    """rms timing noise of an edge: the output noise integrated from the jitter band's lower end
    to the top of the sweep, referred to the input through the gain, over the input edge's slope
    (V/s). Noise below the band is a slow offset, which the jitter band leaves out."""
    frequency = np.asarray(frequency, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    if not (gain > 0 and slope > 0):
        raise BudgetError(f"gain {gain:.3g} and slope {slope:.3g} V/s must be positive")
    if frequency.size < 2 or frequency.size != output_density.size or np.any(output_density < 0) \
            or not np.all(np.isfinite(output_density)):
        raise BudgetError("the output noise is missing or not a density")
    if frequency[0] > low or frequency[-1] <= low:
        raise BudgetError(f"the noise sweep does not reach down to {low:.3g} Hz")
    kept = frequency >= low
    volts = math.sqrt(np.trapezoid(output_density[kept], frequency[kept])) / gain
    return volts / slope


def edge_slope(time, signal, level, rising=True, moment=None):
    """Slope (V/s) of a signal where it crosses level: the first crossing, or the one nearest
    `moment`, from the two samples around it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if index.size == 0:
        raise BudgetError("the signal never crosses the level")
    if moment is not None:
        index = index[[int(np.argmin(np.abs(time[index] - moment)))]]
    i = int(index[0])
    low, high = max(i - 1, 0), min(i + 2, time.size - 1)
    return abs(float((signal[high] - signal[low]) / (time[high] - time[low])))


def edge_time_10_90(time, signal, low, high, rising=True):
    """Mean 10 to 90% time of every full edge of a signal between low and high levels."""
    span = high - low
    if span <= 0:
        raise BudgetError("the signal has no swing")
    first = waves.crossings(time, signal, low + 0.1 * span, rising)
    second = waves.crossings(time, signal, low + 0.9 * span, rising)
    if not rising:
        first, second = second, first
    times = []
    for start in first:
        later = second[second > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise BudgetError("no full edge in the run")
    return float(np.mean(times))


# NOISE FILES

def noise_groups(raw, patterns=GROUPS):
    """Sum of each device group's output density from a noise raw file's per-device vectors. A
    device's own vector is onoise_<instance>; its generators add a suffix, and are left out."""
    frequency = raw.get("frequency")
    total = raw.get("onoise_spectrum")
    if frequency is None or total is None:
        raise BudgetError("the noise plot holds no frequency or onoise_spectrum")
    devices = device_vectors(raw)
    if not devices:
        raise BudgetError("the noise plot holds no device contributions")
    sums = {name: np.zeros_like(frequency) for name, _ in patterns}
    for device, density in devices.items():
        for name, pattern in patterns:
            if re.search(pattern, device):
                sums[name] = sums[name] + density
                break
    covered = sum(sums.values())
    if np.any(np.abs(covered - total) > 1e-3 * total + 1e-300):
        raise BudgetError("the device contributions do not add up to the total output noise")
    return frequency, sums, total


def device_vectors(raw):
    """Per-device densities by instance path. A vector whose name is another's plus a suffix
    holds one generator of that device, and is left out."""
    names = {name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if any(name[:cut] in names for cut in cuts):
            continue
        path = instance_path(name[len("onoise_"):])
        devices[path] = devices.get(path, 0) + raw[name]
    return devices


def instance_path(body):
    """xdco.xmn1 from n.xdco.xmn1.nsg13_lv_nmos, xcoil.rs from r.xcoil.rs. ngspice puts the
    device letter first, and a kit cell's compact model (letter n) ends with its own instance."""
    parts = body.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        letter, parts = parts[0], parts[1:]
        if letter == "n" and len(parts) > 1:
            parts = parts[:-1]
    return ".".join(parts)


# DECKS

def includes(run, title):
    return [title, f".include {run['header']}", f".include {run['netlist']}",
            f".include {ROOT / 'analog/coil.sp'}"]


def dco_circuit(run):
    """The DCO with its coil and its bias, loaded by div2, both converters and the output buffer,
    at the budget's code. The DCO has a supply of its own, so that its current is measured alone."""
    vdd = run["vdd"]
    dco = ["xdco", "tp", "tn"] + loop.BANDS + loop.FINES + ["half", "prop", "idco", "dco_en", "vdd_dco", "0", "dco"]
    lines = [
        f"vdco vdd_dco 0 {vdd}",
        f"vsup vdd 0 {vdd}",
        "xbias vbn idco bias_en vdd 0 bias",
        "cvbn vbn 0 10f      $ wire estimate: bias line to three tails, 100 um",
        "cidco idco 0 5f     $ wire estimate: bias to dco tail mirror, 50 um",
        f"vstep step 0 {TAIL_STEP_VOLTS}",
        "xrstep step idco 0 rhigh w=0.5u l=340u b=0",
        " ".join(dco[:40]),
        "+ " + " ".join(dco[40:]),
        "xcoil tp tn 0 coil",
        "xdiv2 tp tn ip in qp qn vbn vdd 0 div2",
        "xc2c_i ip in ck_out vbn vdd 0 c2c",
        "xc2c_q qp qn ck16 vbn vdd 0 c2c",
        "ctp tp 0 6f         $ wire estimate: tank to div2 clock pair, 60 um of M5",
        "ctn tn 0 6f",
        "cip ip 0 2f         $ wire estimate: div2 to c2c, 20 um",
        "cin in 0 2f",
        "cqp qp 0 2f",
        "cqn qn 0 2f",
        "cck16 ck16 0 3f     $ wire estimate: c2c to tspc16, 30 um",
        "cckout ck_out 0 3f",
        "xobuf ck_out clk_out vdd 0 obuf",
        "cload clk_out 0 100f",
    ]
    return lines + loop.fixed_codes(vdd, [(0.0, BAND, FINE_HALVES)])


def kick_times(period):
    """Kicks a golden-ratio fraction of the measured period later in the cycle each time, so
    that they spread evenly over the phase."""
    golden = (math.sqrt(5) - 1) / 2
    spacing = (KICK_CYCLES + golden) * period
    return [KICK_START + spacing * k for k in range(KICKS)], spacing


def kick_source(times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for moment in times:
        points += [f"{moment:.6g} 0", f"{moment + KICK_WIDTH / 2:.6g} {peak:.6g}", f"{moment + KICK_WIDTH:.6g} 0"]
    return [f"ikick 0 tp pwl({' '.join(points)})"]


SAVED = "v(tp) v(tn) i(vdco) v(xdco.tail)"


def transient_deck(run, title, extra, stop, runs):
    """The DCO deck with `extra` lines, one transient a (raw file, vstep level) of runs."""
    lines = includes(run, title) + dco_circuit(run) + extra
    lines += [
        f".option method=trap klu trtol={loop.TRTOL}",
        ".ic v(tp)=0.7 v(tn)=0.5",
        f".save {SAVED}",
        ".control",
        "set filetype=binary",
    ]
    for raw, level in runs:
        lines += [f"alter vstep dc = {level:.6g}", f"tran {STEP:.3g} {stop:.12g} 0 {STEP:.3g}", f"write {raw} {SAVED}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def tail_deck(run):
    return transient_deck(run, "doglock budget DCO tail sensitivity", [], START,
                          [("budget_tail_base.raw", TAIL_STEP_VOLTS), ("budget_tail_step.raw", run["vdd"])])


def kick_deck(run, period):
    times, spacing = kick_times(period)
    text = transient_deck(run, "doglock budget DCO kicks", kick_source(times), times[-1] + spacing,
                          [("budget_kicks.raw", TAIL_STEP_VOLTS)])
    return text, times, spacing


def noise_deck(run, points, tail_volts):
    """points: (tp, tn, gain at tp, gain at tn) of each bias point, gains in rad/pC. The tank is
    held by voltage sources, whose currents the noise output weights by the ISF. The last run
    holds the tank and the tail at the tail's mean voltage and takes the mirror's output noise,
    as the dco bench does. KLU is left out, because ngspice refuses .noise under it."""
    sweep = f"dec {NOISE_POINTS} {NOISE_START:.6g} {NOISE_STOP:.6g} 1"
    lines = includes(run, "doglock budget DCO noise at the bias points of one cycle") + dco_circuit(run)
    lines += [
        "vholdp tp 0 dc 0",
        "vholdn tn 0 dc 0",
        "rholdt xdco.tail tailhold 1e12",
        "vtailhold tailhold 0 0",
        "hweightp weighted 0 vholdp 1",
        "hweightn sense weighted vholdn 1",
        "htail tailsense 0 vtailhold 1",
        "vnoisein noisein 0 dc 0 ac 1",
        "rnoisein noisein 0 1k",
        ".control",
        "set sqrnoise",
        "set filetype=binary",
    ]
    low = f"dec 2 {FLICKER_HZ:.6g} {10 * FLICKER_HZ:.6g} 1"
    for index, (positive, negative, gain_p, gain_n) in enumerate(points):
        lines += [f"alter vholdp dc = {positive:.6f}", f"alter vholdn dc = {negative:.6f}"]
        runs = [(gain_p, gain_n, sweep, "core")] + [(p, n, low, name) for p, n, name in FLICKER_RUNS]
        for weight_p, weight_n, frequencies, name in runs:
            lines += [
                f"alter hweightp gain = {weight_p:.6g}",
                f"alter hweightn gain = {weight_n:.6g}",
                f"noise v(sense) vnoisein {frequencies}",
                "setplot previous",
                f"write budget_{name}_noise_{index:02d}.raw all",
            ]
    lines += [
        "alter rholdt = 1",
        f"alter vholdp dc = {tail_volts:.6f}",
        f"alter vholdn dc = {tail_volts:.6f}",
        f"alter vtailhold dc = {tail_volts:.6f}",
        f"noise v(tailsense) vnoisein {sweep}",
        "setplot previous",
        "write budget_tail_noise.raw all",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# DCO CORE AND TAIL

def run_deck(run, cpu, name, text):
    """One deck, with a progress line each minute while it runs and one when it ends. Most of the
    budget's decks take under a minute, and the line at the end keeps them from going unreported."""
    cpu[name] = loop.ngspice(run["dir"], name, text, watch=True, report=bbpd_offset.progress)
    print(f"progress {name}: done, {cpu[name] / 60:.1f} CPU min", flush=True)


def read(run, name):
    path = run["dir"] / name
    try:
        return waves.read_raw(path)
    except (waves.MeasureError, ValueError) as error:
        raise BudgetError(f"{path}: {error}") from None


def column(wave, name, source):
    if name not in wave:
        raise BudgetError(f"{source} holds no {name}")
    values = np.asarray(wave[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BudgetError(f"{source}: {name} holds values that are not finite")
    return values


def window_mean(time, values, start, stop):
    kept = (time >= start) & (time <= stop)
    if np.count_nonzero(kept) < 10:
        raise BudgetError(f"too few samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[kept]))


def tank_edges(wave, source):
    time = column(wave, "time", source)
    differential = column(wave, "v(tp)", source) - column(wave, "v(tn)", source)
    return time, differential, crossings(time, differential), crossings(time, differential, rising=False)


def bias_points(time, positive, negative, rising, period, before):
    """The tank's two nodes at BIAS_POINTS phases of the last whole cycle before `before`."""
    starts = rising[rising <= before - period]
    if starts.size == 0:
        raise BudgetError("no whole cycle before the first kick")
    phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    moments = starts[-1] + period * phases / (2 * math.pi)
    return phases, np.interp(moments, time, positive), np.interp(moments, time, negative)


def spread_check(phases):
    gaps = np.diff(np.sort(np.concatenate((phases, [phases.min() + 2 * math.pi]))))
    if gaps.max() > 2 * math.pi / 6:
        raise BudgetError(f"the kicks leave a gap of {gaps.max():.2f} rad in the cycle")


def measure_isf(wave, times, spacing):
    time, differential, rising, falling = tank_edges(wave, "the kick run")
    stop = times[-1] + spacing
    if time[-1] < stop * (1 - 1e-6):
        raise BudgetError(f"the kick run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    phases, shifts = kick_response(rising, falling, times, KICK_SETTLE, KICK_START - BASE_WINDOW, stop)
    spread_check(phases)
    isf = shifts / KICK_CHARGE
    coefficients = fourier_fit(phases, isf, HARMONICS)
    residual = isf - fourier_value(coefficients, phases)
    grid = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    rms = float(np.sqrt(np.mean(fourier_value(coefficients, grid) ** 2)))
    base = window_fit(rising, falling, KICK_START - BASE_WINDOW, KICK_START)
    return {"phases": phases, "isf": isf, "coefficients": coefficients, "rms": rms,
            "residual": float(np.std(residual)), "period": base[0], "rising": rising}


def tail_sensitivity(base, step):
    """Frequency change over the change of the DCO's supply current, Hz/A, both over the last
    BASE_WINDOW of the start, with the tail's mean voltage in the first run."""
    measured = []
    for wave, source in ((base, "the tail base run"), (step, "the tail step run")):
        time, _, rising, falling = tank_edges(wave, source)
        fit = window_fit(rising, falling, START - BASE_WINDOW, START)
        current = -window_mean(time, column(wave, "i(vdco)", source), START - BASE_WINDOW, START)
        tail = window_mean(time, column(wave, "v(xdco.tail)", source), START - BASE_WINDOW, START)
        measured.append((1 / fit[0], current, tail))
    (f0, i0, tail), (f1, i1, _) = measured
    if abs(i1 - i0) < 1e-3 * abs(i0):
        raise BudgetError(f"the tail step moved the DCO current by only {1e6 * (i1 - i0):.3f} uA")
    return (f1 - f0) / (i1 - i0), f0, i0, tail


def flicker_vectors(raw):
    """Flicker density of each device at FLICKER_HZ, by instance path."""
    frequency = raw.get("frequency")
    if frequency is None or abs(frequency[0] / FLICKER_HZ - 1) > 1e-3:
        raise BudgetError(f"a flicker run does not start at {FLICKER_HZ:.3g} Hz")
    result = {}
    for name, values in raw.items():
        for suffix in FLICKER_SUFFIXES:
            if name.startswith("onoise_") and name.endswith(suffix):
                path = instance_path(name[len("onoise_"):-len(suffix)])
                result[path] = result.get(path, 0.0) + float(values[0])
    if not result:
        raise BudgetError("a flicker run holds no flicker generators")
    return result


def group_of(path, patterns=GROUPS):
    return next(name for name, pattern in patterns if re.search(pattern, path))


def coherent_flicker(runs, gains_p, gains_n):
    """1/f coefficient of the phase-rate density of each group ((rad/s)^2). A flicker current
    is quasi-static over a cycle, so each device's weighted injection is averaged over the bias
    points before it is squared. runs holds, for every bias point, the flicker densities of each
    hold current alone and of their sum. A device keeps the sign of its injection into tp over
    the cycle, and the sum's excess over the two gives the sign at tn."""
    devices = set().union(*(set(densities) for run in runs for densities in run))
    amplitude = dict.fromkeys(devices, 0.0)
    for (positive, negative, both), gain_p, gain_n in zip(runs, gains_p, gains_n):
        for device in devices:
            p, n, s = positive.get(device, 0.0), negative.get(device, 0.0), both.get(device, 0.0)
            sign = 1.0 if s - p - n >= 0 else -1.0
            amplitude[device] += (gain_p * math.sqrt(p) + sign * gain_n * math.sqrt(n)) / len(runs)
    result = {name: 0.0 for name, _ in GROUPS}
    for device, value in amplitude.items():
        result[group_of(device)] += value ** 2 * FLICKER_HZ
    return result


def core_white(raws, carrier):
    """White phase-rate density of every group at the carrier, averaged over the bias points."""
    white = {name: [] for name, _ in GROUPS}
    for raw in raws:
        frequency, sums, _ = noise_groups(raw)
        if frequency[-1] < carrier:
            raise BudgetError("the core noise run stops below the carrier")
        for name, density in sums.items():
            white[name].append(float(log_interp(carrier, frequency, np.maximum(density, 1e-300))) / GAIN_SCALE ** 2)
    return {name: float(np.mean(values)) for name, values in white.items()}


def measure_dco(run, cpu):
    run_deck(run, cpu, "budget_tail", tail_deck(run))
    sensitivity, carrier, current, tail_volts = tail_sensitivity(read(run, "budget_tail_base.raw"),
                                                                 read(run, "budget_tail_step.raw"))
    text, times, spacing = kick_deck(run, 1 / carrier)
    run_deck(run, cpu, "budget_kicks", text)
    base = read(run, "budget_kicks.raw")
    isf = measure_isf(base, times, spacing)

    time = column(base, "time", "the kick run")
    phases, positive, negative = bias_points(time, column(base, "v(tp)", "the kick run"),
                                             column(base, "v(tn)", "the kick run"), isf["rising"], isf["period"], times[0])
    gains_p = fourier_value(isf["coefficients"], phases)
    gains_n = fourier_value(isf["coefficients"], phases + math.pi)
    points = [(p, n, gp * GAIN_SCALE, gn * GAIN_SCALE) for p, n, gp, gn in zip(positive, negative, gains_p, gains_n)]
    run_deck(run, cpu, "budget_noise", noise_deck(run, points, tail_volts))
    raws = [read(run, f"budget_core_noise_{index:02d}.raw") for index in range(BIAS_POINTS)]
    white = core_white(raws, carrier)
    runs = [[flicker_vectors(read(run, f"budget_{name}_noise_{index:02d}.raw")) for _, _, name in FLICKER_RUNS]
            for index in range(BIAS_POINTS)]
    flicker = coherent_flicker(runs, gains_p, gains_n)
    # the per-device plots are large, and every figure is taken from them above
    for index in range(BIAS_POINTS):
        for name in ["core"] + [run_name for _, _, run_name in FLICKER_RUNS]:
            (run["dir"] / f"budget_{name}_noise_{index:02d}.raw").unlink()
    tail_raw = read(run, "budget_tail_noise.raw")
    frequency = column(tail_raw, "frequency", "the tail noise run")
    tail_current = column(tail_raw, "onoise_spectrum", "the tail noise run")
    if np.any(tail_current <= 0):
        raise BudgetError("the tail noise run gave a density that is not positive")
    return {"isf": isf, "sensitivity": sensitivity, "carrier": carrier, "current": current, "tail_volts": tail_volts,
            "bias_phases": phases, "bias_tp": positive, "bias_tn": negative,
            "white": white, "flicker": flicker, "tail_frequency": frequency, "tail_current": tail_current}


# DETECTOR AND REFERENCE BUFFER

def measure_edges(run, cpu):
    """The detector's own drivers as the loop has them (bench/bbpd_offset.py): the slope of the
    falling ref_in edge where the buffer's input node crosses its threshold, and of fdiv rising
    and fdivb falling where they cross mid-supply."""
    vdd = run["vdd"]
    seconds, start, _, _ = bbpd_offset.deck(run, "budget_edges_start", loop.FIRST_REFERENCE_EDGE, 20e-12)
    cpu["budget_edges_start"] = seconds
    threshold = float(column(start, "v(xrefbuf.a)", "the start run")[0])
    seconds, wave, _, feedback = bbpd_offset.deck(run, "budget_edges", loop.FIRST_REFERENCE_EDGE, EDGE_STOP,
                                                  threshold - vdd / 2, saved=["v(ref_in)", "v(fdivb)"])
    cpu["budget_edges"] = seconds
    time = column(wave, "time", "the edge run")
    node = column(wave, "v(xrefbuf.a)", "the edge run")
    crossing = waves.crossings(time, node, threshold, rising=False)
    if crossing.size == 0 or feedback.size == 0:
        raise BudgetError("the edge run gave no falling reference edge or no fdiv edge")
    square = edge_slope(time, column(wave, "v(ref_in)", "the edge run"), vdd / 2, rising=False, moment=crossing[0])
    moment = feedback[-1]
    rising = edge_slope(time, column(wave, "v(fdiv)", "the edge run"), vdd / 2, rising=True, moment=moment)
    falling = edge_slope(time, column(wave, "v(fdivb)", "the edge run"), vdd / 2, rising=False, moment=moment)
    return {"square_slope": square, "detector_slope": rising + falling, "refbuf_threshold": threshold}


def detector_decks(run, threshold=None):
    """The StrongARM held in evaluation (ck high) with both inputs at the input inverters' own
    threshold, where every stage before the latch is at its highest gain and the latch balanced.
    Without a threshold the deck sweeps the input to find it."""
    vdd = run["vdd"]
    level = vdd / 2 if threshold is None else threshold
    lines = includes(run, "doglock budget detector noise at its decision point")
    lines += [f"vdd vdd 0 {vdd}", f"vck ck 0 {vdd}", f"vinp inp 0 dc {level:.6f} ac 1", f"vinn inn 0 dc {level:.6f}",
              "xbbpd ck inp inn early late vdd 0 bbpd", "cearly early 0 3f", ".control", "set filetype=binary"]
    if threshold is None:
        lines += [f"dc vinp 0 {vdd} 1m", "write budget_detector_sweep.raw v(inp) v(xbbpd.ip)"]
    else:
        lines += ["set sqrnoise", "op", "write budget_detector_op.raw v(xbbpd.o1) v(xbbpd.o2) v(xbbpd.dp) v(xbbpd.dn)",
                  f"noise v(xbbpd.o1,xbbpd.o2) vinp dec {NOISE_POINTS} {NOISE_START:.6g} 100g 1", "setplot previous",
                  "write budget_detector_noise.raw all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def inverter_threshold(sweep):
    """Input level where the first inverter's output equals its input."""
    level = column(sweep, "v(inp)", "the detector sweep")
    excess = column(sweep, "v(xbbpd.ip)", "the detector sweep") - level
    found = waves.crossings(level, excess, 0.0, rising=False)
    if found.size != 1:
        raise BudgetError(f"the detector's input inverter crosses its input {found.size} times")
    return float(found[0])


def gain_and_noise(raw, keep):
    """Output noise of the devices whose path starts with `keep`, the low-frequency gain and the
    largest gain of the sweep (|gain|^2 is onoise over inoise)."""
    frequency = column(raw, "frequency", "a noise run")
    total = column(raw, "onoise_spectrum", "a noise run")
    referred = column(raw, "inoise_spectrum", "a noise run")
    if np.any(referred <= 0) or np.any(total <= 0):
        raise BudgetError("a noise run gave a density that is not positive")
    gain = np.sqrt(total / referred)
    return frequency, own_noise(raw, keep), float(gain[0]), float(gain.max())


def own_noise(raw, keep):
    """Output noise of the devices whose instance path starts with `keep`."""
    column(raw, "frequency", "a noise run")
    devices = device_vectors(raw)
    own = sum(density for path, density in devices.items() if path.startswith(keep))
    if isinstance(own, int):
        raise BudgetError(f"no device under {keep} in the noise run")
    if not np.all(np.isfinite(own)) or np.any(own < 0):
        raise BudgetError(f"the noise of {keep} is not a density")
    return own


def measure_detector(run, cpu, slope):
    run_deck(run, cpu, "budget_detector_sweep", detector_decks(run))
    threshold = inverter_threshold(read(run, "budget_detector_sweep.raw"))
    run_deck(run, cpu, "budget_detector", detector_decks(run, threshold))
    held = read(run, "budget_detector_op.raw")
    split = float(column(held, "v(xbbpd.o1)", "the detector op")[0] - column(held, "v(xbbpd.o2)", "the detector op")[0])
    if abs(split) > 0.01 * run["vdd"]:
        raise BudgetError(f"the latch did not balance at the decision point: o1 - o2 = {split:.4g} V")
    frequency, density, low, _ = gain_and_noise(read(run, "budget_detector_noise.raw"), "xbbpd.")
    # The balanced latch's gain falls from its low-frequency value at its regeneration corner, so
    # the output noise over that gain squared is the input noise in the latch's own bandwidth.
    sigma = referred_sigma_s(density, frequency, low, slope)
    return {"sigma": sigma, "threshold": threshold, "gain": low, "frequency": frequency, "density": density}


def refbuf_decks(run, name):
    """The reference buffer loaded by the detector's clock input and the clock root. The noise
    deck holds it at its own self-biased point with ref_in at rest, the sine deck drives it with
    the specified sine through 50 ohm."""
    vdd = run["vdd"]
    if name == "noise":
        source = "vref ref_source 0 dc 0 ac 1"
    else:
        source = f"vref ref_source 0 sin({vdd / 2:.4g} {SINE_PEAK} {SINE_HZ:.6g})"
    lines = includes(run, f"doglock budget reference buffer {name}")
    lines += [f"vdd vdd 0 {vdd}", source, "rref ref_source ref_in 50", "xrefbuf ref_in clk_ref vdd 0 refbuf",
              "cclkroot clk_ref 0 20f", "cref clk_ref 0 5f   $ wire estimate: refbuf to bbpd, 50 um",
              "vfdiv fdiv 0 0", f"vfdivb fdivb 0 {vdd}", "xbbpd clk_ref fdiv fdivb early late vdd 0 bbpd",
              "cearly early 0 3f", ".control", "set filetype=binary"]
    if name == "noise":
        lines += ["set sqrnoise", f"noise v(clk_ref) vref dec {NOISE_POINTS} {NOISE_START:.6g} 100g 1", "setplot previous",
                  "write budget_refbuf_noise.raw all"]
    else:
        stop = SINE_PERIODS / SINE_HZ
        lines += [f"option method=trap trtol={loop.TRTOL}", f"tran {loop.MAX_STEP:.3g} {stop:.6g} 0 {loop.MAX_STEP:.3g}",
                  "write budget_refbuf_sine.raw v(ref_in) v(xrefbuf.a) v(clk_ref)"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def measure_refbuf(run, cpu, square_slope, threshold):
    vdd = run["vdd"]
    run_deck(run, cpu, "budget_refbuf_noise", refbuf_decks(run, "noise"))
    frequency, density, _, gain = gain_and_noise(read(run, "budget_refbuf_noise.raw"), "xrefbuf.")
    run_deck(run, cpu, "budget_refbuf_sine", refbuf_decks(run, "sine"))
    wave = read(run, "budget_refbuf_sine.raw")
    time = column(wave, "time", "the sine run")
    node = column(wave, "v(xrefbuf.a)", "the sine run")
    # the last falling crossing of the input node, a whole period from the start
    crossing = waves.crossings(time, node, threshold, rising=False)
    crossing = crossing[crossing > 1 / SINE_HZ]
    if crossing.size == 0:
        raise BudgetError("the sine never takes the buffer's input through its threshold")
    sine_slope = edge_slope(time, column(wave, "v(ref_in)", "the sine run"), vdd / 2, rising=False, moment=crossing[-1])
    output = column(wave, "v(clk_ref)", "the sine run")
    settled = time > 1 / SINE_HZ
    rise = edge_time_10_90(time[settled], output[settled], 0.0, vdd, rising=True)
    fall = edge_time_10_90(time[settled], output[settled], 0.0, vdd, rising=False)
    return {"square_sigma": referred_sigma_s(density, frequency, gain, square_slope),
            "sine_sigma": referred_sigma_s(density, frequency, gain, sine_slope),
            "square_slope": square_slope, "sine_slope": sine_slope, "gain": gain, "sine_rise": rise, "sine_fall": fall,
            "frequency": frequency, "density": density}


# THE BUDGET'S SOURCES AT THIS CORNER

TAIL_WHITE_FIT = (1e6, 62.5e6)  # above the mirror filter's corner, where the tail's own noise is left


def dco_parameters(dco, reference_hz):
    """White-FM jitter over a reference period and the flicker corner of the free-running DCO,
    the core's phase rate and the tail current's frequency noise together ((rad/s)^2/Hz)."""
    white = sum(dco["white"][name] for name in CORE_GROUPS)
    flicker = sum(dco["flicker"][name] for name in CORE_GROUPS if name not in WHITE_ONLY)
    rate = (2 * math.pi * dco["sensitivity"]) ** 2
    tail_white, tail_flicker = white_flicker(dco["tail_frequency"], dco["tail_current"], TAIL_WHITE_FIT)
    white_total = white + rate * tail_white
    flicker_total = flicker + rate * tail_flicker
    offset = 1e6
    phase_noise = isf_phase_noise(offset, white_total)
    return {"dco_jitter_s": period_jitter_s(float(phase_noise), offset, dco["carrier"], reference_hz),
            "dco_flicker_hz": flicker_corner_hz(white_total, flicker_total)}, white, flicker


def measure(run, cpu):
    """Every source of the budget measured at the run's corner, with the model parameters that
    follow from them under "params" and their printed figures under "figures"."""
    dco = measure_dco(run, cpu)
    edges = measure_edges(run, cpu)
    detector = measure_detector(run, cpu, edges["detector_slope"])
    refbuf = measure_refbuf(run, cpu, edges["square_slope"], edges["refbuf_threshold"])

    params, white, flicker = dco_parameters(dco, loop.REFERENCE_HZ)
    params.update(bbpd_sigma_s=detector["sigma"], refbuf_sigma_s=refbuf["square_sigma"])
    core_1mhz = float(isf_phase_noise(1e6, white + flicker / 1e6))
    tail_1mhz = float(dco["sensitivity"] ** 2 * log_interp(1e6, dco["tail_frequency"], dco["tail_current"]) / (2 * 1e12))
    figures = {
        "budget.dco_core_dbc_1mhz": 10 * math.log10(core_1mhz),
        "budget.dco_tail_dbc_1mhz": 10 * math.log10(tail_1mhz),
        "budget.dco_isf_rms_per_pc": dco["isf"]["rms"] * 1e-12,
        "budget.dco_isf_residual_per_pc": dco["isf"]["residual"] * 1e-12,
        "budget.dco_isf_dc_per_pc": float(dco["isf"]["coefficients"][0]) * 1e-12,
        "budget.dco_kitail_mhz_per_ma": dco["sensitivity"] / 1e9,
        "budget.dco_carrier_ghz": dco["carrier"] / 1e9,
        "budget.dco_jitter_fs": params["dco_jitter_s"] * 1e15,
        "budget.dco_flicker_khz": params["dco_flicker_hz"] / 1e3,
        "budget.bbpd_sigma_ps": detector["sigma"] * 1e12,
        "budget.bbpd_slope_v_per_ns": edges["detector_slope"] * 1e-9,
        "budget.refbuf_sigma_ps": refbuf["square_sigma"] * 1e12,
        "budget.refbuf_sine_sigma_ps": refbuf["sine_sigma"] * 1e12,
        "budget.refbuf_sine_edge_ps": refbuf["sine_rise"] * 1e12,
        "budget.refbuf_sine_fall_ps": refbuf["sine_fall"] * 1e12,
        "budget.label": ("estimates: .noise at frozen operating points, the impulse sensitivity function from "
                         "charge kicks and measured slopes and sensitivities; ngspice's devices are silent in transient"),
    }
    for name in CORE_GROUPS:
        figures[f"budget.dco_core_{name}_dbc_1mhz"] = 10 * math.log10(
            max(float(isf_phase_noise(1e6, white_part(dco, name) + flicker_part(dco, name) / 1e6)), 1e-30))
    return {
        "params": params,
        "figures": figures,
        "corner": run["name"],
        "carrier_hz": dco["carrier"],
        "dco_core": {"white": white, "flicker": flicker,
                     "groups": {name: [white_part(dco, name), flicker_part(dco, name)] for name in CORE_GROUPS}},
        "dco_tail": {"frequency": dco["tail_frequency"].tolist(), "current": dco["tail_current"].tolist(),
                     "sensitivity": dco["sensitivity"]},
        "isf": {"phases": dco["isf"]["phases"].tolist(), "per_coulomb": dco["isf"]["isf"].tolist(),
                "coefficients": dco["isf"]["coefficients"].tolist()},
        "timing": {"bbpd": detector["sigma"], "refbuf": refbuf["square_sigma"]},
    }


def white_part(dco, name):
    return dco["white"][name]


def flicker_part(dco, name):
    return 0.0 if name in WHITE_ONLY else dco["flicker"][name]
