# ==============================================================================
# cases.py    Logic bench cases around the loop model
# ==============================================================================

import json
import math
import os
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.parameters import T_REF, Parameters  # noqa: E402
from model.plant import Plant, window_codes as plant_window_codes  # noqa: E402

# ------------------------------------------------------------------------------
# Register map and codes
# ------------------------------------------------------------------------------

ADDR_CTRL        = 0x0
ADDR_COARSE      = 0x1
ADDR_INTEGRATOR  = 0x2
ADDR_GEAR        = 0x3
ADDR_KI_LOW      = 0x7
ADDR_WINDOW      = 0x8
ADDR_BAND_STEP   = 0xB
ADDR_MANUAL      = 0xC
ADDR_STATUS      = 0xE
ADDR_LIVE        = 0xF

# Reset value and writable bits of each address
REGISTERS = {
    0x0: ("CTRL",        0x0000, 0x0003),
    0x1: ("COARSE",      0x2020, 0x7F3F),
    0x2: ("INTEGRATOR",  0x8000, 0xFFFF),
    0x3: ("GEAR",        0x0001, 0x0003),
    0x4: ("KP_HIGH",     0x00C1, 0x00F7),
    0x5: ("KI_HIGH",     0x0081, 0x00F0),
    0x6: ("KP_LOW",      0x0035, 0x00F7),
    0x7: ("KI_LOW",      0x0021, 0x00F0),
    0x8: ("WINDOW",      0x0040, 0x00FF),
    0x9: ("KP_MIDDLE",   0x0091, 0x00F7),
    0xA: ("KI_MIDDLE",   0x0051, 0x00F0),
    0xB: ("BAND_STEP",   0x0000, 0xFFFF),
    0xC: ("MANUAL",      0x8020, 0xFFFF),
    0xD: ("LOCK_WINDOW", 0x0100, 0x03FF),
    0xE: ("STATUS",      0x2000, 0x0000),
    0xF: ("LIVE",        0x8000, 0x0000),
}

# Bits that read 1 whatever is written: an integral gain's mantissa
FIXED_BITS = {0x5: 0x0001, 0x7: 0x0001, 0xA: 0x0001}

GEAR_HIGH   = 1
GEAR_MIDDLE = 2
GEAR_LOW    = 3

STATE_BIAS   = 1
STATE_SEARCH = 3
STATE_ALIGN  = 4
STATE_LOW    = 7
STATE_HOP    = 8
STATE_FAIL   = 9
STATE_REACH  = 10
STATE_AMP    = 11
STATE_AMP_FAIL = 12
STATE_DEAD   = 13

DAC_MID      = 32

F_TARGET     = 4.0e9
LOCK_LIMIT   = 3750      # 30 us of reference cycles
SLIP_JUMP    = 0.5 * T_REF
NEAR_TAP     = 3e-12
WARM_SETTLE_CYCLES = 90  # reference cycles from a warm start to a judged lock
COUNT_HZ     = 1e9 / 256  # one tap count of the 256-cycle window
FINE_PER_COUNT = 19.5     # the search's nominal fine codes per count


class CaseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Static codes of a parameter set
# ------------------------------------------------------------------------------

def coarse_terms(parameters, coarse):
    _, coarse_weights, _, _ = parameters.tuning.arrays()
    return sum(coarse_weights[bit] for bit in range(6) if (coarse >> bit) & 1)


def static_fine(parameters, coarse, target=F_TARGET):
    """Fractional fine code that holds the target, with linear fine weights."""
    base, _, binary_weights, _ = parameters.tuning.arrays()
    return (1 / target ** 2 - base - coarse_terms(parameters, coarse)) / binary_weights[0]


def centred_coarse(parameters, fine=128.0):
    return min(range(64), key=lambda code: abs(static_fine(parameters, code) - fine))


def with_static(parameters, coarse, fine):
    """The parameter set with its fixed tank moved so that fine holds 4.0 GHz at coarse."""
    data = parameters.to_dict()
    _, _, binary_weights, _ = parameters.tuning.arrays()
    data["tuning"]["base"] = 1 / F_TARGET ** 2 - coarse_terms(parameters, coarse) - fine * binary_weights[0]
    return Parameters.from_dict(data)


def fine_weight(parameters):
    return parameters.tuning.arrays()[2][0]


# ------------------------------------------------------------------------------
# Loop around the RTL
# ------------------------------------------------------------------------------

class Loop:
    """pll_ctrl on a ref_clk that the bench drives, with the plant closing the loop."""

    def __init__(self, dut, parameters, start_phase=0.0, seed=1):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters, start_phase, seed)
        self.active = False
        self.origin = 0
        self.cycle = 0
        self.operations = []
        self.read_value = None
        self.force_early = None
        self.chatter = None
        self.hooks = []
        self.tap_level = 0
        self.near_taps = 0
        self.slips = 0
        self.last_skew = math.nan
        self.outputs = {}
        self.history = []

    # Time
    async def until(self, time_s):
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        target = self.origin + int(round(time_s * 1e12))
        now = get_sim_time(unit="ps")
        if target > now:
            await Timer(target - now, unit="ps")

    # Signals
    def value(self, handle, name):
        value = handle.value
        if not value.is_resolvable:
            raise CaseError(f"{name} holds X or Z at cycle {self.cycle}: {value}")
        return int(value)

    def read_outputs(self):
        dut = self.dut
        outputs = {name: self.value(getattr(dut, name), name)
                   for name in ("coarse", "fine_bin", "fine_unary", "dco_en", "bias_en",
                                "div_rst", "lock", "cal_fail", "amp", "amp_en")}
        outputs["gear"] = self.value(dut.gear, "gear")
        outputs["state"] = self.value(dut.state, "state")
        outputs["integrator"] = self.value(dut.integrator, "integrator")
        outputs["fine"] = outputs["fine_bin"] + 16 * bin(outputs["fine_unary"]).count("1")
        return outputs

    async def start(self):
        """Hold reset for two cycles, then give the synchroniser three."""
        from cocotb.triggers import Timer
        from cocotb.utils import get_sim_time

        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.cfg_sel.value = 0
        dut.cfg_write.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        dut.early.value = 0
        dut.tap.value = 0
        dut.amp_hi.value = 0
        dut.amp_lo.value = 0
        await Timer(1000, unit="ps")
        self.origin = get_sim_time(unit="ps") + 1000
        for _ in range(2):
            await self.step()
        dut.rst_n.value = 1
        for _ in range(3):
            await self.step()

    # One reference cycle
    async def step(self):
        from cocotb.triggers import Timer

        dut = self.dut
        edge = self.cycle * T_REF
        await self.until(edge)
        dut.ref_clk.value = 1
        await Timer(1, unit="ps")
        outputs = self.read_outputs()
        self.outputs = outputs

        skew = math.nan
        early = False
        levels = (0, 0)
        if self.active:
            for hook in self.hooks:
                hook(self)
            codes = (outputs["coarse"], outputs["fine_bin"], outputs["fine_unary"])
            # amp_det samples the tank at this edge and the logic reads it at the next
            levels = self.plant.amp_levels()
            if self.chatter is not None:
                levels = self.chatter(self.cycle, levels)
            self.plant.advance(edge, codes, outputs["dco_en"], outputs["div_rst"], outputs["amp"])
            early, skew = self.plant.detect(edge)
            if math.isfinite(skew) and math.isfinite(self.last_skew) \
                    and abs(skew - self.last_skew) > SLIP_JUMP:
                self.slips += 1
            self.last_skew = skew
        self.history.append((self.cycle, outputs["gear"], outputs["lock"], outputs["cal_fail"],
                             outputs["coarse"], outputs["fine"], outputs["integrator"], skew))

        events = [(edge + 0.5 * T_REF, 1, "fall")]
        if self.active:
            events += [(when, 0, "tap") for when in self.plant.take_taps(edge + T_REF)]
        for when, _, kind in sorted(events):
            await self.until(when)
            if kind == "tap":
                self.tap_level ^= 1
                dut.tap.value = self.tap_level
                offset = when - round(when / T_REF) * T_REF
                if abs(offset) < NEAR_TAP:
                    self.near_taps += 1
            else:
                await self.fall(early, levels)
        self.cycle += 1
        return outputs

    async def fall(self, early, levels=(0, 0)):
        from cocotb.triggers import Timer
        from cocotb.types import Logic

        dut = self.dut
        dut.ref_clk.value = 0
        dut.amp_hi.value, dut.amp_lo.value = levels
        if self.force_early is not None:
            dut.early.value = Logic(self.force_early)
            self.force_early = None
        else:
            dut.early.value = int(early)
        if self.operations:
            kind, address, data = self.operations.pop(0)
            dut.cfg_sel.value = 1
            dut.cfg_write.value = int(kind == "write")
            dut.cfg_addr.value = address
            dut.cfg_wdata.value = data
            if kind == "read":
                await Timer(1, unit="ps")
                self.read_value = self.value(dut.cfg_rdata, "cfg_rdata")
        else:
            dut.cfg_sel.value = 0
            dut.cfg_write.value = 0

    # Register port
    async def write(self, address, data):
        self.operations.append(("write", address, data))
        while self.operations:
            await self.step()

    async def read(self, address):
        self.read_value = None
        self.operations.append(("read", address, 0))
        while self.operations:
            await self.step()
        return self.read_value

    # Starts
    async def cold_start(self):
        await self.start()
        self.active = True
        await self.write(ADDR_CTRL, 0x0001)

    async def warm_start(self, coarse, integrator, gear=GEAR_HIGH, error_s=50e-12, window=64,
                         band_step=64.0, amplitude=DAC_MID):
        """Presets, then enable with warm start, with the plant started at the preset phase."""
        await self.start()
        for address, data in ((ADDR_COARSE, (amplitude << 8) | coarse),
                              (ADDR_INTEGRATOR, int(round(integrator * 256))),
                              (ADDR_GEAR, gear), (ADDR_WINDOW, window),
                              (ADDR_BAND_STEP, int(round(band_step * 256)))):
            await self.write(address, data)
        await self.write(ADDR_CTRL, 0x0003)
        await self.step()
        outputs = self.outputs
        edge = self.cycle * T_REF
        codes = (outputs["coarse"], outputs["fine_bin"], outputs["fine_unary"])
        self.plant.preset(edge, codes, edge + error_s, outputs["amp"])
        self.active = True

    async def run(self, cycles, stop=None):
        """Up to cycles more cycles, or until stop(outputs) holds; returns the stopping cycle."""
        for _ in range(cycles):
            outputs = await self.step()
            if stop is not None and stop(outputs):
                return self.cycle - 1
        return None

    # Trace
    def since(self, cycle):
        return [row for row in self.history if row[0] >= cycle]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

async def lock_and_hold(loop, limit, hold):
    """Cycle of the first lock within limit cycles, and whether lock then held for hold cycles."""
    locked = await loop.run(limit, lambda outputs: outputs["lock"] == 1)
    if locked is None:
        return None, False
    held = await loop.run(hold, lambda outputs: outputs["lock"] == 0)
    return locked, held is None


async def case_cold_start(dut, parameters):
    loop = Loop(dut, parameters)
    await loop.cold_start()
    release = 2
    locked, held = await lock_and_hold(loop, LOCK_LIMIT, 256)
    failed = any(row[3] for row in loop.history)
    if locked is None:
        return False, f"no lock in {LOCK_LIMIT} cycles, cal_fail {int(failed)}"
    time_us = (locked - release) * T_REF * 1e6
    return (held and not failed and locked - release <= LOCK_LIMIT,
            f"lock at {time_us:.2f} us from reset, coarse {loop.outputs['coarse']}, "
            f"held {int(held)}, cal_fail {int(failed)}")


async def case_warm_start(dut, parameters):
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    loop = Loop(dut, parameters)
    await loop.warm_start(coarse, round(static), GEAR_HIGH, 50e-12)
    begin = loop.cycle
    locked, held = await lock_and_hold(loop, 1200, 256)
    gears = [row[1] for row in loop.since(begin)]
    order = [gear for index, gear in enumerate(gears) if index == 0 or gear != gears[index - 1]]
    if locked is None:
        return False, f"no lock in 1200 cycles, gears {order}"
    return (held and order[:3] == [GEAR_HIGH, GEAR_MIDDLE, GEAR_LOW],
            f"lock {locked - begin} cycles after enable, gears {order}, held {int(held)}")


async def case_no_band(dut, parameters):
    # Every band is below the target: the fixed tank alone gives 3.85 GHz
    data = parameters.to_dict()
    data["tuning"]["base"] = 1 / 3.85e9 ** 2
    loop = Loop(dut, Parameters.from_dict(data))
    await loop.cold_start()
    failed = await loop.run(2400, lambda outputs: outputs["cal_fail"] == 1)
    if failed is None:
        return False, "cal_fail not set in 2400 cycles"
    await loop.run(300)
    locked = any(row[2] for row in loop.history)
    return (not locked and loop.outputs["cal_fail"] == 1 and loop.outputs["state"] == STATE_FAIL,
            f"cal_fail at cycle {failed}, coarse {loop.outputs['coarse']}, lock seen {int(locked)}")


async def case_dead_oscillator(dut, parameters):
    # A tank that never starts has no amplitude either, so the walk of the
    # amplitude calibration rails before the search can look for tap edges.
    # The bound is the bias and DCO settle, 32 steps of 16 cycles and margin.
    loop = Loop(dut, parameters.with_changes(dco_start_s=1e-3))
    await loop.cold_start()
    failed = await loop.run(700, lambda outputs: outputs["cal_fail"] == 1)
    locked = any(row[2] for row in loop.history)
    if failed is None:
        return False, "cal_fail not set in 700 cycles without a tank"
    return not locked, (f"cal_fail at cycle {failed} with no tap edge, state {loop.outputs['state']}, "
                        f"DAC code {loop.outputs['amp']}")


async def search_outcome(dut, parameters, start_phase):
    loop = Loop(dut, parameters, start_phase=start_phase)
    await loop.cold_start()
    done = await loop.run(2200, lambda outputs: outputs["state"] in (STATE_ALIGN, STATE_FAIL)
                          or outputs["cal_fail"] == 1)
    outputs = loop.outputs
    if done is None or outputs["cal_fail"]:
        return None, f"phase {start_phase:.2f}: search did not end (cal_fail {outputs['cal_fail']})"
    # Frequency of the codes that the search leaves, fine included
    await loop.run(2)
    outputs = loop.outputs
    frequency = parameters.tuning.frequency(outputs["coarse"], outputs["fine"])
    return (frequency - F_TARGET, outputs["coarse"], outputs["fine"], done), ""


async def case_search_sweep(dut, parameters):
    worst = 0.0
    notes = []
    ok = True
    for scale in (0.9, 1.1):
        scaled = parameters.with_changes(bank_scale=scale)
        for start_phase in (0.0, 0.37, 0.71):
            outcome, problem = await search_outcome(dut, scaled, start_phase)
            if outcome is None:
                ok = False
                notes.append(f"scale {scale}: {problem}")
                continue
            error, coarse, fine, _ = outcome
            worst = max(worst, abs(error))
            if abs(error) > COUNT_HZ or not 8 <= fine <= 247:
                ok = False
                notes.append(f"scale {scale} phase {start_phase}: coarse {coarse} fine {fine} "
                             f"error {error / 1e6:.1f} MHz")
    detail = f"6 searches, worst residual {worst / 1e6:.2f} MHz"
    return ok, detail + ("; " + "; ".join(notes) if notes else "")


async def case_residual_error(dut, parameters):
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    codes = 20e6 / parameters.tuning.fine_step(coarse)
    ok = True
    notes = []
    for sign, error_s in ((+1, 0.5e-9), (-1, -0.5e-9)):
        loop = Loop(dut, parameters)
        await loop.warm_start(coarse, round(static + sign * codes), GEAR_HIGH, error_s)
        begin = loop.cycle
        locked, held = await lock_and_hold(loop, 1500, 128)
        result = locked is not None and held and loop.slips == 0
        ok = ok and result
        notes.append(f"{sign * 20:+d} MHz: lock {'none' if locked is None else locked - begin} cycles, "
                     f"slips {loop.slips}")
    return ok, ", ".join(notes)


async def case_band_hop(dut, parameters):
    # Static code 10.3 at the chosen band, then a drift of -4 codes in lock
    coarse = centred_coarse(parameters)
    placed = with_static(parameters, coarse, 10.3)
    band_step = static_fine(placed, coarse - 1) - static_fine(placed, coarse)
    loop = Loop(dut, placed)
    # The stored band step is one 256-cycle count (19.5 codes) above the true
    # one, as the search leaves it at these parameters
    stored = round(band_step + 19.5)
    await loop.warm_start(coarse, 10.0, GEAR_HIGH, 50e-12, band_step=stored)
    locked = await loop.run(1500, lambda outputs: outputs["lock"] == 1)
    if locked is None:
        return False, "no lock before the drift"

    base, *rest = loop.plant.weights
    weight = fine_weight(placed)
    drift_start = loop.cycle

    def drift(current):
        codes = min(current.cycle - drift_start, 400) * 0.01
        current.plant.weights = (base + codes * weight, *rest)

    loop.hooks.append(drift)
    hopped = await loop.run(700, lambda outputs: outputs["coarse"] != coarse)
    if hopped is None:
        return False, f"no hop, integrator {loop.outputs['integrator'] / 256:.2f}"
    await loop.run(600)
    after = loop.since(locked)
    dropped = any(row[2] == 0 for row in after)
    final = loop.outputs
    target = static_fine(placed, coarse - 1) - 4.0
    settled = abs(final["integrator"] / 256 - target) < 2.0
    return (not dropped and final["coarse"] == coarse - 1 and final["gear"] == GEAR_LOW and settled
            and loop.slips == 0,
            f"hop {coarse} to {final['coarse']} at cycle {hopped}, band step {band_step:.1f} codes "
            f"stored as {stored}, "
            f"lock dropped {int(dropped)}, integrator {final['integrator'] / 256:.2f} against "
            f"{target:.2f}, slips {loop.slips}")


async def case_step_in_lock(dut, parameters):
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    loop = Loop(dut, parameters)
    await loop.warm_start(coarse, round(static), GEAR_HIGH, 50e-12)
    locked = await loop.run(1500, lambda outputs: outputs["lock"] == 1)
    if locked is None:
        return False, "no lock before the step"
    base, *rest = loop.plant.weights
    loop.plant.weights = (base + 0.75 * fine_weight(parameters), *rest)
    step = loop.cycle
    dropped = await loop.run(1400, lambda outputs: outputs["lock"] == 0)
    return dropped is None, (f"0.75-code step at cycle {step}, lock "
                             f"{'held for 1400 cycles' if dropped is None else f'dropped at {dropped}'}")


async def case_slipping_loop(dut, parameters):
    # The band cannot reach the target, so the loop slips with the fine code railed
    coarse = centred_coarse(parameters)
    placed = with_static(parameters, coarse, 255 + 40e6 / parameters.tuning.fine_step(coarse))
    loop = Loop(dut, placed)
    await loop.warm_start(coarse, 250.0, GEAR_LOW, 0.0)
    begin = loop.cycle
    await loop.run(1500)
    rows = loop.since(begin)
    locked = any(row[2] for row in rows)
    early = sum(1 for row in rows if math.isfinite(row[7]) and row[7] < placed.offset_s)
    share = early / max(1, len(rows))
    return (not locked and loop.slips >= 3,
            f"{loop.slips} slips in 1500 cycles, skew early {100 * share:.0f}%, lock seen {int(locked)}")


async def case_tap_near_ref(dut, parameters):
    # tap edges on the fb edges, and fb sits on ref in lock
    near = parameters.with_changes(tap_count=parameters.fb_count + 8,
                                   tap_delay_s=parameters.fb_delay_s - parameters.offset_s)
    coarse = centred_coarse(near)
    static = static_fine(near, coarse)
    loop = Loop(dut, near)
    await loop.warm_start(coarse, round(static), GEAR_HIGH, 50e-12)
    locked, held = await lock_and_hold(loop, 1500, 1280)
    if locked is None:
        return False, f"no lock, {loop.near_taps} tap edges within 3 ps of a ref edge"
    return (held and loop.near_taps >= 100,
            f"lock held {int(held)} for 1280 cycles, {loop.near_taps} tap edges within 3 ps of a ref edge")


async def case_zero_band_step(dut, parameters):
    coarse = centred_coarse(parameters)
    loop = Loop(dut, parameters)
    await loop.warm_start(coarse, 128.0, GEAR_HIGH, 50e-12, band_step=0.0)
    first = loop.outputs
    if first["state"] != STATE_BIAS or first["dco_en"]:
        return False, f"warm start with band step 0 went to state {first['state']}"
    done = await loop.run(2200, lambda outputs: outputs["state"] == STATE_ALIGN or outputs["cal_fail"] == 1)
    step = await loop.read(ADDR_BAND_STEP)
    if done is None or loop.outputs["cal_fail"]:
        return False, "search did not end"
    return step != 0, f"search ran and stored band step {step / 256:.2f} codes"


async def case_stale_decision(dut, parameters):
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    loop = Loop(dut, parameters)
    await loop.start()
    preset = int(round(static * 256))
    for address, data in ((ADDR_COARSE, (DAC_MID << 8) | coarse), (ADDR_INTEGRATOR, preset), (ADDR_GEAR, GEAR_HIGH),
                          (ADDR_BAND_STEP, 64 * 256)):
        await loop.write(address, data)

    # The enable goes out with early unknown, as from a retiming flop that
    # last sampled a stopped divider.
    loop.operations.append(("write", ADDR_CTRL, 0x0003))
    await loop.step()
    loop.force_early = "X"
    await loop.step()
    first = loop.outputs
    edge = loop.cycle * T_REF
    loop.plant.preset(edge, (first["coarse"], first["fine_bin"], first["fine_unary"]), edge + 50e-12)
    loop.active = True
    outputs = await loop.step()
    kept = outputs["integrator"] == preset
    await loop.run(40)
    return kept, (f"integrator {outputs['integrator']:#06x} after the first edge against preset "
                  f"{preset:#06x}, no X in 40 more cycles")


async def case_window_write(dut, parameters):
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    loop = Loop(dut, parameters)
    await loop.warm_start(coarse, round(static), GEAR_HIGH, 20e-12, window=200)
    await loop.run(120)
    count = loop.value(dut.detector.count, "window count")
    if loop.outputs["gear"] != GEAR_HIGH or count < 40:
        return False, f"not in a long high-gear window before the write (count {count})"
    written = loop.cycle
    await loop.write(ADDR_WINDOW, 32)
    shifted = await loop.run(60, lambda outputs: outputs["gear"] != GEAR_HIGH)
    if shifted is None:
        return False, f"no shift within 60 cycles of writing 32 at window count {count}"
    return (shifted - written <= 48,
            f"WINDOW 32 written at window count {count}, shift {shifted - written} cycles later")


async def case_registers(dut, parameters):
    loop = Loop(dut, parameters)
    await loop.start()
    wrong = []
    for address, (name, reset, writable) in REGISTERS.items():
        value = await loop.read(address)
        if value != reset:
            wrong.append(f"{name} resets to {value:#06x}, not {reset:#06x}")
    for address, (name, reset, writable) in REGISTERS.items():
        if address == ADDR_CTRL:
            continue
        for pattern in (0xFFFF, 0x5A5A, 0x0000):
            await loop.write(address, pattern)
            value = await loop.read(address)
            expected = (pattern & writable) | FIXED_BITS.get(address, 0) if writable else reset
            if value != expected:
                wrong.append(f"{name} reads {value:#06x} after {pattern:#06x}, not {expected:#06x}")
        if writable:
            await loop.write(address, reset)
    await loop.write(ADDR_CTRL, 0x0002)
    ctrl = await loop.read(ADDR_CTRL)
    if ctrl != 0x0002:
        wrong.append(f"CTRL reads {ctrl:#06x} after 0x0002")
    return not wrong, "16 addresses: " + ("; ".join(wrong) if wrong else "every reset value and readback")


async def case_low_gear_start(dut, parameters):
    # Fractional parts of the static code in eighths, from presets above and below
    coarse = centred_coarse(parameters)
    worst = 0.0
    notes = []
    for index in range(8):
        fraction = index / 8
        offset = 3 if index % 2 == 0 else -2
        static = math.floor(static_fine(parameters, coarse)) + fraction
        placed = with_static(parameters, coarse, static)
        loop = Loop(dut, placed, seed=index + 1)
        await loop.warm_start(coarse, round(static) + offset, GEAR_HIGH, 50e-12)
        low = await loop.run(800, lambda outputs: outputs["gear"] == GEAR_LOW)
        if low is None:
            notes.append(f"{fraction}: no low gear")
            worst = math.inf
            continue
        miss = loop.outputs["integrator"] / 256 - static
        worst = max(worst, abs(miss))
        notes.append(f"{fraction}: {miss:+.3f}")
    return worst <= 0.25, "integrator minus static code at the start of low gear " + ", ".join(notes)


async def case_warm_start_settling(dut, parameters):
    # The loop bench's start: preset at the nearest whole code, window 16.
    # The transistor run has no noise sources, so the reference is clean here.
    from measure import lock

    parameters = parameters.with_changes(ref_jitter_s=0.0)
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    notes = []
    ok = True
    for error_s in (30e-12, 50e-12):
        loop = Loop(dut, parameters)
        await loop.warm_start(coarse, round(static), GEAR_HIGH, error_s, window=16)
        begin = loop.cycle
        early = []
        for _ in range(WARM_SETTLE_CYCLES):
            await loop.step()
            early.append(loop.plant.last_early)
        rows = loop.since(begin)
        skew = [row[7] for row in rows]
        if not all(math.isfinite(value) for value in skew):
            return False, f"{error_s * 1e12:.0f} ps: cycle without an fb edge"
        verdict = lock.judge(skew, early, [row[5] for row in rows], [row[1] == GEAR_LOW for row in rows],
                             [1] * len(rows))
        low = next((row[0] - begin for row in rows if row[1] == GEAR_LOW), None)
        passed = verdict.locked and loop.slips == 0
        ok = ok and passed
        notes.append(f"{error_s * 1e12:.0f} ps: low gear at {low}, "
                     + ("judged locked" if passed else "not locked: " + ", ".join(verdict.reasons()
                                                                                  or [f"{loop.slips} slips"])))
    return ok, f"over the first {WARM_SETTLE_CYCLES} cycles, " + "; ".join(notes)


# ------------------------------------------------------------------------------
# Loss of lock, out of reach and status
# ------------------------------------------------------------------------------

async def locked_warm_start(dut, parameters, limit=1500):
    """A warm start at the centred band, run to lock; None without lock."""
    coarse = centred_coarse(parameters)
    loop = Loop(dut, parameters)
    await loop.warm_start(coarse, round(static_fine(parameters, coarse)), GEAR_HIGH, 50e-12)
    locked = await loop.run(limit, lambda outputs: outputs["lock"] == 1)
    return None if locked is None else loop


def move_static(loop, codes):
    """Moves the fixed tank so that the static fine code rises by codes."""
    base, *rest = loop.plant.weights
    loop.plant.weights = (base - codes * fine_weight(loop.parameters), *rest)


def static_now(loop, coarse):
    """Static fine code of the plant as it stands, at a coarse code."""
    base, coarse_weights, binary_weights, _ = loop.plant.weights
    terms = sum(coarse_weights[bit] for bit in range(6) if (coarse >> bit) & 1)
    return (1 / F_TARGET ** 2 - base - terms) / binary_weights[0]


def watch(loop):
    """Records loss pulses and state changes as (cycle, state, coarse)."""
    record = {"losses": [], "states": []}

    def hook(current):
        if current.value(current.dut.loss, "loss"):
            record["losses"].append(current.cycle)
        state = current.outputs["state"]
        if not record["states"] or record["states"][-1][1] != state:
            record["states"].append((current.cycle, state, current.outputs["coarse"]))

    loop.hooks.append(hook)
    return record


async def case_loss_step(dut, parameters):
    # 40 codes (8.6 MHz) is beyond what low gear follows without a slip
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the step"
    coarse = loop.outputs["coarse"]
    record = watch(loop)
    move_static(loop, 40)
    step = loop.cycle
    dropped = await loop.run(1000, lambda outputs: outputs["lock"] == 0)
    if dropped is None:
        return False, "lock held through a 40-code step"
    high = await loop.run(2, lambda outputs: outputs["gear"] == GEAR_HIGH)
    move_static(loop, -40)
    removed = loop.cycle
    relocked = await loop.run(2000, lambda outputs: outputs["lock"] == 1)
    ok = (record["losses"][:1] == [dropped] and high == dropped + 1 and relocked is not None
          and loop.outputs["coarse"] == coarse and not any(row[3] for row in loop.history))
    return ok, (f"lock fell {dropped - step} cycles after the step with loss pulses at "
                f"{[cycle - step for cycle in record['losses']]}, high gear "
                f"{'none' if high is None else high - dropped} cycle later, relock "
                f"{'none' if relocked is None else relocked - removed} cycles after the step was removed, "
                f"coarse {coarse} to {loop.outputs['coarse']}")


async def case_loss_run(dut, parameters):
    # The detector's ref is delayed by 2 ns, so its decisions stay one-sided
    # with the tap count unmoved. KI_LOW at 1/256 keeps low gear from pulling
    # the 2 ns in within 1024 decisions.
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the delay step"
    await loop.write(ADDR_KI_LOW, 0x0001)
    record = watch(loop)
    runs = []
    loop.hooks.append(lambda current: runs.append(current.value(current.dut.detector.run, "run")))
    detect = loop.plant.detect
    loop.plant.detect = lambda time: detect(time + 2e-9)
    step = loop.cycle
    slips = loop.slips
    dropped = await loop.run(1200, lambda outputs: outputs["lock"] == 0)
    if dropped is None:
        return False, "lock held through 1200 one-sided decisions"
    run = runs[-1]
    high = await loop.run(2, lambda outputs: outputs["gear"] == GEAR_HIGH)
    relocked = await loop.run(2500, lambda outputs: outputs["lock"] == 1)
    ok = (record["losses"][:1] == [dropped] and run == 1024 and loop.slips == slips
          and high == dropped + 1 and relocked is not None)
    return ok, (f"lock fell {dropped - step} cycles after the delay step with a run of {run}, "
                f"loss pulses at {[cycle - step for cycle in record['losses']]}, slips {loop.slips - slips}, "
                f"high gear {'none' if high is None else high - dropped} cycle later, relock "
                f"{'none' if relocked is None else relocked - dropped} cycles after the loss")


async def reach_recovery(loop, record, since, limit):
    """Runs until lock after a restart or a hop; the verdict parts and a summary."""
    locked = await loop.run(limit, lambda outputs: outputs["lock"] == 1)
    states = [(cycle, state, coarse) for cycle, state, coarse in record["states"] if cycle >= since]
    hops = [(coarse, cycle - since) for cycle, state, coarse in states if state == STATE_HOP]
    restarts = [cycle - since for cycle, state, _ in states if state == STATE_BIAS]
    failed = any(row[3] for row in loop.since(since))
    miss = math.nan
    if locked is not None:
        coarse = loop.outputs["coarse"]
        miss = loop.outputs["integrator"] / 256 - static_now(loop, coarse)
    return locked, hops, restarts, failed, miss


async def case_reach_step(dut, parameters):
    # A 200-code step after lock, past the top of the fine range
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the step"
    coarse = loop.outputs["coarse"]
    record = watch(loop)
    move_static(loop, 200)
    step = loop.cycle
    dropped = await loop.run(1000, lambda outputs: outputs["lock"] == 0)
    if dropped is None:
        return False, "lock held through a 200-code step"
    locked, hops, restarts, failed, miss = await reach_recovery(loop, record, step, 9000)
    ok = (locked is not None and [hop[0] for hop in hops[:1]] == [coarse + 1] and len(restarts) <= 1
          and not failed and abs(miss) < 2.0)
    return ok, (f"coarse {coarse}, hops (to, cycle) {hops}, restarts at {restarts}, "
                f"{'no lock' if locked is None else f'lock {locked - step} cycles after the step'} at coarse "
                f"{loop.outputs['coarse']}, integrator minus static {miss:+.2f}, cal_fail {int(failed)}")


async def case_reach_warm(dut, parameters):
    # A warm start into low gear with the target 40 MHz past the top of the band
    coarse = centred_coarse(parameters)
    placed = with_static(parameters, coarse, 255 + 40e6 / parameters.tuning.fine_step(coarse))
    loop = Loop(dut, placed)
    record = watch(loop)
    await loop.warm_start(coarse, 250.0, GEAR_LOW, 0.0)
    begin = loop.cycle
    locked, hops, restarts, failed, miss = await reach_recovery(loop, record, begin, 9000)
    ok = (locked is not None and [hop[0] for hop in hops[:1]] == [coarse + 1] and len(restarts) == 1
          and not failed and abs(miss) < 2.0)
    return ok, (f"coarse {coarse}, hops (to, cycle) {hops}, restarts at {restarts}, "
                f"{'no lock' if locked is None else f'lock {locked - begin} cycles after enable'} at coarse "
                f"{loop.outputs['coarse']}, integrator minus static {miss:+.2f}, cal_fail {int(failed)}")


async def case_reach_fail(dut, parameters):
    # A fine bank without effect: the search ends, and no band then holds
    loop = Loop(dut, parameters)
    base, coarse_weights, binary_weights, unary_weights = loop.plant.weights
    loop.plant.weights = (base + 128 * fine_weight(parameters), coarse_weights,
                          0 * binary_weights, 0 * unary_weights)
    record = watch(loop)
    await loop.cold_start()
    begin = loop.cycle
    failed = await loop.run(20000, lambda outputs: outputs["cal_fail"] == 1)
    restarts = sum(1 for _, state, _ in record["states"] if state == STATE_BIAS) - 1
    hops = [(coarse, cycle - begin) for cycle, state, coarse in record["states"] if state == STATE_HOP]
    if failed is None:
        return False, f"no cal_fail in 20000 cycles, hops (to, cycle) {hops}, restarts {restarts}"
    await loop.run(4)
    status = await loop.read(ADDR_STATUS)
    coarse = loop.outputs["coarse"]
    await loop.write(ADDR_CTRL, 0x0005)
    after = await loop.read(ADDR_STATUS)
    locked = any(row[2] for row in loop.since(begin))
    wanted = (coarse << 8) | (1 << 5) | STATE_REACH
    ok = (status == wanted and restarts == 1 and not locked
          and after & 0x30 == 0 and after & 0xF == STATE_BIAS and loop.outputs["cal_fail"] == 0)
    return ok, (f"cal_fail {failed - begin} cycles after enable, hops (to, cycle) {hops}, restarts {restarts}, "
                f"STATUS {status:#06x} (wanted {wanted:#06x}), {after:#06x} after a restart")


async def case_status_locked(dut, parameters):
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock"
    coarse = loop.outputs["coarse"]
    status = await loop.read(ADDR_STATUS)
    wanted = (coarse << 8) | (GEAR_LOW << 6) | (1 << 4) | STATE_LOW
    begin = loop.cycle
    for data in (0x0001, 0x0003):
        await loop.write(ADDR_CTRL, data)
        await loop.run(150)
    rows = loop.since(begin)
    kept = all(row[2] == 1 for row in rows)
    return (status == wanted and kept and loop.outputs["state"] == STATE_LOW,
            f"STATUS {status:#06x} in lock (wanted {wanted:#06x}), lock "
            f"{'kept' if kept else 'dropped'} through CTRL writes of 0x0001 and 0x0003")


async def case_band_step(dut, parameters):
    loop = Loop(dut, parameters)
    record = watch(loop)
    written = []

    # A write to WINDOW on the edge that stores the measured step
    def port(current):
        if not written and current.value(current.dut.search_done, "search_done"):
            current.operations.append(("write", ADDR_WINDOW, 64))
            written.append(current.cycle)

    loop.hooks.append(port)
    await loop.cold_start()
    locked = await loop.run(LOCK_LIMIT, lambda outputs: outputs["lock"] == 1)
    if locked is None or not written:
        return False, f"no lock after the cold start (write at the search's end {int(bool(written))})"
    # The search stores whole counts at 19.5 nominal codes each, so the two
    # are compared in counts
    coarse = loop.outputs["coarse"]
    stored = await loop.read(ADDR_BAND_STEP) / 256 / FINE_PER_COUNT
    true_step = (static_fine(parameters, coarse - 1) - static_fine(parameters, coarse)) \
        * parameters.tuning.fine_step(coarse) / COUNT_HZ
    step_ok = abs(stored - true_step) <= 1.0

    # Static code moved to 6 codes, inside the bottom 8, so that the band hops
    move_static(loop, 6 - static_now(loop, coarse))
    moved = loop.cycle
    hopped = await loop.run(3000, lambda outputs: outputs["coarse"] != coarse)
    if hopped is None:
        return False, f"band step {stored:.2f} counts against {true_step:.2f}, no hop"
    # The hop lands within the stored step's own error, whole counts of the
    # search and the spread of the code at the hop
    landing = loop.outputs["integrator"] / 256 - static_now(loop, loop.outputs["coarse"])
    count_codes = COUNT_HZ / parameters.tuning.fine_step(coarse)
    relocked = await loop.run(3000, lambda outputs: outputs["lock"] == 1)
    restarts = sum(1 for cycle, state, _ in record["states"] if state == STATE_BIAS and cycle >= moved)
    ok = (step_ok and abs(landing) <= count_codes + 2.0 and relocked is not None
          and loop.outputs["coarse"] == coarse - 1 and restarts == 0 and not any(row[3] for row in loop.history))
    return ok, (f"band step stored as {stored:.2f} counts against {true_step:.2f} at coarse {coarse}, "
                f"with a register write on that edge; hop to {loop.outputs['coarse']} "
                f"{hopped - moved} cycles after the move, landing {landing:+.1f} codes off, "
                f"{'no lock' if relocked is None else f'lock {relocked - hopped} cycles later'}, "
                f"restarts {restarts}")


async def case_reach_near_end(dut, parameters):
    # Static code 3 codes past the top: high gear holds the code at the end
    # without slipping for long, so the end timer acts before the high-gear one
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the step"
    coarse = loop.outputs["coarse"]
    record = watch(loop)
    move_static(loop, 258 - static_now(loop, coarse))
    step = loop.cycle
    dropped = await loop.run(1000, lambda outputs: outputs["lock"] == 0)
    if dropped is None:
        return False, "lock held through the step"
    locked, hops, restarts, failed, miss = await reach_recovery(loop, record, step, 4000)
    first = hops[0][1] if hops else None
    ok = (locked is not None and [hop[0] for hop in hops] == [coarse + 1] and first - (dropped - step) < 1024
          and not restarts and not failed and abs(miss) < 2.0)
    return ok, (f"lock fell {dropped - step} cycles after the step, hops (to, cycle) {hops}, restarts at "
                f"{restarts}, {'no lock' if locked is None else f'lock {locked - step} cycles after the step'}, "
                f"integrator minus static {miss:+.2f}, cal_fail {int(failed)}")


async def case_lock_balance(dut, parameters):
    # A warm start into low gear 1.5 ns off, with KI_LOW at 1/256: the
    # integrator moves less than 2 codes in a window while every decision has
    # the same sign, so only the balance test holds lock back
    coarse = centred_coarse(parameters)
    static = static_fine(parameters, coarse)
    loop = Loop(dut, parameters)
    await loop.start()
    await loop.write(ADDR_KI_LOW, 0x0001)
    for address, data in ((ADDR_COARSE, (DAC_MID << 8) | coarse), (ADDR_INTEGRATOR, int(round(static * 256))),
                          (ADDR_GEAR, GEAR_LOW), (ADDR_BAND_STEP, 64 * 256)):
        await loop.write(address, data)
    await loop.write(ADDR_CTRL, 0x0003)
    await loop.step()
    outputs = loop.outputs
    edge = loop.cycle * T_REF
    loop.plant.preset(edge, (outputs["coarse"], outputs["fine_bin"], outputs["fine_unary"]), edge - 1.5e-9)
    loop.active = True
    begin = loop.cycle
    decisions = []
    loop.hooks.append(lambda current: decisions.append(current.plant.last_early))
    locked = await loop.run(4000, lambda outputs: outputs["lock"] == 1)
    # The first decisions after the enable are left out, as the logic leaves
    # out the first
    turned = next((index for index in range(3, len(decisions)) if decisions[index] != decisions[index - 1]), None)
    ok = locked is not None and turned is not None and locked - begin > turned
    return ok, (f"first change of decision {turned} cycles after enable, lock "
                f"{'none' if locked is None else f'{locked - begin} cycles after enable'}")


async def case_search_correction(dut, parameters):
    # Coarse bit 3 40% heavier than binary, so that the binary search ends
    # bands away and only the one-band corrections bring the count in
    data = parameters.to_dict()
    weights = list(data["tuning"]["coarse_weights"])
    weights[3] *= 1.4
    data["tuning"]["coarse_weights"] = weights
    skewed = Parameters.from_dict(data)
    loop = Loop(dut, skewed)
    steps = []
    loop.hooks.append(lambda current: steps.append(current.value(current.dut.search.steps, "steps")))
    await loop.cold_start()
    done = await loop.run(2600, lambda outputs: outputs["state"] in (STATE_ALIGN, STATE_FAIL)
                          or outputs["cal_fail"] == 1)
    outputs = loop.outputs
    if done is None or outputs["cal_fail"]:
        return False, f"search did not end (cal_fail {outputs['cal_fail']}, corrections {max(steps, default=0)})"
    await loop.run(2)
    outputs = loop.outputs
    error = skewed.tuning.frequency(outputs["coarse"], outputs["fine"]) - F_TARGET
    return (abs(error) <= COUNT_HZ and 8 <= outputs["fine"] <= 247,
            f"{max(steps)} corrections, coarse {outputs['coarse']} fine {outputs['fine']}, "
            f"residual {error / 1e6:.2f} MHz")


# ------------------------------------------------------------------------------
# Amplitude calibration
# ------------------------------------------------------------------------------

def window_codes(parameters, coarse=32, fine=128, frequency=None):
    """DAC codes whose held amplitude lies in amp_det's window at a band."""
    if frequency is None:
        frequency = parameters.tuning.frequency(coarse, fine)
    return plant_window_codes(parameters, frequency)


def watch_amplitude(loop):
    """Records the DAC code as (cycle, state, code) at each change of either."""
    record = []

    def hook(current):
        row = (current.outputs["state"], current.outputs["amp"])
        if not record or record[-1][1:] != row:
            record.append((current.cycle, *row))

    loop.hooks.append(hook)
    return record


async def calibrated_start(dut, parameters):
    """A cold start to lock; the verdict parts of the walk and a summary."""
    loop = Loop(dut, parameters)
    record = watch_amplitude(loop)
    await loop.cold_start()
    locked = await loop.run(LOCK_LIMIT, lambda outputs: outputs["lock"] == 1)
    walk = [row for row in record if row[1] == STATE_AMP]
    searched = next((row for row in record if row[1] == STATE_SEARCH), None)
    codes = window_codes(parameters)
    middle = {codes[(len(codes) - 1) // 2], codes[len(codes) // 2]} if codes else set()
    landed = None if searched is None else searched[2]
    steps = len(walk) - 1
    ticks = 0 if searched is None or not walk else (searched[0] - walk[0][0]) // 16
    failed = any(row[3] for row in loop.history)
    ok = locked is not None and landed in middle and not failed and locked <= LOCK_LIMIT
    return ok, (f"window codes {codes[0] if codes else '-'} to {codes[-1] if codes else '-'} at coarse 32, "
                f"walk from {walk[0][2] if walk else '-'} in {steps} steps over {ticks} reads to {landed} "
                f"(middle {sorted(middle)}), "
                f"{'no lock' if locked is None else f'lock at {(locked - 2) * T_REF * 1e6:.2f} us'}, "
                f"cal_fail {int(failed)}")


async def case_amp_from_below(dut, parameters):
    return await calibrated_start(dut, parameters.with_changes(amp_mid_v=0.20))


async def case_amp_from_above(dut, parameters):
    return await calibrated_start(dut, parameters.with_changes(amp_mid_v=0.36))


async def case_amp_rails(dut, parameters):
    # A DAC too weak to reach the window, and one too strong to leave it
    notes = []
    ok = True
    for mid, step, end in ((0.15, 0.002, 63), (0.40, 0.002, 0)):
        loop = Loop(dut, parameters.with_changes(amp_mid_v=mid, amp_step_v=step))
        record = watch_amplitude(loop)
        await loop.cold_start()
        failed = await loop.run(900, lambda outputs: outputs["cal_fail"] == 1)
        await loop.run(300)
        locked = any(row[2] for row in loop.history)
        searched = any(row[1] == STATE_SEARCH for row in record)
        status = await loop.read(ADDR_STATUS)
        passed = (failed is not None and status & 0xF == STATE_AMP_FAIL and status & 0x20
                  and loop.outputs["amp"] == end and not locked and not searched)
        ok = ok and passed
        notes.append(f"DAC to {end}: "
                     + ("no cal_fail" if failed is None else f"cal_fail at cycle {failed}")
                     + f", STATUS {status:#06x}, DAC code {loop.outputs['amp']}, search seen {int(searched)}, "
                     f"lock seen {int(locked)}")
    return ok, "; ".join(notes)


async def case_tank_dies(dut, parameters):
    # The tank weakens once the search has run for 100 cycles: first to just
    # under the window, which one raised code mends, then to a dead tank,
    # whose divider free-runs and must never be counted
    notes = []
    ok = True
    for mid, wanted in ((parameters.amp_mid_v - 0.045, "lock"), (0.0, "dead")):
        loop = Loop(dut, parameters)
        record = watch_amplitude(loop)
        marks = {"dead": False, "counted_dead": 0, "repeats": 0, "since": None}

        def fault(current, mid=mid, marks=marks):
            if current.outputs["state"] == STATE_SEARCH:
                if marks["since"] is None:
                    marks["since"] = current.cycle
                elif current.cycle - marks["since"] == 100:
                    current.plant.parameters = current.parameters.with_changes(amp_mid_v=mid)
            if current.plant.running and not current.plant.live:
                marks["dead"] = True
            if current.value(current.dut.search.window_end, "window_end") and marks["dead"]:
                marks["counted_dead"] += 1
            if current.value(current.dut.search.count_end, "count_end"):
                marks["repeats"] += current.value(current.dut.search_again, "again")
                marks["dead"] = False

        loop.hooks.append(fault)
        await loop.cold_start()
        ended = await loop.run(LOCK_LIMIT + 1500, lambda outputs: outputs["lock"] == 1 or outputs["cal_fail"] == 1)
        search_codes = [row[2] for row in record if row[1] == STATE_SEARCH]
        raised = max(search_codes) - search_codes[0] if search_codes else 0
        state = loop.outputs["state"]
        if wanted == "lock":
            passed = ended is not None and loop.outputs["lock"] == 1 and raised >= 1
        else:
            passed = ended is not None and loop.outputs["cal_fail"] == 1 and state == STATE_DEAD
        passed = passed and marks["counted_dead"] == 0
        ok = ok and passed
        notes.append(f"amplitude at code 32 to {mid:.3f} V: "
                     + ("nothing" if ended is None else "lock" if loop.outputs["lock"] else f"cal_fail in state {state}")
                     + f" at cycle {ended}, DAC raised {raised} codes in the search, {marks['repeats']} counts "
                     f"ended under the window, {marks['counted_dead']} counts taken from a dead tank")
    return ok, "; ".join(notes)


async def case_trim_at_band(dut, parameters):
    # Amplitude steep in frequency with slow's 6 mV a code: centred at coarse
    # 32 (3.92 GHz), the tank is six codes above the window at the band of
    # 4.0 GHz, more than four trim steps could mend, so the last count waits
    # for a walk to the middle of the window there
    steep = parameters.with_changes(amp_power=10.0, amp_step_v=0.006)
    loop = Loop(dut, steep)
    record = watch_amplitude(loop)
    held = []
    loop.hooks.append(lambda current: held.append(current.value(current.dut.search_hold, "trimming")))
    await loop.cold_start()
    locked = await loop.run(LOCK_LIMIT, lambda outputs: outputs["lock"] == 1)
    search = [row for row in record if row[1] == STATE_SEARCH]
    trimmed = search[0][2] - search[-1][2] if search else 0
    # the count waits at the band's mid-scale fine code, which the walk sees
    codes = window_codes(steep, loop.outputs["coarse"], 128)
    middle = {codes[(len(codes) - 1) // 2], codes[len(codes) // 2]} if codes else set()
    failed = any(row[3] for row in loop.history)
    ok = (locked is not None and trimmed > 4 and sum(held) > 0 and loop.outputs["amp"] in middle
          and not failed)
    return ok, (f"DAC {search[0][2] if search else '-'} at the search's start, walked down {trimmed} codes over "
                f"{sum(held)} held cycles to {loop.outputs['amp']} (window {codes[0] if codes else '-'} to "
                f"{codes[-1] if codes else '-'} at coarse {loop.outputs['coarse']}, fine 128), "
                f"{'no lock' if locked is None else f'lock at cycle {locked}'}, cal_fail {int(failed)}")


async def case_amp_chatter(dut, parameters):
    # amp_hi rises for one cycle in three while the tank sits in the window,
    # as a comparator chattering near its threshold would. A guard read comes
    # every 256 cycles, so over three reads one of them meets a high level.
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the chatter"
    code = loop.outputs["amp"]
    loop.chatter = lambda cycle, levels: (1, levels[1]) if cycle % 3 == 0 else levels
    begin = loop.cycle
    await loop.run(1024)
    rows = loop.since(begin)
    kept = all(row[2] == 1 for row in rows)
    return (kept and loop.outputs["amp"] == code,
            f"DAC {code} to {loop.outputs['amp']} over 1024 cycles of chatter on amp_hi, "
            f"lock {'kept' if kept else 'dropped'}")


async def case_amp_drift(dut, parameters):
    # The amplitude rises about 30 mV in 6.4 us from lock, far faster than a
    # temperature drift, so the guard's read is seen within the run
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the drift"
    rate = 4.7e3
    now = loop.cycle * T_REF
    loop.plant.parameters = loop.parameters.with_changes(amp_drift_v_per_s=rate,
                                                         amp_mid_v=loop.parameters.amp_mid_v - rate * now)
    begin = loop.cycle
    code = loop.outputs["amp"]
    stepped = await loop.run(1500, lambda outputs: outputs["amp"] != code)
    if stepped is None:
        return False, f"no DAC step in 1500 cycles, amplitude {loop.plant.amplitude:.3f} V"
    await loop.run(150)
    rows = loop.since(begin)
    kept = all(row[2] == 1 for row in rows)
    codes = sorted({code, loop.outputs["amp"]})
    levels = loop.plant.amp_levels()
    return (kept and loop.outputs["amp"] == code - 1 and levels == (0, 1),
            f"DAC {code} to {loop.outputs['amp']} {stepped - begin} cycles into the drift, codes seen {codes}, "
            f"lock {'kept' if kept else 'dropped'}, amplitude {loop.plant.amplitude:.3f} V after the step")


async def case_loss_amp_low(dut, parameters):
    # The tank falls under the window as a 40-code step drops lock
    loop = await locked_warm_start(dut, parameters)
    if loop is None:
        return False, "no lock before the fault"
    record = watch(loop)
    loop.plant.parameters = loop.parameters.with_changes(amp_mid_v=loop.parameters.amp_mid_v - 0.04)
    move_static(loop, 40)
    step = loop.cycle
    dropped = await loop.run(1000, lambda outputs: outputs["lock"] == 0)
    if dropped is None:
        return False, "lock held through the fault"
    restarted = await loop.run(2, lambda outputs: outputs["state"] == STATE_AMP)
    move_static(loop, -40)
    relocked = await loop.run(LOCK_LIMIT, lambda outputs: outputs["lock"] == 1)
    after = [state for cycle, state, _ in record["states"] if cycle >= dropped]
    codes = window_codes(loop.plant.parameters, frequency=F_TARGET)
    ok = (restarted == dropped + 1 and GEAR_HIGH not in [row[1] for row in loop.since(dropped)][:3]
          and relocked is not None and loop.outputs["amp"] in codes and not any(row[3] for row in loop.history))
    return ok, (f"lock fell {dropped - step} cycles after the fault, states after it {after[:4]}, "
                f"{'no relock' if relocked is None else f'relock {relocked - dropped} cycles after the loss'} "
                f"with DAC code {loop.outputs['amp']} (window {codes[0] if codes else '-'} to "
                f"{codes[-1] if codes else '-'} at 4.0 GHz)")


async def case_warm_amp(dut, parameters):
    # The window sits at codes 36 to 38 here, so the mid code would be above it
    placed = parameters.with_changes(amp_mid_v=0.20)
    coarse = centred_coarse(placed)
    loop = Loop(dut, placed)
    record = watch_amplitude(loop)
    await loop.warm_start(coarse, round(static_fine(placed, coarse)), GEAR_HIGH, 50e-12, amplitude=37)
    locked, held = await lock_and_hold(loop, 1500, 512)
    codes = {row[2] for row in record}
    states = {row[1] for row in record}
    stored = (await loop.read(ADDR_COARSE) >> 8) & 0x3F
    ok = locked is not None and held and codes == {37} and STATE_AMP not in states and stored == 37
    return ok, (f"DAC codes seen {sorted(codes)}, amplitude walk {'seen' if STATE_AMP in states else 'not run'}, "
                f"{'no lock' if locked is None else f'lock {locked} cycles in, held {int(held)}'}, "
                f"COARSE reads code {stored}")


CASES = [
    ("cold_start_lock",      case_cold_start),
    ("warm_start_lock",      case_warm_start),
    ("no_band_cal_fail",     case_no_band),
    ("dead_oscillator",      case_dead_oscillator),
    ("search_phase_banks",   case_search_sweep),
    ("residual_error_20mhz", case_residual_error),
    ("band_hop_in_lock",     case_band_hop),
    ("step_in_lock",         case_step_in_lock),
    ("slipping_loop",        case_slipping_loop),
    ("tap_next_to_ref",      case_tap_near_ref),
    ("zero_band_step",       case_zero_band_step),
    ("stale_first_decision", case_stale_decision),
    ("window_write_high",    case_window_write),
    ("registers",            case_registers),
    ("low_gear_start",       case_low_gear_start),
    ("warm_start_settling",  case_warm_start_settling),
    ("loss_frequency_step",  case_loss_step),
    ("loss_long_run",        case_loss_run),
    ("reach_step_200",       case_reach_step),
    ("reach_warm_start",     case_reach_warm),
    ("reach_cal_fail",       case_reach_fail),
    ("status_in_lock",       case_status_locked),
    ("band_step_stored",     case_band_step),
    ("reach_near_end",       case_reach_near_end),
    ("lock_needs_balance",   case_lock_balance),
    ("search_correction",    case_search_correction),
    ("amp_from_below",       case_amp_from_below),
    ("amp_from_above",       case_amp_from_above),
    ("amp_dac_rails",        case_amp_rails),
    ("tank_dies_in_search",  case_tank_dies),
    ("trim_at_band",         case_trim_at_band),
    ("amp_drift_in_lock",    case_amp_drift),
    ("amp_read_chatter",     case_amp_chatter),
    ("loss_amp_low",         case_loss_amp_low),
    ("warm_start_keeps_dac", case_warm_amp),
]


# ------------------------------------------------------------------------------
# cocotb entry
# ------------------------------------------------------------------------------

try:
    import cocotb

    @cocotb.test()
    async def logic_cases(dut):
        parameters = Parameters.load(os.environ["LOGIC_PARAMETERS"])
        chosen = os.environ.get("LOGIC_CASES")
        selected = [case for case in CASES if not chosen or case[0] in chosen.split(",")]
        results = []
        for name, case in selected:
            try:
                passed, detail = await case(dut, parameters)
            except Exception as error:  # a crashed case is a failed case
                passed, detail = False, f"crashed: {error!r}"
                traceback.print_exc()
            results.append({"case": name, "passed": bool(passed), "detail": detail})
            Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))
except ImportError:
    pass
