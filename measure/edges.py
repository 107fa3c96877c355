# ==============================================================================
# edges.py    threshold crossings, frequency, duty and phase error
# ==============================================================================

import numpy as np

DIRECTIONS = ("rise", "fall", "both")


def check_waveform(t, v):
    """Return t and v as float arrays, or raise ValueError on a bad waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value must be 1-D and of one length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError(f"waveform too short, {len(t)} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")

    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"time does not increase at point {index} (t = {t[index]:.6g} s)")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level, by linear interpolation between samples."""
    t, v = check_waveform(t, v)
    if direction not in DIRECTIONS:
        raise ValueError(f"direction {direction!r}, expected one of {', '.join(DIRECTIONS)}")

    # a sample exactly at level counts as high
    high = v >= level
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    select = {"rise": rise, "fall": fall, "both": rise | fall}[direction]

    index = np.flatnonzero(select)
    if len(index) == 0:
        raise ValueError(f"no {direction} crossing of {level:g} in the waveform")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency in Hz over whole periods between rising crossings."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level:g} in the window, a period needs two")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty_cycle(t, v, level, start=None, stop=None):
    """High time over period in percent, over whole periods from rise to rise."""
    rises = _window(crossings(t, v, level, "rise"), start, stop)
    if len(rises) < 2:
        raise ValueError(f"{len(rises)} rising crossings of {level:g} in the window, a period needs two")
    falls = crossings(t, v, level, "fall")

    # rises and falls alternate, so each period holds exactly one fall
    ends = falls[np.searchsorted(falls, rises[:-1])]
    return 100.0 * np.sum(ends - rises[:-1]) / (rises[-1] - rises[0])


def phase_error(ref_times, fb_times):
    """fb edge minus the nearest ref edge, one value per ref edge (positive when fb lags)."""
    ref = _edge_times(ref_times, "ref")
    fb = _edge_times(fb_times, "fb")
    if len(ref) < 2:
        raise ValueError("one ref edge gives no ref period, at least two are needed")
    half_period = 0.5 * np.median(np.diff(ref))

    # nearest fb edge, from the neighbours on either side
    after = np.minimum(np.searchsorted(fb, ref), len(fb) - 1)
    before = np.maximum(after - 1, 0)
    late = fb[after] - ref
    early = fb[before] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)

    lost = np.flatnonzero(np.abs(error) > half_period)
    if len(lost):
        raise ValueError(f"{len(lost)} of {len(ref)} ref edges have no fb edge within half a ref period, "
                         f"the first at {ref[lost[0]]:.6g} s")
    return error


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value among the values")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _window(times, start, stop):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def _edge_times(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) == 0:
        raise ValueError(f"no {name} edges")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"NaN or infinite {name} edge time")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} edge times do not increase")
    return times
