# ==============================================================================
# parameters.py    Measured block parameters of the loop model
# ==============================================================================

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

F_REF             = 125e6
T_REF             = 1 / F_REF
TANK_PER_FB       = 32
TANK_PER_TAP_EDGE = 8
F_CENTRE          = 4.0e9
DAC_MID           = 32


class ParameterError(ValueError):
    """A tuning table or block figure that is missing, garbled or unphysical."""


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

@dataclass
class Tuning:
    """Tank as 1/f^2 = base + switched bank terms, in s^2.

    A bank line high adds its capacitance, so every weight is positive and
    lowers the frequency. bank_scale scales all bank terms together (the
    corner's bank spread), not the fixed tank.
    """

    base:           float
    coarse_weights: list
    binary_weights: list
    unary_weights:  list
    bank_scale:     float = 1.0

    def check(self):
        arrays = {
            "coarse_weights": (self.coarse_weights, 6),
            "binary_weights": (self.binary_weights, 4),
            "unary_weights":  (self.unary_weights, 15),
        }
        if not (isinstance(self.base, (int, float)) and math.isfinite(self.base) and self.base > 0):
            raise ParameterError(f"tuning base {self.base!r} is not a positive number")
        for name, (values, count) in arrays.items():
            values = np.asarray(values, dtype=float)
            if values.shape != (count,):
                raise ParameterError(f"{name} holds {values.size} values, expected {count}")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ParameterError(f"{name} holds a value that is not a positive number: {values.tolist()}")
        if not 0.5 < self.bank_scale < 1.5:
            raise ParameterError(f"bank_scale {self.bank_scale} is outside 0.5 .. 1.5")

        # The binary lines must rise by about a factor of two.
        binary = np.asarray(self.binary_weights)
        ratios = binary[1:] / binary[:-1]
        if np.any(ratios < 1.5) or np.any(ratios > 2.5):
            raise ParameterError(f"binary fine weights do not double: {binary.tolist()}")
        unary = np.asarray(self.unary_weights)
        if unary.max() > 1.5 * unary.min():
            raise ParameterError(f"unary fine weights differ by more than 50%: {unary.tolist()}")
        return self

    def arrays(self):
        return (float(self.base),
                np.asarray(self.coarse_weights, dtype=float) * self.bank_scale,
                np.asarray(self.binary_weights, dtype=float) * self.bank_scale,
                np.asarray(self.unary_weights, dtype=float) * self.bank_scale)

    def frequency(self, coarse, fine):
        """Tank frequency in Hz at a coarse code and a fine code 0..255."""
        base, coarse_w, binary_w, unary_w = self.arrays()
        inverse_square = base
        inverse_square += sum(coarse_w[bit] for bit in range(6) if (coarse >> bit) & 1)
        inverse_square += sum(binary_w[bit] for bit in range(4) if (fine >> bit) & 1)
        inverse_square += sum(unary_w[:fine >> 4])
        return 1 / math.sqrt(inverse_square)

    def fine_step(self, coarse):
        """Mean step of one fine code in Hz at a coarse code."""
        return (self.frequency(coarse, 0) - self.frequency(coarse, 255)) / 255

    def nearest_coarse(self, target):
        """Coarse code whose mid-scale frequency is nearest the target."""
        return min(range(64), key=lambda code: abs(self.frequency(code, 128) - target))


# ------------------------------------------------------------------------------
# Whole parameter set
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Every figure the loop model uses, with its unit in the name."""

    tuning:            Tuning
    fb_count:          int            # tank cycles from div_rst release to the first fb rise
    fb_delay_s:        float          # last counted tank rise to the fb rise at the detector
    tap_count:         int            # tank cycles from div_rst release to the first tap edge
    tap_delay_s:       float
    offset_s:          float          # detector balance point, fb minus ref
    hysteresis_s:      float          # flip going up minus flip going down
    metastable_s:      float          # width of the band of random decisions
    ref_jitter_s:      float          # rms, at the detector
    logic_delay_s:     float = 100e-12  # ref edge to the codes switching in the tank, under one period
    dco_start_s:       float = 20e-9
    fine_settle_share: float = 0.0    # part of a fine code step that follows the gate bias
    fine_settle_s:     float = 0.0    # time constant of that part

    # Tank amplitude, single-ended. The model bench sets the level, step,
    # power and thresholds from its block runs and amp_det's deck. The push is
    # stated from the dco bench's dac_push_khz at tt (signoff sim on 5f74f0c).
    amp_mid_v:         float = 0.272  # at DAC code 32 with the tank at 4.0 GHz
    amp_step_v:        float = 0.015  # a DAC code
    amp_power:         float = 2.2    # amplitude follows (f / 4.0 GHz) ** amp_power
    amp_settle_s:      float = 20e-9  # first-order settling after a change
    amp_dead_v:        float = 0.10   # a tank held below this stops
    amp_low_v:         float = 0.25   # amp_lo threshold
    amp_high_v:        float = 0.30   # amp_hi threshold
    amp_push_hz:       float = -1.6e3 # DCO frequency a DAC code above 32, the dco bench's at tt
    amp_drift_v_per_s: float = 0.0    # slow drift of the amplitude with time
    free_run_hz:       float = 1.86e9 # cml_div2 output with no tank swing
    source:            dict = field(default_factory=dict)

    def check(self):
        self.tuning.check()
        for item in fields(self):
            if item.name in ("tuning", "source"):
                continue
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{item.name} = {value!r} is not a finite number")
        if not 16 <= self.fb_count <= 96 or not 1 <= self.tap_count <= 96:
            raise ParameterError(f"divider counts {self.fb_count} and {self.tap_count} are out of range")
        for name in ("fb_delay_s", "tap_delay_s"):
            if not 0 <= getattr(self, name) < 1e-9:
                raise ParameterError(f"{name} = {getattr(self, name)} is outside 0 .. 1 ns")
        if abs(self.offset_s) > 100e-12:
            raise ParameterError(f"detector offset {self.offset_s * 1e12:.1f} ps is beyond 100 ps")
        if not 0 <= self.hysteresis_s < 50e-12 or not 0 <= self.metastable_s < 10e-12:
            raise ParameterError("detector hysteresis or metastable window is negative or beyond reach")
        if not 0 <= self.ref_jitter_s < 20e-12:
            raise ParameterError(f"reference jitter {self.ref_jitter_s} s is negative or beyond 20 ps")
        # The plant switches the codes once inside the reference cycle that
        # follows their ref edge, so the delay must end within that cycle.
        if not 0 <= self.logic_delay_s < T_REF:
            raise ParameterError(f"logic delay {self.logic_delay_s * 1e9:.3f} ns is outside 0 .. "
                                 f"{T_REF * 1e9:.1f} ns, one reference period")
        if not 0 < self.amp_dead_v < self.amp_low_v < self.amp_high_v < 1.0:
            raise ParameterError(f"amplitude levels {self.amp_dead_v}, {self.amp_low_v} and {self.amp_high_v} V "
                                 f"do not rise from dead to low to high within 1 V")
        if not 0 < self.amp_power <= 12:
            raise ParameterError(f"amplitude power of frequency {self.amp_power} is outside 0 .. 12")
        if not 0 < self.amp_step_v < 0.1 or not 0 < self.amp_settle_s < 1e-6 or abs(self.amp_push_hz) > 1e6:
            raise ParameterError(f"amplitude step {self.amp_step_v} V, settling {self.amp_settle_s} s or push "
                                 f"{self.amp_push_hz} Hz a code is out of range")
        if not 1e9 < self.free_run_hz < 3e9:
            raise ParameterError(f"free-running divider at {self.free_run_hz / 1e9:.2f} GHz is outside 1 .. 3 GHz")
        if not -1 < self.fine_settle_share < 1 or not 0 <= self.fine_settle_s < 100e-9:
            raise ParameterError(f"fine settling share {self.fine_settle_share} or time constant "
                                 f"{self.fine_settle_s} s is out of range")
        return self

    def with_changes(self, bank_scale=None, **changes):
        data = asdict(self)
        if bank_scale is not None:
            data["tuning"]["bank_scale"] = bank_scale
        data.update(changes)
        return Parameters.from_dict(data)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        try:
            data = dict(data)
            data["tuning"] = Tuning(**data["tuning"])
            return cls(**data).check()
        except (KeyError, TypeError) as error:
            raise ParameterError(f"parameter set is incomplete or garbled: {error}") from None

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: cannot read parameters ({error})") from None
        return cls.from_dict(data)
