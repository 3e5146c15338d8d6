import math

import numpy as np

from kimbp.bench import Simulator
from kimbp.benches.modulator import BAND, CLOCKS, RELEASE, SAMPLES, TONE_BIN
from kimbp.loop_benches import trimmed_code
from kimbp.macro_benches import FULL_SCALE, PERIOD, Record, macro_deck, run
from kimbp.spectrum import band_excess, sndr_short_record, supply_spur

# 30 mV on vdda at 7.969 MHz, two bins below the tone and two above its folded third harmonic at bin 253, so that
# the Hann window keeps both out of the ripple's bin
RIPPLE = 30e-3
RIPPLE_BIN = 255
LEVEL_DBFS = -6.0
BAND_BINS = (252, 260)


def rejection_db(spur_dbc):
    """Supply rejection referred to the input, from a spur relative to the tone."""
    tone = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    return 20 * math.log10(RIPPLE / (tone * 10 ** (spur_dbc / 20)))


def figures(ripple, quiet):
    """The figures of a pair of bitstreams, with and without ripple, by name."""
    ripple_bin, quiet_bin, spur = supply_spur(ripple, quiet, TONE_BIN, RIPPLE_BIN)
    excess = band_excess(ripple, quiet, TONE_BIN, BAND_BINS)
    values = {f"sndr_{name}_db": sndr_short_record(record, TONE_BIN / SAMPLES, BAND)
              for name, record in (("ripple", ripple), ("quiet", quiet))}
    values.update(ripple_bin_dbc=ripple_bin, quiet_bin_dbc=quiet_bin, spur_resolved=int(spur is not None))
    if spur is not None:
        values.update(spur_dbc=spur, psrr_running_db=rejection_db(spur))
    else:
        # The ripple record's whole bin bounds the spur from above.
        values["psrr_running_min_db"] = rejection_db(ripple_bin)
    if excess is not None:
        # all of the band's added power taken as supply-borne, a lower bound on the rejection
        values.update(band_excess_dbc=excess, psrr_band_db=rejection_db(excess))
    return values


def main():
    sim = Simulator()
    code = trimmed_code(sim)[0]
    tone = TONE_BIN / SAMPLES / PERIOD
    stop = CLOCKS * PERIOD
    bits = {}
    for name, ripple in (("ripple", (RIPPLE, RIPPLE_BIN / SAMPLES / PERIOD)), ("quiet", None)):
        run(sim, name, macro_deck(code, tone, LEVEL_DBFS, RELEASE, stop, name, ripple=ripple), minutes=112)
        bits[name] = Record(sim, name).last_bits(SAMPLES)
        np.savetxt(sim.folder / f"{name}_bits.txt", bits[name], fmt="%d")
    print(f"code = {code}")
    for name, value in figures(bits["ripple"], bits["quiet"]).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
