import re

import numpy as np
from scipy.interpolate import CubicSpline

from kimbp import loop
from kimbp.bench import ROOT, SimulationError, Simulator
from kimbp.harmonics import LOBE, harmonic, least_down
from kimbp.loop_benches import DIFFERENCE, MID_CODE, OPERATING_POINT, loop_filter, nodesets, run_from_rest, source
from kimbp.response import fit_resonance

NODES = ("o1", "o2", "o3", "o4")
LEVEL_DB = -6.0
SCALE = re.compile(r"state scale res1 ([0-9.]+) V, res2 ([0-9.]+) V per unit state")
# res2 is driven through these into its first virtual grounds, where 50 kOhm adds under 2% to the conductance
# that rm and rf already put there, so int3's loop gain barely moves
DRIVE_RESISTANCE = "50k"
# The tone sits at the frequency nearest 8 MHz that is at least DETUNE from the resonators' mean f0, so that their
# slow natural modes beat away from it, and its envelope rises over two beat periods (see envelope).
CENTRE = 8e6
DETUNE = 1e6
RECORD = 2e-6
SAMPLES_PER_PERIOD = 32
STEP = "0.5n"


def state_amplitudes(level_db=LEVEL_DB):
    """Each op-amp's differential output amplitude in the ideal loop at level_db: the 99.9th percentile of each
    state times the state scale that spice/loop_values.spice was written with."""
    found = SCALE.search((ROOT / "spice/loop_values.spice").read_text())
    if not found:
        raise SimulationError("spice/loop_values.spice holds no state scale line")
    res1, res2 = map(float, found.groups())
    a = loop.synthesize()
    peaks = loop.peaks(loop.Loop(a, b=loop.input_weight(a)), level_db)
    return dict(zip(NODES, peaks * np.array([res1, res1, res2, res2])))


def drive_lines(value):
    """Sources into res2's first virtual grounds through DRIVE_RESISTANCE, from vcm."""
    positive, negative = value
    return "\n".join([
        f"{source('drivep', positive)} drivep_source vcm {positive}",
        f"rdrivep drivep_source xloop.vg3p {DRIVE_RESISTANCE}",
        f"{source('driven', negative)} driven_source vcm {negative}",
        f"rdriven driven_source xloop.vg3n {DRIVE_RESISTANCE}"])


def responses(sim, code):
    """Frequency and the complex response of each op-amp output to the input source and to res2's drive."""
    measures = " ".join(f"real({DIFFERENCE[node]}) imag({DIFFERENCE[node]})" for node in NODES)
    body = loop_filter(code, inputs=("dc 0 ac 0.5", "dc 0 ac -0.5")) + "\n" + drive_lines(("dc 0 ac 0", "dc 0 ac 0"))
    run_from_rest(sim, "distortion_ac", body + "\n" + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
ac lin 321 4meg 12meg
wrdata input.dat {measures}
alter vinp ac=0
alter vinn ac=0
alter vdrivep ac=0.5
alter vdriven ac=-0.5
ac lin 321 4meg 12meg
wrdata drive.dat {measures}
.endc
""")
    tables = {}
    for source in ("input", "drive"):
        data = sim.table(f"{source}.dat", 2 * len(NODES))
        tables[source] = {node: data[:, 4 * index + 1] + 1j * data[:, 4 * index + 3]
                          for index, node in enumerate(NODES)}
    return data[:, 0], tables


def at(frequency, response, tone):
    return complex(np.interp(tone, frequency, response.real), np.interp(tone, frequency, response.imag))


def envelope(ramp, decay, points=101):
    """Times and values of the tone's rising envelope, whose slope is a triangle of length ramp times
    exp(-decay t).

    A resonator's natural mode takes from the ramp the transform of its slope at the natural frequency and decay
    (both relative to the tone). A triangle has double zeros at multiples of 1/(ramp/2), and the exponential moves
    them onto the decay, so a ramp two beat periods long leaves both resonators' natural modes nearly unexcited,
    res2's too, though res1's forced ramp drives it. A raised-cosine ramp of 1.5 beat periods left res2's natural
    mode only 19 dB under the tone at tt, enough to move the tone's fitted frequency by 0.05 periods."""
    time = np.linspace(0, ramp, 20 * (points - 1) + 1)
    slope = np.minimum(time, ramp - time) * np.exp(-decay * time)
    rising = np.concatenate([[0], np.cumsum((slope[1:] + slope[:-1]) / 2)])
    return time[::20], (rising / rising[-1])[::20]


def ramped(amplitude, phase, tone, rise):
    # pwl extrapolates past its last point, so a far point holds the full level
    points = ",".join(f"{moment:.5e},{level:.6f}" for moment, level in zip(*rise))
    return (f"v=pwl(time,{points},1,1)"
            f"*{amplitude:.9e}*sin({2 * np.pi * tone:.9e}*time+{phase:.9f})")


def drives(frequency, tables, tone, targets):
    """Input and res2 drive (complex, differential) that bring each resonator's op-amps to at least their targets,
    the one that reaches its target last exactly there. The drive into res2 adds to what res1 passes on, at the
    phase of the latter."""
    gain = {source: {node: at(frequency, tables[source][node], tone) for node in NODES} for source in tables}
    signal = max(targets[node] / abs(gain["input"][node]) for node in ("o1", "o2"))
    ratio = abs(gain["drive"]["o3"] / gain["drive"]["o4"])
    wanted = max(targets["o4"], targets["o3"] / ratio)
    passed = gain["input"]["o4"] * signal
    drive = (wanted * passed / abs(passed) - passed) / gain["drive"]["o4"]
    return signal, drive


def distortion(sim, code, targets):
    frequency, tables = responses(sim, code)
    fits = [fit_resonance(frequency, tables["input"]["o2"], 0.05), fit_resonance(frequency, tables["drive"]["o4"], 0.05)]
    middle = np.mean([f0 for f0, _ in fits])
    tone = middle + np.copysign(max(DETUNE, abs(CENTRE - middle)), CENTRE - middle)
    ramp = 2 / abs(tone - middle)
    rise = envelope(ramp, np.mean([np.pi * f0 / quality for f0, quality in fits]))
    # even, and enough periods in each half for the drift reading
    cycles = 2 * int(np.ceil(max(RECORD * tone / 2, 2 * LOBE + 1)))
    span = cycles / tone
    signal, drive = drives(frequency, tables, tone, targets)
    inputs = (ramped(signal / 2, 0.0, tone, rise), ramped(-signal / 2, 0.0, tone, rise))
    driven = tuple(ramped(sign * abs(drive) / 2, np.angle(drive), tone, rise) for sign in (1, -1))
    stop = ramp + span + 20e-9
    saved = " ".join(f"xloop.{node}p xloop.{node}n" for node in NODES)
    run_from_rest(sim, "distortion_tran", loop_filter(code, inputs=inputs) + "\n" + drive_lines(driven) + "\n"
                  + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
save {saved}
tran {STEP} {stop:.6e} {ramp - 10e-9:.6e} {STEP}
wrdata record.dat {" ".join(DIFFERENCE[node] for node in NODES)}
.endc
""")
    data = sim.table("record.dat", len(NODES))
    time, keep = np.unique(data[:, 0], return_index=True)
    grid = ramp + np.arange(cycles * SAMPLES_PER_PERIOD) * span / (cycles * SAMPLES_PER_PERIOD)
    readings = {}
    for index, node in enumerate(NODES):
        samples = CubicSpline(time, data[keep, 2 * index + 1])(grid)
        amplitude, down = harmonic(samples, cycles)
        halves = [harmonic(part, cycles // 2)[0] for part in np.split(samples, 2)]
        readings[node] = amplitude, down, abs(halves[1] / halves[0] - 1) * 100
    return fits, tone, signal, drive, readings


def main():
    sim = Simulator()
    targets = state_amplitudes()
    code = MID_CODE
    fits, tone, signal, drive, readings = distortion(sim, code, targets)
    print(f"code = {code}")
    for index, (f0, quality) in enumerate(fits, 1):
        print(f"f0_res{index}_mhz = {f0 / 1e6:.4f}")
        print(f"q_res{index} = {quality:.1f}")
    print(f"tone_mhz = {tone / 1e6:.4f}")
    print(f"input_v = {signal:.4f}")
    print(f"drive_v = {abs(drive):.4f}")
    for node, (amplitude, down, drift) in readings.items():
        print(f"target_{node}_v = {targets[node]:.4f}")
        print(f"amplitude_{node}_v = {amplitude:.4f}")
        print(f"drift_{node}_pct = {drift:.3f}")
        print(f"hd3_{node}_db = {down:.2f}")
    print(f"hd3_db = {least_down({node: down for node, (_, down, _) in readings.items()})[1]:.2f}")


if __name__ == "__main__":
    main()
