import sys

import numpy as np

from kimbp import stability
from kimbp.bench import ROOT, SimulationError, Simulator
from kimbp.loop_benches import MID_CODE, OPERATING_POINT, loop_filter, nodesets, run_from_rest, trimmed_code
from kimbp.spectrum import MeasurementError

AMPLIFIERS = {"res1_int1": ("res1", "xint1"), "res1_int2": ("res1", "xint2"),
              "res2_int1": ("res2", "xint1"), "res2_int2": ("res2", "xint2")}
# loop-filter nets at each op-amp's inputs, which meet its inverting (p) and non-inverting (n) pins
VIRTUAL_GROUNDS = {"res1_int1": "vg1", "res1_int2": "vg2", "res2_int1": "vg3", "res2_int2": "vg4"}
LEVELS = {"integrator": "spice/integrator.spice", "resonator": "spice/resonator.spice",
          "loop_filter": "spice/loop_filter.spice"}
SWEEP = "ac dec 40 1meg 10g"
GAIN_SWEEP = "ac dec 10 100 100k"

# The resonator's own pole pair at f0 puts a notch in each op-amp's differential loop gain, with two unity
# crossings near f0 whose margin is the resonator's damping, which the resonator and ringdown rows judge. Read
# the op-amp's own crossing from 20 MHz up, twice the highest untrimmed f0 (10 MHz at ff_cold).
FLOORS = {"dm": 20e6, "cm": 0.0}

# break at the top level, load side positive
BREAK = """vbreakp breakp breakp_drain dc 0 ac 0
vbreakn breakn breakn_drain dc 0 ac 0
ibreakp 0 injectp dc 0 ac 0
vinjectp injectp breakp 0
ibreakn 0 injectn dc 0 ac 0
vinjectn injectn breakn 0"""

# injecting sources and recorded vectors of each run
RUNS = {"voltage": ("vbreak", ["v(breakp)", "v(breakn)", "v(breakp_drain)", "v(breakn_drain)"]),
        "current": ("ibreak", ["-i(vbreakp)", "-i(vbreakn)", "i(vinjectp)", "i(vinjectn)"])}
SIGNS = {"dm": (0.5, -0.5), "cm": (1, 1)}
GAIN_AT = 1e3


def subcircuits(text):
    """Logical lines of each subcircuit in a SPICE file, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            found[current] = [line]
        elif current:
            found[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return found


def ports(lines):
    return [word for word in lines[0].split()[2:] if "=" not in word]


def break_level(lines, instance, child, drains, name, probe_child, outputs=False):
    """A copy of a subcircuit, renamed name, whose instance of child becomes an instance of probe_child.

    probe_child has child's ports followed by one drain port for each of child's ports in drains. The nets that
    those ports meet here get drain nets of their own, which go up as new ports, and with outputs the nets
    themselves go up too where they are not ports already. Returns the lines and the nets met."""
    header = lines[0].split()
    own = ports(lines)
    body, nets = [], None
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == instance and words[-1] == child["name"]:
            connections = words[1:-1]
            if len(connections) != len(child["ports"]):
                raise SimulationError(f"{instance} has {len(connections)} nodes where {child['name']} has "
                                      f"{len(child['ports'])} ports")
            nets = [connections[child["ports"].index(port)] for port in drains]
            line = " ".join([words[0], *connections, *(f"{net}_drain" for net in nets), probe_child])
        elif words and words[0].lower() == ".ends":
            line = ".ends"
        body.append(line)
    if nets is None:
        raise SimulationError(f"{header[1]} holds no instance {instance} of {child['name']}")
    up = [f"{net}_drain" for net in nets] + [net for net in nets if outputs and net not in own]
    return [" ".join([".subckt", name, *own, *up]), *body], nets


def probe_levels(netlist, resonator, integrator):
    """Probe copies of the integrator, one resonator and the loop filter, broken at one op-amp's outputs.

    Returns the SPICE text and the probe loop filter's name, whose last four ports are the p and n drain nets
    and the p and n output nets of the op-amp under test."""
    header = next((line.split() for line in netlist.splitlines() if line.lower().startswith(".subckt opamp_probe ")),
                  None)
    if header is None:
        raise SimulationError("the netlist holds no opamp_probe")
    opamp = {"name": "opamp", "ports": [word for word in header[2:] if not word.endswith("_drain")]}
    drains = [word[:-len("_drain")] for word in header[2:] if word.endswith("_drain")]
    files = {level: subcircuits((ROOT / path).read_text()) for level, path in LEVELS.items()}
    tag = f"{resonator}_{integrator[1:]}"
    texts = []
    lines, drains = break_level(files["integrator"]["integrator"], "xamp", opamp, drains, "integrator_probe",
                                "opamp_probe")
    texts.append(lines)
    child = {"name": "integrator", "ports": ports(files["integrator"]["integrator"])}
    lines, drains = break_level(files["resonator"][resonator], integrator, child, drains,
                                f"{resonator}_probe_{integrator[1:]}", "integrator_probe")
    texts.append(lines)
    child = {"name": resonator, "ports": ports(files["resonator"][resonator])}
    lines, _ = break_level(files["loop_filter"]["loop_filter"], f"x{resonator}", child, drains,
                           f"loop_filter_probe_{tag}", f"{resonator}_probe_{integrator[1:]}", outputs=True)
    texts.append(lines)
    return "\n\n".join("\n".join(lines) for lines in texts) + "\n", f"loop_filter_probe_{tag}"


def deck(netlist, amplifier, code, tag, start):
    resonator, integrator = AMPLIFIERS[amplifier]
    levels, top = probe_levels(netlist, resonator, integrator)
    path = f"{tag}_levels.spice"
    bench = loop_filter(code, inputs=("dc 0 ac 0", "dc 0 ac 0"))
    lines = []
    for line in bench.splitlines():
        words = line.split()
        if words and words[0] == "xloop":
            if words[-1] != "loop_filter":
                raise SimulationError(f"unexpected loop filter instance: {line}")
            line = " ".join([*words[:-1], "breakp_drain", "breakn_drain", "breakp", "breakn", top])
        lines.append(line)
    control = []
    for mode, (p, n) in SIGNS.items():
        for run, (source, vectors) in RUNS.items():
            names = [f"record{index}" for index in range(len(vectors))]
            control += [OPERATING_POINT, f"alter {source}p ac={p}", f"alter {source}n ac={n}", SWEEP,
                        *(f"let {name} = {vector}" for name, vector in zip(names, vectors)),
                        f"wrdata {tag}_{mode}_{run}.dat " + " ".join(f"real({name}) imag({name})" for name in names),
                        f"alter {source}p ac=0", f"alter {source}n ac=0"]
    # with every injection at zero and the loop driven at its input, the op-amp sees its whole load in place
    ground = VIRTUAL_GROUNDS[amplifier]
    control += [OPERATING_POINT, "alter vinp ac=0.5", "alter vinn ac=-0.5", GAIN_SWEEP,
                "let output = v(breakp_drain) - v(breakn_drain)", f"let input = v(xloop.{ground}n) - v(xloop.{ground}p)",
                f"wrdata {tag}_gain.dat real(output) imag(output) real(input) imag(input)"]
    return levels, path, "\n".join([f'.include "{path}"', *lines, BREAK, start, ".control", *control, ".endc"])


def records(sim, name, count=4):
    data = sim.table(name, 2 * count)
    values = data[:, 1::2]
    return data[:, 0], [values[:, 2 * index] + 1j * values[:, 2 * index + 1] for index in range(count)]


def measure(sim, netlist, amplifier, code, label):
    """(unity-gain frequency, phase margin) of the differential and common-mode loops, and the op-amp's loaded
    DC gain in dB.

    The DC gain is read at 1 kHz from the op-amp's differential output over its differential input in place, with
    the loop driven at its input, so that the op-amp drives its integrator's feedback network and the next stage as
    in operation. It is not read from the loop-gain record, since below f0 that loop runs through the resonator's
    other integrator and reads 108 to 116 dB at 10 kHz (tt). The first integrators' gain falls about 1.2 dB from
    1 to 10 kHz (tt) and is flat within 0.05 dB below 1.6 kHz."""
    tag = f"stability_{amplifier}_{label}"
    levels, path, body = deck(netlist, amplifier, code, tag, nodesets(sim, MID_CODE))
    (sim.folder / path).write_text(levels)
    for mode in SIGNS:
        for run in RUNS:
            (sim.folder / f"{tag}_{mode}_{run}.dat").unlink(missing_ok=True)
    (sim.folder / f"{tag}_gain.dat").unlink(missing_ok=True)
    run_from_rest(sim, tag, body)
    # Newton from the nodesets, or where it fails a finished transient operating point, so that no sweep starts
    # from an unsettled one
    log = (sim.folder / f"{tag}.log").read_text()
    started, settled = log.count("Transient op started"), log.count("Transient op finished successfully")
    if started != settled:
        raise SimulationError(f"{tag}: {settled} of {started} transient operating points settled")
    figures = {}
    for mode in SIGNS:
        frequency, voltages = records(sim, f"{tag}_{mode}_voltage.dat")
        other, currents = records(sim, f"{tag}_{mode}_current.dat")
        if not np.array_equal(frequency, other):
            raise MeasurementError(f"{amplifier} {mode}: the two runs are on different frequencies")
        gain = stability.loop_gain(frequency, voltages, currents, mode)
        np.savetxt(sim.folder / f"{tag}_{mode}_gain.dat", np.column_stack([frequency, gain.real, gain.imag]))
        figures[mode] = stability.margin(frequency, gain, FLOORS[mode])
    frequency, (output, given) = records(sim, f"{tag}_gain.dat", 2)
    return figures, stability.gain_db(frequency, output, given, GAIN_AT)


def codes(sim):
    """Codes at which every op-amp is measured, by label: both ends, mid and the corner's own."""
    trimmed, *_ = trimmed_code(sim)
    print(f"trimmed_code = {trimmed}")
    return {"code0": 0, "code128": MID_CODE, "trimmed": trimmed, "code255": 255}


def main():
    sim = Simulator()
    netlist = sim.netlist.read_text()
    # the nodesets come from mid code before the trim search, which would take them at its first code
    nodesets(sim, MID_CODE)
    figures, gains, failures = {"dm": {}, "cm": {}}, {}, []
    for label, code in codes(sim).items():
        for amplifier in AMPLIFIERS:
            name = f"{amplifier}_{label}"
            try:
                measured, gain = measure(sim, netlist, amplifier, code, label)
            except (SimulationError, MeasurementError) as error:
                failures.append(f"{name}: {error}")
                continue
            for mode, (unity, phase) in measured.items():
                print(f"fu_{mode}_{name}_mhz = {unity / 1e6:.2f}")
                print(f"pm_{mode}_{name}_deg = {phase:.2f}")
                figures[mode][name] = (unity, phase)
            print(f"gain_dm_{name}_db = {gain:.2f}")
            gains[name] = gain
    if failures:
        sys.exit("\n".join(failures))
    for mode, measured in figures.items():
        _, _, phase = stability.worst(measured)
        print(f"pm_{mode}_deg = {phase:.2f}")
    _, unity = stability.lowest({name: unity for name, (unity, _) in figures["dm"].items()})
    print(f"fu_dm_min_mhz = {unity / 1e6:.2f}")
    _, low = stability.lowest(gains)
    _, high = stability.highest(gains)
    print(f"gain_min_db = {low:.2f}")
    print(f"gain_max_db = {high:.2f}")


if __name__ == "__main__":
    main()
