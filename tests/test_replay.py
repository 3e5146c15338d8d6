import math
import re

import numpy as np
import pytest

from kimbp import loop_benches, response
from kimbp.spectrum import MeasurementError


def test_piecewise_keeps_the_corners_of_an_edge_train():
    corners = np.array([0.0, 1e-9, 1.1e-9, 5e-9, 5.2e-9, 9e-9])
    levels = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    time = np.linspace(0, 9e-9, 9001)
    value = np.interp(time, corners, levels)
    kept = loop_benches.piecewise(time, value, 5e-3)
    assert np.allclose(time[kept], corners, atol=2e-12)


def test_piecewise_follows_a_smooth_record_within_its_tolerance():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * 8e6 * time) / 0.05)
    for tolerance in (5e-3, 2e-2):
        kept = loop_benches.piecewise(time, value, tolerance)
        error = np.abs(np.interp(time, time[kept], value[kept]) - value).max()
        assert tolerance / 4 < error <= tolerance
    assert loop_benches.piecewise(time, value, 2e-2).size < loop_benches.piecewise(time, value, 5e-3).size


def test_pwl_source_holds_the_record_points():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    source = loop_benches.pwl(time, np.array([1.2, 1.2, 0.0, 0.0]))
    values = [float(word) for word in re.findall(r"[-+0-9.e]+", source[4:])]
    assert values == pytest.approx([0.0, 1.2, 1e-9, 1.2, 1.1e-9, 0.0, 3e-9, 0.0])


@pytest.mark.parametrize("time,value", [
    (np.array([0.0, 2e-9, 1e-9]), np.zeros(3)),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1e-9]), np.zeros(3)),
])
def test_piecewise_refuses_garbled_records(time, value):
    with pytest.raises(loop_benches.SimulationError):
        loop_benches.piecewise(time, value, 5e-3)


def test_distinct_times_keep_the_later_row_of_a_repeat():
    data = np.array([[0.0, 1.0], [1e-9, 2.0], [1e-9, 3.0], [2e-9, 4.0]])
    kept = loop_benches.distinct_times(data)
    assert kept[:, 0].tolist() == [0.0, 1e-9, 2e-9]
    assert kept[:, 1].tolist() == [1.0, 3.0, 4.0]


@pytest.mark.parametrize("data", [np.array([[0.0, 1.0], [2e-9, 2.0], [1e-9, 3.0]]),
                                  np.array([[0.0, 1.0], [1e-9, np.inf]])])
def test_distinct_times_refuse_falling_time_and_garbled_values(data):
    with pytest.raises(loop_benches.SimulationError):
        loop_benches.distinct_times(data)


def trajectory(time):
    """A replayed state: the tone, a DAC-like square wave at 16 MHz with 1 ns edges and a slow wander."""
    square = np.clip(10 * np.sin(2 * np.pi * 16e6 * time + 0.2), -1, 1)
    return 0.3 * np.sin(2 * np.pi * 8.03e6 * time + 0.7) + 0.02 * square + 0.004 * np.sin(2 * np.pi * 1e6 * time)


def records(f0, q, amplitude=0.01, start=0.3e-6, stop=1.5e-6, seed=2):
    base_time = np.sort(np.random.default_rng(1).uniform(0, stop, 6000))
    kicked_time = np.sort(np.random.default_rng(seed).uniform(0, stop, 6000))
    base_time[[0, -1]] = kicked_time[[0, -1]] = 0, stop
    since = np.clip(kicked_time - start, 0, None)
    ring = amplitude * np.exp(-np.pi * f0 * since / q) * np.sin(2 * np.pi * f0 * since) * (kicked_time >= start)
    return (base_time, trajectory(base_time)), (kicked_time, trajectory(kicked_time) + ring)


@pytest.mark.parametrize("f0,q", [(7.73e6, 30.0), (8.0e6, 65.0), (8.2e6, -80.0)])
def test_kicked_ring_is_found_under_the_trajectory(f0, q):
    base, kicked = records(f0, q)
    fitted_f0, fitted_q = response.kicked_ring(base, kicked, 0.33e-6)
    assert fitted_f0 == pytest.approx(f0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=0.03)


def test_kicked_ring_refuses_small_large_short_and_garbled_records():
    # on one time grid, so that only the size of the ring can fail it
    with pytest.raises(MeasurementError, match="not within"):
        response.kicked_ring(*records(8e6, 50, amplitude=0.001, seed=1), 0.33e-6)
    with pytest.raises(MeasurementError):
        response.kicked_ring(*records(8e6, 50, amplitude=0.001), 0.33e-6)
    with pytest.raises(MeasurementError, match="not within"):
        response.kicked_ring(*records(8e6, 50, amplitude=0.1), 0.33e-6)
    with pytest.raises(MeasurementError, match="us of ring"):
        response.kicked_ring(*records(8e6, 50, stop=1.0e-6), 0.33e-6)
    base, (time, value) = records(8e6, 50)
    with pytest.raises(MeasurementError):
        response.kicked_ring(base, (time, np.where(time > 1e-6, np.nan, value)), 0.33e-6)
    with pytest.raises(MeasurementError):
        response.kicked_ring(base, (time[::-1], value), 0.33e-6)


def test_kicked_ring_sees_no_ring_in_two_equal_runs():
    base, _ = records(8e6, 50)
    with pytest.raises(MeasurementError):
        response.kicked_ring(base, base, 0.33e-6)


@pytest.mark.parametrize("figures", [{"rest": 65.6, "replay": 31.0}, {"replay": 31.0, "rest": 65.6}])
def test_worse_state_takes_the_lower_q_in_either_order(figures):
    assert response.worse_state(figures, min) == ("replay", 31.0)
    assert response.worse_state(figures, max) == ("rest", 65.6)


@pytest.mark.parametrize("figures", [{}, {"rest": 0.5, "replay": math.nan}, {"rest": None}])
def test_worse_state_refuses_missing_figures(figures):
    with pytest.raises(MeasurementError):
        response.worse_state(figures, max)
