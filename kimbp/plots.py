"""Datasheet plots from a finished sign-off run's bench folders.

    python3 -m kimbp.plots build/signoff/kimbp/spec doc
"""

import sys
from pathlib import Path

import numpy as np

from kimbp.loop_benches import FIT_SPAN
from kimbp.response import fit_resonance


def resonator_plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = np.loadtxt(Path(folder) / "resonator_trimmed.dat")
    frequency = data[:, 0]
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for label, column in (("res1, input to its output", 1), ("res2, res1's output to its own", 5)):
        response = data[:, column] + 1j * data[:, column + 2]
        f0, q = fit_resonance(frequency, response, FIT_SPAN)
        axes.plot(frequency / 1e6, 20 * np.log10(np.abs(response)), label=f"{label}: f0 {f0 / 1e6:.3f} MHz, Q {q:.0f}")
    axes.set_xlim(6, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(fontsize=7)
    axes.set_title("kimbp resonators at tt, trimmed code, DAC switches half on, schematic, resonator bench", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(argv):
    spec, output = Path(argv[0]), Path(argv[1])
    resonator_plot(spec / "resonator" / "tt", output / "resonator_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
