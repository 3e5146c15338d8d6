from kimbp.bench import Simulator
from kimbp.loop_benches import MID_CODE, ringdown_ratio, running_ringdown, trimmed_code


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    ratios = {label: ringdown_ratio(sim, setting, f"ringdown_{label}") for label, setting in
              (("mid", MID_CODE), ("trimmed", code))}
    # The loop runs at the trimmed code only, since untrimmed it need not run at all.
    ratios["running"], stray = running_ringdown(sim, code, "ringdown_running")
    print(f"replay_stray = {stray:.4f}")
    for label, ratio in ratios.items():
        print(f"decay_ratio_{label} = {ratio:.4f}")
    print(f"code = {code}")
    print(f"decay_ratio = {max(ratios.values()):.4f}")


if __name__ == "__main__":
    main()
