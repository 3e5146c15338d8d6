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


def figures_in(text):
    return re.findall(r"^\w+ = ", text, re.M)


def test_sequencer_bench_catches_the_planted_fault(tmp_path):
    shutil.copy(ROOT / "rtl/sequencer.sv", tmp_path / "sequencer.sv")
    subprocess.run(["patch", "-s", str(tmp_path / "sequencer.sv"), str(ROOT / "tests/faults/clk_q_gate_only.patch")],
                   check=True)
    done = subprocess.run([str(ROOT / "tests/sequencer/run.sh"), "rtl", str(tmp_path / "sequencer.sv")],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert done.returncode == 0, done.stderr
    assert "FAIL" in done.stdout and "held down after a wake, clk high" in done.stdout
    assert int(re.search(r"^failures = (\d+)$", done.stdout, re.M).group(1)) >= 1


def test_sequencer_bench_refuses_a_garbled_design(tmp_path):
    done = subprocess.run([str(ROOT / "tests/sequencer/run.sh"), "rtl", str(ROOT / "tests/cases/sequencer_garbled.sv")],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=300)
    assert done.returncode != 0
    assert figures_in(done.stdout) == []


def test_sequencer_bench_without_netlist_prints_no_figure(tmp_path):
    (tmp_path / "tests/sequencer").mkdir(parents=True)
    (tmp_path / "rtl").mkdir()
    for name in ["bench.sh", "run.sh", "sequencer_tb.sv"]:
        shutil.copy2(ROOT / "tests/sequencer" / name, tmp_path / "tests/sequencer" / name)
    shutil.copy(ROOT / "rtl/sequencer.sv", tmp_path / "rtl/sequencer.sv")
    done = subprocess.run([str(tmp_path / "tests/sequencer/bench.sh")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")}, timeout=300)
    assert done.returncode != 0
    assert figures_in(done.stdout) == []


def test_sequencer_bench_without_icarus_prints_no_figure(tmp_path):
    bin = tmp_path / "bin"
    bin.mkdir()
    for tool in ["sh", "dirname", "mkdir", "sed", "grep", "head"]:
        (bin / tool).symlink_to(shutil.which(tool))
    done = subprocess.run([str(ROOT / "tests/sequencer/bench.sh")], capture_output=True, text=True,
                          env={**os.environ, "PATH": str(bin), "SIGNOFF_DIR": str(tmp_path / "work")}, timeout=300)
    assert "missing tool: iverilog" in done.stderr
    assert done.returncode != 0
    assert figures_in(done.stdout) == []


def test_sequencer_flow_failure_prints_no_figure(tmp_path):
    done = subprocess.run([str(ROOT / "flow/sequencer.sh")], capture_output=True, text=True,
                          env={**os.environ, "FLOW_HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path / "work")},
                          timeout=300)
    assert done.returncode != 0
    assert figures_in(done.stdout) == []
