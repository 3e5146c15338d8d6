import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from kimbp import loop

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    a = loop.synthesize()
    raw = loop.peaks(loop.Loop(a, b=loop.input_weight(a)), count=16384)
    circuit, scales = loop.realise(a, raw[:2].max(), raw[2:].max())
    return a, circuit, scales


def test_ntf_has_its_zeros_at_fs4_and_its_gain_limit():
    numerator, denominator = loop.ntf(1.7)
    assert np.allclose(np.abs(np.roots(numerator)), 1) and np.allclose(np.abs(np.angle(np.roots(numerator))), np.pi / 2)
    _, response = signal.freqz(numerator, denominator, 4096)
    assert np.abs(response).max() == pytest.approx(1.7, rel=1e-3)
    assert np.all(np.abs(np.roots(denominator)) < 1)


def test_pulse_response_is_the_dt_loop_filter(design):
    a, _, _ = design
    numerator, denominator = loop.ntf()
    impulse = np.zeros(40)
    impulse[0] = 1
    target = -(signal.lfilter(denominator, numerator, impulse) - impulse)
    assert np.allclose(loop.pulse_response(loop.Loop(a), 40), target, atol=1e-9)
    assert a[1] == 0


def test_rounded_loop_reaches_its_sqnr_and_fits_the_swing(design):
    _, circuit, scales = design
    assert loop.sweep(circuit.loop, [-3.0], 16384)[0] >= 70
    volts = loop.peaks(circuit.loop, count=16384) * np.repeat(scales, 2)
    assert volts.max() <= loop.SWING


def test_an_overloaded_input_is_seen(design):
    _, circuit, _ = design
    assert loop.sweep(circuit.loop, [3.0], 16384)[0] < 40


def test_committed_values_are_the_synthesis_output(design, tmp_path):
    _, circuit, scales = design
    written = tmp_path / "values.spice"
    loop.write_values(circuit, scales, written, "python3 -m kimbp.loop --write spice/loop_values.spice")
    committed = (ROOT / "spice/loop_values.spice").read_text()
    assert written.read_text() == committed


def test_dac_signs_match_the_loop_filter_wiring():
    values = dict(re.findall(r"(dac\d)_units=(-?[0-9.]+)", (ROOT / "spice/loop_values.spice").read_text()))
    signs = {name: float(count) > 0 for name, count in values.items()}
    assert signs == {"dac1": True, "dac3": False, "dac4": False, "dac5": False}


def test_dac_instances_add_up_to_the_sizes():
    values = {name: abs(float(count)) for name, count in
              re.findall(r"(dac\d)_units=(-?[0-9.]+)", (ROOT / "spice/loop_values.spice").read_text())}
    instances = [line.split() for line in (ROOT / "spice/loop_filter.spice").read_text().splitlines()
                 if line.startswith("xdac")]
    for name, size in values.items():
        full = [words for words in instances if words[0] == f"x{name}"]
        halves = [words for words in instances if words[0] == f"x{name}half"]
        assert len(full) == 1 and full[0][-2:] == ["dac", f"m={{floor(abs({name}_units))}}"]
        assert all(words[-2:] == ["dac_half", "m=1"] and words[1:-2] == full[0][1:-2] for words in halves)
        assert int(size) + len(halves) / 2 == size


def test_finite_quality_places_the_resonator_poles():
    for quality in (40.0, 160.0):
        state, _, _ = loop.Loop(np.zeros(5), quality=quality).matrices()
        for block in (state[:2, :2], state[2:, 2:]):
            pole = np.linalg.eigvals(block)[0]
            assert abs(pole.imag) == pytest.approx(np.pi / 2, rel=1e-9)
            assert abs(pole.imag) / (2 * -pole.real) == pytest.approx(quality, rel=1e-9)


def test_finite_quality_costs_sqnr(design):
    _, circuit, _ = design
    ideal = loop.sweep(circuit.loop, [-3.0], 16384)[0]
    # a nearly lossless loop takes another trajectory, which moves one level's figure by a few tenths of a dB
    assert loop.sweep(replace(circuit.loop, quality=1e9), [-3.0], 16384)[0] == pytest.approx(ideal, abs=0.5)
    assert loop.sweep(replace(circuit.loop, quality=20.0), [-3.0], 16384)[0] < ideal - 3
