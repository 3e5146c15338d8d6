from kimbp.bench import SimulationError, Simulator, reference_current, supplies, tune_sources
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import MACRO, clock_source

# Supplies, reference current and tune pins are averaged over the second microsecond, after the power-down
# operating point and the clock's first edges.
WINDOW = (1e-6, 2e-6)
CURRENTS = {"vdda": "vsupply", "vddd": "vdigital"}


def powerdown_deck(code):
    """The macro with pd held high through 50 Ohm, the clock running into clk, quiet inputs on vcm and the tune
    pins at code. The supply currents and the sum of the tune pins' currents are printed in uA, each as drawn from
    its source."""
    tune = " + ".join(f"i(vtune{bit})" for bit in range(7, -1, -1))
    start, stop = WINDOW
    return "\n".join([
        supplies(digital=True), tune_sources(code), clock_source(),
        "vpd pd_source 0 {vddd}", "rpd pd_source pd 50",
        "vinp inp_source vcm 0", "rinp inp_source inp 50",
        "vinn inn_source vcm 0", "rinn inn_source inn 50",
        MACRO,
        ".control",
        # the macro is powered down, where a short transient gives the operating point at once
        "optran 0 0 0 10n 0.2u 0",
        "save vsupply#branch vdigital#branch iref_pin " + " ".join(f"vtune{bit}#branch" for bit in range(7, -1, -1)),
        f"tran 0.5n {stop:.3e}",
        *(f"meas tran {name}_current avg i({source}) from={start:.3e} to={stop:.3e}"
          for name, source in CURRENTS.items()),
        f"let tune = {tune}",
        f"meas tran tune_current avg tune from={start:.3e} to={stop:.3e}",
        f"meas tran iref_v avg v(iref_pin) from={start:.3e} to={stop:.3e}",
        "let drawn_vdda = -vdda_current * 1e6",
        "let drawn_vddd = -vddd_current * 1e6",
        "let drawn_tune = -tune_current * 1e6",
        "echo \"drawn_vdda = $&drawn_vdda\"",
        "echo \"drawn_vddd = $&drawn_vddd\"",
        "echo \"drawn_tune = $&drawn_tune\"",
        f"let iref_into_pin = ({reference_current():.6g} - iref_v / 10e6) * 1e6",
        "echo \"iref_v = $&iref_v\"",
        "echo \"iref_ua = $&iref_into_pin\"",
        ".endc",
    ])


def currents(values):
    """The three currents of a run's printed values, in uA, and their sum."""
    try:
        split = {name: values[f"drawn_{name}"] for name in ("vdda", "vddd", "tune")}
    except KeyError as missing:
        raise SimulationError(f"{missing} was not printed") from None
    return split, sum(split.values())


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    values = sim.run("powerdown", powerdown_deck(code))
    split, total = currents(values)
    print(f"code = {code}")
    print(f"iref_v = {values['iref_v']:.5g}")
    print(f"iref_ua = {values['iref_ua']:.4f}")
    for name, value in split.items():
        print(f"idd_{name}_ua = {value:.4f}")
    print(f"idd_ua = {total:.4f}")


if __name__ == "__main__":
    main()
