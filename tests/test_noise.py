import math
import re
import subprocess
from pathlib import Path

import pytest

from kimbp.benches.noise import BAND

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23


def band_lines():
    """The bench's lines that turn the noise spectrum into the band's figures."""
    return BAND.splitlines()


def run(tmp_path, circuit):
    deck = tmp_path / "band.sp"
    deck.write_text("\n".join(["* band", circuit, ".control",
                               "noise v(out) vinp lin 101 7.875meg 8.125meg", *band_lines(), ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = done.stdout + done.stderr
    return dict(re.findall(r"^(noise_\w+) = (\S+)$", log, re.M)), log


def test_band_noise_of_a_divider(tmp_path):
    # two 10 kOhm resistors halve the input, so the input-referred density is that of 20 kOhm
    figures, log = run(tmp_path, "vinp in 0 dc 0 ac 1\nr1 in out 10k\nr2 out 0 10k")
    power = 4 * BOLTZMANN * 300.15 * 20e3 * 250e3
    assert float(figures["noise_uv"]) == pytest.approx(math.sqrt(power) * 1e6, rel=1e-3), log
    assert float(figures["noise_dbfs"]) == pytest.approx(10 * math.log10(power / 0.125), abs=0.01), log


def test_noiseless_circuit_fails(tmp_path):
    figures, log = run(tmp_path, "vinp in 0 dc 0 ac 1\negain out 0 in 0 0.5\nrload out 0 1g noise=0")
    assert "noise_dbfs" not in figures
    assert "error: no noise in the band" in log
