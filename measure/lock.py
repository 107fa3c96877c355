# ==============================================================================
# lock.py    lock judgement over the last reference cycles
# ==============================================================================

from dataclasses import dataclass

import numpy as np

WINDOW      = 32
ERROR_LIMIT = 20e-12
SLOPE_LIMIT = 0.05e-12
EARLY_LOW   = 0.25
EARLY_HIGH  = 0.75
SPAN_LIMIT  = 2


@dataclass
class Verdict:
    locked: bool
    worst: float
    slope: float
    early_share: float
    fine_span: int
    low_gear: bool
    slip_free: bool

    def reasons(self):
        """What kept the loop from being judged locked, in words."""
        found = []
        if abs(self.worst) > ERROR_LIMIT:
            found.append(f"error {self.worst * 1e12:.2f} ps")
        if abs(self.slope) >= SLOPE_LIMIT:
            found.append(f"slope {self.slope * 1e12:.3f} ps a cycle")
        if not EARLY_LOW <= self.early_share <= EARLY_HIGH:
            found.append(f"{100 * self.early_share:.0f}% early")
        if self.fine_span > SPAN_LIMIT:
            found.append(f"fine span {self.fine_span} codes")
        if not self.low_gear:
            found.append("not in low gear throughout")
        if not self.slip_free:
            found.append("cycle slip")
        return found


def slope(values):
    """Least-squares slope of values against their index, per index step."""
    values = _finite(values, "values")
    if len(values) < 2:
        raise ValueError("a slope needs two values")
    index = np.arange(len(values)) - (len(values) - 1) / 2
    return float(np.sum(index * (values - np.mean(values))) / np.sum(index * index))


def judge(error, early, fine, low_gear, fb_counts, window=WINDOW):
    """Lock verdict over the last window reference cycles.

    error is fb minus ref at each ref edge (s), early the detector decision
    taken there, fine the applied fine code, low_gear whether the logic was in
    low gear, and fb_counts the fb edges seen in each ref period.
    """
    error = _finite(error, "error")
    columns = {"early": early, "fine": fine, "low_gear": low_gear, "fb_counts": fb_counts}
    columns = {name: np.asarray(value).ravel() for name, value in columns.items()}
    for name, value in columns.items():
        if len(value) != len(error):
            raise ValueError(f"{name} has {len(value)} values against {len(error)} errors")
    if len(error) < window:
        raise ValueError(f"{len(error)} reference cycles, fewer than the {window} judged")

    last = slice(len(error) - window, None)
    tail = error[last]
    worst = float(tail[np.argmax(np.abs(tail))])
    drift = slope(tail)
    early_share = float(np.mean(columns["early"][last].astype(bool)))
    fine_tail = columns["fine"][last].astype(int)
    span = int(fine_tail.max() - fine_tail.min())
    in_low = bool(np.all(columns["low_gear"][last].astype(bool)))
    slip_free = bool(np.all(columns["fb_counts"][last] == 1))

    locked = (abs(worst) <= ERROR_LIMIT and abs(drift) < SLOPE_LIMIT
              and EARLY_LOW <= early_share <= EARLY_HIGH and span <= SPAN_LIMIT
              and in_low and slip_free)
    return Verdict(bool(locked), worst, drift, early_share, span, in_low, slip_free)


def fb_per_period(ref_times, fb_times):
    """fb edges in each ref period that ends at a ref edge, the first counted from half a period before."""
    ref = np.asarray(ref_times, dtype=float)
    fb = np.asarray(fb_times, dtype=float)
    if len(ref) < 2:
        raise ValueError("fb counting needs two ref edges")
    period = np.median(np.diff(ref))
    starts = np.concatenate([[ref[0] - period], ref[:-1]]) + period / 2
    ends = ref + period / 2
    return np.searchsorted(fb, ends) - np.searchsorted(fb, starts)


def _finite(values, name):
    values = np.asarray(values, dtype=float).ravel()
    if not np.all(np.isfinite(values)):
        raise ValueError(f"NaN or infinite value in {name}")
    return values
