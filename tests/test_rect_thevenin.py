import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from rect_thevenin import clamp_level, fit_thevenin, read_current  # noqa: E402


def test_fit_recovers_source_and_resistance():
    # 3.9 V behind 40 kohm
    levels = [0.6, 0.7, 0.8, 0.9]
    currents = [(3.9 - v) / 40e3 * 1e6 for v in levels]
    vth, rth = fit_thevenin(levels, currents)
    assert vth == pytest.approx(3.9, rel=1e-6)
    assert rth == pytest.approx(40e3, rel=1e-6)


def test_rising_current_is_refused():
    with pytest.raises(ValueError):
        fit_thevenin([0.6, 0.7], [80.0, 90.0])


def test_fit_needs_matching_numbers():
    with pytest.raises(ValueError):
        fit_thevenin([0.6, 0.7, 0.8], [90.0, 80.0])
    with pytest.raises(ValueError):
        fit_thevenin([0.6, 0.7], [90.0, float("nan")])


def test_clamp_is_the_zero_crossing():
    assert clamp_level([0.9, 1.0, 1.1], [60.0, 20.0, -60.0]) == pytest.approx(1.025)


def test_clamp_without_crossing_fails():
    with pytest.raises(ValueError):
        clamp_level([0.9, 1.0, 1.1], [60.0, 20.0, 5.0])


def test_current_read_from_log():
    assert read_current("Circuit\niout_ua = 93.46\n") == pytest.approx(93.46)


def test_missing_or_garbled_current_fails():
    with pytest.raises(ValueError):
        read_current("Error: timestep too small\n")
    with pytest.raises(ValueError):
        read_current("iout_ua = nan\n")
