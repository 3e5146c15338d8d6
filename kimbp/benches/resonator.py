from kimbp.bench import Simulator
from kimbp.loop_benches import MID_CODE, resonator_responses, trimmed_code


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
    print(f"code = {code}")
    print(f"q_max = {max(quality):.2f}")
    print(f"q_min = {min(quality):.2f}")


if __name__ == "__main__":
    main()
