import numpy as np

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
