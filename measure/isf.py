# ==============================================================================
# isf.py    impulse sensitivity, phase noise and jitter integrals
# ==============================================================================

import math

import numpy as np

MINIMUM_KICKS = 8


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def check_times(times, name, least=2):
    """Return times as a float array, or raise ValueError on a bad list."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{name} must be a 1-D list of times, got shape {times.shape}")
    if len(times) < least:
        raise ValueError(f"{name} holds {len(times)} times, at least {least} are needed")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} holds NaN or infinite times")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} times do not increase")
    return times


def check_positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} is {value!r}, must be a positive number")
    return value


def check_grid(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim < 1 or values.shape[-1] < 4:
        raise ValueError(f"{name} needs at least 4 points a period, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


# ------------------------------------------------------------------------------
# ISF from crossing times
# ------------------------------------------------------------------------------

def kick_phases(reference, kicks):
    """Phase (0 to 2 pi) of each kick after the rising crossing before it in the reference."""
    reference = check_times(reference, "reference rises")
    kicks = check_times(kicks, "kick times", least=1)
    if kicks[0] <= reference[0] or kicks[-1] >= reference[-1]:
        raise ValueError("a kick lies outside the reference rises")
    after = np.searchsorted(reference, kicks, side="right")
    start, stop = reference[after - 1], reference[after]
    return 2 * math.pi * (kicks - start) / (stop - start)


def crossing_phases(reference, kicked, frequency):
    """Phase of each kicked crossing against its reference crossing, positive where it comes early."""
    reference = check_times(reference, "reference crossings")
    kicked = check_times(kicked, "kicked crossings")
    frequency = check_positive(frequency, "frequency")
    if len(kicked) != len(reference):
        raise ValueError(f"{len(kicked)} kicked and {len(reference)} reference crossings, so a run is "
                         f"short or lost its phase")
    shift = kicked - reference
    if np.any(np.abs(shift) > 0.25 / frequency):
        index = int(np.argmax(np.abs(shift) > 0.25 / frequency))
        raise ValueError(f"kicked crossing {index} is more than a quarter period from the reference")
    return -2 * math.pi * frequency * shift


def step_model(times, kicks, tau, width, guard):
    """Columns of the fit: a constant, then a step and a decaying tail for each kick.

    Crossings from the start of a kick of the given width to guard after its
    centre are marked to be left out.
    """
    columns = [np.ones_like(times)]
    keep = np.ones(len(times), dtype=bool)
    for kick in kicks:
        after = times - kick
        keep &= ~((after >= -width / 2) & (after < guard))
        columns.append((after > 0).astype(float))
        columns.append(np.where(after > 0, -np.exp(-np.clip(after, 0, None) / tau), 0.0))
    return np.column_stack(columns), keep


def kick_steps(times, phases, kicks, taus, width, guard):
    """Settled phase step of each kick, from the phase at every crossing.

    The phase after each kick is taken to settle as one exponential, whose time
    constant (the amplitude's) is common to all kicks and chosen from taus by
    least squares. Kicks may then follow each other before the last one has
    settled. Crossings during a kick and within guard after its centre are
    left out. Returns the steps, the time constant and the rms residual.
    """
    times = check_times(times, "crossing times")
    phases = np.asarray(phases, dtype=float)
    kicks = check_times(kicks, "kick times", least=1)
    if phases.shape != times.shape or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be finite, one a crossing")
    if kicks[0] <= times[0] or kicks[-1] >= times[-1]:
        raise ValueError("the crossings do not span the kicks")

    best = None
    for tau in np.asarray(taus, dtype=float):
        matrix, keep = step_model(times, kicks, tau, width, guard)
        if keep.sum() < matrix.shape[1] + 2:
            raise ValueError(f"{keep.sum()} crossings for {matrix.shape[1]} unknowns")
        solution, *_ = np.linalg.lstsq(matrix[keep], phases[keep], rcond=None)
        residual = float(np.sqrt(np.mean((phases[keep] - matrix[keep] @ solution) ** 2)))
        if best is None or residual < best[2]:
            best = (solution[1::2].copy(), float(tau), residual)
    return best


def gamma_samples(steps, charge, q_max):
    """Gamma = delta phi * q_max / delta q for each kick."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or not np.all(np.isfinite(steps)):
        raise ValueError("phase steps must be a 1-D list of finite values")
    return steps * check_positive(q_max, "q_max") / check_positive(charge, "kick charge")


def uniform(phases, values, points, largest_gap=None):
    """Periodic linear interpolation of samples at any phases onto a uniform grid of points."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape[-1:]:
        raise ValueError(f"phases {phases.shape} and values {values.shape} do not match")
    if len(phases) < MINIMUM_KICKS:
        raise ValueError(f"{len(phases)} samples of a period, at least {MINIMUM_KICKS} are needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases or values hold NaN or infinite entries")

    wrapped = np.mod(phases, 2 * math.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[..., order]
    gaps = np.diff(np.append(wrapped, wrapped[0] + 2 * math.pi))
    if np.any(gaps <= 0):
        raise ValueError("two samples fall on one phase")
    if largest_gap is not None and np.max(gaps) > largest_gap:
        raise ValueError(f"the samples leave a gap of {np.max(gaps) / (2 * math.pi):.3f} of a period, "
                         f"more than {largest_gap / (2 * math.pi):.3f}")

    grid = 2 * math.pi * np.arange(points) / points
    extended = np.concatenate([wrapped - 2 * math.pi, wrapped, wrapped + 2 * math.pi])
    tiled = np.concatenate([values, values, values], axis=-1)
    if tiled.ndim == 1:
        return np.interp(grid, extended, tiled)
    return np.array([np.interp(grid, extended, row) for row in tiled.reshape(-1, tiled.shape[-1])]) \
        .reshape(values.shape[:-1] + (points,))


# ------------------------------------------------------------------------------
# Figures of a periodic function on a uniform grid
# ------------------------------------------------------------------------------

def harmonics(values):
    """Complex mean of values * exp(-i n theta) for n = 0 to half the points."""
    values = check_grid(values, "periodic samples")
    return np.fft.rfft(values, axis=-1) / values.shape[-1]


def gamma_rms(values):
    values = check_grid(values, "Gamma")
    return float(np.sqrt(np.mean(values ** 2)))


def gamma_dc(values):
    """Mean of Gamma, which is c0 / 2 of its Fourier series."""
    values = check_grid(values, "Gamma")
    return float(np.mean(values))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def effective_power(gamma, low, bands, signs=None):
    """Mean square of the effective ISF, split by the noise band that each harmonic sees.

    gamma is on a uniform grid. low holds the noise density (A^2/Hz) at each
    grid phase for the DC term, one row an offset. bands holds the densities at
    the carrier's harmonics 1, 2, ...; the last band also serves every higher
    harmonic. signs (+1 or -1 at each phase) gives the sign of a source's
    transfer where it changes over the cycle. The result is one value an
    offset, in A^2/Hz.
    """
    gamma = check_grid(gamma, "Gamma")
    if signs is not None:
        signs = np.asarray(signs, dtype=float)
        if signs.shape != gamma.shape or not np.all(np.isin(signs, (-1.0, 1.0))):
            raise ValueError("signs must be +1 or -1 at each of Gamma's phases")
        gamma = gamma * signs
    low = check_grid(np.atleast_2d(low), "low-frequency densities")
    if low.shape[-1] != gamma.shape[-1] or not bands:
        raise ValueError("the densities must share Gamma's grid, with at least one carrier band")
    if np.any(low < 0):
        raise ValueError("a noise density is negative")

    total = np.abs(harmonics(gamma * np.sqrt(low))[..., 0]) ** 2
    for number, density in enumerate(bands, start=1):
        density = check_grid(density, f"band {number} densities")
        if density.shape != gamma.shape or np.any(density < 0):
            raise ValueError(f"band {number} densities do not match Gamma's grid or are negative")
        weighted = gamma * np.sqrt(density)
        series = harmonics(weighted)
        if number < len(bands):
            power = 2 * np.abs(series[number]) ** 2
        else:
            whole = np.mean(weighted ** 2)
            power = whole - np.abs(series[0]) ** 2 - 2 * np.sum(np.abs(series[1:number]) ** 2)

            # Rounding can leave the rest a hair below zero.
            power = max(power, 0.0) if power > -1e-9 * whole else power
        total = total + power
    return total


def phase_noise(power, q_max, offsets):
    """Single-sideband phase noise (linear, per Hz) of an effective ISF power at each offset."""
    q_max = check_positive(q_max, "q_max")
    offsets = np.asarray(offsets, dtype=float)
    if np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise ValueError("offsets must be positive and finite")
    power = np.asarray(power, dtype=float)
    if np.any(~np.isfinite(power)) or np.any(power < 0):
        raise ValueError("the effective ISF power must be finite and not negative")
    return power / (2 * q_max ** 2 * (2 * math.pi * offsets) ** 2)


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    if np.any(~np.isfinite(linear)) or np.any(linear <= 0):
        raise ValueError("phase noise must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(linear)


def time_density(linear, carrier):
    """Jitter density in s^2/Hz of a single-sideband phase noise at a carrier."""
    return 2 * np.asarray(linear, dtype=float) / (2 * math.pi * check_positive(carrier, "carrier")) ** 2


# ------------------------------------------------------------------------------
# Jitter
# ------------------------------------------------------------------------------

def integrate(frequency, density, low, high):
    """Integral of a density from low to high, exact for a power law between points."""
    frequency = check_times(frequency, "frequencies")
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise ValueError(f"{len(frequency)} frequencies and {density.shape} densities")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("densities must be positive and finite")
    if not (frequency[0] > 0 and frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"the band {low:.4g} to {high:.4g} Hz is not inside {frequency[0]:.4g} to "
                         f"{frequency[-1]:.4g} Hz")

    logs = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate([[math.log(low)], logs[inside], [math.log(high)]])
    values = np.exp(np.interp(edges, logs, np.log(density)))

    total = 0.0
    for index in range(len(edges) - 1):
        f0, f1 = math.exp(edges[index]), math.exp(edges[index + 1])
        s0, s1 = values[index], values[index + 1]
        slope = math.log(s1 / s0) / (edges[index + 1] - edges[index])
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(frequency, density, low, high):
    """rms jitter in s of a jitter density in s^2/Hz over low to high."""
    return math.sqrt(integrate(frequency, density, low, high))


def dominant(contributions):
    """Name of the largest of named contributions."""
    if not contributions:
        raise ValueError("no contributions to choose from")
    values = {name: float(value) for name, value in contributions.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a contribution is NaN or infinite")
    return max(values, key=values.get)
