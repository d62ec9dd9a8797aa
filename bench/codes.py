import numpy as np

BANDS = [f"band{i}" for i in range(6)]
FINES = [f"fine{i}" for i in range(64)]
FINE_UNITS = 64
HALVES = 2 * FINE_UNITS         # top of the fine code in half LSB

# A fine, half or prop unit has its gate on the tank, so it is large while its line is low.
# ctrl registers every one of these lines as the complement of its bit.
INVERTED = True


class CodeError(ValueError):
    pass


# CODE TO LINES

def lines_high(units, half=0, prop=0, inverted=INVERTED):
    """Fine lines high and the half and prop line levels for `units` fine units on and the half
    and prop bits. A real or array count is taken as it is, for a code between two steps."""
    if inverted:
        return FINE_UNITS - units, 1 - half, 1 - prop
    return units, half, prop


def units_on(fine_high, half_line, prop_line, inverted=INVERTED):
    """Fine code in LSB read back from the lines, with the half and prop units as half an LSB each."""
    units, half, prop = lines_high(fine_high, half_line, prop_line, inverted)
    return units + 0.5 * half + 0.5 * prop


def line_levels(band, halves, prop=0, inverted=INVERTED):
    """Level (0 or 1) of every code line, as ctrl drives it, for a band, a fine code in half LSB
    and the prop bit."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= 63):
        raise CodeError(f"band {band!r} is not one of 0 to 63")
    if not (isinstance(halves, (int, np.integer)) and 0 <= halves <= HALVES):
        raise CodeError(f"fine code {halves!r} is not a whole number of half LSB from 0 to {HALVES}")
    if prop not in (0, 1):
        raise CodeError(f"prop bit {prop!r} is neither 0 nor 1")
    units, half = divmod(int(halves), 2)
    levels = {name: (band >> bit) & 1 for bit, name in enumerate(BANDS)}
    levels.update({name: int(index < units) ^ int(inverted) for index, name in enumerate(FINES)})
    _, levels["half"], levels["prop"] = lines_high(units, half, prop, inverted)
    return levels


# LOCK POINT

def code_at(frequencies, target):
    """Fine code in half LSB, real, at which a band's frequencies at codes 0 to HALVES meet target.
    Beyond either end the end step is carried on, so that the distance outside shows."""
    values = np.asarray(frequencies, dtype=float)
    if values.shape != (HALVES + 1,) or not np.all(np.isfinite(values)):
        raise CodeError(f"a band needs {HALVES + 1} finite frequencies, one a half-LSB code")
    steps = np.diff(values)
    if not np.all(steps < 0):
        raise CodeError("the frequency does not fall at every step of the fine code, so the code lines "
                        "and the DCO disagree on the sign")
    if target >= values[0]:
        return (values[0] - target) / -steps[0]
    if target <= values[-1]:
        return HALVES + (target - values[-1]) / steps[-1]
    return float(np.interp(target, values[::-1], np.arange(HALVES, -1, -1)))


def lock_point(frequency, bands, target):
    """The band whose code at target lies farthest inside the fine range, that code in half LSB
    (real) and its distance from the nearer end. frequency(band, halves) gives Hz with prop off."""
    best = None
    for band in bands:
        code = code_at([frequency(band, halves) for halves in range(HALVES + 1)], target)
        margin = min(code, HALVES - code)
        if best is None or margin > best[2]:
            best = (band, code, margin)
    if best is None:
        raise CodeError("no band to search for the lock point")
    return best
