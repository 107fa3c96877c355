#!/usr/bin/env python3
# ==============================================================================
# warm_start.py    d_source boot stimulus for a pll_ctrl warm start
# ==============================================================================

import argparse
import sys
from pathlib import Path

# Column order of the d_source vector, which the deck wires to the matching
# pins of the pll_ctrl_cosim input vector
COLUMNS = (
    ["rst_n", "boot", "boot_clk", "cfg_sel", "cfg_write"]
    + [f"cfg_addr[{bit}]" for bit in range(3, -1, -1)]
    + [f"cfg_wdata[{bit}]" for bit in range(15, -1, -1)]
)

# Register addresses
ADDR_CTRL       = 0x0
ADDR_COARSE     = 0x1
ADDR_INTEGRATOR = 0x2
ADDR_GEAR       = 0x3
ADDR_KP_HIGH    = 0x4
ADDR_KI_HIGH    = 0x5
ADDR_KP_LOW     = 0x6
ADDR_KI_LOW     = 0x7
ADDR_WINDOW     = 0x8
ADDR_KP_MIDDLE  = 0x9
ADDR_KI_MIDDLE  = 0xA
ADDR_BAND_STEP  = 0xB

GEARS = {"high": 1, "middle": 2, "low": 3}

# CTRL bits: enable and warm start
CTRL_WARM_START = 0x3
CTRL_STOP       = 0x0

# Nominal coarse step in fine codes (13.5 MHz over 215 kHz a code). A warm
# start with a band step of 0 would run the whole search instead.
NOMINAL_BAND_STEP = 64.0

# d_source handles each line 100 ps ahead of its time and delays the output by
# 100 ps, so a line earlier than that is lost. The boot starts at 150 ps.
BOOT_START = 0.15e-9
BOOT_LIMIT = 0.3e-9


def fixed_8_8(name, value):
    """Return value in 8.8 format, refusing one that does not fit exactly."""
    raw = value * 256.0
    if raw != round(raw) or not 0 <= raw <= 0xFFFF:
        raise ValueError(f"{name} = {value} is not a multiple of 1/256 in 0 .. 255.996")
    return int(round(raw))


def gain_code(name, value, power_of_two=False):
    """Return a gain register word {shift, 0, mantissa} for mantissa x 2^shift / 256 codes.

    An integral gain is a power of two, whose mantissa the register holds at 1.
    """
    raw = value * 256.0
    for shift in range(16):
        mantissa = raw / 2 ** shift
        if mantissa != round(mantissa) or not 1 <= mantissa <= 7 or mantissa % 2 == 0:
            continue
        if power_of_two and mantissa != 1:
            break
        return (shift << 4) | int(mantissa)
    kind = "a power of two" if power_of_two else "an odd mantissa of 1 to 7 times a power of two"
    raise ValueError(f"{name} = {value} is not {kind} in 1/256 code")


def residue_writes(integrator, residue):
    """Writes that leave the sigma-delta residue at residue after the final warm start.

    The residue has no register. A warm start loads it with the top 5
    fraction bits of the preset plus the residue before, and reset clears it,
    so a first warm start from a preset whose fraction is the difference,
    then a stop, sets the residue before the real preset is loaded. The codes
    and enables of that first start last one boot tick.
    """
    preset = fixed_8_8("integrator", integrator)
    first = (preset & 0xFF00) | (residue_before(preset, residue) << 3)
    return [
        (ADDR_INTEGRATOR, first),
        (ADDR_CTRL,       CTRL_WARM_START),
        (ADDR_CTRL,       CTRL_STOP),
        (ADDR_INTEGRATOR, preset),
        (ADDR_CTRL,       CTRL_WARM_START),
    ]


def residue_before(preset, residue):
    """Residue that a warm start from preset must find to leave residue behind."""
    if residue != int(residue) or not 0 <= residue <= 31:
        raise ValueError(f"residue = {residue} is not an integer in 0 .. 31")
    return (int(residue) - (preset >> 3)) % 32


def landed_code(integrator, residue=None):
    """Fine code that the warm start applies until the first acting ref edge."""
    preset = fixed_8_8("integrator", integrator)
    if residue is None:
        return preset >> 8
    return min((preset + (residue_before(preset, residue) << 3)) >> 8, 255)


def register_writes(coarse, integrator, gear, kp_high, ki_high, kp_middle, ki_middle,
                    kp_low, ki_low, window, band_step, residue=None, amplitude=32):
    if not 0 <= coarse <= 63:
        raise ValueError(f"coarse = {coarse} is outside 0 .. 63")
    if amplitude != int(amplitude) or not 0 <= amplitude <= 63:
        raise ValueError(f"amplitude = {amplitude} is not a DAC code in 0 .. 63")
    if gear not in GEARS:
        raise ValueError(f"gear = {gear!r} is not high, middle or low")
    if not 16 <= window <= 255:
        raise ValueError(f"window = {window} is outside 16 .. 255")
    if not band_step > 0:
        raise ValueError(f"band_step = {band_step} must be above 0, or the warm start runs the search")
    writes = [
        (ADDR_COARSE,     (int(amplitude) << 8) | coarse),
        (ADDR_GEAR,       GEARS[gear]),
        (ADDR_KP_HIGH,    gain_code("kp_high", kp_high)),
        (ADDR_KI_HIGH,    gain_code("ki_high", ki_high, power_of_two=True)),
        (ADDR_KP_MIDDLE,  gain_code("kp_middle", kp_middle)),
        (ADDR_KI_MIDDLE,  gain_code("ki_middle", ki_middle, power_of_two=True)),
        (ADDR_KP_LOW,     gain_code("kp_low", kp_low)),
        (ADDR_KI_LOW,     gain_code("ki_low", ki_low, power_of_two=True)),
        (ADDR_WINDOW,     window),
        (ADDR_BAND_STEP,  fixed_8_8("band_step", band_step)),
    ]
    # with a residue, the integrator is loaded by residue_writes
    if residue is None:
        return writes + [(ADDR_INTEGRATOR, fixed_8_8("integrator", integrator)), (ADDR_CTRL, CTRL_WARM_START)]
    return writes + residue_writes(integrator, residue)


def write_stimulus(path, coarse=32, integrator=128.0, gear="high", kp_high=16.0, ki_high=1.0,
                   kp_middle=2.0, ki_middle=1 / 8, kp_low=5 / 32, ki_low=1 / 64, window=64,
                   band_step=NOMINAL_BAND_STEP, tick=4e-12, residue=None, amplitude=32):
    """Write the boot stimulus and return the time at which boot falls.

    residue, when given, presets the sigma-delta residue (0 .. 31) as well.
    amplitude is the tail DAC code, which the warm start keeps.
    """
    writes = register_writes(coarse, integrator, gear, kp_high, ki_high, kp_middle, ki_middle,
                             kp_low, ki_low, window, band_step, residue, amplitude)

    state = dict.fromkeys(COLUMNS, 0)
    state["boot"] = 1
    events = []

    def emit(time):
        events.append((time, [state[name] for name in COLUMNS]))

    def set_bus(addr, data):
        for bit in range(4):
            state[f"cfg_addr[{bit}]"] = (addr >> bit) & 1
        for bit in range(16):
            state[f"cfg_wdata[{bit}]"] = (data >> bit) & 1

    # One boot_clk period per tick: inputs at 0, rise at 1/4, fall at 3/4
    def clock(index):
        start = BOOT_START + index * tick
        emit(start)
        state["boot_clk"] = 1
        emit(start + tick / 4)
        state["boot_clk"] = 0
        emit(start + 3 * tick / 4)

    emit(0.0)

    # Reset for two ticks, then two ticks for the synchroniser and one spare
    index = 0
    for _ in range(2):
        clock(index)
        index += 1
    state["rst_n"] = 1
    for _ in range(3):
        clock(index)
        index += 1

    # Register writes, enable last
    state["cfg_sel"] = 1
    state["cfg_write"] = 1
    for addr, data in writes:
        set_bus(addr, data)
        clock(index)
        index += 1

    # No boot_clk edge may follow the enable write, because the loop filter
    # would take a decision on it. Hand the clock to ref_clk while both are low.
    boot_end = BOOT_START + index * tick
    state["cfg_sel"] = 0
    state["cfg_write"] = 0
    set_bus(0, 0)
    state["boot"] = 0
    emit(boot_end)
    if boot_end > BOOT_LIMIT:
        raise ValueError(f"boot ends at {boot_end * 1e12:.1f} ps, after the 300 ps limit")

    lines = [
        "* warm start boot stimulus for pll_ctrl_cosim",
        "* columns: " + " ".join(COLUMNS),
        f"* coarse {coarse}, integrator {integrator}, gear {gear}, window {window}, band_step {band_step}",
        f"* kp_high {kp_high}, ki_high {ki_high}, kp_middle {kp_middle}, ki_middle {ki_middle}",
        f"* kp_low {kp_low}, ki_low {ki_low}"
        + ("" if residue is None else f", residue {residue}"),
    ]
    for time, values in events:
        lines.append(f"{time:.6e} " + " ".join(f"{value}s" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")
    return boot_end


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the d_source boot stimulus for a warm start.")
    parser.add_argument("output", help="stimulus file to write")
    parser.add_argument("--coarse", type=int, default=32)
    parser.add_argument("--integrator", type=float, default=128.0, help="fine code, multiple of 1/256")
    parser.add_argument("--gear", choices=tuple(GEARS), default="high")
    parser.add_argument("--kp-high", type=float, default=16.0)
    parser.add_argument("--ki-high", type=float, default=1.0)
    parser.add_argument("--kp-middle", type=float, default=2.0)
    parser.add_argument("--ki-middle", type=float, default=1 / 8)
    parser.add_argument("--kp-low", type=float, default=5 / 32)
    parser.add_argument("--ki-low", type=float, default=1 / 64)
    parser.add_argument("--window", type=int, default=64, help="high-gear test window in cycles")
    parser.add_argument("--band-step", type=float, default=NOMINAL_BAND_STEP,
                        help="fine codes per coarse code, multiple of 1/256")
    parser.add_argument("--tick", type=float, default=4e-12, help="boot_clk period in seconds")
    parser.add_argument("--residue", type=int, default=None, help="sigma-delta residue, 0 .. 31")
    args = parser.parse_args(argv)

    try:
        boot_end = write_stimulus(args.output, args.coarse, args.integrator, args.gear,
                                  args.kp_high, args.ki_high, args.kp_middle, args.ki_middle,
                                  args.kp_low, args.ki_low, args.window, args.band_step, args.tick,
                                  args.residue)
    except ValueError as error:
        print(f"warm_start.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}, boot ends at {boot_end * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
