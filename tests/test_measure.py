"""Known-answer tests of the fits and counts."""

import numpy as np
import pytest

from gulmap.measure import (MeasureError, branch_slope, crossings, escape_bound, longest_run,
                            next_edge, orbit_slope, sample, startup_cycles, trip_point)


def tent(x, slope, full_scale):
    return slope * np.abs(x) - full_scale


# edges
def test_crossings_rise_and_fall():
    time = np.linspace(0, 4, 401)
    wave = np.cos(np.pi * time)
    assert crossings(time, wave, 0.0, "rise") == pytest.approx([1.5, 3.5], abs=1e-3)
    assert crossings(time, wave, 0.0, "fall") == pytest.approx([0.5, 2.5], abs=1e-3)


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "both")


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        sample([0, 1], [0, 1], [2])


# branch slopes
def test_branch_slope_each_sign():
    x = np.array([0.06, 0.24, -0.06, -0.24])
    y = np.where(x > 0, tent(x, 1.95, 0.3), tent(x, 1.97, 0.31))
    assert branch_slope(x, y, 1) == pytest.approx((1.95, 0.3))
    assert branch_slope(x, y, -1) == pytest.approx((1.97, 0.31))


def test_branch_slope_catches_a_swapped_sign():
    x = np.array([0.06, 0.24])
    y = -tent(x, 1.96, 0.3)
    slope, _ = branch_slope(x, y, 1)
    assert slope == pytest.approx(-1.96)


def test_branch_slope_needs_two_points():
    with pytest.raises(MeasureError):
        branch_slope([0.1, -0.2], [0.0, 0.1], 1)
    with pytest.raises(MeasureError):
        branch_slope([0.1, 0.1], [0.0, 0.0], 1)
    with pytest.raises(MeasureError):
        branch_slope([], [], 1)


# orbit slope
def orbit(x0, slope, full_scale, count):
    values = [x0]
    for _ in range(count):
        values.append(tent(values[-1], slope, full_scale))
    return np.array(values)


def test_orbit_slope_known_map():
    values = orbit(0.09, 1.955, 0.3, 128)
    slope, full_scale = orbit_slope(values[:-1], values[1:], 0.01)
    assert slope == pytest.approx(1.955, abs=1e-9)
    assert full_scale == pytest.approx(0.3, abs=1e-9)


def test_orbit_slope_tells_a_factor_of_two():
    values = orbit(0.09, 1.96, 0.3, 64)
    slope, _ = orbit_slope(values[:-1], 2 * values[1:], 0.01)
    assert slope == pytest.approx(3.92, abs=1e-6)


def test_orbit_slope_rejects_a_stalled_core():
    stalled = np.full(64, 0.62)
    with pytest.raises(MeasureError):
        orbit_slope(stalled[:-1], stalled[1:], 0.01)
    with pytest.raises(MeasureError):
        orbit_slope(np.full(4, 0.1), np.full(4, 0.1), 0.01)


# trip point
def test_trip_point_offset():
    x = np.linspace(-0.006, 0.006, 13)
    decisions = (x > 0.0025).astype(int)
    assert trip_point(x, decisions) == pytest.approx(0.0025, abs=0.0005)
    assert trip_point(-x, (-x > -0.0025).astype(int)) == pytest.approx(-0.0025, abs=0.0005)


def test_trip_point_swapped_decision_fails():
    x = np.linspace(-0.006, 0.006, 13)
    with pytest.raises(MeasureError):
        trip_point(x, (x < 0.001).astype(int))


def test_trip_point_within_resolution():
    x = np.array([-0.004, 0.004, -0.000497, -0.000516, -0.0005, 0.001])
    decisions = np.array([0, 1, 0, 1, 1, 1])
    assert trip_point(x, decisions) == pytest.approx(-0.0005065, abs=1e-7)
    with pytest.raises(MeasureError):
        trip_point(x, decisions, resolution=0.01e-3)


def test_trip_point_needs_a_crossing():
    with pytest.raises(MeasureError):
        trip_point([0.001, 0.002], [1, 1])
    with pytest.raises(MeasureError):
        trip_point([0.001, 0.002], [1, 2])


# runs and start-up
def test_longest_run():
    assert longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert longest_run([1, 1, 0, 0, 0, 0]) == 4
    assert longest_run([0, 0, 0, 0, 1, 1]) == 4
    assert longest_run([1]) == 1


def test_longest_run_rejects_garbled_bits():
    with pytest.raises(MeasureError):
        longest_run([])
    with pytest.raises(MeasureError):
        longest_run([0, 2, 1])


def test_startup_picks_the_slower_stream_in_either_order():
    fast = [[0, 1], [1, 1], [0, 0]]
    slow = [[1, 1], [1, 1], [0, 1]]
    assert startup_cycles([fast, slow]) == 3
    assert startup_cycles([slow, fast]) == 3


def test_startup_fails_for_a_stalled_stream():
    with pytest.raises(MeasureError):
        startup_cycles([[[1, 1], [1, 1]]])
    with pytest.raises(MeasureError):
        startup_cycles([])


# escape bound
def test_escape_bound_values():
    assert escape_bound(1.96, 0.3) == pytest.approx(6.38e-3, abs=0.02e-3)
    assert escape_bound(1.94, 0.3) == pytest.approx(9.9e-3, abs=0.1e-3)
    assert escape_bound(1.98, 0.3) == pytest.approx(3.1e-3, abs=0.1e-3)
    with pytest.raises(MeasureError):
        escape_bound(2.0, 0.3)


def test_next_edge():
    assert next_edge([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(MeasureError):
        next_edge([1.0, 2.0], 2.5)
