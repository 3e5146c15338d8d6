"""Loop synthesis of the fourth-order bandpass modulator with two two-op-amp resonators.

Time is in clock periods. Both resonators use the thesis' state equations (Bandpass Sigma-Delta Modulators with
one and two op-amp resonators, section 4.2, and its appendix B.3):

    x1' = A (b u - a1 y - g1 x2)      x3' = A (x2 - a3 y - g2 x4)
    x2' = A (x1 - a2 y)               x4' = A (x3 - a4 y)
    q[n] = x4(n) - a5 y(n), y NRZ from 1.5 Ts to 2.5 Ts after its decision.
"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import linalg, optimize, signal

from kimbp.spectrum import sndr_fft

FS = 32e6
OSR = 64
A = 0.75
G = (np.pi / (2 * A)) ** 2
DELAY = 1.5
BAND = (0.25 - 0.5 / (2 * OSR), 0.25 + 0.5 / (2 * OSR))

# circuit
R = 5e3
FULL_SCALE = 0.5
DAC_UNIT = 5e-6
SWING = 0.5


def ntf(h_inf=1.7):
    """Bandpass NTF at fs/4: a maximally flat second-order highpass prototype with z^-1 -> -z^-2."""

    def prototype(cutoff):
        _, poles, _ = signal.butter(2, cutoff, "high", output="zpk")
        return np.poly([1, 1]), np.real(np.poly(poles))

    def excess(cutoff):
        numerator, denominator = prototype(cutoff)
        _, response = signal.freqz(numerator, denominator, 4096)
        return np.abs(response).max() - h_inf

    numerator, denominator = prototype(optimize.brentq(excess, 0.01, 0.9))
    bandpass = lambda coefficients: np.ravel(np.column_stack([coefficients * (-1.0) ** np.arange(3), np.zeros(3)]))[:5]
    return bandpass(numerator), bandpass(denominator)


@dataclass
class Loop:
    a: np.ndarray
    b: float = 1.0
    g: tuple = (G, G)
    integrator: float = A
    quality: float = np.inf

    def matrices(self):
        """State matrix over x1..x4 and the columns for u and y. A finite quality gives each integrator the same
        leak, so that each resonator's poles sit at -f0 pi/(2 Q) +- j 2 pi f0 with f0 = fs/4."""
        gain = self.integrator
        state = gain * np.array([[0, -self.g[0], 0, 0], [1, 0, 0, 0], [0, 1, 0, -self.g[1]], [0, 0, 1, 0]], float)
        state -= np.pi / (4 * self.quality) * np.eye(4)
        feedback = -gain * np.asarray(self.a[:4], float)
        drive = gain * np.array([self.b, 0, 0, 0])
        return state, drive, feedback


def _step(state, column, span):
    """Exact zero-order-hold step over span for x' = M x + c v."""
    size = state.shape[0]
    block = np.zeros((size + 1, size + 1))
    block[:size, :size], block[:size, size] = state, column
    whole = linalg.expm(block * span)
    return whole[:size, :size], whole[:size, size]


def pulse_response(loop, count=32):
    """q[n] for a single unit decision at n = 0."""
    state, _, feedback = loop.matrices()
    half, half_column = _step(state, feedback, 0.5)
    quiet, _ = _step(state, np.zeros(4), 0.5)
    x, response = np.zeros(4), np.zeros(count)
    for n in range(count):
        # half period n-0.5 to n, then n to n+0.5; the pulse spans 1.5 to 2.5
        if n == 2:
            x = half @ x + half_column
            response[n] = x[3] - loop.a[4]
            x = half @ x + half_column
        else:
            x = quiet @ x
            response[n] = x[3]
            x = quiet @ x
    return response


def synthesize(h_inf=1.7):
    """a1..a5 with a2 = 0 whose sampled pulse response equals the DT loop filter 1/NTF - 1, with the opposite sign."""
    numerator, denominator = ntf(h_inf)
    count = 40
    impulse = np.zeros(count)
    impulse[0] = 1
    target = -(signal.lfilter(denominator, numerator, impulse) - impulse)
    columns = []
    for index in (0, 2, 3, 4):
        unit = np.zeros(5)
        unit[index] = 1
        columns.append(pulse_response(Loop(unit), count))
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), target, rcond=None)
    a = np.array([fitted[0], 0, fitted[1], fitted[2], fitted[3]])
    error = np.abs(pulse_response(Loop(a), count) - target).max()
    if error > 1e-6:
        raise RuntimeError(f"pulse response differs from the target by {error:.2e}")
    return a


def input_weight(a, frequency=0.25):
    """b for a signal gain of one at f0: the input and DAC1 enter int1 alike, so b = a1 |P(f0)| for the NRZ pulse P."""
    s = 2j * np.pi * frequency
    return a[0] * abs(np.exp(-s * DELAY) * (1 - np.exp(-s)) / s)


def simulate(loop, amplitude, count, frequency=None, phase=0.3, move=None):
    """Exact transient of the CT loop with a sine input; returns the decisions and the states at the samples.

    move is (clock, frequency): from that clock on the sine runs at the new frequency with a continuous phase.
    """
    frequency = frequency or 0.25 + 3 / count
    state, drive, feedback = loop.matrices()
    size = 4 + 2 + 1

    def half_step(frequency):
        matrix = np.zeros((size, size))
        omega = 2 * np.pi * frequency
        matrix[:4, :4], matrix[:4, 4], matrix[:4, 6] = state, drive, feedback
        matrix[4, 5], matrix[5, 4] = -omega, omega
        return linalg.expm(matrix * 0.5)

    half = half_step(frequency)
    moved_at, moved = (count, half) if move is None else (move[0], half_step(move[1]))
    x = np.zeros(size)
    x[4], x[5] = amplitude * np.sin(phase), amplitude * np.cos(phase)
    decisions, states = np.zeros(count), np.zeros((count, 4))
    history = [1.0, -1.0]
    for n in range(count):
        if n == moved_at:
            half = moved
        x[6] = history[-2]
        x = half @ x
        states[n] = x[:4]
        quantizer = x[3] - loop.a[4] * history[-2]
        decisions[n] = 1.0 if quantizer >= 0 else -1.0
        x = half @ x
        history.append(decisions[n])
    return decisions, states


@dataclass
class Circuit:
    """Element values that realise a scaled loop: per-volt state scales k, resistors and DAC unit counts."""

    loop: Loop
    rin: float
    rm: float
    rs: float
    units: dict

    def report(self):
        rows = [f"rin = {self.rin:.0f}", f"rm = {self.rm:.0f}", f"rs = {self.rs:.0f}"]
        rows += [f"{name}_units = {count:g}" for name, count in self.units.items()]
        return rows


def realise(a, peak1, peak3, rs_target=5e3):
    """Resistors and DAC sizes, in half units, that fit the unscaled state peaks into the swing.

    With RC = 1/(A fs): Rin = R Vfs / (k1 b), Rm = R k1 / k3, I = k a / R and I5 = k3 a5 / Rs, for state scales k1
    (res1) and k3 (res2) in volts per unit state. k1 and k3 are lowered from their swing limits until DAC1 and DAC4
    are whole half units, Rs is set so that DAC5 is exact, and only DAC3 is rounded; the loop is then rebuilt from
    the rounded currents.
    """
    half = DAC_UNIT / 2
    b = input_weight(a)
    target = 0.92 * SWING
    count1 = np.floor(target / peak1 * abs(a[0]) / R / half)
    k1 = count1 * half * R / abs(a[0])
    count4 = np.floor(target / peak3 * abs(a[3]) / R / half)
    k3 = count4 * half * R / abs(a[3])
    count3 = max(1.0, np.round(k3 * abs(a[2]) / R / half))
    count5 = max(1.0, np.round(k3 * abs(a[4]) / rs_target / half))
    rs = k3 * abs(a[4]) / (count5 * half)
    counts = {"dac1": count1 * np.sign(a[0]), "dac3": count3 * np.sign(a[2]), "dac4": count4 * np.sign(a[3]),
              "dac5": count5 * np.sign(a[4])}
    rounded = np.array([counts["dac1"] * half * R / k1, 0, counts["dac3"] * half * R / k3,
                        counts["dac4"] * half * R / k3, counts["dac5"] * half * rs / k3])
    circuit = Circuit(Loop(rounded, b=b), R * FULL_SCALE / (k1 * b), R * k1 / k3, rs,
                      {name: count / 2 for name, count in counts.items()})
    return circuit, (k1, k3)


def sweep(loop, amplitudes_db, count=16384):
    results = []
    for level in amplitudes_db:
        bits, _ = simulate(loop, 10 ** (level / 20), count)
        results.append(sndr_fft(bits, BAND, tone=0.25 + 3 / count))
    return np.array(results)


def peaks(loop, level_db=-3.0, count=16384, percentile=99.9):
    _, states = simulate(loop, 10 ** (level_db / 20), count)
    return np.percentile(np.abs(states), percentile, axis=0)


def rppd_length(resistance):
    """Length in um of a 1 um wide rppd, from the kit's model at 27 C (256.9 Ohm/um and 70 Ohm of heads)."""
    return (resistance - 70.0) / 256.9


def write_values(circuit, scales, path, command):
    lines = [f"* generated by {command}; edit kimbp/loop.py and run make loop instead",
             f".param r_int={R:.0f} r_fb={R / G:.1f} r_in={circuit.rin:.0f} r_mid={circuit.rm:.0f} r_sum={circuit.rs:.0f}",
             ".param " + " ".join(f"{name}_length={rppd_length(value):.2f}u" for name, value in
                                  (("r_int", R), ("r_fb", R / G), ("r_in", circuit.rin), ("r_mid", circuit.rm), ("r_sum", circuit.rs))),
             f".param c_nom={1 / (A * FS * R):.4e} dac_unit={DAC_UNIT:.3g}",
             "* signed DAC sizes in units, used as m; a half unit is a cell at half width"]
    lines += [f".param {name}_units={count:g}" for name, count in circuit.units.items()]
    lines += [f"* state scale res1 {scales[0]:.4f} V, res2 {scales[1]:.4f} V per unit state"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="synthesise and scale the kimbp loop")
    parser.add_argument("--write", help="SPICE parameter file to write")
    parser.add_argument("--count", type=int, default=16384)
    parser.add_argument("--quality", type=float, nargs="*", default=[], help="resonator Q values for the budget")
    options = parser.parse_args(argv)

    a = synthesize()
    print("a1..a5 = " + " ".join(f"{value:.4f}" for value in a))
    ideal = Loop(a, b=input_weight(a))
    raw = peaks(ideal, count=options.count)
    print("unscaled state peaks at -3 dBFS (99.9th percentile): " + " ".join(f"{value:.2f}" for value in raw))

    # int1 and int2 share k1, int3 and int4 share k3; each is set so that its pair peaks at 0.45 V
    circuit, (k1, k3) = realise(a, raw[:2].max(), raw[2:].max())
    for row in circuit.report():
        print(row)

    levels = np.arange(-30, 1, 3.0)
    results = sweep(circuit.loop, levels, options.count)
    for level, result in zip(levels, results):
        print(f"level {level:+.0f} dBFS  sqnr {result:.1f} dB")
    print(f"peak_sqnr_db = {results.max():.2f}")
    for quality in options.quality:
        lossy = sweep(replace(circuit.loop, quality=quality), levels, options.count)
        print(f"peak_sqnr_q{quality:g}_db = {lossy.max():.2f}")
    volts = peaks(circuit.loop, count=options.count) * np.array([k1, k1, k3, k3])
    for index, value in enumerate(volts, 1):
        print(f"int{index}_peak_v = {value:.3f}")
    if options.write:
        write_values(circuit, (k1, k3), options.write, "python3 -m kimbp.loop --write " + options.write)
    if results.max() < 70 or volts.max() > SWING:
        print("synthesis misses its targets", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
