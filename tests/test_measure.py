"""Crossings, settling, margins and worst cases."""

import numpy as np
import pytest

from cactra import measure

# Ramp to 1.1 by 1.1 us, back to 1.0 by 2.1 us, then flat
TIME = np.array([0.0, 1.1e-6, 2.1e-6, 3e-6])
VALUE = np.array([0.0, 1.1, 1.0, 1.0])


def test_first_crossing_in_each_direction():
    assert measure.first_crossing(TIME, VALUE, 0.5) == pytest.approx(0.5e-6)
    assert measure.first_crossing(TIME, VALUE, 1.05, rising=False) == pytest.approx(1.6e-6)
    assert measure.first_crossing(TIME, VALUE, 1.05) == pytest.approx(1.05e-6)
    with pytest.raises(ValueError, match="no rising crossing"):
        measure.first_crossing(TIME, VALUE, 0.5, after=0.6e-6)
    with pytest.raises(ValueError, match="no falling crossing"):
        measure.first_crossing(TIME, VALUE, 0.5, rising=False)


def test_crossing_after_a_time():
    time = np.arange(5) * 1e-9
    value = np.array([0, 1, 0, 1, 0])
    assert measure.first_crossing(time, value, 0.5, after=1e-9) == pytest.approx(2.5e-9)
    assert measure.first_crossing(time, value, 0.5, rising=False, after=2e-9) == pytest.approx(3.5e-9)


def test_settling_time():
    assert measure.settling_time(TIME, VALUE, 1.0, 0.05) == pytest.approx(1.6e-6)
    assert measure.settling_time(TIME, VALUE, 1.0, 0.2) == pytest.approx(0.8e-6)
    assert measure.settling_time(TIME, 1 + 0 * VALUE, 1.0, 0.01) == 0.0
    with pytest.raises(ValueError, match="outside the band"):
        measure.settling_time(TIME, VALUE, 1.2, 0.05)
    with pytest.raises(ValueError):
        measure.settling_time(TIME, VALUE, 1.0, 0.0)


def test_settling_from_below():
    time = np.array([0.0, 1e-6, 2e-6])
    value = np.array([2.0, 0.0, 0.0])
    assert measure.settling_time(time, value, 0.0, 0.5) == pytest.approx(0.75e-6)


def test_margin():
    assert measure.margin(1.5, high=2.0) == pytest.approx(0.5)
    assert measure.margin(2.5, high=2.0) == pytest.approx(-0.5)
    assert measure.margin(65.0, low=60.0) == pytest.approx(5.0)
    assert measure.margin(1.0, low=0.0, high=1.5) == pytest.approx(0.5)
    assert measure.margin(0.2, low=0.0, high=1.5) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        measure.margin(1.0)


def test_worst_cases_in_both_orders():
    assert measure.worst_high({"tt": 1.0, "ss_hot": 3.0}) == ("ss_hot", 3.0)
    assert measure.worst_high({"ss_hot": 3.0, "tt": 1.0}) == ("ss_hot", 3.0)
    assert measure.worst_low({"tt": 1.0, "ss_hot": 3.0}) == ("tt", 1.0)
    assert measure.worst_low({"ss_hot": 3.0, "tt": 1.0}) == ("tt", 1.0)
    assert measure.worst_low({"ff_cold": -2.0, "tt": 1.0}) == ("ff_cold", -2.0)


def test_worst_case_of_bad_figures_fails():
    with pytest.raises(ValueError, match="no figures"):
        measure.worst_high({})
    with pytest.raises(ValueError, match="not finite"):
        measure.worst_low({"tt": 1.0, "ss_hot": float("nan")})
