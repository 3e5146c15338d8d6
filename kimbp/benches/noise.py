from kimbp.bench import Simulator
from kimbp.loop_benches import OPERATING_POINT, loop_filter, nodesets, run_from_rest, trimmed_code

OUTPUTS = ("o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "o4p", "o4n")

# The band's noise is the trapezoid sum of the input-referred density, because ngspice's own inoise_total of the
# kit's OSDI transistors changes with the number of points and reads NaN at 101. A band without noise, or NaN,
# prints no figure, which fails the row.
BAND = """setplot noise1
let density = inoise_spectrum^2
let last = length(density) - 1
let power = (mean(density) * length(density) - (density[0] + density[last]) / 2) * (frequency[1] - frequency[0])
if power > 0
let noise_dbfs = 10 * log10(power / (0.5^2 / 2))
let noise_uv = sqrt(power) * 1e6
echo "noise_uv = $&noise_uv"
echo "noise_dbfs = $&noise_dbfs"
else
echo "error: no noise in the band"
end"""


def deck(sim, code):
    """The loop filter at rest at the corner's code, only inp driven, so that the input-referred density is the
    differential one. Each op-amp output's offset from vcm shows that nothing is railed."""
    offsets = [f"let offset = (v(xloop.{node}) - v(vcm)) * 1e3\necho \"offset_{node}_mv = $&offset\"\n"
               f"if abs(offset) > worst\nlet worst = abs(offset)\nend" for node in OUTPUTS]
    return "\n".join([
        loop_filter(code, inputs=("dc 0 ac 1", "dc 0")), nodesets(sim, code), ".control", OPERATING_POINT, "op",
        "let worst = 0", *offsets, 'echo "offset_max_mv = $&worst"',
        "noise v(sump, sumn) vinp lin 101 7.875meg 8.125meg", BAND, ".endc"])


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    figures = run_from_rest(sim, "noise", deck(sim, code))
    if "noise_dbfs" not in figures:
        raise SystemExit("noise: no figure for the band; see noise.log")
    print(f"code = {code}")
    for name in (*(f"offset_{node}_mv" for node in OUTPUTS), "offset_max_mv", "noise_uv", "noise_dbfs"):
        print(f"{name} = {figures[name]:.2f}")


if __name__ == "__main__":
    main()
