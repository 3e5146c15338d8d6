import math

import numpy as np
from scipy.optimize import least_squares

from kimbp.spectrum import MeasurementError


def _frequency_record(frequency, response, least=5):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < least:
        raise MeasurementError(f"need matching frequency and response records of at least {least} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("response holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("frequencies must be positive and rising")
    return frequency, response


def fit_resonance(frequency, response, span=0.15):
    """f0 and Q of a complex response near its peak, by a linear least-squares fit of

        H(s) (s^2 + w0/Q s + w0^2) = b1 s + b0

    over the points within span (a fraction of the peak frequency) of the magnitude peak. Q comes out negative
    for a right-half-plane pair, that is a resonator that oscillates.
    """
    frequency, response = _frequency_record(frequency, response)
    peak = frequency[np.argmax(np.abs(response))]
    near = np.abs(frequency - peak) <= span * peak
    if near.sum() < 5:
        raise MeasurementError("fewer than five points near the peak")
    scale = 2 * np.pi * peak
    s = 2j * np.pi * frequency[near] / scale
    h = response[near]
    matrix = np.column_stack([h * s, h, -s, -np.ones_like(s)])
    matrix = np.vstack([matrix.real, matrix.imag])
    target = -(h * s ** 2)
    target = np.concatenate([target.real, target.imag])
    (damping, natural, *_), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if natural <= 0:
        raise MeasurementError("fit gave no resonance")
    omega = np.sqrt(natural)
    if damping == 0:
        raise MeasurementError("fit gave zero damping")
    return omega * scale / (2 * np.pi), omega / damping


def gain_at(frequency, response, target):
    """Magnitude of the response at target, interpolated in log magnitude between the two nearest points."""
    frequency, response = _frequency_record(frequency, response, 2)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target} Hz is outside the swept range")
    return float(10 ** np.interp(target, frequency, np.log10(np.abs(response))))


def rejection_db(states):
    """Supply rejection referred to the input, in dB, for the worst of several (signal gain, supply gain) states."""
    pairs = [tuple(map(float, pair)) for pair in states]
    if not pairs or any(len(pair) != 2 or not all(np.isfinite(pair)) or min(pair) <= 0 for pair in pairs):
        raise MeasurementError(f"gains must be positive and finite pairs, got {states}")
    return min(20 * np.log10(signal / supply) for signal, supply in pairs)


def fit_ring(time, value, start, band=(4e6, 12e6), tones=(16e6, 48e6, 80e6), step=0.25e-9):
    """f0 and Q of a free ring from start to the record's end, fitted as

        A exp(-pi f0 t / Q) cos(2 pi f0 t + phase) + offset + the given tones at any amplitude and phase

    The tones carry the DAC's square wave when its decisions alternate. For each trial f0 and decay the model is
    linear in its amplitudes, so only those two are searched, from the spectrum's peak in band. Q comes out
    negative for a ring that grows.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("need matching finite time and value records")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise through at least four points")
    grid = np.arange(start, time[-1], step)
    if grid.size < 64:
        raise MeasurementError("the ring holds too few points")
    even = np.interp(grid, time, value)
    since = grid - start
    fixed = [np.ones_like(grid)] + [part(2 * np.pi * tone * grid) for tone in tones for part in (np.cos, np.sin)]

    def basis(parameters):
        frequency, decay = parameters
        fade = np.exp(-decay * since)
        turn = 2 * np.pi * frequency * since
        return np.column_stack([fade * np.cos(turn), fade * np.sin(turn)] + fixed)

    def residual(parameters):
        matrix = basis(parameters)
        return matrix @ np.linalg.lstsq(matrix, even, rcond=None)[0] - even

    padded = 8 * grid.size
    spectrum = np.abs(np.fft.rfft((even - even.mean()) * np.hanning(grid.size), padded))
    frequency = np.fft.rfftfreq(padded, step)
    inside = (frequency > band[0]) & (frequency < band[1])
    if not inside.any():
        raise MeasurementError("the band holds no frequency of the record")
    guess = frequency[inside][np.argmax(spectrum[inside])]
    if time[-1] - start < 5 / guess:
        raise MeasurementError("record ends before five periods of the ring")
    fit = least_squares(residual, [guess, 0.0], x_scale=[1e4, 1e5])
    f0, decay = fit.x
    amplitude = float(np.hypot(*np.linalg.lstsq(basis(fit.x), even, rcond=None)[0][:2]))
    left = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not band[0] < f0 < band[1]:
        raise MeasurementError(f"fitted ring at {f0:.4g} Hz is outside the band")
    if amplitude <= 0 or left > 0.1 * amplitude:
        raise MeasurementError(f"no clean ring: {left:.3g} left over a ring of {amplitude:.3g}")
    return float(f0), float(np.pi * f0 / decay) if decay != 0 else math.inf
