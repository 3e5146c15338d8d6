import numpy as np
from scipy import signal


class MeasurementError(ValueError):
    pass


def _clean(samples, least):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"need a one-dimensional record of at least {least} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("record holds NaN or infinite values")
    return values


def _band(band):
    try:
        low, high = np.asarray(band, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"band {band!r} is not a pair of frequencies") from None
    if not 0 < low < high < 0.5:
        raise MeasurementError(f"band {band} is not inside (0, fs/2) in units of fs")
    return low, high


def _band_bins(count, band):
    low, high = _band(band)
    return int(np.ceil(low * count)), int(np.floor(high * count))


def sndr_fft(samples, band, tone=None, spread=3):
    """Signal to noise and distortion in band (fractions of fs), from a Hann-windowed FFT of a long record.

    The tone is the largest in-band bin unless its frequency is given; its power is summed over +-spread bins. The
    noise in the band bins left is scaled up by the share of band bins that the tone took.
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
    signal_power = power[max(peak - spread, 0):peak + spread + 1].sum()
    start, stop = max(peak - spread, first), min(peak + spread, last)
    kept = last - first - (stop - start)
    noise = (power[first:last + 1].sum() - power[start:stop + 1].sum()) * (last - first + 1) / kept
    if signal_power <= 0 or noise <= 0:
        raise MeasurementError("no signal or no noise in band")
    return 10 * np.log10(signal_power / noise)


def sndr_short_record(samples, tone, band):
    """SNDR of a record of a few in-band bins, for a tone on a whole bin (fraction of fs) inside the band.

    The record is read through a periodic Hann window. The tone is fitted as a windowed sine and subtracted rather
    than cut out, so the bins under its main lobe still count as noise. The band is read at the centres of one-bin
    slices, half a bin inside its edges, since bins on the edges take in as much of the steep shaped noise outside
    as of the noise inside. Each reading is divided by the white-noise power that the fit leaves in it, which
    restores what the fit took along the tone.
    """
    values = _clean(samples, 64)
    count = values.size
    low, high = _band(band)
    if (high - low) * count < 4 - 1e-9:
        raise MeasurementError(f"a band of {(high - low) * count:.2f} bins is narrower than the Hann main lobe")
    position = np.asarray(tone, dtype=float) * count
    if position.shape != () or not np.isfinite(position) or abs(position - np.round(position)) > 1e-6:
        raise MeasurementError(f"tone {tone!r} is not on a whole bin of {count}")
    if not low <= tone <= high:
        raise MeasurementError(f"tone {tone} is outside the band {band}")
    if abs(position - count / 4) < 0.5:
        raise MeasurementError("a tone at fs/4 hides its own third harmonic, which aliases onto it")
    window = np.hanning(count + 1)[:-1]
    phase = 2 * np.pi * np.round(position) * np.arange(count) / count
    # Fit the tone to the windowed record: a plain fit empties the tone's rectangular bin, whose leakage of the
    # shaped noise the window would otherwise cancel, and some slices of the ideal loop then read below 40 dB.
    orthonormal, triangle = np.linalg.qr(window[:, None] * np.column_stack([np.cos(phase), np.sin(phase)]))
    windowed = (values - values.mean()) * window
    along = orthonormal.T @ windowed
    cosine, sine = np.linalg.solve(triangle, along)
    slices = int(np.ceil((high - low) * count - 1e-9))
    span = [low + (high - low) / slices / 2, high + (high - low) / slices / 2]
    reading = lambda columns: signal.zoom_fft(columns, span, slices, fs=1, axis=0)
    readings = reading(windowed - orthonormal @ along)
    # kept = sum w^2 - 2 Re(c^H d) + c^H G c, with c = Q^T e, d = Q^T W^2 e, G = Q^T W^2 Q
    projected, weighted = reading(orthonormal), reading(window[:, None] ** 2 * orthonormal)
    gram = orthonormal.T @ (window[:, None] ** 2 * orthonormal)
    kept = (np.sum(window ** 2) - 2 * np.real(np.sum(weighted * projected.conj(), axis=1))
            + np.real(np.einsum("ji,ik,jk->j", projected, gram, projected.conj())))
    noise = np.mean(np.abs(readings) ** 2 / kept) * 2 * (high - low)
    power = (cosine ** 2 + sine ** 2) / 2
    if noise <= 0 or power <= 0:
        raise MeasurementError("no signal or no noise in band")
    return 10 * np.log10(power / noise)


def _paired_spectra(with_ripple, without):
    """The record length and the periodic-Hann power spectra of two records of equal length."""
    records = [_clean(record, 64) for record in (with_ripple, without)]
    count = records[0].size
    if records[1].size != count:
        raise MeasurementError(f"records of {count} and {records[1].size} samples")
    window = np.hanning(count + 1)[:-1]
    return count, [np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2 for record in records]


def supply_spur(with_ripple, without, tone_bin, spur_bin):
    """The power at spur_bin relative to the tone at tone_bin, in dBc, of the record with a supply ripple, of the
    record without it, and of the spur resolved by their difference (None where the ripple record's bin is not
    above the other's).

    Both records are read through a periodic Hann window, which puts a tone on a whole bin into that bin and its
    two neighbours only, so the two bins must lie at least two bins apart. The loop's noise at the spur's bin is
    independent between the records and of equal mean power, so the difference of the two bins' powers leaves the
    spur's power."""
    count, spectra = _paired_spectra(with_ripple, without)
    bins = []
    for value in (tone_bin, spur_bin):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 < value < count // 2:
            raise MeasurementError(f"bin {value!r} is not a whole bin inside (0, {count // 2})")
        bins.append(int(value))
    if abs(bins[0] - bins[1]) < 2:
        raise MeasurementError(f"spur bin {spur_bin} lies under the window's main lobe of the tone at {tone_bin}")
    relative = []
    for spectrum in spectra:
        if spectrum[bins[0]] <= 0:
            raise MeasurementError("no tone in a record")
        relative.append(spectrum[bins[1]] / spectrum[bins[0]])
    spur = relative[0] - relative[1]
    with np.errstate(divide="ignore"):
        return (float(10 * np.log10(relative[0])), float(10 * np.log10(relative[1])),
                float(10 * np.log10(spur)) if spur > 0 else None)


def band_excess(with_ripple, without, tone_bin, band_bins):
    """The in-band power that the ripple adds, relative to the tone, in dBc (None where it adds none): the power
    of the bins band_bins[0] to band_bins[1] of the record with ripple less that of the record without, each
    relative to its tone, leaving out the tone's bin and its two neighbours under the periodic Hann window. A
    ripple that raises the loop's noise over the band, rather than one bin, shows here."""
    count, spectra = _paired_spectra(with_ripple, without)
    first, last = band_bins
    if not all(isinstance(value, (int, np.integer)) and not isinstance(value, bool)
               for value in (tone_bin, first, last)) or not 0 < first <= tone_bin <= last < count // 2:
        raise MeasurementError(f"tone bin {tone_bin!r} is not a whole bin inside the band {band_bins!r}")
    kept = [index for index in range(first, last + 1) if abs(index - tone_bin) > 1]
    if not kept:
        raise MeasurementError("no band bins are left beside the tone")
    powers = []
    for spectrum in spectra:
        if spectrum[tone_bin] <= 0:
            raise MeasurementError("no tone in a record")
        powers.append(spectrum[kept].sum() / spectrum[tone_bin])
    excess = powers[0] - powers[1]
    return float(10 * np.log10(excess)) if excess > 0 else None
