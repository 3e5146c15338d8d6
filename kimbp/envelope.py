import numpy as np

from kimbp.spectrum import MeasurementError


def uniform(time, value, step):
    """Resample a simulator's uneven record onto a uniform grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 4:
        raise MeasurementError("need matching time and value records")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("record is not finite or time runs backwards")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def envelope(time, value, frequency, window):
    """Amplitude of the tone at frequency by I/Q demodulation averaged over a centred window (seconds).

    Returns the times at which a whole window fits and the envelope there.
    """
    step = float(np.median(np.diff(time)))
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-15):
        raise MeasurementError("envelope needs a uniform time grid")
    width = int(round(window / step))
    if width < 8 or width > len(time):
        raise MeasurementError(f"window of {window} s does not fit the record")
    mixed = 2 * np.asarray(value) * np.exp(-2j * np.pi * frequency * np.asarray(time))
    running = np.concatenate([[0], np.cumsum(mixed)])
    average = (running[width:] - running[:-width]) / width
    centre = np.asarray(time)[width // 2: width // 2 + average.size]
    return centre, np.abs(average)


def crossings(time, value, threshold):
    """Times at which value crosses threshold upwards and downwards (linear interpolation)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size != value.size or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasurementError("need matching finite time and value records")
    above = value >= threshold

    def at(index):
        fraction = (value[index] - threshold) / (value[index] - value[index + 1])
        return time[index] + fraction * (time[index + 1] - time[index])

    return at(np.flatnonzero(~above[:-1] & above[1:])), at(np.flatnonzero(above[:-1] & ~above[1:]))


def settling_time(centre, amplitude, start, settled_span, tolerance=0.1):
    """Time from start until the envelope last leaves the band of tolerance about its settled value.

    The settled value is the mean envelope over the last settled_span seconds of the record. An envelope still
    outside the band at its end has not settled, and one that never left it had no release in the record to
    settle from. Both are errors rather than times.
    """
    centre, amplitude = np.asarray(centre, float), np.asarray(amplitude, float)
    if centre.size < 4 or centre.size != amplitude.size:
        raise MeasurementError("envelope record too short")
    tail = centre >= centre[-1] - settled_span
    if tail.sum() < 2 or centre[-1] - settled_span <= start:
        raise MeasurementError("record does not reach past the start by the settled span")
    settled = amplitude[tail].mean()
    if not settled > 0:
        raise MeasurementError("no tone in the settled span")
    outside = np.abs(amplitude - settled) > tolerance * settled
    if outside[-1]:
        raise MeasurementError("envelope has not settled by the end of the record")
    if not outside.any():
        raise MeasurementError("envelope never left the band, so the record shows no wake-up")
    last = np.flatnonzero(outside)[-1]
    return float(centre[last + 1] - start), settled


def decay_ratio(time, value, kick_end, window=1e-6, gap=3e-6, clip=0.1, floor=0.005):
    """Amplitude of the free ring-down a gap after the kick over the amplitude just after it.

    Each amplitude is the peak of a sine with the window's RMS, so the resonator's own frequency need not be
    known. A first amplitude above clip (volts, per side) means the resonator was already at its limit, where
    clipping in oscillation would read as a steady ratio, and one below floor means the kick did not ring it,
    where the ratio would read the bench's residue; both are errors.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size != value.size or time.size < 4 or not np.all(np.isfinite(value)):
        raise MeasurementError("need matching finite time and value records")
    if time[-1] < kick_end + gap + window:
        raise MeasurementError("record ends before the second window")
    grid, even = uniform(time, value, window / 400)
    levels = []
    for begin in (kick_end, kick_end + gap):
        inside = even[(grid >= begin) & (grid < begin + window)]
        levels.append(np.sqrt(2) * np.std(inside))
    if levels[0] > clip:
        raise MeasurementError(f"first amplitude {levels[0]:.3f} V exceeds {clip} V")
    if levels[0] < floor:
        raise MeasurementError(f"first amplitude {levels[0]:.4f} V is below the kick's floor of {floor} V")
    return float(levels[1] / levels[0])
