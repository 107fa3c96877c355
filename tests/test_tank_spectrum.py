# ==============================================================================
# test_tank_spectrum.py    Known-answer tests of the tank spectrum bench
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tank_spectrum  # noqa: E402

FREQUENCY = 4.0e9
RNG = np.random.default_rng(20261223)


def uneven_time(periods, points_per_period=120):
    """Sample times with steps that vary by a factor of three, as trap leaves them."""
    steps = RNG.uniform(0.5, 1.5, int(periods * points_per_period)) / (FREQUENCY * points_per_period)
    return np.concatenate([[0.0], np.cumsum(steps)])


def tone(t, amplitude, harmonics):
    """Differential sine of this amplitude with {harmonic: dBc} added."""
    phase = 2 * np.pi * FREQUENCY * t
    v = amplitude * np.sin(phase + 0.4)
    for k, level in harmonics.items():
        v += amplitude * 10 ** (level / 20) * np.cos(k * phase + 0.1 * k)
    return v


# ------------------------------------------------------------------------------
# Harmonic levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("harmonics", [{2: -40.0, 3: -30.0}, {2: -30.0, 3: -40.0}])
def test_levels_of_known_harmonics(harmonics):
    t = uneven_time(40)
    levels = tank_spectrum.harmonic_levels(t, tone(t, 0.6, harmonics), FREQUENCY, harmonics=5)
    assert levels[0] == pytest.approx(0.6, rel=1e-3)
    for k, level in harmonics.items():
        assert tank_spectrum.decibels(levels[k - 1] / levels[0]) == pytest.approx(level, abs=0.2)
    assert tank_spectrum.decibels(levels[3] / levels[0]) < -60


def test_levels_need_four_periods():
    t = uneven_time(3.5)
    with pytest.raises(ValueError, match="at least 4"):
        tank_spectrum.harmonic_levels(t, tone(t, 0.3, {}), FREQUENCY)


def test_levels_reject_garbled_waveforms():
    t = uneven_time(20)
    v = tone(t, 0.3, {3: -40.0})
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tank_spectrum.harmonic_levels(t, v, FREQUENCY)
    with pytest.raises(ValueError, match="time does not increase"):
        tank_spectrum.harmonic_levels(t[::-1], tone(t, 0.3, {}), FREQUENCY)
    with pytest.raises(ValueError, match="no component"):
        tank_spectrum.harmonic_levels(t, np.zeros_like(t), FREQUENCY)


# ------------------------------------------------------------------------------
# Cycle amplitude and drift
# ------------------------------------------------------------------------------

def test_cycle_amplitude_is_a_quarter_of_the_differential_swing():
    t = uneven_time(20)
    centres, amplitudes = tank_spectrum.cycle_amplitudes(t, tone(t, 0.6, {}))
    assert len(centres) >= 18
    assert np.allclose(amplitudes, 0.3, rtol=2e-3)


@pytest.mark.parametrize("percent", [1.0, -0.5])
def test_drift_keeps_its_sign(percent):
    t = uneven_time(160)
    envelope = 0.6 * (1 + percent / 100 * (t - 20e-9) / 1e-9)
    centres, amplitudes = tank_spectrum.cycle_amplitudes(t, envelope * np.sin(2 * np.pi * FREQUENCY * t))
    assert tank_spectrum.drift(centres, amplitudes, 10e-9, 30e-9) == pytest.approx(percent, rel=0.05)


def test_drift_needs_cycles_in_its_window():
    t = uneven_time(20)
    centres, amplitudes = tank_spectrum.cycle_amplitudes(t, tone(t, 0.6, {}))
    with pytest.raises(ValueError, match="at least 8"):
        tank_spectrum.drift(centres, amplitudes, 10e-9, 20e-9)
