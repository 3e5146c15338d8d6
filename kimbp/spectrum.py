import numpy as np


class MeasurementError(ValueError):
    pass


def _clean(samples, least):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"need a one-dimensional record of at least {least} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinite values")
    return values


def _band_bins(count, band):
    low, high = band
    if not 0 < low < high < 0.5:
        raise MeasurementError(f"band {band} is not inside (0, fs/2) in units of fs")
    return int(np.ceil(low * count)), int(np.floor(high * count))


def sndr_fft(samples, band, tone=None, spread=3):
    """Signal to noise and distortion in band (fractions of fs), from a Hann-windowed FFT of a long record.

    The tone is the largest in-band bin unless its frequency is given; its power is summed over +-spread bins.
    """
    values = _clean(samples, 256)
    count = values.size
    window = np.hanning(count)
    power = np.abs(np.fft.rfft((values - values.mean()) * window)) ** 2
    first, last = _band_bins(count, band)
    if last - first < 2 * spread + 2:
        raise MeasurementError("record too short for the band")
    peak = int(round(tone * count)) if tone is not None else first + int(np.argmax(power[first:last + 1]))
    if not first <= peak <= last:
        raise MeasurementError(f"tone bin {peak} is outside the band bins {first} to {last}")
    signal = power[max(peak - spread, 0):peak + spread + 1].sum()
    noise = power[first:last + 1].sum() - power[max(peak - spread, first):min(peak + spread, last) + 1].sum()
    if signal <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in band")
    return 10 * np.log10(signal / noise)


def fit_tone(samples, tone):
    """Least-squares amplitude, phase (cosine form) and offset of a tone at a known frequency (fraction of fs)."""
    values = _clean(samples, 16)
    index = np.arange(values.size)
    basis = np.column_stack([np.cos(2 * np.pi * tone * index), np.sin(2 * np.pi * tone * index), np.ones(values.size)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), values - basis @ [cosine, sine, offset]


def sndr_fitted(samples, tone, band):
    """SNDR of a short record: the tone at a known frequency is fitted and removed, and the residual's in-band
    power is read through a 4-term Blackman-Harris window, whose -92 dB sidelobes keep the shaped noise outside
    the band from leaking in. Bins whose main lobe straddles a band edge are counted, so the noise reads high
    rather than low. Each bin is normalised by the energy that its window keeps after the fit, because the fit
    also takes out the noise that lies along the tone, which in a record of a few in-band bins is a large share.
    """
    values = _clean(samples, 64)
    amplitude, _, _, residual = fit_tone(values, tone)
    count = values.size
    first, last = _band_bins(count, band)
    if last < first:
        raise MeasurementError("record too short for the band")
    index = np.arange(count)
    terms = (0.35875, 0.48829, 0.14128, 0.01168)
    window = sum((-1) ** k * term * np.cos(2 * np.pi * k * index / count) for k, term in enumerate(terms))
    basis = np.column_stack([np.cos(2 * np.pi * tone * index), np.sin(2 * np.pi * tone * index), np.ones(count)])
    orthonormal, _ = np.linalg.qr(basis)
    bins = np.arange(first, last + 1)
    probes = window[:, None] * np.exp(2j * np.pi * np.outer(index, bins) / count)
    kept = np.sum(window ** 2) - np.sum(np.abs(orthonormal.T @ probes) ** 2, axis=0)
    spectrum = np.abs(np.fft.rfft(residual * window)[first:last + 1]) ** 2 / kept
    noise = spectrum.mean() * 2 * (band[1] - band[0])
    if noise <= 0 or amplitude <= 0:
        raise MeasurementError("no signal or no noise in band")
    return 10 * np.log10(amplitude ** 2 / 2 / noise)
