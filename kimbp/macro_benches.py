"""Whole-macro transients shared by the wake-up and modulator benches."""

import time as clock

import numpy as np

from kimbp.bench import TUNE, supplies, tune_sources
from kimbp.envelope import uniform
from kimbp.spectrum import MeasurementError

FS = 32e6
PERIOD = 1 / FS
FULL_SCALE = 0.5

# Settings chosen against a 0.25 ns-step run at reltol 1e-4 over the first decisions at tt. KLU with trtol 15
# gave the same decisions on 18% fewer time points; trap, trtol 20 or 1.5 ns steps flipped a decision, and steps
# of 2 to 8 ns left the resonator outputs 5% to 18% rms from the reference.
# chgtol 3e-15 makes the step control follow the femtofarad charges of the latch and flip-flop nodes, so that
# Newton starts near the solution at each regeneration. With 6e-15 or the default 1e-14 an iteration there can
# throw those nodes to hundreds of volts, where the kit's PSP model, which has no limiting, overflows and the run
# stops.
RELTOL = "1e-3"
SOLVER = "klu trtol=15 chgtol={chgtol}"
OUTPUTS = ("o1", "o2", "o3", "o4")


def clock_source():
    """The 32 MHz clock into clk through 50 Ohm, with 100 ps edges."""
    high = PERIOD / 2 - 100e-12
    return f"vclk clk_source 0 pulse(0 {{vddd}} 0 100p 100p {high:.4e} {PERIOD:.6e})\nrclk clk_source clk 50"


# the macro, with dout loaded by a kit buffer on vddd
MACRO = (f"xkimbp inp inn iref_pin clk pd {TUNE} dout ready vcm vdda vddd 0 kimbp\n"
         "xnext dout_next dout vddd 0 sg13g2_buf_1")


def pd_source(release):
    edges = np.atleast_1d(np.asarray(release, dtype=float))
    if edges.ndim != 1 or edges[0] <= 0 or np.any(np.diff(edges) <= 200e-12):
        raise ValueError(f"pd edges {release!r} do not rise in time")
    points = ["0 {vddd}"]
    for index, edge in enumerate(edges):
        before, after = ("{vddd}", "0") if index % 2 == 0 else ("0", "{vddd}")
        points += [f"{edge:.6e} {before}", f"{edge + 100e-12:.6e} {after}"]
    return f"vpd pd_source 0 pwl({' '.join(points)})"


def tone_source(side, amplitude, tone, phase_deg):
    if np.ndim(tone) == 0:
        return f"v{side} {side}_source vcm sin(0 {amplitude:.5f} {tone:.6e} 0 0 {phase_deg})"
    first, at, second = tone
    if not 0 < at or first <= 0 or second <= 0:
        raise ValueError(f"tone {tone!r} is not two frequencies and a time")
    # The cycles run on from the first frequency at the move, so the tone keeps its phase and has no step.
    cycles = f"(time < {at:.9e} ? {first:.9e}*time : {first * at:.12f} + {second:.9e}*(time - {at:.9e}))"
    return (f"b{side} {side}_source vcm v={amplitude:.5f}*sin({2 * np.pi:.15f}*{cycles} + "
            f"{np.radians(phase_deg):.12f})")


def macro_deck(code, tone, level_dbfs, release, stop, tag, phase_deg=0.0, ripple=None):
    """kimbp with the sequencer: 32 MHz clock and pd through 50 Ohm with 100 ps edges, a tone on vcm through
    50 Ohm, dout loaded by a kit buffer on vddd.

    release is the time at which pd falls, or a sequence of times at which it falls and rises in turn. tone is a
    frequency, or (first, at, second) for a tone that moves from the first frequency to the second at time at.
    ripple, as (amplitude, frequency), puts a sine on vdda.
    """
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20) / 2
    saves = " ".join(f"xkimbp.xloop.{name}p xkimbp.xloop.{name}n" for name in OUTPUTS)
    differences = " ".join(f"(v(xkimbp.xloop.{name}p)-v(xkimbp.xloop.{name}n))" for name in OUTPUTS)
    return "\n".join([
        supplies(digital=True, ripple=ripple), tune_sources(code), clock_source(),
        pd_source(release), "rpd pd_source pd 50",
        tone_source("inp", amplitude, tone, phase_deg), "rinp inp_source inp 50",
        tone_source("inn", -amplitude, tone, phase_deg), "rinn inn_source inn 50",
        MACRO,
        ".control",
        # the macro starts powered down, where a short transient gives the operating point at once
        "optran 0 0 0 10n 0.2u 0",
        f"save pd dout clk {saves} vsupply#branch vdigital#branch",
        f"tran 1n {stop:.4e}",
        f"wrdata {tag}.dat v(pd) v(dout) v(clk) {differences} i(vsupply) i(vdigital)",
        ".endc",
    ])


def run(sim, name, deck, minutes, chgtol="3e-15"):
    return sim.run(name, deck, minutes=minutes, reltol=RELTOL, extra=SOLVER.format(chgtol=chgtol))


class Record:
    """A macro transient read back: time, pd, dout, clk, resonator outputs and supply currents."""

    def __init__(self, sim, tag):
        data = sim.table(f"{tag}.dat", 9)
        self.time = data[:, 0]
        self.pd, self.dout, self.clk = data[:, 1], data[:, 3], data[:, 5]
        self.outputs = {name: data[:, 7 + 2 * index] for index, name in enumerate(OUTPUTS)}
        self.analog_current = -data[:, 15]
        self.digital_current = -data[:, 17]
        self.vdd = sim.vdd

    def bits(self, first_edge, count):
        """dout at count rising clock edges from first_edge; it changes half a period away from them."""
        edges = first_edge + PERIOD * np.arange(count)
        if edges[-1] > self.time[-1]:
            raise MeasurementError("record ends before the last sample")
        levels = np.interp(edges, self.time, self.dout)
        if np.any(np.abs(levels - self.vdd / 2) < 0.3 * self.vdd):
            raise MeasurementError("dout is between levels at a sampling edge")
        return np.where(levels > self.vdd / 2, 1.0, -1.0)

    def last_bits(self, count):
        last_edge = np.floor(self.time[-1] / PERIOD - 1e-6) * PERIOD
        return self.bits(last_edge - PERIOD * (count - 1), count)

    def average_power(self, start):
        grid, analog = uniform(self.time, self.analog_current, 0.1e-9)
        _, digital = uniform(self.time, self.digital_current, 0.1e-9)
        inside = grid >= start
        return float(self.vdd * (analog[inside].mean() + digital[inside].mean()))

    def output_peaks(self, start):
        inside = self.time >= start
        return {name: float(np.abs(value[inside]).max()) for name, value in self.outputs.items()}


class Timer:
    def __init__(self):
        self.start = clock.perf_counter()

    def seconds(self):
        return clock.perf_counter() - self.start
