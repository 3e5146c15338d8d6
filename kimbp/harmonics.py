import math

import numpy as np
from scipy import optimize

from kimbp.spectrum import MeasurementError

# four-term Blackman-Harris: sidelobes 92 dB down, main lobe four bins each side
LOBE = 4
COHERENCE = 0.05


def _window(count):
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def _cycles(values, window, cycles):
    """Tone frequency in cycles over the record, from a windowed sine fit near the given count."""
    index = np.arange(values.size) / values.size

    def residual(guess):
        phase = 2 * np.pi * guess * index
        columns = window[:, None] * np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
        fitted, *_ = np.linalg.lstsq(columns, window * values, rcond=None)
        return np.sum((window * values - columns @ fitted) ** 2)

    found = optimize.minimize_scalar(residual, bounds=(cycles - 0.5, cycles + 0.5), method="bounded",
                                     options={"xatol": 1e-5})
    return found.x


def harmonic(samples, cycles, order=3):
    """(amplitude of the tone, harmonic in dB below it) from a uniformly sampled record that holds a whole number
    of the tone's periods.

    Each is read as the power of a Blackman-Harris windowed DFT summed over the main lobe around its bin, so that
    neither depends on the phase. The harmonic's bin must lie below half the sample count, which leaves any
    folded harmonic out of the reading. A tone more than 0.05 periods off the given count raises, since the record
    is then not coherent."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"need a one-dimensional record, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinite values")
    if not isinstance(cycles, (int, np.integer)) or isinstance(cycles, bool):
        raise MeasurementError(f"cycles {cycles!r} is not a whole number of periods")
    if not isinstance(order, (int, np.integer)) or order < 2:
        raise MeasurementError(f"harmonic order {order!r} is not 2 or above")
    count = values.size
    if cycles <= 2 * LOBE or order * cycles + LOBE >= count // 2:
        raise MeasurementError(f"{count} samples over {cycles} periods cannot hold harmonic {order} apart from "
                               "the tone and from half the sample rate")
    window = _window(count)
    found = _cycles(values, window, cycles)
    if abs(found - cycles) > COHERENCE:
        raise MeasurementError(f"tone at {found:.3f} periods over the record, not the {cycles} given")
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    norm = count * np.sum(window ** 2)
    lobe = lambda centre: power[centre - LOBE:centre + LOBE + 1].sum()
    tone = lobe(cycles)
    if tone <= 0:
        raise MeasurementError("no tone in the record")
    down = 10 * np.log10(tone / max(lobe(order * cycles), tone * 1e-30))
    return 2 * math.sqrt(tone / norm), down


def least_down(readings):
    """(name, dB) of the harmonic that is least far below its tone, of named readings in dB down."""
    pairs = list(dict(readings).items())
    if not pairs:
        raise MeasurementError("no harmonic readings")
    for name, value in pairs:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"reading {name} is {value!r}, not a number of dB")
    return min(pairs, key=lambda pair: pair[1])
