import subprocess

import numpy as np
import pytest

from kimbp.envelope import crossings
from kimbp.macro_benches import PERIOD, pd_source, tone_source

MOVE = 0.5e-6
TONE = (8e6, MOVE, 8.0625e6)
EDGES = (0.2e-6, 0.2e-6 + 6 * PERIOD, 0.2e-6 + 9 * PERIOD)


@pytest.fixture(scope="module")
def sources(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sources")
    deck = folder / "sources.sp"
    deck.write_text("\n".join([
        "* sources", ".param vddd=1.2", "vcm vcm 0 0.6",
        tone_source("inp", 0.125, TONE, 0.0), "rinp inp_source vcm 1k",
        tone_source("inn", -0.125, TONE, 0.0), "rinn inn_source vcm 1k",
        pd_source(EDGES), "rpd pd_source 0 1k",
        ".control", "tran 0.05n 1u", "wrdata sources.dat v(inp_source) v(inn_source) v(pd_source)", ".endc",
        ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(folder / "sources.dat")
    return data[:, 0], data[:, 1] - 0.6, data[:, 3] - 0.6, data[:, 5]


def test_tone_moves_with_its_phase_and_no_step(sources):
    time, positive, negative, _ = sources
    cycles = np.where(time < MOVE, TONE[0] * time, TONE[0] * MOVE + TONE[2] * (time - MOVE))
    assert np.abs(positive - 0.125 * np.sin(2 * np.pi * cycles)).max() < 1e-3
    assert np.abs(negative + positive).max() < 1e-6
    assert np.abs(np.diff(positive)).max() < 2 * np.pi * TONE[2] * 0.125 * np.diff(time).max() * 1.01


def test_pd_falls_rises_and_falls_again_at_its_edges(sources):
    time, _, _, pd = sources
    rising, falling = crossings(time, pd, 0.6)
    assert rising == pytest.approx([EDGES[1] + 50e-12], abs=5e-12)
    assert falling == pytest.approx([EDGES[0] + 50e-12, EDGES[2] + 50e-12], abs=5e-12)


def test_a_single_release_is_one_falling_edge():
    assert pd_source(1e-7) == "vpd pd_source 0 pwl(0 {vddd} 1.000000e-07 {vddd} 1.001000e-07 0)"


@pytest.mark.parametrize("edges", [(0.3e-6, 0.2e-6), (0.2e-6, 0.2e-6 + 100e-12), (0.0,), (-1e-7, 1e-7)])
def test_pd_edges_must_rise_in_time(edges):
    with pytest.raises(ValueError):
        pd_source(edges)


@pytest.mark.parametrize("tone", [(8e6, -1e-6, 8.0625e6), (8e6, 1e-6, 0.0), (8e6, 1e-6)])
def test_a_moving_tone_needs_two_frequencies_and_a_time(tone):
    with pytest.raises(ValueError):
        tone_source("inp", 0.125, tone, 0.0)
