"""Loop gain at a break in a fully differential feedback loop, by Tian's double injection, and its margins.

The break sits between the device side of a node (the amplifier's output transistors) and its load side (the
feedback network). A series voltage source injects between them, load side positive, and a shunt current source
injects into the load side. Then, for either loop,

    Tv = -v(device) / v(load)                   voltage injection
    Ti = -i(device) / (i(device) + i(injected))  current injection, i(device) flowing from device to load
    T  = (Tv Ti - 1) / (Tv + Ti + 2)

and T is positive at low frequency for negative feedback. The differential loop takes p - n of each record and
the common-mode loop (p + n) / 2.
"""

import numpy as np

from kimbp.spectrum import MeasurementError

MODES = {"dm": lambda p, n: p - n, "cm": lambda p, n: (p + n) / 2}
OTHER = {"dm": "cm", "cm": "dm"}

# The injection must drive the loop under test and leave the other one nearly quiet. A share of 1% is far above
# what a symmetric circuit leaves and far below what a source of the wrong sign gives.
CROSSTALK = 0.01


def _records(frequency, *records):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 5:
        raise MeasurementError(f"need a frequency record of at least 5 points, got shape {frequency.shape}")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must be finite, positive and rising")
    arrays = []
    for record in records:
        values = np.asarray(record, dtype=complex)
        if values.shape != frequency.shape:
            raise MeasurementError(f"record of shape {values.shape} does not match {frequency.size} frequencies")
        if not np.all(np.isfinite(values)):
            raise MeasurementError("record holds NaN or infinite values")
        arrays.append(values)
    return frequency, arrays


def _injected(p, n, mode, what):
    wanted, other = np.abs(MODES[mode](p, n)), np.abs(MODES[OTHER[mode]](p, n))
    if np.any(wanted == 0) or np.any(other > CROSSTALK * wanted):
        raise MeasurementError(f"{what} is not a {mode} injection")


def tian(voltage_ratio, current_ratio):
    """General loop gain from the voltage and current loop gains of the two injections."""
    tv, ti = np.asarray(voltage_ratio, dtype=complex), np.asarray(current_ratio, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def loop_gain(frequency, voltages, currents, mode):
    """Loop gain of the differential ("dm") or common-mode ("cm") loop.

    voltages: load p, load n, device p, device n node voltages from the voltage-injection run.
    currents: device p, device n (each from device to load side), injected p, injected n from the
    current-injection run. All on the same frequencies.
    """
    if mode not in MODES:
        raise ValueError(f"mode {mode} is neither dm nor cm")
    if len(voltages) != 4 or len(currents) != 4:
        raise MeasurementError("need four voltage and four current records")
    frequency, (load_p, load_n, device_p, device_n, current_p, current_n, injected_p, injected_n) = _records(
        frequency, *voltages, *currents)
    _injected(load_p - device_p, load_n - device_n, mode, "voltage run")
    _injected(injected_p, injected_n, mode, "current run")
    combine = MODES[mode]
    load, device = combine(load_p, load_n), combine(device_p, device_n)
    current, injected = combine(current_p, current_n), combine(injected_p, injected_n)
    if np.any(load == 0) or np.any(current + injected == 0):
        raise MeasurementError("load-side voltage or current is zero")
    return tian(-device / load, -current / (current + injected))


def _log_crossing(frequency, magnitude, index):
    """Frequency where the log magnitude passes zero between points index and index + 1, in log frequency."""
    low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
    share = low / (low - high)
    return 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])), share


def margin(frequency, gain, floor=0.0):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain, read from floor (Hz) up.

    The loop must start above unity and cross it exactly once, going down. A loop that stays above or below
    unity, or that crosses more than once, has no single phase margin, so it raises MeasurementError. The phase
    is unwrapped from the lowest frequency read, where it must lie within 90 deg of zero (negative feedback), so
    a lag past -180 deg reads as a negative margin.
    """
    frequency, (gain,) = _records(frequency, gain)
    kept = frequency >= floor
    if kept.sum() < 5:
        raise MeasurementError(f"fewer than five points at or above {floor:.3g} Hz")
    frequency, gain = frequency[kept], gain[kept]
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    above = magnitude > 1
    if not above[0]:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} is below unity at {frequency[0]:.3g} Hz")
    if above[-1]:
        raise MeasurementError(f"loop gain {magnitude[-1]:.3g} is still above unity at {frequency[-1]:.3g} Hz")
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1:
        crossings = ", ".join(f"{_log_crossing(frequency, magnitude, index)[0]:.4g}" for index in changes)
        raise MeasurementError(f"loop gain crosses unity {changes.size} times, at {crossings} Hz")
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise MeasurementError(f"loop gain phase {np.degrees(phase[0]):.1f} deg at {frequency[0]:.3g} Hz is not "
                               "that of negative feedback")
    index = changes[0]
    unity, share = _log_crossing(frequency, magnitude, index)
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(unity), float(180 + np.degrees(crossing_phase))


def worst(figures):
    """Name, unity-gain frequency and phase margin of the loop with the smallest margin, from a mapping of names
    to (frequency, margin) pairs."""
    if not figures:
        raise MeasurementError("no loops measured")
    name = min(figures, key=lambda key: figures[key][1])
    return name, *figures[name]


def gain_db(frequency, output, given, at):
    """Gain in dB at frequency at, from records of an amplifier's output and its input, interpolated in log
    frequency. The gain there must lie within 90 deg of zero phase, as a non-inverting gain does."""
    frequency, (output, given) = _records(frequency, output, given)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.3g} Hz lies outside the record, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(given == 0):
        raise MeasurementError("input record is zero at some frequency")
    gain = output / given
    if np.any(gain == 0):
        raise MeasurementError("output record is zero at some frequency")
    position = np.log10(frequency)
    magnitude = np.interp(np.log10(at), position, 20 * np.log10(np.abs(gain)))
    phase = np.degrees(np.interp(np.log10(at), position, np.unwrap(np.angle(gain))))
    if abs(phase) > 90:
        raise MeasurementError(f"gain phase {phase:.1f} deg at {at:.3g} Hz is that of an inverting gain")
    return float(magnitude)


def _pick(values, choose):
    if not values:
        raise MeasurementError("no values")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and np.isfinite(value)):
            raise MeasurementError(f"{name} is {value}, not a finite number")
    name = choose(values, key=lambda key: values[key])
    return name, values[name]


def lowest(values):
    """Name and value of the smallest of a mapping of names to numbers."""
    return _pick(values, min)


def highest(values):
    """Name and value of the largest of a mapping of names to numbers."""
    return _pick(values, max)
