# ==============================================================================
# startup.py    tank start-up from a small kick, judged living or not
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from . import edges

# judgement
HOLD_AFTER_KICK = 10e-9    # the record must run this long past the kick
TAIL            = 2e-9     # the change per ns is fitted over this last stretch
CHANGE_BOUND    = 0.005    # steady when the envelope moves less than this a ns
TAIL_CYCLES     = 6

END_TOLERANCE   = 1e-12

LIVING    = "living"
DEAD      = "dead"
UNSETTLED = "unsettled"


class StartupError(ValueError):
    """A record that cannot be judged: too short, truncated or without cycles."""


@dataclass
class Startup:
    verdict: str
    reason: str
    first: float            # amplitude of the first whole cycle after the kick, V
    final: float            # fitted amplitude at the end of the record, V
    change: float           # relative change of the envelope a ns over the tail
    centres: np.ndarray     # cycle centres, s
    envelope: np.ndarray    # single-ended amplitude of each cycle, V


def envelope(time, diff, start=None):
    """Single-ended amplitude of each cycle, a quarter of its differential
    peak-to-peak, from rising zero crossings. Returns (centres, amplitudes)."""
    time, diff = edges.check_waveform(time, diff)
    try:
        rises = edges.crossings(time, diff, 0.0, "rise")
    except ValueError:
        rises = np.array([])
    if start is not None:
        rises = rises[rises >= start]
    if len(rises) < 2:
        return np.array([]), np.array([])

    centres, amplitudes = [], []
    for begin, end in zip(rises[:-1], rises[1:]):
        keep = (time >= begin) & (time <= end)
        if np.count_nonzero(keep) < 3:
            raise StartupError(f"fewer than three samples in the cycle at {begin:.4g} s")
        centres.append(0.5 * (begin + end))
        amplitudes.append(0.25 * float(np.max(diff[keep]) - np.min(diff[keep])))
    return np.array(centres), np.array(amplitudes)


def judge(time, diff, kick, stop, minimum, bound=CHANGE_BOUND, tail=TAIL):
    """Judge a tank record kicked at time kick and simulated to stop.

    Living: the envelope changes by less than bound a ns over the last tail and
    is at or above minimum. Dead: it decays faster than that, or holds under
    minimum. Unsettled: it still grows faster than that at the end.
    """
    time, diff = edges.check_waveform(time, diff)
    if stop - kick < HOLD_AFTER_KICK:
        raise StartupError(f"the run ends {(stop - kick) * 1e9:.3g} ns after the kick, "
                           f"the judgement needs {HOLD_AFTER_KICK * 1e9:.3g} ns")

    # A record that stops short of its run was cut off, whatever it holds.
    if time[-1] < stop - END_TOLERANCE:
        raise StartupError(f"the record ends at {time[-1]:.4g} s, short of the run's {stop:.4g} s")
    if time[0] > kick:
        raise StartupError(f"the record starts at {time[0]:.4g} s, after the kick at {kick:.4g} s")

    centres, amplitudes = envelope(time, diff, start=kick)
    if len(centres) == 0:
        raise StartupError("no tank cycle after the kick")
    late = centres >= stop - tail
    if np.count_nonzero(late) < TAIL_CYCLES:
        raise StartupError(f"{np.count_nonzero(late)} tank cycles in the last {tail * 1e9:.3g} ns, "
                           f"the fit needs {TAIL_CYCLES}")

    # least-squares slope of the log envelope over the tail
    slope, offset = np.polyfit(centres[late] * 1e9, np.log(amplitudes[late]), 1)
    change = float(np.expm1(slope))
    final = float(np.exp(offset + slope * stop * 1e9))

    if change > bound:
        verdict, reason = UNSETTLED, f"still growing {change * 100:.2f}% a ns"
    elif change < -bound:
        verdict, reason = DEAD, f"decaying {-change * 100:.2f}% a ns"
    elif final < minimum:
        verdict, reason = DEAD, f"steady at {final:.4f} V, under {minimum:.3f} V"
    else:
        verdict, reason = LIVING, f"steady at {final:.4f} V"
    return Startup(verdict, reason, float(amplitudes[0]), final, change, centres, amplitudes)
