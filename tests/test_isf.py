# ==============================================================================
# test_isf.py    Known answers of the ISF, phase-noise and jitter maths
# ==============================================================================

import math

import numpy as np
import pytest

from measure import isf
from model import noise

FREQUENCY = 4e9
PERIOD    = 1 / FREQUENCY
Q_MAX     = 0.6e-12
CHARGE    = 2e-15
TAU       = 0.6e-9
WIDTH     = 2.5e-12
TAUS      = np.geomspace(0.1e-9, 4e-9, 60)
TAUS      = np.sort(np.append(TAUS, TAU))


# ------------------------------------------------------------------------------
# Synthetic oscillator
# ------------------------------------------------------------------------------

def grid(points=32):
    return 2 * math.pi * np.arange(points) / points


def oscillator(gamma, tail=lambda theta: 0.0 * theta, kicks=20, spacing=2.55, start=16.013):
    """Reference and kicked zero crossings of an oscillator with a known ISF.

    Each kick's phase settles as one exponential of TAU towards Gamma *
    CHARGE / Q_MAX, from tail * CHARGE / Q_MAX below it.
    """
    cycles = int(start + kicks * spacing + 4)
    rises = np.arange(cycles) * PERIOD
    reference = np.sort(np.concatenate([rises, rises + PERIOD / 2]))
    times = (start + np.arange(kicks) * spacing) * PERIOD
    theta = 2 * math.pi * np.mod(times / PERIOD, 1.0)
    steps = gamma(theta) * CHARGE / Q_MAX
    tails = tail(theta) * CHARGE / Q_MAX
    phase = np.zeros_like(reference)
    for kick, step, size in zip(times, steps, tails):
        after = reference - kick
        phase += np.where(after > 0, step - size * np.exp(-np.clip(after, 0, None) / TAU), 0.0)
    kicked = reference - phase / (2 * math.pi * FREQUENCY)
    return rises, reference, kicked, times, theta


def recovered(gamma, tail=lambda theta: 0.0 * theta, q_max=Q_MAX, charge=CHARGE):
    rises, reference, kicked, times, theta = oscillator(gamma, tail)
    phases = isf.crossing_phases(reference, kicked, FREQUENCY)
    steps, tau, residual = isf.kick_steps(reference, phases, times, TAUS, WIDTH, 0.25 * PERIOD)
    return theta, isf.gamma_samples(steps, charge, q_max), tau, residual, isf.kick_phases(rises, times)


# ------------------------------------------------------------------------------
# ISF from crossings
# ------------------------------------------------------------------------------

def test_sine_isf_from_kicks():
    theta, gamma, tau, residual, phases = recovered(np.cos, lambda theta: 0.2 * np.sin(theta))
    np.testing.assert_allclose(phases, theta, atol=1e-9)
    np.testing.assert_allclose(gamma, np.cos(theta), atol=1e-6)
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert residual < 1e-9

    values = isf.uniform(theta, gamma, 32, largest_gap=3 * 2 * math.pi / 20)
    assert isf.gamma_rms(values) ** 2 == pytest.approx(0.5, rel=0.02)
    assert isf.gamma_dc(values) == pytest.approx(0.0, abs=0.005)


def test_offset_isf_gives_its_dc_term():
    theta, gamma, _, _, _ = recovered(lambda theta: 0.3 + np.cos(theta))
    values = isf.uniform(theta, gamma, 32)
    assert isf.gamma_dc(values) == pytest.approx(0.3, abs=0.005)
    assert isf.gamma_rms(values) ** 2 == pytest.approx(0.09 + 0.5, rel=0.02)


@pytest.mark.parametrize("q_max, charge", [(2 * Q_MAX, CHARGE), (Q_MAX, CHARGE / 2)])
def test_factor_of_two_in_q_max_or_charge_is_seen(q_max, charge):
    theta, gamma, _, _, _ = recovered(np.cos, q_max=q_max, charge=charge)
    np.testing.assert_allclose(gamma, 2 * np.cos(theta), atol=1e-6)
    assert not np.allclose(gamma, np.cos(theta), atol=0.01)


def test_early_crossings_are_a_phase_advance():
    reference = PERIOD * np.arange(10) / 2
    assert np.all(isf.crossing_phases(reference, reference - 1e-15, FREQUENCY) > 0)
    assert np.all(isf.crossing_phases(reference, reference + 1e-15, FREQUENCY) < 0)
    assert isf.crossing_phases(reference, reference - 1e-15, FREQUENCY)[0] == \
        pytest.approx(2 * math.pi * FREQUENCY * 1e-15, rel=1e-6)


def test_kick_phase_counts_from_the_rise_before():
    rises = PERIOD * np.arange(5)
    assert isf.kick_phases(rises, [1.25 * PERIOD, 3.5 * PERIOD]) == pytest.approx([math.pi / 2, math.pi])


@pytest.mark.parametrize("case, message", [
    ("short", "short or lost its phase"),
    ("nan", "NaN or infinite"),
    ("order", "do not increase"),
    ("slipped", "quarter period"),
])
def test_bad_crossing_lists_fail(case, message):
    _, reference, kicked, _, _ = oscillator(np.cos)
    if case == "short":
        kicked = kicked[:-3]
    elif case == "nan":
        kicked = kicked.copy()
        kicked[40] = np.nan
    elif case == "order":
        kicked = kicked.copy()
        kicked[40], kicked[41] = kicked[41], kicked[40]
    elif case == "slipped":
        kicked = np.append(kicked[1:], kicked[-1] + PERIOD / 2)
    with pytest.raises(ValueError, match=message):
        isf.crossing_phases(reference, kicked, FREQUENCY)


def test_kicks_outside_the_crossings_fail():
    _, reference, kicked, times, _ = oscillator(np.cos)
    phases = isf.crossing_phases(reference, kicked, FREQUENCY)
    with pytest.raises(ValueError, match="do not span the kicks"):
        isf.kick_steps(reference[:100], phases[:100], times, TAUS, WIDTH, 0.25 * PERIOD)


def test_sparse_or_bunched_samples_fail():
    with pytest.raises(ValueError, match="at least"):
        isf.uniform(grid(4), np.ones(4), 32)
    with pytest.raises(ValueError, match="gap"):
        isf.uniform(np.linspace(0, 1, 10), np.ones(10), 32, largest_gap=1.0)
    with pytest.raises(ValueError, match="NaN"):
        isf.gamma_rms(np.array([1.0, np.nan, 0.0, 1.0]))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_white_noise_on_a_sine_isf():
    density = 6.6e-23
    power = isf.effective_power(np.cos(grid()), np.full((1, 32), density), [np.full(32, density)])
    assert power[0] == pytest.approx(0.5 * density, rel=1e-12)
    linear = isf.phase_noise(power, Q_MAX, [1e6])
    expected = 0.5 * density / (2 * Q_MAX ** 2 * (2 * math.pi * 1e6) ** 2)
    assert linear[0] == pytest.approx(expected, rel=1e-12)
    assert isf.dbc(linear)[0] == pytest.approx(10 * math.log10(expected), abs=1e-9)


def test_bands_split_the_power_by_harmonic():
    gamma = 0.3 + np.cos(grid()) + 0.2 * np.cos(3 * grid())
    low, first, second, higher = 4.0, 1.0, 7.0, 0.5
    power = isf.effective_power(gamma, np.full((1, 32), low),
                                [np.full(32, first), np.full(32, second), np.full(32, higher)])
    assert power[0] == pytest.approx(0.09 * low + 0.5 * first + 0.02 * higher, rel=1e-9)

    # with one density everywhere the split adds back to mean(Gamma^2)
    same = isf.effective_power(gamma, np.full((1, 32), 2.0), [np.full(32, 2.0)] * 3)
    assert same[0] == pytest.approx(2.0 * np.mean(gamma ** 2), rel=1e-9)


def test_signs_move_a_steered_source_to_the_dc_term():
    gamma = np.cos(grid() + 0.01)
    signs = np.where(np.cos(grid() + 0.01) >= 0, 1.0, -1.0)
    power = isf.effective_power(gamma, np.full((1, 32), 1.0), [np.zeros(32)], signs)
    assert power[0] == pytest.approx(np.mean(np.abs(gamma)) ** 2, rel=1e-9)
    assert power[0] == pytest.approx((2 / math.pi) ** 2, rel=0.01)
    plain = isf.effective_power(gamma, np.full((1, 32), 1.0), [np.zeros(32)])
    assert plain[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("low, bands, signs, message", [
    (-np.ones((1, 32)), [np.ones(32)], None, "negative"),
    (np.ones((1, 16)), [np.ones(32)], None, "grid"),
    (np.ones((1, 32)), [], None, "carrier band"),
    (np.ones((1, 32)), [np.ones(32)], np.zeros(32), "signs"),
])
def test_bad_densities_fail(low, bands, signs, message):
    with pytest.raises(ValueError, match=message):
        isf.effective_power(np.cos(grid()), low, bands, signs)


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def test_jitter_of_a_minus_20_db_a_decade_floor():
    frequency = np.logspace(4, 8, 41)
    level = 10 ** (-110 / 10)
    density = isf.time_density(level * (1e6 / frequency) ** 2, 4e9)
    low, high = 10e3, 62.5e6
    expected = math.sqrt(2 * level * 1e12 * (1 / low - 1 / high)) / (2 * math.pi * 4e9)
    assert isf.rms_jitter(frequency, density, low, high) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.7793e-12, rel=1e-4)


@pytest.mark.parametrize("slope", [0.0, -1.0, -3.0])
def test_power_laws_integrate_exactly(slope):
    frequency = np.logspace(4, 8, 9)
    density = 1e-30 * (frequency / 1e6) ** slope
    exact = {0.0: 1e-30 * (5e7 - 2e4),
             -1.0: 1e-30 * 1e6 * math.log(5e7 / 2e4),
             -3.0: 1e-30 * 1e18 / 2 * (1 / 2e4 ** 2 - 1 / 5e7 ** 2)}[slope]
    assert isf.integrate(frequency, density, 2e4, 5e7) == pytest.approx(exact, rel=1e-9)


@pytest.mark.parametrize("frequency, density, low, high, message", [
    ([1e4, 1e5, 1e6], [1.0, 1.0], 1e4, 1e6, "densities"),
    ([1e4, 1e5, 1e6], [1.0, np.inf, 1.0], 1e4, 1e6, "positive and finite"),
    ([1e4, 1e5, 1e6], [1.0, 1.0, 1.0], 1e3, 1e6, "not inside"),
    ([1e4, 1e4, 1e6], [1.0, 1.0, 1.0], 1e4, 1e6, "do not increase"),
])
def test_bad_jitter_inputs_fail(frequency, density, low, high, message):
    with pytest.raises(ValueError, match=message):
        isf.rms_jitter(frequency, density, low, high)


@pytest.mark.parametrize("contributions, name", [
    ({"tail": 2.0, "pair": 5.0}, "pair"), ({"pair": 5.0, "tail": 2.0}, "pair"),
    ({"tail": -100.0, "pair": -110.0}, "tail"), ({"pair": -110.0, "tail": -100.0}, "tail"),
])
def test_dominant_source_in_both_orders(contributions, name):
    assert isf.dominant(contributions) == name


def test_dominant_needs_finite_values():
    with pytest.raises(ValueError):
        isf.dominant({"pair": math.nan, "tail": 1.0})
    with pytest.raises(ValueError):
        isf.dominant({})


# ------------------------------------------------------------------------------
# Noise runs and loop transfer
# ------------------------------------------------------------------------------

def write_noise(path, names, rows, plot="Noise Spectral Density Curves", cut=0):
    header = ["Title: synthetic", "Date: none", f"Plotname: {plot}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xr1.nr1", "onoise_n.xr1.nr1_body 1/f noise",
         "onoise_n.xr1.nr1_body thermal noise", "onoise_r2", "onoise_r2_thermal", "onoise_spectrum"]
ROWS = [[1e4, 9.0, 3.0, 2.0, 1.0, 1.0, 1.0, 4.0], [1e5, 9.0, 1.5, 0.5, 1.0, 1.0, 1.0, 2.5]]


def test_noise_plot_with_spaced_names(tmp_path):
    frequency, vectors = noise.read_noise(write_noise(tmp_path / "n.raw", NAMES, ROWS))
    np.testing.assert_array_equal(frequency, [1e4, 1e5])
    assert "onoise_n.xr1.nr1_body 1/f noise" in vectors
    totals = noise.device_totals(vectors)
    assert sorted(totals) == ["n.xr1.nr1", "r2"]
    np.testing.assert_array_equal(totals["n.xr1.nr1"], [3.0, 1.5])


@pytest.mark.parametrize("case, message", [
    ("truncated", "truncated"), ("plot", "not a noise spectrum"), ("sum", "do not add up"),
])
def test_bad_noise_plots_fail(tmp_path, case, message):
    rows = [list(row) for row in ROWS]
    if case == "sum":
        rows[1][7] = 9.0
    path = write_noise(tmp_path / "n.raw", NAMES, rows, plot="Integrated Noise" if case == "plot" else
                       "Noise Spectral Density Curves", cut=8 if case == "truncated" else 0)
    with pytest.raises(noise.NoiseError, match=message):
        noise.device_totals(noise.read_noise(path)[1])


@pytest.mark.parametrize("device, group", [
    ("q.xdco.xcore.xq1.qnpn13g2", "pair"), ("n.xdco.xcore.xrsp.nr1", "stoppers"),
    ("n.xdco.xcore.xrbp.nr1", "base"), ("n.xdco.xdac.xmout.nsg13_hv_pmos", "tail"),
    ("q.xdco.xcore.xqt2.qnpn13g2", "tail"), ("n.xbias.xm3.nsg13_hv_pmos", "tail"),
    ("r.xdco.xcoil.rpp", "tank"), ("rdrv_c0", "loads"),
])
def test_device_groups(device, group):
    assert noise.group_of(device) == group


def test_unknown_device_fails():
    with pytest.raises(noise.NoiseError, match="no noise group"):
        noise.group_of("q.xdco.xcore.xqspare.qnpn13g2")
    with pytest.raises(noise.NoiseError, match="no noise group"):
        noise.group_of("r.xnokit.r1")


def test_steered_sources_are_the_tail_and_its_bias():
    assert noise.steered("q.xdco.xcore.xqt1.qnpn13g2")
    assert noise.steered("n.xbias.xm3.nsg13_hv_pmos")
    assert noise.steered("n.xdco.xcore.xrtop.nr1")
    assert not noise.steered("n.xdco.xcore.xrsp.nr1")
    assert not noise.steered("q.xdco.xcore.xq1.qnpn13g2")


def test_loop_gain_is_fitted_back():
    kp, ki = 5 / 32, 1 / 64
    tones = np.array([0.25, 0.5, 1, 2, 3, 4, 6, 8, 12]) * 1e6
    magnitude = np.abs(noise.transfer(tones, 0.4, kp, ki))
    gain, miss = noise.fit_transfer(tones, magnitude, kp, ki)
    assert gain == pytest.approx(0.4, rel=0.03)
    assert miss < 0.01
    assert abs(noise.transfer([1e3], 0.4, kp, ki)[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(noise.transfer([60e6], 0.4, kp, ki)[0]) < 0.2


def test_garbled_transfer_fails():
    with pytest.raises(noise.NoiseError, match="NaN"):
        noise.fit_transfer([1e6, 2e6, 3e6], [1.0, np.nan, 0.5], 5 / 32, 1 / 64)
    with pytest.raises(noise.NoiseError, match="at least 3"):
        noise.fit_transfer([1e6], [1.0], 5 / 32, 1 / 64)
