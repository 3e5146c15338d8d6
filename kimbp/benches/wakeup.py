from kimbp.bench import Simulator
from kimbp.envelope import envelope, settling_time, uniform
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import Record, Timer, macro_deck, run

RELEASE = 0.5e-6
STOP = 6.5e-6
WINDOW = 2e-6
SETTLED = 2.5e-6


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    timer = Timer()
    run(sim, "wakeup", macro_deck(code, 8e6, -6.0, RELEASE, STOP, "wakeup"), minutes=80)
    record = Record(sim, "wakeup")
    release = record.release()
    grid, first = uniform(record.time, record.outputs["o2"], 1 / 320e6)
    centre, amplitude = envelope(grid, first, 8e6, WINDOW)
    wake, settled = settling_time(centre, amplitude, release, SETTLED)
    print(f"code = {code}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"settled_envelope_v = {settled:.4f}")
    print(f"seconds_per_us = {timer.seconds() / (STOP * 1e6):.2f}")
    print(f"wakeup_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    main()
