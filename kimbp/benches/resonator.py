from kimbp.bench import Simulator
from kimbp.loop_benches import MID_CODE, replay, resonator_responses, trimmed_code
from kimbp.macro_benches import Timer
from kimbp.response import worse_state


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    quality = []
    for label, setting in (("mid", MID_CODE), ("trimmed", code)):
        _, _, fits = resonator_responses(sim, setting, f"resonator_{label}")
        for index, (f0, q) in enumerate(fits, 1):
            print(f"f0_res{index}_{label}_mhz = {f0 / 1e6:.4f}")
            print(f"q_res{index}_{label} = {q:.2f}")
            quality.append(q)
    timer = Timer()
    running, stray = replay(sim, code, "replay")
    for resonator, (f0, q) in running.items():
        print(f"f0_{resonator}_replay_mhz = {f0 / 1e6:.4f}")
        print(f"q_{resonator}_replay = {q:.2f}")
    print(f"replay_stray = {stray:.4f}")
    print(f"replay_seconds = {timer.seconds():.0f}")
    rest = min(quality)
    _, lowest = worse_state({"rest": rest, "replay": min(q for _, q in running.values())}, min)
    print(f"code = {code}")
    print(f"q_max = {max(quality):.2f}")
    print(f"q_rest_min = {rest:.2f}")
    print(f"q_min = {lowest:.2f}")


if __name__ == "__main__":
    main()
