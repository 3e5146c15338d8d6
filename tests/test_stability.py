import math

import numpy as np
import pytest

from kimbp import stability
from kimbp.benches import stability as bench
from kimbp.spectrum import MeasurementError

FREQUENCY = np.logspace(3, 10, 1401)
S = 2j * np.pi * FREQUENCY


def two_poles(gain, first, second):
    return gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def two_pole_answer(gain, first, second):
    # |T| = 1 is a quadratic in w^2
    a, b = 1 / first ** 2, 1 / second ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    unity = math.sqrt(square)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


@pytest.mark.parametrize("second", [30e6, 100e6, 400e6])
def test_two_pole_margin_matches_the_analytic_one(second):
    unity, phase = stability.margin(FREQUENCY, two_poles(1e4, 10e3, second))
    expected_unity, expected_phase = two_pole_answer(1e4, 10e3, second)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert phase == pytest.approx(expected_phase, abs=0.2)


def test_lag_past_180_reads_as_negative_margin():
    gain = two_poles(1e4, 10e3, 100e6) * np.exp(-S * 2e-9)
    _, phase = stability.margin(FREQUENCY, gain)
    assert phase < 0


def half_circuit(gm_beta, load_side):
    """Records of the two injections into a transconductor with output impedance zo, loaded by zl and fed back
    with -beta: voltage run (load, device) for 1 V injected, current run (device current, injected) for 1 A."""
    zo = 20e3 / (1 + S * 20e3 * 0.2e-12)
    zl = load_side / (1 + S * load_side * 1e-12)
    loop = gm_beta + 1 / zo + 1 / zl
    load = 1 / (zo * loop)
    node = 1 / loop
    voltage = (load, load - 1)
    current = (-(gm_beta + 1 / zo) * node, np.ones_like(node))
    return voltage, current, gm_beta * zo * zl / (zo + zl)


def records(dm, cm, mode):
    """p and n records of a symmetric circuit whose halves see dm or cm, driven in one mode."""
    voltage, current, expected = dm if mode == "dm" else cm
    sign = -1 if mode == "dm" else 1
    voltages = [voltage[0], sign * voltage[0], voltage[1], sign * voltage[1]]
    currents = [current[0], sign * current[0], current[1], sign * current[1]]
    return voltages, currents, expected


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_tian_recovers_the_true_loop_gain(mode):
    pole = 1 / (1 + S / (2 * np.pi * 50e6))
    dm = half_circuit(2e-3 * 0.5 * pole, 5e3)
    cm = half_circuit(0.4e-3 * pole, 15e3)
    voltages, currents, expected = records(dm, cm, mode)
    gain = stability.loop_gain(FREQUENCY, voltages, currents, mode)
    assert np.allclose(gain, expected, rtol=1e-9)
    # neither injection alone gives it here, since zo and zl are of one size
    assert not np.allclose(-voltages[2] / voltages[0], expected, rtol=0.05)


def test_tian_formula_on_ideal_ratios():
    assert stability.tian(np.array([9.0]), np.array([1e12]))[0] == pytest.approx(9, rel=1e-9)
    assert stability.tian(np.array([3.0]), np.array([3.0]))[0] == pytest.approx(1, rel=1e-12)


def test_worst_amplifier_in_either_order():
    figures = [("res1_int1", (210e6, 74.0)), ("res1_int2", (230e6, 61.5)), ("res2_int1", (200e6, 70.0))]
    for ordered in (figures, figures[::-1]):
        assert stability.worst(dict(ordered)) == ("res1_int2", 230e6, 61.5)


def test_a_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasurementError, match="still above"):
        stability.margin(FREQUENCY, two_poles(1e9, 10e3, 100e6))
    with pytest.raises(MeasurementError, match="below unity"):
        stability.margin(FREQUENCY, two_poles(0.5, 10e3, 100e6))


def test_a_second_crossing_fails_unless_below_the_floor():
    center = 2 * np.pi * 8e6
    notch = (S ** 2 + S * center / 100 + center ** 2) / (S ** 2 + S * center / 0.7 + center ** 2)
    gain = two_poles(1e4, 10e3, 400e6) * notch
    with pytest.raises(MeasurementError, match="3 times"):
        stability.margin(FREQUENCY, gain)
    unity, _ = stability.margin(FREQUENCY, gain, floor=20e6)
    assert unity > 20e6


def test_positive_feedback_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        stability.margin(FREQUENCY, -two_poles(1e4, 10e3, 100e6))


@pytest.mark.parametrize("garble", ["nan", "short", "swapped", "falling"])
def test_garbled_records_fail(garble):
    pole = 1 / (1 + S / (2 * np.pi * 50e6))
    dm = half_circuit(1e-3 * pole, 5e3)
    voltages, currents, _ = records(dm, dm, "dm")
    frequency = FREQUENCY
    if garble == "nan":
        voltages[2] = voltages[2].copy()
        voltages[2][100] = np.nan
    elif garble == "short":
        currents[0] = currents[0][:-1]
    elif garble == "swapped":
        currents[3] = -currents[3]
    elif garble == "falling":
        frequency = FREQUENCY[::-1]
    with pytest.raises(MeasurementError):
        stability.loop_gain(frequency, voltages, currents, "dm")


OPAMP = ".subckt opamp_probe inp inn outp outn vcm nbias ngm pd vdda vss outp_drain outn_drain\n.ends\n"


@pytest.mark.parametrize("amplifier, outputs", [("res1_int1", "o1"), ("res1_int2", "o2"),
                                                ("res2_int1", "o3"), ("res2_int2", "o4")])
def test_probe_levels_break_the_chosen_amplifier(amplifier, outputs):
    resonator, integrator = bench.AMPLIFIERS[amplifier]
    text, top = bench.probe_levels(OPAMP, resonator, integrator)
    levels = bench.subcircuits(text)
    assert bench.ports(levels[top])[-4:] == [f"{outputs}p_drain", f"{outputs}n_drain", f"{outputs}p", f"{outputs}n"]
    amplifier_line = next(line for line in levels["integrator_probe"] if line.startswith("xamp"))
    assert amplifier_line.split()[-3:] == ["outp_drain", "outn_drain", "opamp_probe"]
    probed = [line.split()[0] for line in levels[f"{resonator}_probe_{integrator[1:]}"]
              if line.split() and line.split()[-1] == "integrator_probe"]
    assert probed == [integrator]


def test_gain_reads_a_one_pole_amplifier():
    frequency = np.logspace(3, 5, 21)
    given = np.full(frequency.shape, 1e-4 + 2e-5j)
    output = 2000 / (1 + 1j * frequency / 40e3) * given
    expected = 20 * math.log10(2000 / math.hypot(1, 10e3 / 40e3))
    assert stability.gain_db(frequency, output, given, 10e3) == pytest.approx(expected, abs=0.01)
    # between points
    expected = 20 * math.log10(2000 / math.hypot(1, 12e3 / 40e3))
    assert stability.gain_db(frequency, output, given, 12e3) == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("garble", ["inverted", "outside", "nan", "short", "zero"])
def test_garbled_gain_records_fail(garble):
    frequency = np.logspace(3, 5, 21)
    given = np.full(frequency.shape, 1e-4 + 0j)
    output = 2000 / (1 + 1j * frequency / 40e3) * given
    at = 10e3
    if garble == "inverted":
        output = -output
    elif garble == "outside":
        at = 500.0
    elif garble == "nan":
        output[10] = np.nan
    elif garble == "short":
        given = given[:-1]
    elif garble == "zero":
        given[3] = 0
    with pytest.raises(MeasurementError):
        stability.gain_db(frequency, output, given, at)


def test_lowest_and_highest_in_either_order():
    values = [("res1_int1_code0", 230e6), ("res2_int2_trimmed", 190e6), ("res1_int2_code255", 250e6)]
    for ordered in (values, values[::-1]):
        assert stability.lowest(dict(ordered)) == ("res2_int2_trimmed", 190e6)
        assert stability.highest(dict(ordered)) == ("res1_int2_code255", 250e6)


@pytest.mark.parametrize("values", [{}, {"res1_int1_code0": float("nan")}, {"res1_int1_code0": None}])
def test_lowest_of_missing_or_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        stability.lowest(values)
    with pytest.raises(MeasurementError):
        stability.highest(values)


@pytest.mark.parametrize("amplifier, ground", [("res1_int1", "vg1"), ("res2_int2", "vg4")])
def test_gain_run_reads_the_amplifier_under_test(amplifier, ground):
    _, _, body = bench.deck(OPAMP, amplifier, 77, "tag", "")
    lines = body.splitlines()
    assert f"let input = v(xloop.{ground}n) - v(xloop.{ground}p)" in lines
    assert "let output = v(breakp_drain) - v(breakn_drain)" in lines
    assert "alter vinp ac=0.5" in lines and "alter vinn ac=-0.5" in lines
