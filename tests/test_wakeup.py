import numpy as np
import pytest

from kimbp.benches import wakeup
from kimbp.macro_benches import PERIOD
from kimbp.spectrum import MeasurementError

TIME = np.arange(0, 2e-6, 10e-12)
MOVE = 1.5e-6


def level(edges):
    """1.2 V before the first edge, toggling at each edge (10 ps steps)."""
    return 1.2 * (np.searchsorted(np.asarray(edges), TIME, side="right") % 2 == 0)


def test_releases_are_the_falls_before_and_after_the_toggle():
    first, last = wakeup.releases(TIME, level(wakeup.RELEASES), 1.2)
    assert first == pytest.approx(wakeup.RELEASES[0], abs=10e-12)
    assert last == pytest.approx(wakeup.RELEASES[2], abs=10e-12)


@pytest.mark.parametrize("edges", [wakeup.RELEASES[:1], wakeup.RELEASES[:2],
                                   (wakeup.RELEASES[0], wakeup.RELEASES[1] + PERIOD, wakeup.RELEASES[2])])
def test_releases_refuse_a_pd_without_the_toggle(edges):
    with pytest.raises(MeasurementError):
        wakeup.releases(TIME, level(edges), 1.2)


def test_loop_start_after_the_count_from_the_last_release():
    release = wakeup.RELEASES[2]
    start = release + 15 * PERIOD
    dout = 1.2 - level((start, start + 2 * PERIOD))
    assert wakeup.loop_start(TIME, dout, 1.2, release, MOVE) == pytest.approx(start, abs=10e-12)


@pytest.mark.parametrize("start", [wakeup.RELEASES[0] + 12 * PERIOD, wakeup.RELEASES[2] + 10 * PERIOD, MOVE + PERIOD])
def test_loop_start_refuses_a_loop_that_ran_from_the_first_release_or_not_at_all(start):
    dout = level((start,))
    with pytest.raises(MeasurementError):
        wakeup.loop_start(TIME, dout, 1.2, wakeup.RELEASES[2], MOVE)
    with pytest.raises(MeasurementError):
        wakeup.loop_start(TIME, np.zeros_like(TIME), 1.2, wakeup.RELEASES[2], MOVE)
