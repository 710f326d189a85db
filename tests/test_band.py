# ---------------------------------------------------------------------------
# test_band.py   band extrema with interpolated edges
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from elvon import rf

LOW   = 3.1e9
HIGH  = 5.0e9


def test_minimum_at_high_edge_between_points():
    frequency = np.array([3.0, 3.5, 4.0, 4.5, 5.5]) * 1e9
    values = np.array([14.0, 13.0, 12.0, 11.0, 7.0])
    value, where = rf.band_extremum(frequency, values, LOW, HIGH, "min")
    assert value == pytest.approx(9.0)
    assert where == pytest.approx(HIGH)


def test_minimum_at_low_edge_between_points():
    frequency = np.array([3.0, 3.5, 4.0, 4.5, 5.5]) * 1e9
    values = np.array([5.0, 10.0, 11.0, 12.0, 13.0])
    value, where = rf.band_extremum(frequency, values, LOW, HIGH, "min")
    assert value == pytest.approx(6.0)
    assert where == pytest.approx(LOW)


def test_minimum_inside_band():
    frequency = np.linspace(3.0e9, 5.2e9, 12)
    values = np.array([9.0, 8.0, 7.0, 6.5, 4.0, 6.0, 7.0, 8.0, 9.0, 9.5, 9.8, 9.9])
    value, where = rf.band_extremum(frequency, values, LOW, HIGH, "min")
    assert value == pytest.approx(4.0)
    assert where == pytest.approx(frequency[4])


def test_maximum_at_either_edge():
    frequency = np.array([3.0, 3.5, 4.0, 4.5, 5.5]) * 1e9
    rising = np.array([1.0, 2.0, 3.0, 4.0, 8.0])
    value, where = rf.band_extremum(frequency, rising, LOW, HIGH, "max")
    assert (value, where) == (pytest.approx(6.0), pytest.approx(HIGH))
    value, where = rf.band_extremum(frequency, rising[::-1], LOW, HIGH, "max")
    assert value == pytest.approx(8.0 - 4.0 * 0.1 / 0.5)
    assert where == pytest.approx(LOW)


def test_out_of_band_points_are_ignored():
    frequency = np.array([2.0, 3.1, 4.0, 5.0, 6.0]) * 1e9
    values = np.array([-30.0, 10.0, 9.0, 10.0, -40.0])
    assert rf.band_extremum(frequency, values, LOW, HIGH, "min") == (
        pytest.approx(9.0), pytest.approx(4.0e9)
    )


def test_sweep_short_of_band_raises():
    frequency = np.linspace(3.2e9, 5.2e9, 21)
    with pytest.raises(rf.MeasureError, match="outside the sweep"):
        rf.band_extremum(frequency, np.ones(21), LOW, HIGH, "min")


def test_non_finite_value_in_band_raises():
    frequency = np.linspace(3.0e9, 5.2e9, 12)
    values = np.ones(12)
    values[5] = np.nan
    with pytest.raises(rf.MeasureError, match="non-finite"):
        rf.band_extremum(frequency, values, LOW, HIGH, "max")


def test_interpolation_at_center():
    frequency = np.array([3.0, 3.9, 4.3, 5.2]) * 1e9
    values = np.array([0.0, 9.0, 13.0, 0.0])
    assert rf.interpolate_at(frequency, values, 4.0e9) == pytest.approx(10.0)


def test_single_point_sweep():
    assert rf.interpolate_at([1e6], [123.0], 1e6) == pytest.approx(123.0)
    with pytest.raises(rf.MeasureError, match="outside the sweep"):
        rf.interpolate_at([1e6], [123.0], 2e6)
