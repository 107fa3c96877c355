# ==============================================================================
# test_lock.py    known-answer tests of the lock judgement
# ==============================================================================

import numpy as np
import pytest

from measure import lock

CYCLES = 64


def settled(drift_ps=0.0, centre_ps=0.0, dither_ps=0.0):
    """A low-gear trace: balanced decisions, a two-code fine dither and a drift."""
    cycle = np.arange(CYCLES)
    error = (centre_ps + drift_ps * (cycle - CYCLES + 16.5) + dither_ps * (-1.0) ** cycle) * 1e-12
    early = cycle % 2 == 0
    fine = 120 + (cycle % 2)
    low_gear = np.ones(CYCLES, dtype=bool)
    counts = np.ones(CYCLES, dtype=int)
    return error, early, fine, low_gear, counts


# ------------------------------------------------------------------------------
# Slope
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("drift_ps", [0.1, -0.1, 0.03, -0.03, 0.5])
def test_slope_is_the_known_drift(drift_ps):
    error = settled(drift_ps)[0]
    measured = lock.slope(error[-32:]) * 1e12
    assert measured == pytest.approx(drift_ps, rel=0.10)


def test_slope_needs_two_values():
    with pytest.raises(ValueError):
        lock.slope([1e-12])


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_settled_loop_is_locked():
    verdict = lock.judge(*settled(dither_ps=1.0))
    assert verdict.locked, verdict.reasons()
    assert verdict.fine_span == 1
    assert verdict.early_share == pytest.approx(0.5)


@pytest.mark.parametrize("drift_ps", [0.1, -0.1])
def test_drift_inside_16_ps_is_not_locked(drift_ps):
    # 0.1 ps a cycle over 32 cycles stays within 1.6 ps of the centre
    verdict = lock.judge(*settled(drift_ps, centre_ps=8.0))
    assert np.max(np.abs(settled(drift_ps, centre_ps=8.0)[0][-32:])) < 16e-12
    assert not verdict.locked
    assert verdict.slope * 1e12 == pytest.approx(drift_ps, rel=0.10)


@pytest.mark.parametrize("drift_ps", [0.03, -0.03])
def test_slow_drift_is_locked(drift_ps):
    verdict = lock.judge(*settled(drift_ps, centre_ps=8.0))
    assert verdict.locked, verdict.reasons()


def test_error_past_20_ps_is_not_locked():
    verdict = lock.judge(*settled(centre_ps=20.5))
    assert not verdict.locked
    assert verdict.worst == pytest.approx(20.5e-12)


def test_worst_keeps_its_sign_in_both_orders():
    error, *rest = settled()
    error[-5], error[-3] = -12e-12, 9e-12
    assert lock.judge(error, *rest).worst == pytest.approx(-12e-12)
    error[-5], error[-3] = 9e-12, -12e-12
    assert lock.judge(error, *rest).worst == pytest.approx(-12e-12)


def test_high_gear_tail_is_not_locked():
    error, early, fine, low_gear, counts = settled()
    low_gear[-1] = False
    verdict = lock.judge(error, early, fine, low_gear, counts)
    assert not verdict.locked
    assert "not in low gear throughout" in verdict.reasons()


def test_one_sided_decisions_are_not_locked():
    error, early, fine, low_gear, counts = settled()
    early = np.zeros(CYCLES, dtype=bool)
    early[-32:-26] = True
    assert not lock.judge(error, early, fine, low_gear, counts).locked


def test_wide_fine_span_is_not_locked():
    error, early, fine, low_gear, counts = settled()
    fine = fine.copy()
    fine[-10] = 123
    verdict = lock.judge(error, early, fine, low_gear, counts)
    assert verdict.fine_span == 3
    assert not verdict.locked


def test_slipping_loop_is_not_locked():
    # fb gains a whole period after cycle 39, while the error folded to the
    # nearest fb edge stays small on both sides of the slip
    ref = np.arange(CYCLES) * 8e-9
    fb = np.concatenate([ref[:40] - 3e-12, [ref[39] + 3e-9], ref[40:] - 1e-12])
    counts = lock.fb_per_period(ref, fb)
    error, early, fine, low_gear, _ = settled()
    verdict = lock.judge(error, early, fine, low_gear, counts)
    assert not verdict.slip_free
    assert not verdict.locked


def test_fb_per_period_counts_one_edge_when_locked():
    ref = np.arange(10) * 8e-9
    fb = ref + 5e-12
    assert list(lock.fb_per_period(ref, fb)) == [1] * 10


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_short_trace_fails():
    error, early, fine, low_gear, counts = (column[:20] for column in settled())
    with pytest.raises(ValueError):
        lock.judge(error, early, fine, low_gear, counts)


def test_mismatched_columns_fail():
    error, early, fine, low_gear, counts = settled()
    with pytest.raises(ValueError):
        lock.judge(error, early[:-1], fine, low_gear, counts)


def test_nan_error_fails():
    error, *rest = settled()
    error[-4] = np.nan
    with pytest.raises(ValueError):
        lock.judge(error, *rest)
