"""Loop-filter benches shared by the trim, resonator, ring-down and supply-rejection commands."""

import re
import sys

from kimbp import trim
from kimbp.bench import TUNE, SimulationError, bias_block, supplies, tune_sources
from kimbp.envelope import decay_ratio
from kimbp.response import fit_resonance, fit_ring, gain_at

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


def loop_filter(code, inputs=("dc 0 ac 0.25", "dc 0 ac -0.25"), ac_supply=0.0, decisions=None):
    """The loop filter on its own: input from a differential source on vcm through 50 Ohm, the quantizer's
    preamp as the load on the summing node, bias and pdnet from bench levels. With no decisions given, d and db
    both sit at 0.7 vdd, where both switches of every DAC carry half of its current in saturation: each virtual
    ground gets the running loop's average common-mode current and no differential one, and the switches' output
    resistance keeps the two outputs apart. With both switches off, the PMOS halves lifted the virtual grounds 30
    to 80 mV at ss_cold, which starved the bank switches and cut Q. With both fully on, the channels joined the
    outputs and f0 read 1 to 2% low. decisions gives d and db as sources. An input given as v=EXPRESSION is a
    behavioural source."""
    decisions = decisions or {"d": BALANCED, "db": BALANCED}
    return "\n".join([
        supplies(ac_supply=ac_supply), bias_block(), tune_sources(code),
        f"{source('inp', inputs[0])} inp_source vcm {inputs[0]}", "rinp inp_source inp 50",
        f"{source('inn', inputs[1])} inn_source vcm {inputs[1]}", "rinn inn_source inn 50",
        f"vd d_source 0 {decisions['d']}", "rd d_source d 50",
        f"vdb db_source 0 {decisions['db']}", "rdb db_source db 50",
        f"xloop inp inn sump sumn d db {TUNE} reset vcm nbias pbias pd_analog vdda 0 loop_filter",
        "xload sump sumn prep pren nbias pd_analog vdda 0 preamp",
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


def nodesets(sim, code):
    """An include line for the nodesets of the loop filter at rest, found once in the bench's folder."""
    path = sim.folder / NODESETS
    if not path.exists():
        name = "operating_point"
        # Newton in each deck that starts from these nodesets sets the accuracy, so the transient takes reltol 1e-3,
        # which halves its time.
        sim.run(name, loop_filter(code) + f"""
.control
{SETTLING}
op
print all > {name}.txt
.endc
""", reltol="1e-3")
        printed = sim.folder / f"{name}.txt"
        if not printed.exists():
            raise SimulationError(f"{name}.txt was not written")
        values = NODE_VALUE.findall(printed.read_text())
        if sum(node.startswith("xloop.") for node, _ in values) < 100:
            raise SimulationError(f"{name}.txt holds too few loop-filter nodes")
        # Nodes held by the bench's sources are left out, since other decks drive them elsewhere.
        path.write_text("".join(f".nodeset v({node})={value}\n" for node, value in values
                                if not node.endswith("_source")))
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


def supply_gain(sim, code):
    """Gain from vdda to res1's differential output, and from the input to it, at 8 MHz, at rest as in the trim
    bench. Held at one decision, the DACs drive res2 to its rails and detune res1 (design review, R3)."""
    body = loop_filter(code, inputs=("dc 0 ac 0", "dc 0 ac 0"), ac_supply=1.0)
    run_from_rest(sim, "psrr", body + "\n" + nodesets(sim, code) + f"""
.control
{OPERATING_POINT}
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
