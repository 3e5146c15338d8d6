import pytest

from kimbp.bench import SimulationError, supplies


def test_reference_current_is_20_ua_without_a_corner_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert "iref 0 iref_pin dc 2e-05" in supplies()


def test_reference_current_follows_the_corner_parameter(monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF", "1.8e-05")
    assert "iref 0 iref_pin dc 1.8e-05" in supplies()


@pytest.mark.parametrize("value", ["18u", "0.018", ""])
def test_reference_current_refuses_a_value_not_in_amperes(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_IREF", value)
    with pytest.raises(SimulationError):
        supplies()


def test_supply_ripple_is_a_sine_on_vdda_only_when_asked(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    assert "sin(" not in supplies(digital=True)
    line = supplies(digital=True, ripple=(0.03, 7.96875e6)).splitlines()[0]
    assert line == "vsupply vdda_source 0 dc {vdd} ac 0.0 sin({vdd} 0.03 7.9687500e+06)"
