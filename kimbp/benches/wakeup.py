from kimbp.bench import Simulator
from kimbp.envelope import envelope, settling_time, uniform
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import Record, Timer, macro_deck, run

# The 2 us window holds the envelope of the running loop within its 10% band, where 1 us lets it leave the band
# well after wake-up. It lags the envelope by about 0.8 us. The five CI records of commit 07c9267, cut to 4 us after
# release, read within 0.03 us of their full 6 us, and stayed within 5.5% of the settled value from 1.5 us after
# release on.
RELEASE = 0.2e-6
STOP = 4.2e-6
WINDOW = 2e-6
SETTLED = 1.5e-6


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    timer = Timer()
    # The ss_hot deck stopped on a too small timestep at 1.38 us with chgtol 3e-15 once DAC3 and DAC4 ended in
    # half-width cells, and runs through with 1e-15, at about 1.3 times the time points.
    run(sim, "wakeup", macro_deck(code, 8e6, -6.0, RELEASE, STOP, "wakeup"), minutes=80, chgtol="1e-15")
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
