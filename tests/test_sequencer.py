import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("view", ["rtl", "gate"])
def test_sequencer_bench_passes(view, tmp_path):
    if view == "gate" and not (ROOT / "build/sequencer/sequencer.v").exists():
        pytest.fail("build/sequencer/sequencer.v is missing; run make sequencer first")
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    done = subprocess.run([str(ROOT / "tests/sequencer/run.sh"), view], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", done.stdout, re.M))
    assert figures == {"failures": "0", "unknown_outputs": "0"}, done.stdout[-2000:]
