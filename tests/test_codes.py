import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import codes  # noqa: E402
import loop  # noqa: E402


# LEVELS

def test_levels_of_a_known_code():
    # band 37, 25 units and half on, prop off
    levels = codes.line_levels(37, 51)
    assert [levels[name] for name in codes.BANDS] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"fine{index}"] for index in (0, 24, 25, 63)] == [0, 0, 1, 1]
    assert sum(levels[name] for name in codes.FINES) == 39
    assert (levels["half"], levels["prop"]) == (0, 1)
    assert codes.line_levels(37, 51, prop=1)["prop"] == 0


def test_levels_of_lines_that_follow_the_bits():
    levels = codes.line_levels(37, 51, inverted=False)
    assert [levels[name] for name in codes.BANDS] == [1, 0, 1, 0, 0, 1]
    assert [levels[f"fine{index}"] for index in (0, 24, 25, 63)] == [1, 1, 0, 0]
    assert (levels["half"], levels["prop"]) == (1, 0)


def test_levels_at_the_ends_of_the_range():
    assert all(codes.line_levels(0, 0)[name] == 1 for name in codes.FINES + ["half", "prop"])
    top = codes.line_levels(63, 128, prop=1)
    assert all(top[name] == 0 for name in codes.FINES + ["prop"]) and top["half"] == 1
    assert all(top[name] == 1 for name in codes.BANDS)


@pytest.mark.parametrize("band, halves, prop", [(64, 10, 0), (-1, 10, 0), (3, 129, 0), (3, -1, 0), (3, 10.5, 0),
                                                (3, 10, 2), ("3", 10, 0)])
def test_levels_refuse_a_code_out_of_range(band, halves, prop):
    with pytest.raises(codes.CodeError):
        codes.line_levels(band, halves, prop)


def test_lines_high_and_back():
    assert codes.lines_high(25, 1, 0) == (39, 0, 1)
    assert codes.lines_high(25, 1, 0, inverted=False) == (25, 1, 0)
    assert codes.lines_high(25.5) == (38.5, 1, 1)
    assert codes.units_on(39, 0, 1) == 25.5
    assert codes.units_on(25, 1, 0, inverted=False) == 25.5
    # a swapped reading of the same lines is 14 LSB off
    assert codes.units_on(39, 0, 1, inverted=False) == 39.5
    high = np.array([64, 40, 0])
    assert list(codes.units_on(high, np.array([1, 0, 0]), np.array([1, 1, 0]))) == [0.0, 24.5, 65.0]


def test_fixed_codes_and_presets_take_the_levels():
    lines = loop.fixed_codes(1.2, [(0.0, 37, 51)])
    levels = {line.split()[0].removeprefix("vcode_"): line for line in lines if line.startswith("vcode_")}
    assert levels["fine0"].endswith("pwl(0 0.0)")
    assert levels["fine25"].endswith("pwl(0 1.2)")
    assert levels["half"].endswith("pwl(0 0.0)")
    assert levels["prop"].endswith("pwl(0 1.2)")
    presets = loop.code_presets(1.2, 37, 51)
    assert ".ic v(fine24)=0" in presets and ".ic v(fine25)=1.2" in presets
    assert ".ic v(half)=0" in presets and ".ic v(prop)=1.2" in presets


# LOCK POINT

def falling(top, step):
    return lambda band, halves: top[band] - step * halves


def test_code_at_a_known_frequency():
    values = 4.01e9 - 0.13e6 * np.arange(129)
    assert codes.code_at(values, 4.01e9 - 0.13e6 * 51.5) == pytest.approx(51.5)
    assert codes.code_at(values, 4.01e9 + 0.26e6) == pytest.approx(-2.0)
    assert codes.code_at(values, 4.01e9 - 0.13e6 * 130) == pytest.approx(130.0)


def test_code_at_refuses_a_frequency_that_rises_with_the_code():
    with pytest.raises(codes.CodeError, match="disagree on the sign"):
        codes.code_at(4.0e9 + 0.13e6 * np.arange(129), 4.005e9)
    with pytest.raises(codes.CodeError):
        codes.code_at(4.0e9 - 0.13e6 * np.arange(128), 4.005e9)
    garbled = 4.01e9 - 0.13e6 * np.arange(129)
    garbled[40] = np.nan
    with pytest.raises(codes.CodeError):
        codes.code_at(garbled, 4.005e9)


def test_lock_point_takes_the_band_farthest_inside():
    # band 36 reaches 4.0 GHz at 118 half LSB, band 37 at 52
    top = {36: 4.0e9 + 0.13e6 * 118, 37: 4.0e9 + 0.13e6 * 52}
    for order in ([36, 37], [37, 36]):
        band, code, margin = codes.lock_point(falling(top, 0.13e6), order, 4.0e9)
        assert (band, margin) == (37, pytest.approx(52))
        assert code == pytest.approx(52)


def test_lock_point_outside_every_band_has_a_negative_margin():
    top = {10: 3.99e9, 11: 3.98e9}
    band, code, margin = codes.lock_point(falling(top, 0.13e6), [10, 11], 4.0e9)
    assert band == 10 and margin < 0
    with pytest.raises(codes.CodeError):
        codes.lock_point(falling(top, 0.13e6), [], 4.0e9)
