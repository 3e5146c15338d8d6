"""Loop-filter benches shared by the trim, resonator, ring-down and supply-rejection commands."""

from kimbp import trim
from kimbp.bench import TUNE, bias_block, supplies, tune_sources
from kimbp.envelope import decay_ratio
from kimbp.response import fit_resonance, gain_at

MID_CODE = 0x80

# Newton fails on the loop filter's operating point at every corner and ngspice's own fallback runs 10 us of
# transient, so go straight to a short transient operating point.
OPERATING_POINT = "optran 0 0 0 10n 0.6u 0"

# A DAC held at one decision pushes each resonator off zero, and the ring from that step decays over Q/(pi f0),
# so the supply benches let it settle longer.
SETTLED_OPERATING_POINT = "optran 0 0 0 10n 2u 0"


def loop_filter(code, decision=None, inputs=("dc 0 ac 0.25", "dc 0 ac -0.25"), ac_supply=0.0):
    """The loop filter on its own: input from a differential source on vcm through 50 Ohm, the quantizer's
    preamp as the load on the summing node, bias and pdnet from bench levels. The DACs are held at one decision,
    or with no decision given, with both switches on, which is the mean of the two and rests the resonators at
    zero as the running loop does on average."""
    level = "0" if decision == 0 else "{vdd}"
    other = "0" if decision == 1 else "{vdd}"
    return "\n".join([
        supplies(ac_supply=ac_supply), bias_block(), tune_sources(code),
        f"vinp inp_source vcm {inputs[0]}", "rinp inp_source inp 50",
        f"vinn inn_source vcm {inputs[1]}", "rinn inn_source inn 50",
        f"vd d_source 0 {level}", "rd d_source d 50", f"vdb db_source 0 {other}", "rdb db_source db 50",
        f"xloop inp inn sump sumn d db {TUNE} reset vcm nbias pbias pd_analog vdda 0 loop_filter",
        "xload sump sumn prep pren nbias pd_analog vdda 0 preamp",
    ])


DIFFERENCE = {name: f"(v(xloop.{name}p)-v(xloop.{name}n))" for name in ("o1", "o2", "o3", "o4")}


def resonator_responses(sim, code, tag="ac"):
    """res1 from the input to its second output, and res2 from res1's output to its own, with f0 and Q of each."""
    body = loop_filter(code) + f"""
.control
{OPERATING_POINT}
ac lin 161 4meg 12meg
let magnitude = mag({DIFFERENCE['o2']})
let peak = vecmax(magnitude)
let index = 0
let found = 0
while index < length(magnitude)
  if magnitude[index] = peak
    let found = index
  end
  let index = index + 1
end
let low = frequency[found] * 0.95
let high = frequency[found] * 1.05
ac lin 201 $&low $&high
let first = {DIFFERENCE['o2']}/(v(inp)-v(inn))
let second = {DIFFERENCE['o4']}/{DIFFERENCE['o2']}
wrdata {tag}.dat real(first) imag(first) real(second) imag(second)
.endc
"""
    sim.run(tag, body)
    data = sim.table(f"{tag}.dat", 4)
    frequency = data[:, 0]
    responses = [data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]]
    fits = [fit_resonance(frequency, response) for response in responses]
    return frequency, responses, fits


def trimmed_code(sim):
    """The corner's own code by coarse then fine search on both resonators' f0."""
    return trim.search(lambda code: tuple(f0 for f0, _ in resonator_responses(sim, code, f"trim_{code}")[2]))


def supply_gain(sim, code, decision):
    """Gain from vdda to res1's differential output, and from the input to it, at 8 MHz."""
    body = loop_filter(code, decision, inputs=("dc 0 ac 0", "dc 0 ac 0"), ac_supply=1.0) + f"""
.control
{SETTLED_OPERATING_POINT}
ac lin 41 7.9meg 8.1meg
let supply = {DIFFERENCE['o2']}
wrdata supply_{decision}.dat real(supply) imag(supply)
alter vsupply ac=0
alter vinp ac=0.5
alter vinn ac=-0.5
ac lin 41 7.9meg 8.1meg
let signal = {DIFFERENCE['o2']}/(v(inp)-v(inn))
wrdata signal_{decision}.dat real(signal) imag(signal)
.endc
"""
    sim.run(f"psrr_{decision}", body)
    gains = []
    for name in (f"supply_{decision}.dat", f"signal_{decision}.dat"):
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
        sim.run(name, body + f"""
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
