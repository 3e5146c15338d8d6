from kimbp.bench import Simulator
from kimbp.loop_benches import supply_gain, trimmed_code
from kimbp.response import rejection_db


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    states = []
    for decision in (0, 1):
        supply, signal = supply_gain(sim, code, decision)
        print(f"psrr_d{decision}_db = {rejection_db([(signal, supply)]):.2f}")
        states.append((signal, supply))
    print(f"code = {code}")
    print(f"psrr_db = {rejection_db(states):.2f}")


if __name__ == "__main__":
    main()
