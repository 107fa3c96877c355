# ==============================================================================
# test_pins.py    Drive and load of the logic's pins from Liberty
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import pins  # noqa: E402


def test_drive_follows_the_corner():
    ohms = {corner: pins.drive_ohms(corner) for corner in pins.LIBERTY}
    assert ohms["fast"] < ohms["tt"] < ohms["slow"]
    assert 1e3 < ohms["fast"] and ohms["slow"] < 1e4


def test_tap_load_is_a_flop_clock_and_an_inverter_input():
    load = pins.tap_load_farads("tt")
    assert load == pytest.approx(pins.pin_capacitance("tt", "sg13g2_dfrbp_1", "CLK")
                                 + pins.pin_capacitance("tt", "sg13g2_inv_1", "A"))
    assert 3e-15 < load < 10e-15


def test_unknown_corner_is_refused():
    with pytest.raises(pins.PinError, match="unknown corner"):
        pins.drive_ohms("nokit_corner")


def test_missing_liberty_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pins.PinError, match="cannot read"):
        pins.drive_ohms("tt")


def test_missing_pin_is_refused():
    with pytest.raises(pins.PinError, match="no capacitance"):
        pins.pin_capacitance("tt", "sg13g2_inv_1", "Q")
