import math

import numpy as np
import pytest

from kimbp import envelope, response, trim
from kimbp.spectrum import MeasurementError, sndr_fft, sndr_short_record

BAND = (0.25 - 1 / 256, 0.25 + 1 / 256)


def tone_with_noise(count, amplitude, sigma, frequency, seed=3, phase=0.4):
    generator = np.random.default_rng(seed)
    index = np.arange(count)
    return amplitude * np.cos(2 * np.pi * frequency * index + phase) + sigma * generator.standard_normal(count)


def expected_sndr(amplitude, sigma, band=BAND):
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * 2 * (band[1] - band[0])))


def mean_as_power(readings):
    return -10 * np.log10(np.mean(10 ** (-np.asarray(readings) / 10)))


@pytest.mark.parametrize("sigma", [0.01, 0.05])
def test_long_record_sndr_matches_white_noise(sigma):
    count = 16384
    record = tone_with_noise(count, 0.5, sigma, 0.25 + 17 / count)
    assert sndr_fft(record, BAND) == pytest.approx(expected_sndr(0.5, sigma), abs=0.7)


def test_long_record_scales_the_noise_for_the_tone_bins():
    # the tone takes 65 of the 129 band bins, so unscaled noise would read 3 dB low
    count = 16384
    tone = 0.25 + 17 / count
    readings = [sndr_fft(tone_with_noise(count, 0.5, 0.02, tone, seed=seed), BAND, tone=tone, spread=32) for seed in range(8)]
    assert mean_as_power(readings) == pytest.approx(expected_sndr(0.5, 0.02), abs=0.5)


@pytest.mark.parametrize("count", [512, 1024])
def test_short_record_sndr_matches_white_noise(count):
    # a few in-band bins scatter by several dB, so the reading is averaged over seeds as power; without the
    # correction for what the fit takes, the average reads 2.6 dB (512) and 1.1 dB (1024) high
    tone = 0.25 + 1 / count
    readings = [sndr_short_record(tone_with_noise(count, 0.5, 0.02, tone, seed=seed), tone, BAND) for seed in range(400)]
    assert mean_as_power(readings) == pytest.approx(expected_sndr(0.5, 0.02), abs=0.6)


def test_short_record_catches_halved_amplitude():
    tone = 0.25 + 1 / 512
    full = sndr_short_record(tone_with_noise(512, 0.5, 0.02, tone), tone, BAND)
    half = sndr_short_record(tone_with_noise(512, 0.25, 0.02, tone), tone, BAND)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_short_record_ignores_tone_phase():
    tone = 0.25 + 1 / 512
    readings = [sndr_short_record(tone_with_noise(512, 0.5, 0.02, tone, phase=phase), tone, BAND) for phase in (0, 0.8, 1.6)]
    assert max(readings) - min(readings) < 0.2


def test_short_record_keeps_out_of_band_noise_out():
    count = 512
    tone = 0.25 + 1 / count
    index = np.arange(count)
    strong_outside = np.cos(2 * np.pi * (0.25 + 20 / count) * index)
    record = tone_with_noise(count, 0.5, 1e-4, tone) + strong_outside
    assert sndr_short_record(record, tone, BAND) > 60


@pytest.mark.parametrize("count,tone,band", [
    pytest.param(512, 0.25 + 1.5 / 512, BAND, id="off a whole bin"),
    pytest.param(512, 0.25, BAND, id="at fs/4"),
    pytest.param(512, 0.25 + 3 / 512, BAND, id="outside the band"),
    pytest.param(256, 0.25 + 1 / 256, BAND, id="band narrower than a main lobe"),
    pytest.param(512, math.nan, BAND, id="tone NaN"),
    pytest.param(512, None, BAND, id="tone missing"),
    pytest.param(512, 0.25 + 1 / 512, (0.26, 0.24), id="band reversed"),
    pytest.param(512, 0.25 + 1 / 512, (0.25,), id="band one edge"),
    pytest.param(512, 0.25 + 1 / 512, (math.nan, 0.26), id="band NaN"),
])
def test_short_record_refuses_a_tone_or_band_it_cannot_read(count, tone, band):
    record = tone_with_noise(count, 0.5, 0.02, 0.25 + 1 / count)
    with pytest.raises(MeasurementError):
        sndr_short_record(record, tone, band)


@pytest.mark.parametrize("bad", [[], [1.0, math.nan] * 300, [1.0, math.inf] * 300, np.zeros((2, 300)), np.zeros(40)])
def test_spectrum_rejects_garbled_records(bad):
    with pytest.raises(MeasurementError):
        sndr_short_record(bad, 0.25 + 1 / 512, BAND)
    with pytest.raises(MeasurementError):
        sndr_fft(bad, BAND)


def resonator(frequency, f0, q, lowpass=True):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return (w0 ** 2 if lowpass else s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("lowpass", [True, False])
@pytest.mark.parametrize("f0,q", [(8e6, 80.0), (7.6e6, 45.0), (8.3e6, -120.0)])
def test_resonance_fit_recovers_f0_and_q(f0, q, lowpass):
    frequency = np.linspace(6e6, 10e6, 801)
    fitted_f0, fitted_q = response.fit_resonance(frequency, resonator(frequency, f0, q, lowpass))
    assert fitted_f0 == pytest.approx(f0, rel=1e-4)
    assert fitted_q == pytest.approx(q, rel=1e-3)


def test_resonance_fit_rejects_garbled_input():
    frequency = np.linspace(6e6, 10e6, 101)
    with pytest.raises(MeasurementError):
        response.fit_resonance(frequency[::-1], resonator(frequency, 8e6, 50))
    with pytest.raises(MeasurementError):
        response.fit_resonance(frequency, np.full(101, np.nan))
    with pytest.raises(MeasurementError):
        response.fit_resonance(frequency[:3], resonator(frequency[:3], 8e6, 50))


def test_rejection_takes_the_worse_supply_state_in_either_order():
    assert response.rejection_db([(10.0, 0.01), (10.0, 0.1)]) == pytest.approx(40.0)
    assert response.rejection_db([(10.0, 0.1), (10.0, 0.01)]) == pytest.approx(40.0)
    assert response.rejection_db([(5.0, 0.01), (10.0, 0.01)]) == pytest.approx(20 * math.log10(500))
    with pytest.raises(MeasurementError):
        response.rejection_db([])
    with pytest.raises(MeasurementError):
        response.rejection_db([(10.0, math.nan)])
    with pytest.raises(MeasurementError):
        response.rejection_db([(10.0, -0.1)])


def test_gain_at_interpolates_and_refuses_outside():
    frequency = np.array([7e6, 8e6, 9e6])
    assert response.gain_at(frequency, np.array([1, 10, 1]), 8e6) == pytest.approx(10)
    with pytest.raises(MeasurementError):
        response.gain_at(frequency, np.array([1, 10, 1]), 10e6)


def stepped_tone(step_time, settle, end=14e-6, rate=320e6, frequency=8e6, noise=0.0):
    time = np.arange(0, end, 1 / rate)
    amplitude = np.where(time < step_time, 0.0, 1 - np.exp(-(time - step_time) / settle))
    generator = np.random.default_rng(5)
    return time, amplitude * np.sin(2 * np.pi * frequency * time) + noise * generator.standard_normal(time.size)


def test_settling_time_of_a_known_step():
    # with a 2 us centred window a clean step enters the 10% band 0.9 us after the step plus the tone's own rise
    time, value = stepped_tone(2e-6, 0.05e-6)
    centre, amplitude = envelope.envelope(time, value, 8e6, 2e-6)
    settle, level = envelope.settling_time(centre, amplitude, 1e-6, 8e-6)
    assert level == pytest.approx(1.0, abs=0.01)
    assert settle == pytest.approx(1.9e-6, abs=0.08e-6)


def test_settling_time_grows_with_the_step():
    times = []
    for settle in (0.1e-6, 0.4e-6):
        time, value = stepped_tone(2e-6, settle)
        centre, amplitude = envelope.envelope(time, value, 8e6, 2e-6)
        times.append(envelope.settling_time(centre, amplitude, 1e-6, 8e-6)[0])
    # the 2 us window smears the envelope, so the 0.7 us longer 10% settling shows as about 0.4 us
    assert 0.25e-6 < times[1] - times[0] < 0.5e-6


def test_settling_rejects_unsettled_and_short_records():
    time, value = stepped_tone(2e-6, 5e-6)
    centre, amplitude = envelope.envelope(time, value, 8e6, 2e-6)
    with pytest.raises(MeasurementError):
        envelope.settling_time(centre, amplitude, 1e-6, 8e-6)
    with pytest.raises(MeasurementError):
        envelope.envelope(time[:100], value[:100], 8e6, 2e-6)


def test_settling_refuses_an_envelope_that_never_left_the_band():
    time, value = stepped_tone(-1e-6, 0.01e-6)
    centre, amplitude = envelope.envelope(time, value, 8e6, 2e-6)
    with pytest.raises(MeasurementError):
        envelope.settling_time(centre, amplitude, 0.5e-6, 8e-6)


def test_decay_ratio_of_a_known_decay_growth_and_clip():
    time = np.arange(0, 6e-6, 1 / 320e6)
    tau = 3e-6 / np.log(2)
    decaying = 0.05 * np.exp(-time / tau) * np.sin(2 * np.pi * 7.7e6 * time)
    assert envelope.decay_ratio(time, decaying, 0.5e-6) == pytest.approx(0.5, rel=0.02)
    growing = 0.02 * np.exp(time / tau) * np.sin(2 * np.pi * 7.7e6 * time)
    assert envelope.decay_ratio(time, growing, 0.5e-6) == pytest.approx(2.0, rel=0.02)
    clipped = np.clip(10 * np.sin(2 * np.pi * 8e6 * time), -0.25, 0.25)
    with pytest.raises(MeasurementError):
        envelope.decay_ratio(time, clipped, 0.5e-6)
    with pytest.raises(MeasurementError):
        envelope.decay_ratio(time, decaying / 20, 0.5e-6)
    with pytest.raises(MeasurementError):
        envelope.decay_ratio(time[:100], decaying[:100], 0.5e-6)


def bank(offsets, pull=0.0, bend=0.0):
    """Two resonators on a coarse and fine bank (3.2% and 0.25% of C a step from 0.77), each off by its offset,
    with an op-amp pull that grows with the capacitance and a bend away from 1/sqrt(C)."""

    def measure(code):
        capacitance = 0.77 + 0.032 * (code >> 4) + 0.0025 * (code & 15)
        shape = (1 - pull * capacitance) * (1 + bend * (capacitance - 1) ** 2)
        return tuple(8e6 * (1 + offset) / np.sqrt(capacitance) * shape for offset in offsets)

    return measure


@pytest.mark.parametrize("offsets,pull,bend", [((0.0, 0.0), 0.0, 0.0), ((0.004, -0.004), 0.0, 0.0),
                                               ((-0.004, 0.004), 0.02, 0.0), ((0.1, 0.09), 0.02, 0.0),
                                               ((0.0, -0.003), 0.08, 0.4)])
def test_trim_finds_the_best_code_in_either_order(offsets, pull, bend):
    measure = bank(offsets, pull, bend)
    code, error, frequencies, tried = trim.search(measure)
    best = min(range(256), key=lambda c: trim.worst_error_pct(measure(c)))
    assert error == pytest.approx(trim.worst_error_pct(measure(best)), abs=0.06)
    assert frequencies == measure(code)
    assert len(tried) <= 12


def test_trim_refuses_a_bank_that_runs_the_wrong_way_or_fails():
    with pytest.raises(MeasurementError):
        trim.search(lambda code: (8e6 * (1 + 0.001 * code),))
    with pytest.raises(MeasurementError):
        trim.search(lambda code: (math.nan,))
    with pytest.raises(MeasurementError):
        trim.search(lambda code: ())


def test_worst_error_takes_the_larger_in_either_order():
    assert trim.worst_error_pct([8.08e6, 7.96e6]) == pytest.approx(1.0)
    assert trim.worst_error_pct([7.96e6, 8.08e6]) == pytest.approx(1.0)


def ring(f0, q, start=0.1e-6, stop=1.0e-6, ripple=0.03, step=0.2e-9):
    time = np.arange(0, stop, step)
    since = np.clip(time - start, 0, None)
    value = 0.1 * np.exp(-np.pi * f0 * since / q) * np.sin(2 * np.pi * f0 * since + 0.3) * (time >= start)
    return time, value + ripple * np.sign(np.sin(2 * np.pi * 16e6 * time + 0.2)) + 0.004


@pytest.mark.parametrize("f0,q", [(8.0e6, 60.0), (7.7e6, 110.0), (8.3e6, -90.0)])
def test_ring_fit_recovers_f0_and_q_under_the_dac_square_wave(f0, q):
    time, value = ring(f0, q)
    fitted_f0, fitted_q = response.fit_ring(time, value, 0.12e-6)
    assert fitted_f0 == pytest.approx(f0, rel=2e-4)
    assert fitted_q == pytest.approx(q, rel=0.03)


def test_ring_fit_rejects_garbled_short_and_silent_records():
    time, value = ring(8e6, 60)
    with pytest.raises(MeasurementError):
        response.fit_ring(time, np.where(time > 0.5e-6, np.nan, value), 0.12e-6)
    with pytest.raises(MeasurementError):
        response.fit_ring(time[::-1], value, 0.12e-6)
    with pytest.raises(MeasurementError):
        response.fit_ring(time, value, 0.95e-6)
    with pytest.raises(MeasurementError):
        response.fit_ring(time, 0.004 + 0.02 * np.random.default_rng(5).standard_normal(time.size), 0.12e-6)


def test_crossings_keep_every_edge_in_order():
    time = np.linspace(0, 10, 1001)
    level = np.where(((time > 2) & (time < 6)) | (time > 8), 1.0, 0.0)
    rising, falling = envelope.crossings(time, level, 0.5)
    assert rising == pytest.approx([2.005, 8.005], abs=0.006)
    assert falling == pytest.approx([5.995], abs=0.006)
    with pytest.raises(MeasurementError):
        envelope.crossings(time, level[:-1], 0.5)
    with pytest.raises(MeasurementError):
        envelope.crossings(time, np.where(time > 5, np.nan, level), 0.5)
