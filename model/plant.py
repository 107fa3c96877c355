# ==============================================================================
# plant.py    DCO, dividers and detector, edge by edge
# ==============================================================================

import math

import numpy as np
from numba import njit

from .parameters import DAC_MID, F_CENTRE, T_REF, TANK_PER_FB, TANK_PER_TAP_EDGE

# ------------------------------------------------------------------------------
# DCO
# ------------------------------------------------------------------------------


@njit(cache=False)
def tank_frequency(coarse, fine_bin, unary_mask, base, coarse_w, binary_w, unary_w):
    """f = 1 / sqrt(base + sum of the weights of the lines that are high)."""
    inverse_square = base
    for bit in range(6):
        if (coarse >> bit) & 1:
            inverse_square += coarse_w[bit]
    for bit in range(4):
        if (fine_bin >> bit) & 1:
            inverse_square += binary_w[bit]
    for line in range(15):
        if (unary_mask >> line) & 1:
            inverse_square += unary_w[line]
    return 1.0 / math.sqrt(inverse_square)


def unary_mask_of(fine):
    """Thermometer lines fu1..fu15 (bit k-1 for fu k) of a fine code 0..255."""
    return (1 << (fine >> 4)) - 1


# ------------------------------------------------------------------------------
# Tank amplitude
# ------------------------------------------------------------------------------

def held_amplitude(parameters, frequency, code, time):
    """Amplitude that the tank settles to at a DAC code, or 0 where it cannot hold one.

    A = (A_mid + step x (code - 32)) x (f / 4.0 GHz)^power + drift x time
    """
    p = parameters
    level = (p.amp_mid_v + p.amp_step_v * (code - DAC_MID)) * (frequency / F_CENTRE) ** p.amp_power
    level += p.amp_drift_v_per_s * time
    return level if level >= p.amp_dead_v else 0.0


def window_codes(parameters, frequency):
    """tail_dac codes whose held amplitude lies inside amp_det's window at a frequency."""
    p = parameters
    return [code for code in range(64) if p.amp_low_v < held_amplitude(p, frequency, code, 0.0) <= p.amp_high_v]


# ------------------------------------------------------------------------------
# Phase over one reference cycle
# ------------------------------------------------------------------------------


@njit(cache=False)
def decay(deficit, span, settle):
    if settle <= 0.0:
        return 0.0
    return deficit * math.exp(-span / settle)


@njit(cache=False)
def phase_over(span, frequency, deficit, settle):
    """Tank cycles over span at a code frequency less a deficit that decays with settle."""
    if settle <= 0.0:
        return frequency * span
    return frequency * span - deficit * settle * (1.0 - math.exp(-span / settle))


@njit(cache=False)
def time_to(cycles, frequency, deficit, settle):
    """Time over which phase_over reaches cycles, by Newton steps from the plain answer."""
    span = cycles / frequency
    if settle <= 0.0 or deficit == 0.0:
        return span
    for _ in range(40):
        miss = phase_over(span, frequency, deficit, settle) - cycles
        rate = frequency - deficit * math.exp(-span / settle)
        change = miss / rate
        span -= change
        if abs(change) < 1e-18:
            break
    return span


@njit(cache=False)
def cycle_crossings(phase_start, t_start, t_end, t_switch, f_old, f_new, d_old, d_jump, settle,
                    target, step, out):
    """Fill out with the times at which the phase passes target, target + step, ...

    The tank runs at f_old until t_switch and at f_new after it, each less a
    deficit: d_old at t_start, and its decayed value plus d_jump from
    t_switch. Returns the number of crossings before t_end, the next target
    and the phase at t_end.
    """
    if t_switch < t_start:
        t_switch = t_start
    if t_switch > t_end:
        t_switch = t_end
    phase_switch = phase_start + phase_over(t_switch - t_start, f_old, d_old, settle)
    d_switch = decay(d_old, t_switch - t_start, settle) + d_jump
    phase_end = phase_switch + phase_over(t_end - t_switch, f_new, d_switch, settle)
    count = 0
    while target < phase_end and count < out.shape[0]:
        if target <= phase_switch:
            out[count] = t_start + time_to(target - phase_start, f_old, d_old, settle)
        else:
            out[count] = t_switch + time_to(target - phase_switch, f_new, d_switch, settle)
        target += step
        count += 1
    return count, target, phase_end


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------


@njit(cache=False)
def decide(error, last_early, offset, hysteresis, metastable, coin):
    """Early (fb ahead of ref) for a skew error = fb - ref.

    The balance point sits half the hysteresis above the offset after an early
    decision and half below after a late one. Inside the metastable band the
    decision follows the coin, a uniform number in 0..1.
    """
    threshold = offset + (0.5 * hysteresis if last_early else -0.5 * hysteresis)
    if abs(error - threshold) < 0.5 * metastable:
        return coin < 0.5
    return error < threshold


# ------------------------------------------------------------------------------
# Plant state
# ------------------------------------------------------------------------------

class Plant:
    """DCO phase, divider state and the edges it has produced but not yet given out."""

    def __init__(self, parameters, start_phase=0.0, seed=1, modulation=()):
        self.parameters = parameters
        self.modulation = [tuple(tone) for tone in modulation]
        base, coarse_w, binary_w, unary_w = parameters.tuning.arrays()
        self.weights = (base, coarse_w, binary_w, unary_w)
        self.random = np.random.default_rng(seed)
        self.running = False
        self.enable_time = None
        self.start_phase = start_phase
        self.held = True
        self.phase = 0.0
        self.frequency = 0.0
        self.fb_target = math.inf
        self.tap_target = math.inf
        self.fb_edges = []
        self.tap_edges = []
        self.last_early = False
        self.jitter = 0.0
        self.phase_time = 0.0
        self.deficit = 0.0
        self.amplitude = 0.0
        self.live = False
        self.buffer = np.zeros(64)

    def frequency_of(self, coarse, fine_bin, unary_mask):
        return tank_frequency(coarse, fine_bin, unary_mask, *self.weights)

    def rate(self, codes, amp_code, time):
        """Tank cycles a second that the dividers see, after the amplitude has moved to time.

        A live tank runs at its code's frequency with the DAC's push. A dead
        one leaves cml_div2 free-running, which the dividers count as a tank
        at twice its output frequency.
        """
        p = self.parameters
        frequency = self.frequency_of(*codes)
        self.live = self.amplitude >= p.amp_dead_v
        if not self.live:
            return 2 * p.free_run_hz
        return frequency + p.amp_push_hz * (amp_code - DAC_MID)

    def settle_amplitude(self, codes, amp_code, time, span):
        """First-order move of the amplitude over span towards its held value."""
        target = held_amplitude(self.parameters, self.frequency_of(*codes), amp_code, time)
        self.amplitude = target + (self.amplitude - target) * math.exp(-span / self.parameters.amp_settle_s)

    def amp_levels(self):
        """amp_hi and amp_lo of the detector at this moment."""
        p = self.parameters
        return int(self.amplitude > p.amp_high_v), int(self.amplitude > p.amp_low_v)

    def preset(self, time, codes, fb_edge, amp_code=DAC_MID):
        """Running tank and dividers with the next fb rise at fb_edge (warm start)."""
        p = self.parameters
        self.running = True
        self.held = False
        self.amplitude = held_amplitude(p, self.frequency_of(*codes), amp_code, time)
        self.frequency = self.rate(codes, amp_code, time)
        self.phase = 0.0
        self.phase_time = time
        self.deficit = 0.0
        self.fb_target = self.frequency * (fb_edge - p.fb_delay_s - time)
        if self.fb_target < 0:
            self.fb_edges.append(fb_edge)
            self.fb_target += TANK_PER_FB

        # tap edges keep the divider's own relation to fb
        offset = (p.tap_count - p.fb_count) % TANK_PER_TAP_EDGE
        target = self.fb_target + offset - TANK_PER_FB
        while target < 0:
            edge = time + target / self.frequency + p.tap_delay_s
            if edge >= time:
                self.tap_edges.append(edge)
            target += TANK_PER_TAP_EDGE
        self.tap_target = target

    def advance(self, t_start, codes, dco_en, div_rst, amp_code=DAC_MID):
        """Run one reference cycle from t_start with the logic's new outputs."""
        p = self.parameters
        t_end = t_start + T_REF
        t_switch = t_start + p.logic_delay_s

        # enable and start
        if dco_en and self.enable_time is None:
            self.enable_time = t_switch + p.dco_start_s + self.start_phase * T_REF
        if not dco_en:
            self.enable_time = None
            self.running = False
            self.amplitude = 0.0

        # The amplitude moves once a cycle, since its settling is slower than
        # the code's own switching and far faster than the DAC's steps.
        if self.running:
            self.settle_amplitude(codes, amp_code, t_end, T_REF)
        f_new = self.rate(codes, amp_code, t_end)
        if not self.running:
            if self.enable_time is not None and self.enable_time < t_end:
                self.running = True
                self.phase = 0.0
                self.phase_time = self.enable_time
                self.amplitude = held_amplitude(p, self.frequency_of(*codes), amp_code, t_end)
                f_new = self.rate(codes, amp_code, t_end)
                self.frequency = f_new
                self.deficit = 0.0
            else:
                self.held = bool(div_rst)
                return
        start = max(t_start, self.phase_time)
        f_old = self.frequency

        # Part of a fine step follows the gate bias, so it is held back as a decaying deficit.
        settle = p.fine_settle_s
        d_old = decay(self.deficit, start - self.phase_time, settle)
        d_jump = p.fine_settle_share * (f_new - f_old) if settle > 0 else 0.0

        # divider reset, released with the new outputs
        if div_rst:
            self.held = True
            self.fb_target = math.inf
            self.tap_target = math.inf
            self.fb_edges = [edge for edge in self.fb_edges if edge < t_switch]
            self.tap_edges = [edge for edge in self.tap_edges if edge < t_switch]
        elif self.held:
            self.held = False
            release = max(t_switch, start)
            phase_release = self.phase + f_old * (release - start)
            self.fb_target = math.floor(phase_release) + p.fb_count
            self.tap_target = math.floor(phase_release) + p.tap_count

        # fb and tap crossings this cycle
        phase = self.phase
        if math.isfinite(self.fb_target):
            count, self.fb_target, _ = cycle_crossings(phase, start, t_end, t_switch, f_old, f_new, d_old, d_jump,
                                                       settle, self.fb_target, float(TANK_PER_FB), self.buffer)
            self.fb_edges += [float(edge) + p.fb_delay_s for edge in self.buffer[:count]]
        if math.isfinite(self.tap_target):
            count, self.tap_target, _ = cycle_crossings(phase, start, t_end, t_switch, f_old, f_new, d_old,
                                                        d_jump, settle, self.tap_target,
                                                        float(TANK_PER_TAP_EDGE), self.buffer)
            self.tap_edges += [float(edge) + p.tap_delay_s for edge in self.buffer[:count]]

        # Phase is kept relative to the next targets so it never grows large.
        switch = min(max(t_switch, start), t_end)
        d_switch = decay(d_old, switch - start, settle) + d_jump
        phase_end = phase + phase_over(switch - start, f_old, d_old, settle) + \
            phase_over(t_end - switch, f_new, d_switch, settle)
        self.deficit = decay(d_switch, t_end - switch, settle)
        shift = math.floor(phase_end)
        self.phase = phase_end - shift
        self.fb_target -= shift
        self.tap_target -= shift
        self.phase_time = t_end
        self.frequency = f_new

    def take_taps(self, t_end):
        """Tap edges before t_end, removed from the queue."""
        due = [edge for edge in self.tap_edges if edge < t_end]
        self.tap_edges = [edge for edge in self.tap_edges if edge >= t_end]
        return due

    def detect(self, t_ref):
        """Detector decision at the ref edge t_ref and the skew it saw (nan without fb)."""
        p = self.parameters
        self.jitter = p.ref_jitter_s * self.random.standard_normal()
        for frequency, amplitude, phase in self.modulation:
            self.jitter += amplitude * math.sin(2 * math.pi * frequency * t_ref + phase)
        coin = self.random.random()
        ref = t_ref + self.jitter
        self.fb_edges = [edge for edge in self.fb_edges if edge > t_ref - T_REF]
        near = [edge for edge in self.fb_edges if abs(edge - t_ref) <= 0.5 * T_REF]
        if not near:
            # fb held low reads as fb late
            self.last_early = False
            return False, math.nan
        edge = min(near, key=lambda value: abs(value - t_ref))
        error = edge - ref
        early = bool(decide(error, self.last_early, p.offset_s, p.hysteresis_s, p.metastable_s, coin))
        self.last_early = early
        return early, edge - t_ref
