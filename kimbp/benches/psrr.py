from kimbp.bench import Simulator
from kimbp.loop_benches import supply_gain, trimmed_code
from kimbp.response import rejection_db


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    supply, signal = supply_gain(sim, code)
    print(f"code = {code}")
    print(f"psrr_db = {rejection_db([(signal, supply)]):.2f}")


if __name__ == "__main__":
    main()
