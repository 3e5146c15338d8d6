"""Loop-filter benches shared by the trim, resonator, ring-down and supply-rejection commands."""

import re
import sys

import numpy as np

from kimbp import loop, trim
from kimbp.bench import TUNE, SimulationError, bias_block, supplies, tune_sources
from kimbp.envelope import decay_ratio
from kimbp.response import difference, fit_resonance, fit_ring, gain_at, kicked_ring

GATES = " ".join(f"gate{bit}" for bit in range(7, -1, -1))
MID_CODE = 0x80
PERIOD = 1 / 32e6
FIT_SPAN = 0.05
BALANCED = "{0.7*vdd}"
NODESETS = "nodesets.spice"
NODE_VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)

# Newton fails on the loop filter's operating point from the simulator's own starting values at every corner, so
# a bench's first run takes it from a transient and keeps its node voltages as nodesets. From them Newton converges
# in about eight iterations at any code (tt, codes 0, 15, 99 and 240 from the solution at 100, with f0 and Q equal
# to the transient's within 1e-5), where the transient takes ten seconds. The resonators ring from the power-up,
# and an ac analysis on that ring moves f0 and Q: at tt, code 89, both switches on, 0.6 us left f0 0.01% and Q
# 1.8% off the values on which 2.4 us and 4.8 us agree within 1e-5.
SETTLING = "optran 0 0 0 10n 2.4u 0"

# Newton from the nodesets first, and the transient only where that fails
OPERATING_POINT = "optran 1 0 0 10n 2.4u 0"


def alternating(stop, edge=100e-12):
    """d and db for decisions that alternate every clock, both high at the start.

    The first decision lasts half a clock, so that the DAC's charge swings evenly about zero and leaves the
    resonators at rest, where a whole first clock would kick them."""
    points = {"d": [(0.0, 1)], "db": [(0.0, 1), (edge, 0)]}
    moment, high = PERIOD / 2, "d"
    while moment < stop:
        low = "db" if high == "d" else "d"
        points[high] += [(moment, 1), (moment + edge, 0)]
        points[low] += [(moment, 0), (moment + edge, 1)]
        moment, high = moment + PERIOD, low
    return {name: "pwl(" + " ".join(f"{time:.5e} {'{vdd}' if level else '0'}" for time, level in line) + ")"
            for name, line in points.items()}


def source(name, value):
    """A bench source's element name: behavioural where its value is an expression in time (v=...)."""
    return ("b" if value.lstrip().startswith("v=") else "v") + name


def loop_filter(code, inputs=("dc 0 ac 0.25", "dc 0 ac -0.25"), ac_supply=0.0, decisions=None, drivers=False,
                closed=False, gated=False):
    """The loop filter on its own: input from a differential source on vcm through 50 Ohm, the quantizer's
    preamp as the load on the summing node, bias and pdnet from bench levels. With no decisions given, d and db
    both sit at 0.7 vdd, where both switches of every DAC carry half of its current in saturation: each virtual
    ground gets the running loop's average common-mode current and no differential one, and the switches' output
    resistance keeps the two outputs apart. With both switches off, the PMOS halves lifted the virtual grounds 30
    to 80 mV at ss_cold, which starved the bank switches and cut Q. With both fully on, the channels joined the
    outputs and f0 read 1 to 2% low. decisions gives d and db as sources. An input given as v=EXPRESSION is a
    behavioural source.

    With drivers, decisions drive the inputs nd and ndb of the quantizer's output inverters, which drive d and db
    and carry its sense inverters and the dout buffer as their loads.

    Closed, the quantizer decides and drives d and db, clocked from 32 MHz through the sequencer's output gate
    with its samples at 0.5, 1.5, ... clocks, as in the loop model.

    Gated, the tune pins reach the banks through the top level's tuning cell, as in kimbp, so that the bank
    switches' gates take their level from its supply."""
    decisions = decisions or {"d": BALANCED, "db": BALANCED}
    load = ["xload sump sumn prep pren nbias pd_analog vdda 0 preamp"]
    if closed:
        high = PERIOD / 2 - 100e-12
        clock = f"pulse(0 {{vddd}} {PERIOD / 2 - 50e-12:.4e} 100p 100p {high:.4e} {PERIOD:.6e})"
        driving = [f"vclock clock_source 0 {clock}", "rclock clock_source clock 50",
                   "xclock clk_q 0 clock vddd 0 sg13g2_nor2b_1"]
        load = ["xquantizer sump sumn clk_q d db qreset nbias pd_analog vdda 0 quantizer",
                "xdout dout d vddd 0 sg13g2_buf_4"]
    elif drivers:
        driving = [f"vnd nd_source 0 {decisions['d']}", "rnd nd_source nd 50",
                   f"vndb ndb_source 0 {decisions['db']}", "rndb ndb_source ndb 50",
                   "xbufd d nd vdda 0 sg13g2_inv_8", "xbufdb db ndb vdda 0 sg13g2_inv_8",
                   "xsensed dsense d vdda 0 sg13g2_inv_1", "xsensedb dbsense db vdda 0 sg13g2_inv_1",
                   "xdout dout d vddd 0 sg13g2_buf_4"]
    else:
        driving = [f"vd d_source 0 {decisions['d']}", "rd d_source d 50",
                   f"vdb db_source 0 {decisions['db']}", "rdb db_source db 50"]
    return "\n".join([
        supplies(digital=drivers or closed, ac_supply=ac_supply), bias_block(loop_en=closed), tune_sources(code),
        f"{source('inp', inputs[0])} inp_source vcm {inputs[0]}", "rinp inp_source inp 50",
        f"{source('inn', inputs[1])} inn_source vcm {inputs[1]}", "rinn inn_source inn 50",
        *driving,
        f"xloop inp inn sump sumn d db {GATES if gated else TUNE} reset vcm nbias pbias pd_analog vdda 0 loop_filter",
        *load,
        *([f"xtuning {TUNE} {GATES} pd_analog reset vdda 0 tuning"] if gated else []),
    ])


def run_from_rest(sim, name, deck):
    """Runs a loop-filter deck that starts from the nodesets. Where Newton fails there, the transient that follows
    starts from Newton's last values rather than from zero and can fail too, so the deck runs again with the
    transient alone."""
    try:
        return sim.run(name, deck)
    except SimulationError:
        log = sim.folder / f"{name}.log"
        if not log.exists() or "operating point could not be simulated" not in log.read_text():
            raise
    print(f"{name}: Newton failed from the nodesets; operating point from the transient alone", file=sys.stderr)
    lines = [line for line in deck.splitlines() if not line.startswith(".include") or NODESETS not in line]
    return sim.run(name, "\n".join(lines).replace(OPERATING_POINT, SETTLING))


def nodesets(sim, code, circuit=None, prefix=""):
    """An include line for the nodesets of the loop filter at rest, or of the given circuit, found once in the
    bench's folder."""
    path = sim.folder / f"{prefix}{NODESETS}"
    if not path.exists():
        name = f"{prefix}operating_point"
        # Newton in each deck that starts from these nodesets sets the accuracy, so the transient takes reltol 1e-3,
        # which halves its time. A circuit with the quantizer takes chgtol 3e-15, as the macro transients do: at
        # ss_cold, with vcm filtered, the closed loop's transient stopped on a too small timestep without it.
        sim.run(name, (circuit or loop_filter(code)) + f"""
.control
{SETTLING}
op
print all > {name}.txt
.endc
""", reltol="1e-3", extra="chgtol=3e-15" if circuit else "")
        printed = sim.folder / f"{name}.txt"
        if not printed.exists():
            raise SimulationError(f"{name}.txt was not written")
        values = NODE_VALUE.findall(printed.read_text())
        if sum(node.startswith("xloop.") for node, _ in values) < 100:
            raise SimulationError(f"{name}.txt holds too few loop-filter nodes")
        # Nodes held by the bench's sources are left out, since other decks drive them elsewhere.
        path.write_text(f"* generated by kimbp.loop_benches from {name}.txt\n" + "".join(
            f".nodeset v({node})={value}\n" for node, value in values if not node.endswith("_source")))
    return f'.include "{path}"'


DIFFERENCE = {name: f"(v(xloop.{name}p)-v(xloop.{name}n))" for name in ("o1", "o2", "o3", "o4")}


def resonator_responses(sim, code, tag="ac"):
    """res1 from the input to its second output, and res2 from res1's output to its own, with f0 and Q of each.

    One sweep from 4 to 12 MHz serves the fit at every code."""
    body = loop_filter(code) + "\n" + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
ac lin 321 4meg 12meg
let first = {DIFFERENCE['o2']}/(v(inp)-v(inn))
let second = {DIFFERENCE['o4']}/{DIFFERENCE['o2']}
wrdata {tag}.dat real(first) imag(first) real(second) imag(second)
.endc
"""
    run_from_rest(sim, tag, body)
    data = sim.table(f"{tag}.dat", 4)
    frequency = data[:, 0]
    responses = [data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]]
    fits = [fit_resonance(frequency, response, FIT_SPAN) for response in responses]
    return frequency, responses, fits


def ring_in_operation(sim, code, resonator, tag):
    """A resonator's f0 and Q from its free ring with the DACs' decisions alternating every clock, so that one
    switch of each DAC conducts as in every clock of the running loop. res1 is kicked through the input, res2 on
    its own through 12 kOhm into its first virtual grounds with res1 at rest, because res1 ringing near res2's f0
    would drive it.

    Alternating decisions switch the DACs at 16 MHz, twice f0, which pumps the resonators: at tt, code 100, moving
    the kick by an eighth and a quarter of the 16 MHz period moved res2's fitted f0 by 0.3% and 0.6% and its Q from
    -77 to -87, and the quarter moved res1's Q from 80 to 128 with its f0 within 0.01%. The ring is a check on the
    ac figures, not a figure of its own."""
    kick = "pulse(0 {} 50n 1n 1n 28n 1)"
    kick_end, stop = 80e-9, 0.9e-6
    if resonator == "res1":
        body = loop_filter(code, inputs=(kick.format(0.1), kick.format(-0.1)), decisions=alternating(stop))
        output = "o2"
    else:
        body = loop_filter(code, inputs=("dc 0", "dc 0"), decisions=alternating(stop)) + "\n" + "\n".join([
            f"vkickp kickp_source vcm {kick.format(0.4)}", "rkickp kickp_source xloop.vg3p 12k",
            f"vkickn kickn_source vcm {kick.format(-0.4)}", "rkickn kickn_source xloop.vg3n 12k"])
        output = "o4"
    # Both switches conduct at the start, away from the rest state of the nodesets, and Newton fails from there, so
    # this run takes the transient operating point alone.
    sim.run(tag, body + f"""
.control
{SETTLING}
save xloop.{output}p xloop.{output}n
tran 0.5n {stop:.3e}
wrdata {tag}.dat {DIFFERENCE[output]}
.endc
""")
    data = sim.table(f"{tag}.dat", 1)
    return fit_ring(data[:, 0], data[:, 1], kick_end + 30e-9)


def in_operation(sim, code, tag):
    """(f0, Q) of each resonator from its ring with alternating decisions."""
    return [ring_in_operation(sim, code, resonator, f"{tag}_{resonator}") for resonator in ("res1", "res2")]


def trimmed_code(sim):
    """The corner's own code by coarse then fine search on both resonators' f0."""
    return trim.search(lambda code: tuple(f0 for f0, _ in resonator_responses(sim, code, f"trim_{code}")[2]))


# leakage drops the gate rail about 5 mV at ff_hot
RAIL_DROP = 20e-3


def rail_settled(values):
    """Refuses an operating point whose gate rail sits more than RAIL_DROP below vdda. Only the rail's resistor
    charges it while reset is low, so a transient operating point, where Newton failed, leaves it hundreds of
    millivolts short and the bank switches nearly off."""
    if "rail_drop" not in values:
        raise SimulationError("the gate rail's level was not printed")
    if abs(values["rail_drop"]) > RAIL_DROP:
        raise SimulationError(f"the gate rail sits {values['rail_drop'] * 1e3:.1f} mV below vdda at the operating point")


def supply_gain(sim, code):
    """Gain from vdda to res1's differential output, and from the input to it, at 8 MHz, at rest as in the trim
    bench but with the tune pins through the tuning cell, whose supply is the bank switches' gate level. Held at
    one decision, the DACs drive res2 to its rails and detune res1 (design review, R3)."""
    body = loop_filter(code, inputs=("dc 0 ac 0", "dc 0 ac 0"), ac_supply=1.0, gated=True)
    values = run_from_rest(sim, "psrr", body + "\n" + nodesets(sim, code) + f"""
.nodeset v(xtuning.rail)={sim.vdd}
.control
{OPERATING_POINT}
op
let rail_drop = v(vdda) - v(xtuning.rail)
echo "rail_drop = $&rail_drop"
ac lin 41 7.9meg 8.1meg
let supply = {DIFFERENCE['o2']}
wrdata supply.dat real(supply) imag(supply)
alter vsupply ac=0
alter vinp ac=0.5
alter vinn ac=-0.5
ac lin 41 7.9meg 8.1meg
let signal = {DIFFERENCE['o2']}/(v(inp)-v(inn))
wrdata signal.dat real(signal) imag(signal)
.endc
""")
    rail_settled(values)
    gains = []
    for name in ("supply.dat", "signal.dat"):
        data = sim.table(name, 2)
        gains.append(gain_at(data[:, 0], data[:, 1] + 1j * data[:, 3], trim.TARGET))
    return gains


def ringdown_ratio(sim, code, tag):
    """Free decay of each resonator after a 30 ns kick into its own input, the worse of the two ratios.

    res2 is kicked on its own, through 12 kOhm into its virtual grounds, because res1 ringing at res2's
    resonance would drive it and read as growth."""
    kick_end = 0.3e-6
    pulse = "pulse(0 {} 270n 1n 1n 28n 1)"
    ratios = []
    for resonator, output in (("res1", "o2"), ("res2", "o4")):
        if resonator == "res1":
            body = loop_filter(code, inputs=(pulse.format(0.1), pulse.format(-0.1)))
        else:
            body = loop_filter(code, inputs=("dc 0", "dc 0")) + "\n" + "\n".join([
                f"vkickp kickp_source vcm {pulse.format(0.1)}", "rkickp kickp_source xloop.vg3p 12k",
                f"vkickn kickn_source vcm {pulse.format(-0.1)}", "rkickn kickn_source xloop.vg3n 12k"])
        name = f"{tag}_{resonator}"
        run_from_rest(sim, name, body + "\n" + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
save xloop.{output}p xloop.{output}n
tran 1n 4.6u
let output = {DIFFERENCE[output]}/2
wrdata {name}.dat output
.endc
""")
        data = sim.table(f"{name}.dat", 1)
        ratios.append(decay_ratio(data[:, 0], data[:, 1], kick_end))
    return max(ratios)


REPLAY_LEVEL = -6.0
REPLAY_TONE = 257 / 1024
REPLAY_KICK = 0.25e-6
KICK_WIDTH = 28e-9
COLUMNS = {"res1": 1, "res2": 3}

# Volts per side. At tt, code 99, they ring res1 at 6 mV and res2 at 13 mV differential, 4% and 3% of the
# trajectory's peak, and twice these kicks moved the fitted Q by less than 1%.
KICKS = {"res1": 0.025, "res2": 0.05}
RING_START = REPLAY_KICK + KICK_WIDTH + 30e-9

# The replay runs open loop, and res2 compresses where it drifts from the recorded trajectory. The record stops at
# 1.5 us, which leaves the ring fit 1.2 us.
REPLAY_STOP = 1.5e-6

# A recorded driver input is replayed through the points that follow it within 5 mV.
DRIVE_TOLERANCE = 5e-3


def piecewise(time, value, tolerance):
    """Indices of the points of a record through which a piecewise-linear source follows it within tolerance,
    found by splitting each segment at its worst point until none is off by more."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise SimulationError("need matching records of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise SimulationError("the record is not finite or its time does not rise")
    keep = np.zeros(time.size, bool)
    keep[[0, -1]] = True
    segments = [(0, time.size - 1)]
    while segments:
        first, last = segments.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        chord = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(value[inner] - chord)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            segments += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def pwl(time, value, tolerance=DRIVE_TOLERANCE):
    points = piecewise(time, value, tolerance)
    pairs = [f"{time[index]:.7e} {value[index]:.5f}" for index in points]
    rows = [" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def distinct_times(data):
    """A wrdata table without the repeated time points that ngspice writes at some breakpoints, keeping the later
    row of each repeat. Time that falls is an error."""
    step = np.diff(data[:, 0])
    if np.any(step < 0) or not np.all(np.isfinite(data)):
        raise SimulationError("the record's time falls or a value is not finite")
    return data[np.append(step > 0, True)]


def running_circuit(code, kick=None, drive=None):
    """The loop filter against the replay tone, with a kick into res1 (through the input) or res2 (through 12 kOhm into
    its first virtual grounds). Without drive it runs closed through the quantizer. With drive, the recorded inputs
    nd and ndb of the quantizer's output inverters drive them, which replays the closed run's decisions. A run
    without a kick has both kicks at zero, so that its deck differs from a kicked one only in that value."""
    amplitude = loop.FULL_SCALE * 10 ** (REPLAY_LEVEL / 20) / 2
    heights = {"res1": 0.0, "res2": 0.0}
    if kick is not None:
        heights[kick[0]] = kick[1]
    pulse = "pulse(0 {:.4g} " + f"{REPLAY_KICK:.4e} 1n 1n {KICK_WIDTH:.4e} 1)"
    inputs = ("v=v(tonep)+v(kickp)", "v=v(tonen)+v(kickn)")
    body = loop_filter(code, inputs=inputs, decisions=drive, drivers=drive is not None, closed=drive is None)
    return body + "\n" + "\n".join([
        f"vtonep tonep 0 sin(0 {-amplitude:.5f} {REPLAY_TONE / PERIOD:.6e} 0 0 0)",
        f"vtonen tonen 0 sin(0 {amplitude:.5f} {REPLAY_TONE / PERIOD:.6e} 0 0 0)",
        f"vkickp kickp 0 {pulse.format(heights['res1'])}", f"vkickn kickn 0 {pulse.format(-heights['res1'])}",
        f"vkick2p kick2p_source vcm {pulse.format(heights['res2'])}", "rkick2p kick2p_source xloop.vg3p 12k",
        f"vkick2n kick2n_source vcm {pulse.format(-heights['res2'])}", "rkick2n kick2n_source xloop.vg3n 12k"])


def replay_records(sim, code, tag, stop, kicks):
    """A closed run through the quantizer, which records the inputs of its output inverters, and open runs that
    replay them, one without a kick and one for each kick given. Each deck finds its own nodesets, and the replays
    share theirs, which gives each the same operating point. Returns each replay's record (res1's and res2's
    outputs) by its kick's resonator, or base, and how far the replay strays from the closed run: the largest
    difference of the unkicked replay from it at either resonator's output, as a share of that output's peak."""
    closed = running_circuit(code)
    start = nodesets(sim, code, closed, f"{tag}_closed_")
    name = f"{tag}_closed"
    run_from_rest(sim, name, "\n".join([
        closed, start, ".control", OPERATING_POINT,
        "save xquantizer.nd xquantizer.ndb xloop.o2p xloop.o2n xloop.o4p xloop.o4n", f"tran 1n {stop:.4e}",
        f"wrdata {name}.dat v(xquantizer.nd) v(xquantizer.ndb) {DIFFERENCE['o2']} {DIFFERENCE['o4']}", ".endc"]))
    record = distinct_times(sim.table(f"{name}.dat", 4))
    drive = {"d": pwl(record[:, 0], record[:, 1]), "db": pwl(record[:, 0], record[:, 3])}
    start = nodesets(sim, code, running_circuit(code, None, drive), f"{tag}_")
    records = {}
    for kick in (None, *kicks.items()):
        label = kick[0] if kick else "base"
        name = f"{tag}_{label}"
        run_from_rest(sim, name, "\n".join([
            running_circuit(code, kick, drive), start, ".control", OPERATING_POINT,
            "save xloop.o2p xloop.o2n xloop.o4p xloop.o4n", f"tran 1n {stop:.4e}",
            f"wrdata {name}.dat {DIFFERENCE['o2']} {DIFFERENCE['o4']}", ".endc"]))
        records[label] = distinct_times(sim.table(f"{name}.dat", 2))
    base, stray = records["base"], 0.0
    for column in COLUMNS.values():
        _, apart, closed_run = difference((record[:, 0], record[:, 4 + column]), (base[:, 0], base[:, column]))
        stray = max(stray, float(np.abs(apart).max() / np.abs(closed_run).max()))
    return records, stray


def replay(sim, code, tag, stop=REPLAY_STOP):
    """f0 and Q of each resonator around the running trajectory at -6 dBFS, from each kicked replay less the
    unkicked one, and the replay's stray from the closed run."""
    records, stray = replay_records(sim, code, tag, stop, KICKS)
    base = records["base"]
    fits = {}
    for resonator, column in COLUMNS.items():
        kicked = records[resonator]
        fits[resonator] = kicked_ring((base[:, 0], base[:, column]), (kicked[:, 0], kicked[:, column]),
                                      RING_START)
    return fits, stray


# per side, as in the ring-down at rest
RINGDOWN_KICKS = {"res1": 0.1, "res2": 0.1}


def running_ringdown(sim, code, tag):
    """Decay ratio of each resonator's kicked ring around the running trajectory, the worse of the two, and the
    replay's stray from the closed run. Each kicked replay less the unkicked one is read per side from the end of
    the kick, as decay_ratio reads a free ring."""
    records, stray = replay_records(sim, code, tag, RING_START + 4.1e-6, RINGDOWN_KICKS)
    base = records["base"]
    ratios = []
    for resonator, column in COLUMNS.items():
        kicked = records[resonator]
        grid, ring, _ = difference((base[:, 0], base[:, column]), (kicked[:, 0], kicked[:, column]))
        ratios.append(decay_ratio(grid, ring / 2, RING_START))
    return max(ratios), stray
