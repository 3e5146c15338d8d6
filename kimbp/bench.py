import os
import re
import subprocess
from pathlib import Path

import numpy as np


ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/loop_values.spice", "spice/integrator.spice", "spice/resonator.spice", "spice/loop_filter.spice",
          "spice/quantizer.spice", "spice/tuning.spice", "build/sequencer/sequencer.spice", "spice/kimbp.spice"]
TUNE = " ".join(f"tune{bit}" for bit in range(7, -1, -1))
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find", re.I | re.M)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


class Simulator:
    """Runs ngspice decks in the bench's own folder on the corner's header and netlist from signoff."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
        self.vdd = float(os.environ["SIGNOFF_VDD"])

    def run(self, name, body, minutes=30, reltol="1e-4", extra=""):
        deck = self.folder / f"{name}.sp"
        includes = "\n".join(f'.include "{ROOT / level}"' for level in LEVELS if (ROOT / level).exists())
        options = f".options method=gear reltol={reltol} {extra}\n"
        deck.write_text(f"* {name}\n{self.header}\n.include \"{self.netlist}\"\n{includes}\n{options}{body}\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} ran past {minutes} minutes") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        found = ERROR.search(log)
        if done.returncode != 0 or found:
            raise SimulationError(f"{name}: {found[0].strip() if found else 'exit code ' + str(done.returncode)}; see {name}.log")
        return {key.lower(): float(value) for key, value in VALUE.findall(log)}

    def table(self, name, columns):
        """Columns of a wrdata file (ngspice writes x and y for each vector)."""
        path = self.folder / name
        if not path.exists():
            raise SimulationError(f"{name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * columns or data.shape[0] < 2:
            raise SimulationError(f"{name} has {data.shape} values, expected {2 * columns} columns")
        return data


def bits(code):
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} is outside 0 to 255")
    return [(code >> bit) & 1 for bit in range(7, -1, -1)]


def tune_sources(code):
    """Static tune pins from the bench through 1 kOhm."""
    lines = []
    for bit, level in zip(range(7, -1, -1), bits(code)):
        lines.append(f"vtune{bit} tune{bit}_source 0 {{{level}*vdd}}")
        lines.append(f"rtune{bit} tune{bit}_source tune{bit} 1k")
    return "\n".join(lines)


def reference_current():
    """The bench's reference current in amperes: 20 uA, or a corner's iref parameter (SIGNOFF_IREF)."""
    value = os.environ.get("SIGNOFF_IREF", "20e-6")
    try:
        current = float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_IREF is {value!r}, not a current in amperes") from None
    if not 1e-6 <= current <= 100e-6:
        raise SimulationError(f"SIGNOFF_IREF is {value}, outside 1 to 100 uA")
    return current


def supplies(digital=False, pd=0.0, ac_supply=0.0, ripple=None):
    """vdda (and vddd) through 0.2 Ohm, iref from a 10 MOhm-backed source, pd through 50 Ohm. ripple, as
    (amplitude, frequency), puts a sine on vdda in transients."""
    wave = "" if ripple is None else f" sin({{vdd}} {ripple[0]:.5g} {ripple[1]:.7e})"
    lines = [f"vsupply vdda_source 0 dc {{vdd}} ac {ac_supply}{wave}", "rsupply vdda_source vdda 0.2",
             f"iref 0 iref_pin dc {reference_current():.6g}", "riref iref_pin 0 10meg"]
    if digital:
        lines += ["vdigital vddd_source 0 {vddd}", "rdigital vddd_source vddd 0.2"]
    return "\n".join(lines)


def bias_block(bias_en=True, reset=False, loop_en=False):
    """bias and pdnet for benches without the sequencer; their logic inputs come from bench sources."""
    level = lambda on: "{vdd}" if on else "0"
    return "\n".join([
        f"vbias_en bias_en_source 0 {level(bias_en)}", "rbias_en bias_en_source bias_en 50",
        f"vint_reset int_reset_source 0 {level(reset)}", "rint_reset int_reset_source int_reset 50",
        f"vloop_en loop_en_source 0 {level(loop_en)}", "rloop_en loop_en_source loop_en 50",
        "xpdnet bias_en int_reset loop_en pd_analog reset qreset iref_pin nbias pbias vdda 0 pdnet",
        "xbias iref_pin nbias pbias vcm bias_en vdda 0 bias"])
