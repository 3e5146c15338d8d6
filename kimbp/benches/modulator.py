from pathlib import Path

import numpy as np

from kimbp.bench import Simulator
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import PERIOD, Record, Timer, macro_deck, run
from kimbp.spectrum import sndr_short_record

# The 1024 samples start 26 clocks after the start, 0.7 us after release. The tt record of CI commit 07c9267 read
# 59.4 to 59.6 dB for 1024 samples starting at any clock from 20 to 76.
CLOCKS = 1050
SAMPLES = 1024
TONE_BIN = 257
RELEASE = 0.1e-6
BAND = (7.875e6 / 32e6, 8.125e6 / 32e6)


def plot(bits, path, sndr):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    window = np.hanning(bits.size)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    spectrum /= spectrum.max()
    frequency = np.fft.rfftfreq(bits.size, PERIOD) / 1e6
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency, 10 * np.log10(spectrum + 1e-20), linewidth=0.7)
    axes.axvspan(BAND[0] * 32, BAND[1] * 32, color="0.85")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dB, Hann, tone at 0 dB)")
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, 16)
    axes.set_title(f"kimbp bitstream, schematic, tt, -6 dBFS, {bits.size} samples, SNDR {sndr:.1f} dB", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    tone = TONE_BIN / SAMPLES / PERIOD
    stop = CLOCKS * PERIOD
    timer = Timer()
    run(sim, "modulator", macro_deck(code, tone, -6.0, RELEASE, stop, "modulator"), minutes=112)
    seconds = timer.seconds()
    record = Record(sim, "modulator")
    bits = record.last_bits(SAMPLES)
    start = record.time[-1] - SAMPLES * PERIOD
    sndr = sndr_short_record(bits, TONE_BIN / SAMPLES, BAND)
    np.savetxt(Path(sim.folder) / "bits.txt", bits, fmt="%d")
    plot(bits, Path(sim.folder) / "spectrum.png", sndr)
    print(f"code = {code}")
    for name, peak in record.output_peaks(start).items():
        print(f"{name}_peak_v = {peak:.4f}")
    print(f"seconds_per_us = {seconds / (stop * 1e6):.2f}")
    print(f"power_mw = {record.average_power(start) * 1e3:.3f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
