# ==============================================================================
# compare.py    Model response for the transistor loop comparison
# ==============================================================================

import math
import tempfile

import numpy as np

from . import harness
from .parameters import Parameters, ParameterError, Tuning

FIT_KEYS = ("frequency", "coarse", "fine", "coarse_step", "fine_step", "offset_s", "hysteresis_s")

# figures that a characterisation may add, with the model's own values where it does not
OPTIONAL_KEYS = ("logic_delay_s", "fine_settle_share", "fine_settle_s")

# A warm start presets the fb phase, so the divider counts and delays only set
# where the tap edges fall, which the high and low gears do not use.
WARM_DIVIDERS = {"fb_count": 32, "fb_delay_s": 0.0, "tap_count": 8, "tap_delay_s": 0.0}


def parameters_from_fit(fit):
    """A parameter set from a characterisation at one code pair.

    fit holds the frequency at (coarse, fine), the steps of one coarse and
    one fine code there, and the detector offset and hysteresis, and may hold
    the logic delay and the fine bank's settling. The tank is linear in 1/f^2
    about that point, with every fine unit of equal weight.
    """
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise ParameterError(f"the characterisation lacks {', '.join(missing)}")
    f, coarse, fine = float(fit["frequency"]), int(fit["coarse"]), int(fit["fine"])
    fine_weight = 2 * fit["fine_step"] / f ** 3
    coarse_weight = 2 * fit["coarse_step"] / f ** 3
    base = 1 / f ** 2 - coarse * coarse_weight - fine * fine_weight
    tuning = Tuning(base=base,
                    coarse_weights=[coarse_weight * (1 << bit) for bit in range(6)],
                    binary_weights=[fine_weight * (1 << bit) for bit in range(4)],
                    unary_weights=[16 * fine_weight] * 15)
    optional = {key: float(fit[key]) for key in OPTIONAL_KEYS if key in fit}
    return Parameters(tuning=tuning, offset_s=float(fit["offset_s"]), hysteresis_s=float(fit["hysteresis_s"]),
                      metastable_s=0.0, ref_jitter_s=0.0, source={"fit": dict(fit)},
                      **WARM_DIVIDERS, **optional).check()


def warm_start_response(fit, coarse, integrator, gear, phase_error, cycles, window=64, band_step=None,
                        folder=None):
    """Detector error (fb minus ref, s) at each ref edge from the transistor loop's warm start.

    fit is a Parameters set from the block runs, or a characterisation dict
    (see parameters_from_fit). The run has no reference jitter.
    """
    parameters = fit if isinstance(fit, Parameters) else parameters_from_fit(fit)
    quiet = parameters.with_changes(ref_jitter_s=0.0)
    job = harness.warm_start(quiet, cycles, coarse, integrator, gear=gear, error_s=phase_error,
                             window=window, band_step=band_step)
    trace, = harness.simulate([job], folder or tempfile.mkdtemp(prefix="model_compare_"))
    return trace["error"]


def gap_pct(model, transistors):
    """Largest |model - transistors| over the common cycles, in % of the first (step) error."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    count = min(len(model), len(transistors))
    if count < 2:
        raise ValueError(f"{count} common cycles, a response needs at least two")
    step = transistors[0]
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"the first transistor error is {step}, not a phase step")
    gap = np.abs(model[:count] - transistors[:count])
    if not np.all(np.isfinite(gap)):
        raise ValueError("a response holds a cycle without an fb edge")
    return float(100 * np.max(gap) / abs(step))


def slew_and_zero(response):
    """Mean change a cycle up to the first zero crossing, and the cycle of that crossing (-1 without one)."""
    response = np.asarray(response, dtype=float)
    crossed = np.flatnonzero(np.sign(response[1:]) != np.sign(response[0]))
    if len(crossed) == 0:
        return float((response[-1] - response[0]) / (len(response) - 1)), -1
    zero = int(crossed[0]) + 1
    return float((response[zero] - response[0]) / zero), zero
