from kimbp.bench import Simulator
from kimbp.loop_benches import trimmed_code


def main():
    sim = Simulator()
    code, error, frequencies, tried = trimmed_code(sim)
    print(f"code = {code}")
    for index, frequency in enumerate(frequencies, 1):
        print(f"f0_res{index}_mhz = {frequency / 1e6:.4f}")
    print(f"codes_tried = {len(tried)}")
    print(f"f0_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
