"""Tones of a sampled waveform under a Blackman-Harris window, for the spur bench."""

import numpy as np

STEP = 1e-12                # uniform grid that the waveform is resampled onto
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
PERIOD_SPREAD = 0.2         # an edge period this far from the median means a lost or extra edge


class SpectrumError(Exception):
    pass


# WAVEFORMS

def checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise SpectrumError("time and signal must be arrays of the same length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise SpectrumError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time must rise strictly")
    return time, signal


def resample(time, signal, start, stop, step=STEP):
    """The waveform from start to stop on a uniform grid, drawn straight between its points."""
    time, signal = checked(time, signal)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise SpectrumError("the window must have a finite start before its stop")
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"the window {start:.4g} to {stop:.4g} s leaves the waveform "
                            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(round((stop - start) / step))
    if count < 16:
        raise SpectrumError("the window holds fewer than 16 samples")
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, signal)


def window(count):
    """Four-term Blackman-Harris window, periodic form."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


# TONES

def tones(time, signal, frequencies, start, stop, step=STEP, detrend=False):
    """Complex peak amplitude of the waveform at each frequency, from a windowed DFT taken at
    exactly that frequency. The mean (or, with detrend, a straight line) is removed first, so a
    large DC level does not leak into a small tone."""
    grid, values = resample(time, signal, start, stop, step)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise SpectrumError("tone frequencies must be finite and positive")
    if np.any(frequencies >= 0.5 / step):
        raise SpectrumError("a tone lies above half the resampling rate")
    offset = grid - grid[0]
    if detrend:
        values = values - np.polyval(np.polyfit(offset, values, 1), offset)
    else:
        values = values - values.mean()
    weights = window(grid.size)
    weighted = values * weights
    kernel = np.exp(-2j * np.pi * np.outer(frequencies, offset))
    return 2 * (kernel @ weighted) / weights.sum()


def carrier(edges):
    """Frequency of a train of rising edges one period apart, from a least-squares line through
    the edge times, so a steady phase ramp is taken out."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise SpectrumError("fewer than three edges, so no carrier")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SpectrumError("edge times must be finite and rise strictly")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
        raise SpectrumError("an edge period is far from the others, so an edge is lost or extra")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    return 1 / slope


def sidebands(time, signal, edges, offsets, start, stop, step=STEP):
    """Carrier frequency and the sidebands at +offset and -offset from it, in dBc.
    edges are the signal's rising edges; only those within the window set the carrier."""
    inside = np.asarray(edges, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    frequency = carrier(inside)
    offsets = [float(value) for value in offsets]
    if any(not np.isfinite(value) or value <= 0 or value >= frequency for value in offsets):
        raise SpectrumError("each offset must be positive and below the carrier")
    wanted = [frequency] + [frequency + value for value in offsets] + [frequency - value for value in offsets]
    amplitudes = np.abs(tones(time, signal, wanted, start, stop, step))
    if amplitudes[0] <= 0:
        raise SpectrumError("no carrier in the window")
    levels = 20 * np.log10(np.maximum(amplitudes[1:], 1e-30) / amplitudes[0])
    count = len(offsets)
    return {
        "carrier_hz": frequency,
        "carrier": float(amplitudes[0]),
        "upper": dict(zip(offsets, levels[:count])),
        "lower": dict(zip(offsets, levels[count:])),
    }


def worst(upper, lower):
    """The larger of two sidebands in dBc."""
    values = np.array([upper, lower], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a sideband is not finite")
    return float(values.max())


def ripple(time, signal, frequency, start, stop, step=STEP):
    """Peak amplitude of one tone of a supply waveform, its drift taken out."""
    return float(np.abs(tones(time, signal, [frequency], start, stop, step, detrend=True)[0]))
