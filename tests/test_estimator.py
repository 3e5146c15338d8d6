import numpy as np
import pytest

from kimbp import loop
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
