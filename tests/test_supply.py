import numpy as np
import pytest

from kimbp.bench import SimulationError
from kimbp.benches.powerdown import currents
from kimbp.benches.psrr_running import figures, rejection_db
from kimbp.loop_benches import rail_settled
from kimbp.spectrum import MeasurementError, band_excess, supply_spur

COUNT = 1024


def records(spur_dbc, spur_bin=255, seed=3):
    """A tone of 0.25 at bin 257 in both records, a spur spur_dbc below it in the first, and independent noise
    about 100 dB below the tone in each bin."""
    generator = np.random.default_rng(seed)
    time = np.arange(COUNT)
    tone = 0.25 * np.sin(2 * np.pi * 257 * time / COUNT + 0.4)
    spur = 0.25 * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_bin * time / COUNT + 1.1)
    noise = lambda: 0.25 * 10 ** (-100 / 20) * np.sqrt(COUNT) * generator.standard_normal(COUNT) / 2
    return tone + spur + noise(), tone + noise()


def test_spur_is_read_relative_to_the_tone():
    ripple, quiet, spur = supply_spur(*records(-60), 257, 255)
    assert spur == pytest.approx(-60, abs=0.3)
    assert ripple == pytest.approx(-60, abs=0.3)
    assert quiet < -90


def test_spur_below_the_noise_is_not_resolved():
    with_ripple, quiet = records(-60)
    assert supply_spur(quiet, with_ripple, 257, 255)[2] is None


def test_spur_on_another_bin_is_not_read():
    spur = supply_spur(*records(-60, spur_bin=259), 257, 255)[2]
    assert spur is None or spur < -85


@pytest.mark.parametrize("change", [
    lambda ripple, quiet: (ripple, quiet[:-1]),
    lambda ripple, quiet: (np.where(np.arange(COUNT) == 7, np.nan, ripple), quiet),
    lambda ripple, quiet: (ripple[:10], quiet[:10]),
])
def test_garbled_records_are_refused(change):
    with pytest.raises(MeasurementError):
        supply_spur(*change(*records(-60)), 257, 255)


@pytest.mark.parametrize("bins", [(257, 256), (257, 255.0), (257, 0), (257, 512), (True, 255)])
def test_bins_under_the_tone_or_outside_are_refused(bins):
    with pytest.raises(MeasurementError):
        supply_spur(*records(-60), *bins)


def test_band_excess_sums_the_added_power_beside_the_tone():
    # a spur at bin 255 leaves all of its power in bin 255 and a quarter in each of 254 and 256, and 256 is the
    # tone's neighbour, so 1.25 times -60 dBc remains
    assert band_excess(*records(-60), 257, (252, 260)) == pytest.approx(-60 + 10 * np.log10(1.25), abs=0.2)


def test_band_excess_of_a_quieter_ripple_record_is_none():
    with_ripple, quiet = records(-60)
    assert band_excess(quiet, with_ripple, 257, (252, 260)) is None


@pytest.mark.parametrize("arguments", [(257, (258, 260)), (257, (252, 600)), (257.0, (252, 260)), (257, (256, 258))])
def test_band_excess_refuses_a_tone_outside_its_band_or_an_empty_band(arguments):
    with pytest.raises(MeasurementError):
        band_excess(*records(-60), *arguments)


def test_band_excess_refuses_records_of_unequal_length():
    with_ripple, quiet = records(-60)
    with pytest.raises(MeasurementError):
        band_excess(with_ripple, quiet[:-1], 257, (252, 260))


def test_rejection_refers_the_spur_to_the_input():
    # 30 mV of ripple against a spur 60 dB below a -6 dBFS tone of 0.2506 V
    assert rejection_db(-60) == pytest.approx(41.56, abs=0.01)
    assert rejection_db(-66) == pytest.approx(47.56, abs=0.01)


def test_powerdown_current_is_the_sum_of_the_supplies_and_the_tune_pins():
    split, total = currents({"drawn_vdda": 2.75, "drawn_vddd": 0.69, "drawn_tune": 0.04, "iref_v": 0.005})
    assert split == {"vdda": 2.75, "vddd": 0.69, "tune": 0.04}
    assert total == pytest.approx(3.48)


def test_powerdown_current_missing_a_supply_fails():
    with pytest.raises(SimulationError):
        currents({"drawn_vdda": 2.75, "drawn_vddd": 0.69})


def test_running_check_reads_spur_and_band_of_a_record_pair():
    values = figures(*records(-60))
    assert values["spur_resolved"] == 1
    assert values["spur_dbc"] == pytest.approx(-60, abs=0.3)
    assert values["psrr_running_db"] == pytest.approx(41.56, abs=0.3)
    assert values["band_excess_dbc"] == pytest.approx(-60 + 10 * np.log10(1.25), abs=0.2)
    assert values["psrr_band_db"] == pytest.approx(41.56 - 10 * np.log10(1.25), abs=0.2)
    assert values["sndr_quiet_db"] > values["sndr_ripple_db"]


def test_rail_at_its_leakage_level_is_taken():
    rail_settled({"rail_drop": 5e-3})


@pytest.mark.parametrize("values", [{"rail_drop": 0.318}, {"rail_drop": -0.05}, {}, {"rail": 1e-3}])
def test_short_or_missing_rail_fails(values):
    with pytest.raises(SimulationError):
        rail_settled(values)
