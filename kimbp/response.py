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
    f0, q, _ = _ring(time, value, start, band, tones, step)
    return f0, q


def _ring(time, value, start, band, tones, step, q_guess=None):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("need matching finite time and value records")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise through at least four points")
    grid = np.arange(start, time[-1], step)
    if grid.size < 64:
        raise MeasurementError("the ring holds too few points")
    even = np.interp(grid, time, value)
    # The search's gradient tolerance is absolute, so the record is fitted at unit RMS: a ring of a few millivolts
    # stopped it at its first point.
    level = float(np.sqrt(np.mean(even ** 2)))
    if level == 0:
        raise MeasurementError("the record is silent")
    even = even / level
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
    decay = np.pi * guess / q_guess if q_guess else 0.0
    fit = least_squares(residual, [guess, decay], x_scale=[1e4, 1e5])
    f0, decay = fit.x
    amplitude = level * float(np.hypot(*np.linalg.lstsq(basis(fit.x), even, rcond=None)[0][:2]))
    left = level * float(np.sqrt(np.mean(fit.fun ** 2)))
    if not band[0] < f0 < band[1]:
        raise MeasurementError(f"fitted ring at {f0:.4g} Hz is outside the band")
    if amplitude <= 0 or left > 0.1 * amplitude:
        raise MeasurementError(f"no clean ring: {left:.3g} left over a ring of {amplitude:.3g}")
    return float(f0), float(np.pi * f0 / decay) if decay != 0 else math.inf, amplitude


def difference(base, kicked, step=0.25e-9, align=0.0):
    """The kicked record less the base record on a common uniform grid through align.

    Each record is a (time, value) pair from its own run, so on its own time steps."""
    records = []
    for time, value in (base, kicked):
        time, value = np.asarray(time, float), np.asarray(value, float)
        if time.ndim != 1 or time.shape != value.shape or time.size < 4:
            raise MeasurementError("need matching time and value records")
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
            raise MeasurementError("record is not finite or its time does not rise")
        records.append((time, value))
    first = max(time[0] for time, _ in records)
    last = min(time[-1] for time, _ in records)
    grid = align + step * np.arange(np.ceil((first - align) / step), np.floor((last - align) / step) + 1)
    if grid.size < 4:
        raise MeasurementError("the records do not overlap")
    base_value, kicked_value = (np.interp(grid, time, value) for time, value in records)
    return grid, kicked_value - base_value, base_value


def kicked_ring(base, kicked, start, span=1e-6, least=0.01, most=0.2, band=(4e6, 12e6), step=0.25e-9):
    """f0 and Q of the ring that a kick leaves around a trajectory, from two runs alike but for the kick: the
    kicked record less the base one, fitted from start to the end as fit_ring fits a free ring, without tones.

    The ring's amplitude at start must lie between least and most of the base record's peak from start. A smaller
    ring leaves the residue of two runs on different time steps in the fit, and a larger kick moves the state that
    it measures. The ring must run for span seconds.
    """
    grid, ring, trajectory = difference(base, kicked, step, start)
    if grid[-1] - start < span:
        raise MeasurementError(f"the records hold {max(grid[-1] - start, 0) * 1e6:.3g} us of ring, "
                               f"{span * 1e6:.3g} us needed")
    # The search starts from a Q of 50, because from zero decay its first step in decay changes the fit too little
    # to be seen and it can stop there.
    f0, q, amplitude = _ring(grid, ring, start, band, (), step, q_guess=50)
    peak = float(np.abs(trajectory[grid >= start]).max())
    if not least * peak <= amplitude <= most * peak:
        raise MeasurementError(f"kicked ring of {amplitude:.3g} is not within {least:g} to {most:g} of the "
                               f"trajectory's peak of {peak:.3g}")
    return f0, q


def worse_state(figures, pick):
    """The state and figure that pick (min or max) takes from a mapping of states to figures."""
    figures = dict(figures)
    if not figures or any(not isinstance(value, (int, float)) or math.isnan(value) for value in figures.values()):
        raise MeasurementError(f"need a figure for every state, got {figures}")
    state = pick(figures, key=figures.get)
    return state, float(figures[state])
