# ==============================================================================
# spectrum.py    harmonic distortion by FFT
# ==============================================================================

import numpy as np

from .edges import check_waveform

MINIMUM_POINTS = 64


def thd(t, v, fundamental_hz, harmonics=9):
    """THD in percent of harmonics 2 to `harmonics`, over the last whole periods."""
    t, v = check_waveform(t, v)
    if not fundamental_hz > 0:
        raise ValueError(f"fundamental {fundamental_hz} Hz, must be positive")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics {harmonics}, must be an integer of 2 or more")
    harmonics = int(harmonics)

    # The small allowance keeps an exact span from rounding down one period.
    period = 1.0 / fundamental_hz
    periods = int(np.floor((t[-1] - t[0]) / period + 1e-9))
    if periods < 1:
        raise ValueError(f"waveform spans {t[-1] - t[0]:.6g} s, less than one period of {fundamental_hz:.6g} Hz")

    # uniform grid, endpoint excluded
    per_period = max(MINIMUM_POINTS, 4 * harmonics, -(-len(t) // periods))
    grid = t[-1] - periods * period + np.arange(periods * per_period) * (period / per_period)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    fundamental = amplitude[periods]
    if fundamental <= 1e-9 * np.max(amplitude):
        raise ValueError(f"no component at {fundamental_hz:.6g} Hz")
    harmonic = amplitude[periods * np.arange(2, harmonics + 1)]
    return 100.0 * np.sqrt(np.sum(harmonic**2)) / fundamental
