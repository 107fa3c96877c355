# ==============================================================================
# test_startup.py    known-answer tests of the start-up judgement
# ==============================================================================

import numpy as np
import pytest

from measure import startup

FREQUENCY = 4e9
STEP      = 5e-12
KICK      = 0.0
STOP      = 12e-9
MINIMUM   = 0.2


def tank(envelope, stop=STOP):
    """Differential tank record whose single-ended amplitude follows envelope(t)."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    return time, 2 * envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)


def rate(per_ns, start):
    return lambda t: start * (1 + per_ns) ** (t * 1e9)


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_decaying_tank_is_dead():
    result = startup.judge(*tank(rate(-0.01, 0.3)), KICK, STOP, MINIMUM)
    assert result.verdict == startup.DEAD
    assert result.change == pytest.approx(-0.01, abs=0.001)
    assert result.final == pytest.approx(0.3 * 0.99 ** 12, rel=0.01)


def test_steady_tank_is_living():
    result = startup.judge(*tank(lambda t: 0.3 + 0 * t), KICK, STOP, MINIMUM)
    assert result.verdict == startup.LIVING
    assert abs(result.change) < 0.001
    assert result.final == pytest.approx(0.3, rel=0.005)


def test_growing_tank_is_unsettled():
    result = startup.judge(*tank(rate(0.03, 0.05)), KICK, STOP, MINIMUM)
    assert result.verdict == startup.UNSETTLED
    assert result.change == pytest.approx(0.03, abs=0.002)


def test_steady_tank_under_the_minimum_is_dead():
    result = startup.judge(*tank(lambda t: 0.1 + 0 * t), KICK, STOP, MINIMUM)
    assert result.verdict == startup.DEAD


def test_tank_grown_from_a_small_kick_is_living():
    # grows 0.6 neper a ns from 10 mV and limits at 0.3 V
    def grown(t):
        return 0.3 / np.sqrt(1 + (0.3 / 0.01) ** 2 * np.exp(-2 * 0.6e9 * t))
    result = startup.judge(*tank(grown), KICK, STOP, MINIMUM)
    assert result.verdict == startup.LIVING
    assert result.first < 0.1 * result.final


def test_envelope_is_a_quarter_of_the_differential_swing():
    centres, amplitudes = startup.envelope(*tank(lambda t: 0.25 + 0 * t))
    assert len(centres) == pytest.approx(STOP * FREQUENCY, abs=2)
    assert np.all(np.abs(amplitudes - 0.25) < 0.001)


# ------------------------------------------------------------------------------
# Records that cannot be judged
# ------------------------------------------------------------------------------

def test_truncated_record_fails():
    time, diff = tank(lambda t: 0.3 + 0 * t)
    cut = len(time) * 3 // 4
    with pytest.raises(startup.StartupError, match="short of the run"):
        startup.judge(time[:cut], diff[:cut], KICK, STOP, MINIMUM)


def test_short_run_fails():
    with pytest.raises(startup.StartupError, match="needs 10 ns"):
        startup.judge(*tank(lambda t: 0.3 + 0 * t, stop=6e-9), KICK, 6e-9, MINIMUM)


def test_record_without_cycles_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(startup.StartupError):
        startup.judge(time, np.zeros_like(time), KICK, STOP, MINIMUM)
