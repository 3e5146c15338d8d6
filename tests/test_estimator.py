import numpy as np
import pytest

from kimbp import loop
from kimbp.benches import wakeup
from kimbp.spectrum import sndr_fft, sndr_short_record

LONG = 65536
SETTLE = 1024
SLICES = 24


@pytest.fixture(scope="module")
def ideal():
    a = loop.synthesize()
    return loop.Loop(a, b=loop.input_weight(a))


# floors 3 dB above the rows function_tt (56 dB on 1024 samples) and function (50 dB on 512 clocks)
@pytest.mark.parametrize("length,tone_bin,floor", [(1024, 257, 59.0), (512, 129, 53.0)])
def test_short_records_of_the_ideal_loop_read_as_the_long_record(ideal, length, tone_bin, floor):
    tone = tone_bin / length
    # the tone repeats every length clocks, so a slice of that length is coherent wherever it starts
    bits, _ = loop.simulate(ideal, 10 ** (-6 / 20), SETTLE + LONG, frequency=tone)
    long_record = sndr_fft(bits[SETTLE:], loop.BAND, tone=tone)
    starts = np.linspace(SETTLE // 2, bits.size - length, SLICES).astype(int)
    readings = np.array([sndr_short_record(bits[start:start + length], tone, loop.BAND) for start in starts])
    assert np.median(readings) == pytest.approx(long_record, abs=3.0)
    assert readings.min() >= floor


def test_the_wakeup_record_of_the_ideal_loop_reads_as_the_long_record(ideal):
    tone = wakeup.TONE_BIN / wakeup.SAMPLES
    amplitude = 10 ** (-6 / 20)
    bits, _ = loop.simulate(ideal, amplitude, SETTLE + LONG, frequency=tone)
    long_record = sndr_fft(bits[SETTLE:], loop.BAND, tone=tone)
    readings = []
    # the tone leaves fs/4 at a zero crossing, on a clock that is a multiple of four, after a varying run
    for move in range(SETTLE, SETTLE + 4 * 9 * SLICES, 4 * 9):
        bits, _ = loop.simulate(ideal, amplitude, move + wakeup.SETTLE + wakeup.SAMPLES, frequency=0.25, phase=0.0,
                                move=(move, tone))
        readings.append(sndr_short_record(bits[move + wakeup.SETTLE:], tone, loop.BAND))
    assert np.median(readings) == pytest.approx(long_record, abs=3.0)
    assert min(readings) >= 53.0


def test_a_moved_tone_lands_on_its_new_bin(ideal):
    amplitude = 10 ** (-6 / 20)
    moved, _ = loop.simulate(ideal, amplitude, SETTLE + 8192, frequency=0.25, move=(SETTLE // 2, 129 / 512))
    direct, _ = loop.simulate(ideal, amplitude, SETTLE + 8192, frequency=129 / 512)
    reading = sndr_fft(moved[SETTLE:], loop.BAND, tone=129 / 512)
    assert reading == pytest.approx(sndr_fft(direct[SETTLE:], loop.BAND, tone=129 / 512), abs=3.0)
    assert reading > 55
