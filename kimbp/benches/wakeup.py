from pathlib import Path

import numpy as np

from kimbp.bench import Simulator
from kimbp.envelope import crossings, envelope, settling_time, uniform
from kimbp.loop import BAND
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import FS, PERIOD, Record, Timer, macro_deck, run
from kimbp.spectrum import MeasurementError, sndr_short_record

# pd is released, asserted again for three clocks while the sequencer counts its settling clocks, and released
# again. The row reads the wake-up from the first release, so that the toggle's nine clocks count against it and the
# bias that ran before the toggle never shortens a cold start.
RELEASES = (0.2e-6, 0.2e-6 + 6 * PERIOD, 0.2e-6 + 9 * PERIOD)
# two synchroniser clocks, bias_en, eight settling states and loop_en
COUNT = 11
CENTRE = 8e6
# The 2 us window holds the envelope of the running loop within its 10% band, where 1 us lets it leave the band
# well after wake-up. It lags the envelope by about 0.8 us. The five CI records of commit 07c9267, cut to 4 us after
# release, read within 0.03 us of their full 6 us, and stayed within 5.5% of the settled value from 1.5 us after
# release on.
WAKE_RECORD = 4e-6
WINDOW = 2e-6
SETTLED = 1.5e-6
TONE_BIN = 129
SAMPLES = 512
# At tt the 512 clocks read 59.1 dB when they started at the move and 66.1 to 67.4 dB when they started 96 to 192
# clocks after it, so they start 128 clocks after the move, 32 clocks of margin. With the move 0.5 us later the tt
# reading fell from 63.2 to 60.5 dB and rose again, and the ideal loop reads as high at the move as later, so much
# of that rise is the reading's own spread with its start.
SETTLE = 128


def releases(time, pd, vdd):
    """The first and last falls of pd, once pd has fallen, risen and fallen again at RELEASES."""
    rising, falling = crossings(time, pd, vdd / 2)
    if rising.size != 1 or falling.size != 2 or not np.allclose(np.sort(np.r_[rising, falling]), RELEASES, atol=1e-9):
        raise MeasurementError(f"pd rises at {rising} and falls at {falling}, not at {RELEASES}")
    return float(falling[0]), float(falling[-1])


def loop_start(time, dout, vdd, release, move):
    """First edge of dout, which must come after the sequencer's count from the last release and before move."""
    rising, falling = crossings(time, dout, vdd / 2)
    first = np.r_[rising, falling].min(initial=np.inf)
    if not release + COUNT * PERIOD <= first < move:
        raise MeasurementError(f"dout first moves at {first * 1e6:.4f} us, not after the count from the last release")
    return float(first)


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    # the tone moves off fs/4 at a rising zero crossing of the 8 MHz tone
    move = np.ceil((RELEASES[-1] + WAKE_RECORD) * CENTRE) / CENTRE
    first_edge = (np.ceil(move / PERIOD) + SETTLE) * PERIOD
    stop = first_edge + SAMPLES * PERIOD
    tone = (CENTRE, move, TONE_BIN / SAMPLES * FS)
    timer = Timer()
    # CI of commit c91687a ran the 4.2 us record at 109 to 126 s per us, about 51 minutes for these 24.5 us, and
    # 5e-16 costs about 1.15 times the time points of 1e-15.
    # The ss_hot deck stopped on a too small timestep at 1.38 us with chgtol 3e-15 once DAC3 and DAC4 ended in
    # half-width cells, and the ff_cold deck at 15.4 us with 1e-15 once vcm was filtered.
    run(sim, "wakeup", macro_deck(code, tone, -6.0, RELEASES, stop, "wakeup"), minutes=75, chgtol="5e-16")
    seconds = timer.seconds()
    record = Record(sim, "wakeup")
    first_release, release = releases(record.time, record.pd, record.vdd)
    first_dout_edge = loop_start(record.time, record.dout, record.vdd, release, move)
    inside = record.time <= move
    grid, first = uniform(record.time[inside], record.outputs["o2"][inside], 1 / 320e6)
    centre, amplitude = envelope(grid, first, CENTRE, WINDOW)
    wake, settled = settling_time(centre, amplitude, first_release, SETTLED)
    bits = record.bits(first_edge, SAMPLES)
    sndr = sndr_short_record(bits, TONE_BIN / SAMPLES, BAND)
    np.savetxt(Path(sim.folder) / "bits.txt", bits, fmt="%d")
    print(f"code = {code}")
    print(f"first_release_us = {first_release * 1e6:.4f}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"settled_envelope_v = {settled:.4f}")
    print(f"first_dout_edge_us = {first_dout_edge * 1e6:.4f}")
    print(f"tone_move_us = {move * 1e6:.4f}")
    print(f"first_sample_us = {first_edge * 1e6:.4f}")
    print(f"seconds_per_us = {seconds / (stop * 1e6):.2f}")
    print(f"wakeup_last_release_us = {(wake + first_release - release) * 1e6:.4f}")
    print(f"wakeup_us = {wake * 1e6:.4f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    main()
