# ==============================================================================
# test_model.py    Known answers of the edge-by-edge loop model
# ==============================================================================

import json
import math
import shutil

import numpy as np
import pytest

from model import blocks, compare, harness, loop
from model.parameters import T_REF, Parameters, ParameterError, Tuning
from model.plant import Plant, decide, unary_mask_of

F_DCO = 4.0e9
FINE_STEP = 200e3
COARSE_STEP = 13e6


def tuning(fine_scale=1.0):
    """A bank whose 1/f^2 steps give 200 kHz and 13 MHz at 4.0 GHz, coarse 24, fine 128."""
    fine_weight = 2 * FINE_STEP / F_DCO ** 3 * fine_scale
    coarse_weight = 2 * COARSE_STEP / F_DCO ** 3
    base = 1 / F_DCO ** 2 - 24 * coarse_weight - 128 * fine_weight / fine_scale
    return Tuning(base=base,
                  coarse_weights=[coarse_weight * (1 << bit) for bit in range(6)],
                  binary_weights=[fine_weight * (1 << bit) for bit in range(4)],
                  unary_weights=[16 * fine_weight] * 15).check()


def parameters(**changes):
    values = dict(tuning=tuning(), fb_count=31, fb_delay_s=160e-12, tap_count=6, tap_delay_s=190e-12,
                  offset_s=0.0, hysteresis_s=0.0, metastable_s=0.0, ref_jitter_s=0.0)
    values.update(changes)
    return Parameters(**values).check()


def fixed(frequency):
    """A tank at one frequency whatever the codes, for known edge times."""
    tiny = 1e-40
    flat = Tuning(base=1 / frequency ** 2, coarse_weights=[tiny] * 6,
                  binary_weights=[tiny * (1 << bit) for bit in range(4)], unary_weights=[tiny] * 15)
    return parameters(tuning=flat)


# ------------------------------------------------------------------------------
# Tank equation
# ------------------------------------------------------------------------------

def test_frequency_follows_the_inverse_square_sum():
    bank = tuning()
    assert bank.frequency(24, 128) == pytest.approx(F_DCO, rel=1e-12)
    base, coarse_w, binary_w, unary_w = bank.arrays()
    expected = 1 / math.sqrt(base + coarse_w[0] + coarse_w[3] + binary_w[1] + unary_w[:5].sum())
    assert bank.frequency(9, 5 * 16 + 2) == pytest.approx(expected, rel=1e-12)
    assert bank.fine_step(24) == pytest.approx(FINE_STEP, rel=0.02)


def test_unary_lines_form_a_thermometer():
    assert unary_mask_of(0) == 0
    assert unary_mask_of(15) == 0
    assert unary_mask_of(16) == 0b1
    assert unary_mask_of(255) == 0x7FFF


def test_bank_scale_moves_only_the_banks():
    bank = tuning()
    wide = Tuning(**{**bank.__dict__, "bank_scale": 1.1})
    assert wide.frequency(0, 0) == pytest.approx(bank.frequency(0, 0), rel=1e-12)
    assert wide.frequency(24, 128) < bank.frequency(24, 128)


# ------------------------------------------------------------------------------
# Dividers at a fixed period
# ------------------------------------------------------------------------------

def test_fixed_period_gives_known_fb_and_tap_edges():
    p = fixed(F_DCO)
    plant = Plant(p, start_phase=0.3)
    period = 1 / F_DCO
    codes = (0, 0, 0)

    # enable at cycle 0, release the dividers at cycle 4
    fb, taps = [], []
    for cycle in range(12):
        edge = cycle * T_REF
        plant.advance(edge, codes, dco_en=1, div_rst=int(cycle < 4))
        fb += plant.fb_edges
        plant.fb_edges = []
        taps += plant.take_taps(edge + T_REF)
    start = p.logic_delay_s + p.dco_start_s + 0.3 * T_REF
    release = 4 * T_REF + p.logic_delay_s
    counted = math.floor((release - start) / period)
    first_fb = start + (counted + p.fb_count) * period + p.fb_delay_s
    first_tap = start + (counted + p.tap_count) * period + p.tap_delay_s

    assert fb[0] == pytest.approx(first_fb, abs=1e-15)
    assert np.allclose(np.diff(fb), 32 * period, atol=1e-15)
    assert taps[0] == pytest.approx(first_tap, abs=1e-15)
    assert np.allclose(np.diff(taps), 8 * period, atol=1e-15)


def test_preset_places_the_first_fb_edge():
    p = fixed(F_DCO)
    plant = Plant(p)
    plant.preset(0.0, (0, 0, 0), 50e-12)
    early, error = plant.detect(0.0)
    assert error == pytest.approx(50e-12, abs=1e-16)
    assert not early
    plant.advance(0.0, (0, 0, 0), 1, 0)
    early, error = plant.detect(T_REF)
    assert error == pytest.approx(50e-12, abs=1e-15)


def test_frequency_step_moves_the_next_edge():
    # 200 kHz faster for one ref cycle pulls the fb edge in by 8 ns x 200k / 4G = 0.4 ps.
    p = parameters(logic_delay_s=0.0)
    plant = Plant(p)
    bank = p.tuning
    codes = (24, 0, unary_mask_of(128))
    plant.preset(0.0, codes, 0.0)
    plant.advance(0.0, (24, 15, unary_mask_of(112)), 1, 0)
    _, error = plant.detect(T_REF)
    before, after = bank.frequency(24, 128), bank.frequency(24, 127)
    expected = (32 - before * p.fb_delay_s) / after + p.fb_delay_s - T_REF
    assert error == pytest.approx(expected, rel=1e-6)
    assert error == pytest.approx(-0.4e-12, rel=0.05)


def test_code_switching_at_two_ns_gives_three_quarters_of_its_step():
    # The SDC lets the codes land 2 ns into the 8 ns period: a one-code step
    # then moves the next fb edge by 6/8 of what it moves when it acts at once.
    codes, stepped = (24, 0, unary_mask_of(128)), (24, 15, unary_mask_of(112))
    errors = {}
    for delay in (0.0, 2e-9):
        plant = Plant(parameters(logic_delay_s=delay, fb_delay_s=0.0))
        plant.preset(0.0, codes, 0.0)
        plant.advance(0.0, stepped, 1, 0)
        errors[delay] = plant.detect(T_REF)[1]
    bank = parameters().tuning
    before, after = bank.frequency(24, 128), bank.frequency(24, 127)
    assert errors[2e-9] == pytest.approx((T_REF - 2e-9) * (before / after - 1), rel=1e-6)
    assert errors[2e-9] == pytest.approx(0.75 * errors[0.0], rel=1e-6)
    assert errors[2e-9] == pytest.approx(-0.3e-12, rel=0.05)


def test_code_switching_at_two_ns_keeps_the_edges_before_it():
    # An fb edge 1 ns after the ref edge comes before a 2 ns switch, so the old code times it.
    codes, stepped = (24, 0, unary_mask_of(128)), (24, 15, unary_mask_of(112))
    plant = Plant(parameters(logic_delay_s=2e-9, fb_delay_s=0.0))
    plant.preset(0.0, codes, 1e-9)
    plant.advance(0.0, stepped, 1, 0)
    assert plant.detect(0.0)[1] == pytest.approx(1e-9, abs=1e-16)
    plant.advance(T_REF, stepped, 1, 0)
    bank = parameters().tuning
    before, after = bank.frequency(24, 128), bank.frequency(24, 127)
    # the next edge: 32 cycles from 1 ns, the first 1 ns of them at the old code
    expected = 2e-9 + (32 - before * 1e-9) / after - T_REF
    assert plant.detect(T_REF)[1] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("delay", [-1e-12, T_REF, 9e-9])
def test_logic_delay_beyond_one_period_is_refused(delay):
    with pytest.raises(ParameterError, match="logic delay"):
        parameters(logic_delay_s=delay)


def test_fast_gate_settling_acts_as_a_later_switch():
    # A share a settling with tau much shorter than the ref period costs a x tau of the new frequency.
    codes, stepped = (24, 0, unary_mask_of(128)), (24, 0, unary_mask_of(112))
    errors = []
    for changes in (dict(logic_delay_s=0.0, fine_settle_share=0.5, fine_settle_s=0.2e-9),
                    dict(logic_delay_s=0.1e-9)):
        plant = Plant(parameters(**changes))
        plant.preset(0.0, codes, 0.0)
        plant.advance(0.0, stepped, 1, 0)
        errors.append(plant.detect(T_REF)[1])
    assert errors[0] == pytest.approx(errors[1], abs=1e-17)


def test_slow_gate_settling_carries_into_the_next_cycle():
    codes, stepped = (24, 0, unary_mask_of(128)), (24, 0, unary_mask_of(112))
    settled, lagging = Plant(parameters(logic_delay_s=0.0)), \
        Plant(parameters(logic_delay_s=0.0, fine_settle_share=0.4, fine_settle_s=8e-9))
    gaps = []
    for plant in (settled, lagging):
        plant.preset(0.0, codes, 0.0)
        plant.advance(0.0, stepped, 1, 0)
        plant.advance(T_REF, stepped, 1, 0)
    for cycle in (1, 2):
        for plant in (settled, lagging):
            plant.fb_edges = [edge for edge in plant.fb_edges if edge > (cycle - 0.5) * T_REF]
        gaps.append(lagging.fb_edges[0] - settled.fb_edges[0])

    # The faster code's edges come later by the share of its gain that the deficit still holds back.
    step = 16 * FINE_STEP / F_DCO ** 2
    assert gaps[0] == pytest.approx(0.4 * 8e-9 * (1 - math.exp(-1)) * step * F_DCO, rel=0.02)
    assert gaps[1] == pytest.approx(0.4 * 8e-9 * (1 - math.exp(-2)) * step * F_DCO, rel=0.02)


def test_detector_offset_and_hysteresis():
    offset, hysteresis = -5e-12, 2e-12

    # after a late decision the flip comes at offset - hysteresis / 2
    assert decide(-6.1e-12, False, offset, hysteresis, 0.0, 0.0)
    assert not decide(-5.9e-12, False, offset, hysteresis, 0.0, 0.0)

    # after an early one at offset + hysteresis / 2
    assert decide(-4.1e-12, True, offset, hysteresis, 0.0, 0.0)
    assert not decide(-3.9e-12, True, offset, hysteresis, 0.0, 0.0)

    # inside the metastable band the coin decides
    assert decide(-5e-12, False, offset, 0.0, 1e-12, 0.2)
    assert not decide(-5e-12, False, offset, 0.0, 1e-12, 0.7)


# ------------------------------------------------------------------------------
# Garbled or missing measurements
# ------------------------------------------------------------------------------

def measured_points(bank):
    points = blocks.COARSE_POINTS + blocks.FINE_POINTS + blocks.CHECK_POINTS
    return {point: bank.frequency(*point) for point in points}


def test_fit_recovers_the_table():
    bank = tuning()
    fitted, miss, _ = blocks.fit_table(measured_points(bank))
    assert miss < 1e3
    for point in [(24, 128), (0, 0), (63, 255), (17, 77)]:
        assert fitted.frequency(*point) == pytest.approx(bank.frequency(*point), rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "nan", "megahertz", "reversed", "check"])
def test_garbled_table_fails(damage):
    points = measured_points(tuning())
    if damage == "missing":
        del points[(0, 15)]
    elif damage == "nan":
        points[(4, 128)] = float("nan")
    elif damage == "megahertz":
        points[(0, 255)] /= 1e3
    elif damage == "check":
        points[(63, 0)] += 50e6
    else:
        points[(0, 16)], points[(0, 0)] = points[(0, 0)], points[(0, 16)]
    with pytest.raises(ParameterError):
        blocks.fit_table(points)


def test_garbled_parameter_file_fails(tmp_path):
    good = tmp_path / "good.json"
    parameters().save(good)
    assert Parameters.load(good).fb_count == 31

    data = json.loads(good.read_text())
    del data["offset_s"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(broken)

    data = json.loads(good.read_text())
    data["tuning"]["unary_weights"] = data["tuning"]["unary_weights"][:14]
    broken.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(broken)

    broken.write_text("{ not json")
    with pytest.raises(ParameterError):
        Parameters.load(broken)


def test_missing_ramp_figure_fails(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "ramp.sp"
    deck.write_text("ramp deck that prints one figure of four\n"
                    "r1 a 0 1k\nv1 a 0 1\n.control\nop\necho offset_ps = -5.0\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setattr(blocks, "RAMP_DECK", deck)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    with pytest.raises(blocks.BlockError, match="flip_up_ps"):
        blocks.measure_detector(tmp_path)


def test_missing_ramp_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "RAMP_DECK", tmp_path / "absent.sp")
    with pytest.raises(blocks.BlockError, match="missing"):
        blocks.measure_detector(tmp_path)


def test_settling_fit_recovers_dead_time_and_exponential():
    times = np.arange(0.5e-9, 22e-9, 0.25e-9)
    dead, amplitude, settle = blocks.settling_fit(times, 0.29e-9 + 0.1e-9 * (1 - np.exp(-times / 4.6e-9)))
    assert dead == pytest.approx(0.29e-9, rel=0.01)
    assert amplitude == pytest.approx(0.1e-9, rel=0.02)
    assert settle == pytest.approx(4.6e-9, rel=0.02)


def test_local_step_keeps_the_frequency_at_the_codes():
    bank = tuning()
    local, ratio = blocks.localised(bank, 24, 128, 1.1 * FINE_STEP)
    assert local.frequency(24, 128) == pytest.approx(bank.frequency(24, 128), rel=1e-9)
    assert (local.frequency(24, 120) - local.frequency(24, 136)) / 16 == pytest.approx(1.1 * FINE_STEP, rel=0.01)
    assert ratio == pytest.approx(1.1, rel=0.01)


def amplitude_runs(mid, step, power, runs):
    """Runs of blocks.amplitude_run from A = (mid + step (code - 32)) (f / 4 GHz)^power."""
    return [{"code": code, "frequency_hz": frequency,
             "amplitude_v": (mid + step * (code - 32)) * (frequency / F_DCO) ** power}
            for code, frequency in runs]


@pytest.mark.parametrize("band_hz, other_hz", [(4.01e9, 3.709e9), (3.99e9, 4.36e9)])
def test_amplitude_levels_recover_step_and_power(band_hz, other_hz):
    band = amplitude_runs(0.27, 0.006, 2.9, [(44, band_hz), (40, band_hz)])
    other = amplitude_runs(0.27, 0.006, 2.9, [(40, other_hz)])[0]
    levels = blocks.amplitude_levels(band, 40, other)
    assert levels["amp_power"] == pytest.approx(2.9, rel=1e-9)
    assert levels["amp_step_v"] == pytest.approx(0.006, rel=1e-9)
    assert levels["amp_mid_v"] == pytest.approx(0.27, rel=1e-9)


def test_amplitude_levels_need_two_codes_and_two_frequencies():
    band = amplitude_runs(0.27, 0.006, 2.9, [(40, 4.0e9)])
    with pytest.raises(blocks.BlockError, match="two are needed"):
        blocks.amplitude_levels(band, 40, amplitude_runs(0.27, 0.006, 2.9, [(40, 3.7e9)])[0])
    band = amplitude_runs(0.27, 0.006, 2.9, [(40, 4.0e9), (36, 4.0e9)])
    with pytest.raises(blocks.BlockError, match="too close"):
        blocks.amplitude_levels(band, 40, amplitude_runs(0.27, 0.006, 2.9, [(40, 4.02e9)])[0])
    with pytest.raises(blocks.BlockError, match="no band run"):
        blocks.amplitude_levels(band, 38, amplitude_runs(0.27, 0.006, 2.9, [(38, 3.7e9)])[0])


def test_slew_and_first_zero():
    slew, zero = compare.slew_and_zero([30e-12, 22e-12, 14e-12, 6e-12, -2e-12, 3e-12])
    assert zero == 4
    assert slew == pytest.approx(-8e-12)
    assert compare.slew_and_zero([30e-12, 20e-12, 10e-12])[1] == -1


def test_divider_without_tank_rise_fails():
    with pytest.raises(blocks.BlockError):
        blocks.count_and_delay(np.array([0.1e-9, 0.35e-9]), 1e-9, 2e-9)


# ------------------------------------------------------------------------------
# Loop around the RTL
# ------------------------------------------------------------------------------

def test_bandwidth_of_a_lowpass_only():
    frequency = np.array([0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6])
    first_order = 1 / np.sqrt(1 + (frequency / 2e6) ** 2)
    assert loop.bandwidth(frequency, first_order) == pytest.approx(2e6, rel=0.1)
    with pytest.raises(loop.ShapeError):
        loop.bandwidth(frequency, first_order * 1.7)
    with pytest.raises(loop.ShapeError):
        loop.bandwidth(frequency, np.array([1.0, 1.0, 0.6, 1.2, 0.3, 0.1]))
    with pytest.raises(loop.ShapeError):
        loop.bandwidth(frequency, np.ones(6))
    with pytest.raises(loop.ShapeError):
        loop.bandwidth(frequency, np.array([1.0, 1.0, 3.1, 1.9, 0.3, 0.1]))


def test_twice_the_fine_step_doubles_the_bandwidth(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    modulation = loop.tones()
    jobs = []
    for scale in (1.0, 2.0):
        p = parameters(tuning=tuning(scale))
        jobs.append(harness.modulated(loop.low_gear_jobs(p, 0.5e-12, loop.TRANSFER_CYCLES + loop.SETTLE_CYCLES,
                                                         seed=7), modulation))
    nominal, doubled = harness.simulate(jobs, tmp_path)
    single = loop.bandwidth(*loop.jitter_transfer(nominal, modulation))
    double = loop.bandwidth(*loop.jitter_transfer(doubled, modulation))
    assert 1.6 < double / single < 2.4, (single, double)


def test_twice_the_dco_gain_moves_the_step_response(tmp_path):
    start = dict(coarse=24, integrator=128.0, gear="high", phase_error=50e-12, cycles=48)
    nominal = compare.warm_start_response(parameters(), folder=tmp_path / "nominal", **start)
    again = compare.warm_start_response(parameters(), folder=tmp_path / "again", **start)
    doubled = compare.warm_start_response(parameters(tuning=tuning(2.0)), folder=tmp_path / "doubled", **start)

    assert nominal[0] == pytest.approx(50e-12, abs=1e-15)
    assert compare.gap_pct(again, nominal) == 0.0
    assert compare.gap_pct(doubled, nominal) > 20.0


def test_cold_start_locks_within_the_run(tmp_path):
    job = harness.stop_after_lock(harness.cold_start(parameters(), loop.LOCK_RUN_CYCLES, 0.25), 4)
    trace, = harness.simulate([job], tmp_path)
    lock_time = harness.lock_time(trace, harness.RESET_RELEASE)
    assert math.isfinite(lock_time) and lock_time < 30e-6
    assert not np.any(trace["cal_fail"] == 1)
    last = int(np.count_nonzero(trace["time"] > 0)) - 1
    reached = tuning().frequency(int(trace["coarse"][last]), int(trace["fine"][last]))
    assert abs(reached - F_DCO) < 4 * FINE_STEP
    assert abs(trace["error"][last]) < 20e-12
