# ==============================================================================
# test_short_run.py    Verdict on written short-run traces
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import logic_replay, short_run  # noqa: E402
import warm_start  # noqa: E402

CASES = ROOT / "tests" / "cases" / "short_run"


def verdict(name):
    columns, scalars = short_run.read(CASES / name)
    return short_run.judge(columns, int(scalars["cycles"]), scalars["step_ps"] * 1e-12, scalars["integrator"],
                           scalars["fine_step_khz"] * 1e3, scalars["code_share"], bool(scalars["first_edge_acts"]))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_good_trace_passes():
    result = verdict("good.txt")
    assert result.passed, result.reasons()
    assert result.dco_cycles_min == result.dco_cycles_max == 32
    assert 0 < result.early_share < 1
    assert result.correction < 0
    assert abs(result.code_offset) < 0.05


def test_code_two_off_fails_on_drift():
    result = verdict("code_off.txt")
    assert not result.passed
    assert result.code_offset == pytest.approx(-2.0, abs=0.1)
    assert result.count_ok and result.right_sign


def test_wrong_sign_fails():
    result = verdict("wrong_sign.txt")
    assert not result.passed
    assert not result.first_opposes and not result.right_sign
    assert abs(result.code_offset) < 0.05


def test_slipped_cycle_fails():
    result = verdict("slipped_cycle.txt")
    assert not result.passed
    assert not result.count_ok
    assert result.dco_cycles_min == 31


def test_codes_with_the_step_fail():
    columns, scalars = short_run.read(CASES / "good.txt")
    columns["fine"] = np.where(columns["fine"] < 122, 123, columns["fine"])
    result = short_run.judge(columns, 10, 1e-12, scalars["integrator"], 209e3, 0.75, True)
    assert result.first_opposes
    assert not result.right_sign and not result.passed


def test_drift_scales_with_the_fine_step():
    columns, scalars = short_run.read(CASES / "code_off.txt")
    half = short_run.judge(columns, 10, 1e-12, scalars["integrator"], 2 * 209e3, 0.75, True)
    assert half.code_offset == pytest.approx(-1.0, abs=0.05)


def test_written_trace_reads_back(tmp_path):
    columns, scalars = short_run.read(CASES / "good.txt")
    short_run.write(tmp_path / "again.txt", columns, scalars)
    again, scalars_again = short_run.read(tmp_path / "again.txt")
    assert scalars_again == scalars
    for name, values in columns.items():
        assert np.allclose(again[name], values, atol=1e-15)


def test_numpy_scalars_read_back(tmp_path):
    columns, scalars = short_run.read(CASES / "good.txt")
    short_run.write(tmp_path / "again.txt", columns, {name: np.float64(value) for name, value in scalars.items()})
    _, again = short_run.read(tmp_path / "again.txt")
    assert again == scalars


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "absent.txt"])
def test_bad_trace_raises(name):
    with pytest.raises(short_run.ShortRunError):
        short_run.read(CASES / name)


def test_missing_scalar_raises(tmp_path):
    text = (CASES / "good.txt").read_text().replace("#: code_share 0.75\n", "")
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(short_run.ShortRunError, match="code_share"):
        short_run.read(tmp_path / "short.txt")


def test_short_columns_raise():
    columns, scalars = short_run.read(CASES / "good.txt")
    with pytest.raises(short_run.ShortRunError):
        short_run.judge({name: values[:-1] for name, values in columns.items()}, 10, 1e-12, 121.875, 209e3, 0.75, True)
    with pytest.raises(short_run.ShortRunError):
        short_run.judge(columns, 10, 0.0, 121.875, 209e3, 0.75, True)


# ------------------------------------------------------------------------------
# Warm start into the settled state
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    boot = {"coarse": 22, "integrator": 121.90625, "gear": "low", "window": 16, "band_step": 64.0, "residue": 27}
    early = np.arange(12) % 4 < 2
    return logic_replay.replay(boot, early, tmp_path_factory.mktemp("replay"))


def test_warm_start_presets_the_residue(replayed):
    # the first edge after a warm start is discarded, so it holds the preset
    assert replayed["residue"][0] == 27
    assert replayed["integrator"][0] == int(121.90625 * 256)
    assert replayed["boot"]["fine"] == warm_start.landed_code(121.90625, 27) == 122
    assert replayed["boot"]["gear"] == 3
    assert np.all(replayed["gear"] == 3)
    # an early decision raises the integrator by low gear's 1/64 code
    assert int(replayed["integrator"][1]) - int(replayed["integrator"][0]) == 4


def test_replay_that_differs_from_the_run_raises(replayed):
    fine = np.concatenate([[replayed["boot"]["fine"]], replayed["fine"]])
    gear = np.concatenate([[3], replayed["gear"]])
    logic_replay.check_against(replayed, fine, gear)
    fine[5] += 1
    with pytest.raises(logic_replay.ReplayError, match="after edge 4"):
        logic_replay.check_against(replayed, fine, gear)


def test_residue_outside_its_range_raises():
    with pytest.raises(ValueError):
        warm_start.write_stimulus("/dev/null", residue=32)


def test_replay_can_act_on_the_first_edge(tmp_path):
    boot = {"coarse": 22, "integrator": 121.90625, "gear": "low", "window": 16, "band_step": 64.0, "residue": 27}
    found = logic_replay.replay(boot, np.ones(4, dtype=bool), tmp_path, first_edge_acts=True)
    # the pulse before the first edge carries early low, so that edge lowers the integrator
    assert int(found["integrator"][0]) == int(121.90625 * 256) - 4
    assert int(found["integrator"][1]) == int(121.90625 * 256)


# ------------------------------------------------------------------------------
# Transistor traces of the loop bench
# ------------------------------------------------------------------------------
# The warm start of these runs discards the first edge's decision, so the
# decision on the stepped phase is edge 1's.

def test_slow_trace_passes_on_its_first_acting_decision():
    result = verdict("transistor_slow.txt")
    assert result.passed, result.reasons()
    assert result.first_opposes and result.right_sign


def test_slow_trace_fails_when_the_discarded_decision_is_judged():
    columns, scalars = short_run.read(CASES / "transistor_slow.txt")
    result = short_run.judge(columns, int(scalars["cycles"]), scalars["step_ps"] * 1e-12, scalars["integrator"],
                             scalars["fine_step_khz"] * 1e3, scalars["code_share"], True)
    assert not result.first_opposes and not result.passed


def test_fast_trace_fails_on_its_drift():
    result = verdict("transistor_fast.txt")
    assert not result.passed
    assert result.early_share == 1.0
    assert result.code_offset < -1.5


def test_dithered_codes_are_judged_on_the_integrator():
    columns, scalars = short_run.read(CASES / "dithered_slow.txt")
    arguments = (10, scalars["step_ps"] * 1e-12, scalars["integrator"], scalars["fine_step_khz"] * 1e3,
                 scalars["code_share"], bool(scalars["first_edge_acts"]))
    result = short_run.judge(columns, *arguments)
    assert result.passed, result.reasons()
    assert result.moved == "integrator" and result.correction < 0

    # the same codes without the integrator read the dither as a correction
    del columns["integrator"]
    result = short_run.judge(columns, *arguments)
    assert not result.right_sign and result.correction > 0


def test_integrator_with_the_step_fails():
    columns, scalars = short_run.read(CASES / "dithered_slow.txt")
    columns["integrator"] = scalars["integrator"] + np.arange(11) / 64
    result = short_run.judge(columns, 10, 0.5e-12, scalars["integrator"], scalars["fine_step_khz"] * 1e3,
                             scalars["code_share"], bool(scalars["first_edge_acts"]))
    assert result.first_opposes and not result.right_sign and not result.passed
    assert "integrator moved" in " ".join(result.reasons())


def test_integrator_column_in_some_rows_only_raises(tmp_path):
    lines = (CASES / "dithered_slow.txt").read_text().splitlines()
    last = lines[-1].split()
    lines[-1] = " ".join(last[:-1])
    (tmp_path / "ragged.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(short_run.ShortRunError, match="every row"):
        short_run.read(tmp_path / "ragged.txt")


def test_fast_trace_on_the_anchored_fit_passes():
    result = verdict("transistor_fast_anchored.txt")
    assert result.passed, result.reasons()
    assert abs(result.code_offset) < 0.25
    assert result.first_opposes and result.right_sign
