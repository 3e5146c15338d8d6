import numpy as np

from kimbp.bench import Simulator
from kimbp.benches.distortion import drive_lines, responses
from kimbp.envelope import envelope, uniform
from kimbp.loop import SWING
from kimbp.loop_benches import DIFFERENCE, MID_CODE, OPERATING_POINT, loop_filter, nodesets, run_from_rest
from kimbp.response import fit_resonance, fit_ring
from kimbp.spectrum import MeasurementError

LEVELS = (0.1, 0.325, 0.55, 0.775, 1.0)
BURST = 0.6e-6
WINDOW = 0.8e-6
STEP = 1e-9


def ring(sim, code, resonator, f0, quality, gain, tag):
    """Amplitude, f0 and Q of a resonator's free ring at each fraction of LEVELS of the design swing on its first
    op-amp's output.

    A burst at the small-signal f0 brings that output to the swing that the top window needs, and the resonator
    then rings down through every level. res1 takes the burst on the input and res2 through its drive resistors
    with res1 at rest. res1's ring drives res2 near its own f0, so res2 clips while res1 rings at the upper
    levels."""
    output = "o1" if resonator == "res1" else "o3"
    decay = np.pi * f0 / quality
    peak = 1.05 * SWING * np.exp(decay * WINDOW / 2)
    amplitude = peak / abs(gain) / (1 - np.exp(-decay * BURST))
    stop = BURST + np.log(peak / (LEVELS[0] * SWING)) / decay + WINDOW
    burst = f"v=(time < {BURST:.4e} ? {{}}*sin({2 * np.pi * f0:.9e}*time) : 0)"
    sources = [burst.format(f"{sign * amplitude / 2:.6e}") for sign in (1, -1)]
    if resonator == "res1":
        body = loop_filter(code, inputs=tuple(sources)) + "\n" + drive_lines(("dc 0", "dc 0"))
    else:
        body = loop_filter(code, inputs=("dc 0", "dc 0")) + "\n" + drive_lines(tuple(sources))
    run_from_rest(sim, tag, body + "\n" + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
save xloop.{output}p xloop.{output}n
tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}
wrdata {tag}.dat {DIFFERENCE[output]}
.endc
""")
    data = sim.table(f"{tag}.dat", 1)
    moments, first = np.unique(data[:, 0], return_index=True)
    time, value = uniform(moments, data[first, 1], STEP / 2)
    centre, level = envelope(time, value, f0, 4 / f0)
    after = centre > BURST + WINDOW / 2
    rows = []
    for fraction in LEVELS:
        crossing = np.flatnonzero(after & (level <= fraction * SWING))
        if crossing.size == 0:
            raise MeasurementError(f"{resonator} never rang down through {fraction * SWING:.3f} V")
        middle = centre[crossing[0]]
        if middle - WINDOW / 2 < BURST:
            raise MeasurementError(f"{resonator} had not reached {fraction * SWING:.3f} V when its burst stopped")
        inside = (time >= middle - WINDOW / 2) & (time <= middle + WINDOW / 2)
        rows.append((fraction * SWING, *fit_ring(time[inside], value[inside], middle - WINDOW / 2)))
    return rows


def main():
    sim = Simulator()
    code = MID_CODE
    frequency, tables = responses(sim, code)
    fits = [fit_resonance(frequency, tables["input"]["o2"], 0.05), fit_resonance(frequency, tables["drive"]["o4"], 0.05)]
    print(f"code = {code}")
    for index, ((f0, quality), (source, output)) in enumerate(zip(fits, (("input", "o1"), ("drive", "o3"))), 1):
        print(f"f0_res{index}_ac_mhz = {f0 / 1e6:.4f}")
        print(f"q_res{index}_ac = {quality:.1f}")
        gain = complex(np.interp(f0, frequency, tables[source][output].real),
                       np.interp(f0, frequency, tables[source][output].imag))
        for step, (amplitude, ring_f0, ring_q) in enumerate(ring(sim, code, f"res{index}", f0, quality, gain,
                                                                 f"swing_res{index}"), 1):
            print(f"swing_res{index}_{step}_v = {amplitude:.3f}")
            print(f"f0_res{index}_{step}_mhz = {ring_f0 / 1e6:.4f}")
            print(f"q_res{index}_{step} = {ring_q:.1f}")


if __name__ == "__main__":
    main()
