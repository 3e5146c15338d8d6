import numpy as np
import pytest

from kimbp.benches.distortion import drives, envelope

TARGETS = {"o1": 0.365, "o2": 0.2, "o3": 0.39, "o4": 0.165}


def tables(o1_over_o2, o3_over_o4):
    frequency = np.array([7e6, 9e6])
    flat = lambda value: np.full(2, value, complex)
    return frequency, {
        "input": {"o1": flat(4j * o1_over_o2), "o2": flat(4), "o3": flat((3 + 1j) * 1j * o3_over_o4), "o4": flat(3 + 1j)},
        "drive": {"o1": flat(0), "o2": flat(0), "o3": flat(2 * o3_over_o4), "o4": flat(-2j)}}


@pytest.mark.parametrize("o1_over_o2,o3_over_o4", [(2.3, 2.0), (1.5, 2.6)])
def test_drives_bring_the_lagging_op_amp_of_each_resonator_to_its_target(o1_over_o2, o3_over_o4):
    frequency, gains = tables(o1_over_o2, o3_over_o4)
    signal, drive = drives(frequency, gains, 8e6, TARGETS)
    reached = {node: abs(gains["input"][node][0] * signal + gains["drive"][node][0] * drive) for node in TARGETS}
    for pair in (("o1", "o2"), ("o3", "o4")):
        ratios = [reached[node] / TARGETS[node] for node in pair]
        assert min(ratios) == pytest.approx(1, rel=1e-9)
        assert max(ratios) >= 1


def test_envelope_rises_from_zero_to_one_with_a_double_zero_at_the_beat():
    time, level = envelope(2e-6, 0.0)
    assert level[0] == 0 and level[-1] == pytest.approx(1)
    assert np.all(np.diff(level) >= 0)
    fine = np.linspace(0, 2e-6, 20001)
    slope = np.gradient(np.interp(fine, time, level), fine)
    beat = lambda frequency: abs(np.trapezoid(slope * np.exp(-2j * np.pi * frequency * fine), fine))
    assert beat(1e6) < 1e-3 * beat(0)
    assert beat(0.5e6) > 0.1 * beat(0)
