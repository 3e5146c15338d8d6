from kimbp.bench import Simulator
from kimbp.loop_benches import in_operation, trimmed_code


def main():
    sim = Simulator()
    code, error, frequencies, tried = trimmed_code(sim)
    rings = in_operation(sim, code, f"operation_{code}")
    print(f"code = {code}")
    for index, (frequency, (ring, quality)) in enumerate(zip(frequencies, rings), 1):
        print(f"f0_res{index}_mhz = {frequency / 1e6:.4f}")
        print(f"f0_res{index}_ring_mhz = {ring / 1e6:.4f}")
        print(f"q_res{index}_ring = {quality:.1f}")
    print(f"codes_tried = {len(tried)}")
    print(f"f0_error_pct = {error:.4f}")


if __name__ == "__main__":
    main()
