import math
import re

import numpy as np
import pytest

from kimbp import loop, loop_benches, response
from kimbp.spectrum import MeasurementError


@pytest.fixture(scope="module")
def model():
    return loop.scaled_loop()[0]


def test_levels_carry_the_tone_in_phase_with_the_input(model):
    count, tone = 1024, 257 / 1024
    levels, _ = loop.dac_levels(model, -6.0, count, tone)
    # level m holds from m to m + 1 clocks after the run's start, where the input is -sin
    centres = np.arange(count) + 0.5
    wanted = np.fft.fft(-10 ** (-6 / 20) * np.sin(2 * np.pi * tone * centres))[257]
    found = np.fft.fft(levels)[257]
    assert abs(found) / abs(wanted) == pytest.approx(1.0, abs=0.03)
    assert abs(np.angle(found / wanted, deg=True)) < 10


def test_levels_are_the_decisions_two_clocks_late(model):
    levels, _ = loop.dac_levels(model, -6.0, 200, 257 / 1024)
    decisions, _ = loop.simulate(model, 10 ** (-6 / 20), 200, 257 / 1024, 0.0)
    assert list(levels[:2]) == [1.0, -1.0]
    assert np.array_equal(levels[2:], decisions[:198])
    assert set(np.unique(levels)) == {-1.0, 1.0}


def pwl_level(source, moment):
    values = [float(word) if word != "{vdd}" else 1.0 for word in re.findall(r"[-+0-9.e]+|\{vdd\}", source[4:])]
    times, levels = values[0::2], values[1::2]
    return np.interp(moment, times, levels)


def test_drivers_invert_the_levels_from_both_high():
    levels = [1, -1, -1, 1, 1, 1, -1]
    sources = loop_benches.driver_inputs(levels)
    period = loop_benches.PERIOD
    assert pwl_level(sources["d"], 0.0) == 0 and pwl_level(sources["db"], 0.0) == 0
    for index, level in enumerate(levels):
        moment = (index + 0.5) * period
        assert pwl_level(sources["d"], moment) == (0 if level > 0 else 1)
        assert pwl_level(sources["db"], moment) == (1 if level > 0 else 0)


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
