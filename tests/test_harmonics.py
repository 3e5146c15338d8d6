import math

import numpy as np
import pytest

from kimbp.harmonics import harmonic, least_down
from kimbp.spectrum import MeasurementError


def record(count, cycles, amplitude, down, order=3, phase=0.7, noise=0.0):
    index = np.arange(count) / count
    tone = amplitude * np.sin(2 * np.pi * cycles * index + phase)
    folded = amplitude * 10 ** (-down / 20) * np.sin(2 * np.pi * order * cycles * index + 1.9)
    return 0.3 + tone + folded + noise * np.random.default_rng(5).standard_normal(count)


@pytest.mark.parametrize("down", [60.0, 80.0])
def test_reads_known_third_harmonic(down):
    amplitude, reading = harmonic(record(1024, 23, 0.2, down, noise=1e-7), 23)
    assert reading == pytest.approx(down, abs=0.5)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_ignores_second_harmonic_and_reads_second_when_asked():
    values = record(1024, 23, 0.4, 70, order=2)
    assert harmonic(values, 23)[1] > 150
    assert harmonic(values, 23, order=2)[1] == pytest.approx(70, abs=0.5)


def test_halved_harmonic_reads_six_db_further_down():
    assert harmonic(record(512, 17, 0.2, 66), 17)[1] - harmonic(record(512, 17, 0.2, 60), 17)[1] == \
        pytest.approx(6.0, abs=0.1)


@pytest.mark.parametrize("values,cycles", [
    pytest.param(record(1024, 23.3, 0.2, 70), 23, id="not coherent"),
    pytest.param(record(1024, 22.5, 0.2, 70), 23, id="half a period over"),
    pytest.param(record(64, 10, 0.2, 70), 10, id="harmonic beyond half the rate"),
    pytest.param(record(256, 6, 0.2, 70), 6, id="too few periods"),
    pytest.param(np.where(np.arange(1024) == 500, math.nan, record(1024, 23, 0.2, 70)), 23, id="NaN"),
    pytest.param(record(1024, 23, 0.2, 70)[None, :], 23, id="two-dimensional"),
    pytest.param(np.zeros(1024), 23, id="no tone"),
    pytest.param(record(1024, 23, 0.2, 70), 23.0, id="cycles not whole"),
])
def test_bad_records_raise(values, cycles):
    with pytest.raises(MeasurementError):
        harmonic(values, cycles)


@pytest.mark.parametrize("readings,expected", [
    ({"o1": 81.2, "o2": 74.5}, ("o2", 74.5)),
    ({"o1": 74.5, "o2": 81.2}, ("o1", 74.5)),
])
def test_least_down_picks_the_worst_in_either_order(readings, expected):
    assert least_down(readings) == expected


@pytest.mark.parametrize("readings", [{}, {"o1": 80.0, "o2": math.nan}, {"o1": None}])
def test_least_down_refuses_missing_readings(readings):
    with pytest.raises(MeasurementError):
        least_down(readings)
