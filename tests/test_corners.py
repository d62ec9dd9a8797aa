import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import corners  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DOGLOCK = ROOT / "signoff" / "doglock.toml"
OUTSIDE = ROOT / "bench" / "outside.toml"


def run(capsys, config, corner):
    code = corners.main([str(config), corner])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# KNOWN CORNERS

@pytest.mark.parametrize("config, corner", [(DOGLOCK, "typical"), (DOGLOCK, "typical,slow,fast"),
                                            (OUTSIDE, "slow_cold"), (OUTSIDE, "fast,fast_wcs")])
def test_known_corner_passes(capsys, config, corner):
    assert run(capsys, config, corner) == (0, "", "")


def test_included_corners_come_first():
    assert corners.corners(OUTSIDE)[:4] == ["typical", "slow", "fast", "slow_cold"]


# UNKNOWN CORNERS

def test_unknown_corner_fails_with_the_known_ones(capsys):
    code, out, err = run(capsys, DOGLOCK, "nokit")
    assert code == 2 and out == ""
    assert err.strip() == f"corners: {DOGLOCK} defines no corner nokit; its corners are typical, slow, fast"


@pytest.mark.parametrize("corner", ["typical,nokit", "nokit,typical"])
def test_one_unknown_corner_in_a_list_fails(capsys, corner):
    code, _, err = run(capsys, DOGLOCK, corner)
    assert code == 2 and "defines no corner nokit;" in err


def test_crossing_of_another_configuration_fails(capsys):
    code, _, err = run(capsys, DOGLOCK, "slow_cold")
    assert code == 2 and "defines no corner slow_cold" in err


@pytest.mark.parametrize("corner", ["", "typical,", ",slow"])
def test_empty_name_fails(capsys, corner):
    code, _, err = run(capsys, DOGLOCK, corner)
    assert code == 2 and "is not a list of corner names" in err


# UNREADABLE CONFIGURATIONS

def test_missing_configuration_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_nokit.toml", "typical")
    assert code == 2 and "corners_nokit.toml: cannot be read" in err


def test_missing_include_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_lost_include.toml", "slow_cold")
    assert code == 2 and "corners_nokit.limits.toml: cannot be read" in err


def test_garbled_configuration_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_garbled.toml", "typical")
    assert code == 2 and "corners_garbled.toml: cannot be read" in err


def test_configuration_without_corners_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_none.toml", "typical")
    assert code == 2 and "defines no corner" in err


def test_corner_without_a_name_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_unnamed.toml", "typical")
    assert code == 2 and "a [[corner]] has no name" in err


def test_configuration_that_includes_itself_fails(capsys):
    code, _, err = run(capsys, CASES / "corners_self.toml", "typical")
    assert code == 2 and "includes itself" in err
