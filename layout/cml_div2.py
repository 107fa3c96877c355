# ==============================================================================
# cml_div2.py    Layout of the CML divide-by-two
# ==============================================================================
# The master latch is drawn above the axis y = 0 and the slave is its mirror
# image below, so both latches share the tap rail and the clock crossing on the
# axis and see the same wiring. Units are um.
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "layout" / "cml_div2"
OUT = ROOT / "build" / "gds" / "cml_div2.gds"

POLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT = 25

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# Each latch pair is one 32-finger array shared by its two devices, so the
# PCell is drawn at twice the device width (16 fingers of 2.5 um each).
DEVICES = {
    "pair":  ["nmos",  {"w": "80u",    "l": "0.13u", "ng": "32"}],
    "clock": ["nmos",  {"w": "32u",    "l": "0.13u", "ng": "8"}],
    "bias":  ["nmos",  {"w": "2.8u",   "l": "0.13u", "ng": "1"}],
    "rload": ["rppd",  {"w": "2u",     "l": "2.8u"}],
    "rck":   ["rppd",  {"w": "0.5u",   "l": "19.2u"}],
    "rvcm":  ["rppd",  {"w": "0.5u",   "l": "9.6u"}],
    "ccoup": ["cmim",  {"w": "9u",     "l": "9u"}],
    "cvcm":  ["cmim",  {"w": "15u",    "l": "15u"}],
    "tap":   ["ptap1", {"w": "16.62u", "l": "0.5u"}],
    "tapb":  ["ptap1", {"w": "0.5u",   "l": "2.8u"}],
}

PITCH = 0.51          # finger pitch of the nmos PCell at l = 0.13 um
PAIR_W = 2.5          # finger width of the latch pairs
CLOCK_W = 4.0         # finger width of the clock devices
TRACK_WIDTH = 0.4     # Metal2 tracks over the arrays


def kit_cells():
    WORK.mkdir(parents=True, exist_ok=True)
    spec, gds = WORK / "devices.json", WORK / "devices.gds"
    spec.write_text(json.dumps(DEVICES, indent=1))
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                          "-rd", f"spec={spec}", "-rd", f"out={gds}"],
                         env=os.environ | {"KLAYOUT_PATH": str(tech)}, capture_output=True, text=True)
    if run.returncode or not gds.exists():
        sys.exit(f"cml_div2.py: the kit's PCells were not drawn\n{run.stdout}{run.stderr}")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(gds)).cells}
    missing = set(DEVICES) - set(cells)
    if missing:
        sys.exit(f"cml_div2.py: {gds} lacks {sorted(missing)}")
    return cells


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, pad=0.4):
    """One cut from metal level to level + 1, with a square pad on both."""
    cut = 0.42 if level == 5 else 0.19
    box(cell, VIA[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    pads = (0.62, 1.64) if level == 5 else (pad, pad)
    for metal, size in zip((level, level + 1), pads):
        box(cell, METAL[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high, pad=0.4):
    for level in range(low, high):
        via(cell, level, x, y, pad)


def hwire(cell, metal, x0, x1, y, width=0.4):
    box(cell, METAL[metal], x0, y - width / 2, x1, y + width / 2)


def vwire(cell, metal, x, y0, y1, width=0.4):
    box(cell, METAL[metal], x - width / 2, y0, x + width / 2, y1)


def label(cell, metal, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[metal][0], texttype=TEXT))


# ------------------------------------------------------------------------------
# Transistor arrays
# ------------------------------------------------------------------------------
def array(cell, device, x, y, width, owners, tracks, outer_exit, inner_exit):
    """An nmos array of two devices with a common source, owners naming the
    device ("a" or "b") of each finger. The a gates meet on a poly bar above
    the array and the b gates on one below; each bar ends in a Metal2 pad at
    its exit x. Returns the heights of the bars (outer, inner)."""
    cell.add(gdstk.Reference(device, (x, y)))
    fingers = len(owners)
    stripes = ["s" if k % 2 == 0 else owners[k - 1] for k in range(fingers + 1)]
    outer, inner = y + width + 0.55, y - 0.55

    # source and drain stripes to their tracks
    for k, net in enumerate(stripes):
        sx = x + 0.15 + PITCH * k
        ty = y + tracks[net]
        box(cell, METAL[1], sx - 0.145, ty - 0.145, sx + 0.145, ty + 0.145)
        via(cell, 1, sx, ty, pad=0.29)
    for net, height in tracks.items():
        hwire(cell, 2, x + 0.15 - 0.2, x + 0.15 + PITCH * fingers + 0.2, y + height, width=TRACK_WIDTH)

    # gate bars
    for j, owner in enumerate(owners):
        gx = x + 0.405 + PITCH * j
        if owner == "a":
            box(cell, POLY, gx - 0.065, y + width + 0.1, gx + 0.065, outer + 0.15)
            box(cell, CONT, gx - 0.08, outer - 0.08, gx + 0.08, outer + 0.08)
        else:
            box(cell, POLY, gx - 0.065, inner - 0.15, gx + 0.065, y - 0.1)
            box(cell, CONT, gx - 0.08, inner - 0.08, gx + 0.08, inner + 0.08)
    first, last = x + 0.405 - 0.15, x + 0.405 + PITCH * (fingers - 1) + 0.15
    for bar, end in ((outer, outer_exit), (inner, inner_exit)):
        box(cell, POLY, first, bar - 0.15, last, bar + 0.15)
        box(cell, METAL[1], min(first - 0.05, end - 0.2), bar - 0.15, max(last + 0.05, end + 0.2), bar + 0.15)
        via(cell, 1, end, bar)
    return outer, inner


def interleaved(fingers):
    """a a b b ... in the first half and b b a a ... in the second, so both
    devices share one centroid."""
    half = ["a" if (j // 2) % 2 == 0 else "b" for j in range(fingers // 2)]
    return half + [{"a": "b", "b": "a"}[owner] for owner in half]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Latch rows from the axis outwards: clock pair, track pair, hold pair, loads.
CLOCK_X, CLOCK_Y = 6.12, 1.2
TRACK_Y, HOLD_Y = 7.0, 11.4
ARRAY_END = 32 * PITCH + 0.3                 # east end of the pair arrays
LOAD_Y = 16.4
LOAD_A_X, LOAD_B_X = 4.0, ARRAY_END - 4.0 - 2.0
VDD_Y0, VDD_Y1 = 19.1, 20.1

# Metal3 columns, west: tails and clocks; east: drains and gates of the pairs
TRK_X, HLD_X = -0.8, -1.6
CKP_X, CKN_X = -2.4, -3.2
COLUMN = {"da": 18.0, "db": 18.8, "ga": 19.6, "gb": 20.4}
BAR_X = ARRAY_END + 0.5                      # bar via east of the pair arrays
CLOCK_BAR_X = CLOCK_X - 0.7                  # bar via west of the clock array
COLUMN_FOOT = 2.0                            # latch columns start here

# Metal2 tracks above each array's active area. The tail track runs between
# the two drain tracks of a pair, which cut the wiring capacitance between
# outp and outn from 10.3 to 5.8 fF (Magic) and raised the extracted swing.
PAIR_TRACKS = {"a": 0.4, "s": 1.25, "b": 2.1}
CLOCK_TRACKS = {"s": 0.5, "a": 1.9, "b": 3.3}


def latch(kit):
    """One latch. Its a devices are xmtp, xmlp, xmckt (master) and its b
    devices xmtn, xmln, xmckh."""
    cell = gdstk.Cell("cml_div2_latch")

    # clock pair, a a b b b b a a
    clock_outer, clock_inner = array(cell, kit["clock"], CLOCK_X, CLOCK_Y, CLOCK_W,
                                     ["a", "a", "b", "b", "b", "b", "a", "a"], CLOCK_TRACKS,
                                     CLOCK_BAR_X, CLOCK_BAR_X)
    # The clock sources take a Metal2 plate down to the tap rail on the axis.
    box(cell, METAL[2], CLOCK_X - 0.12, 0.0, CLOCK_X + 4.5, CLOCK_Y + CLOCK_TRACKS["s"] + 0.3)

    # track and hold pairs, common centroid within each array
    owners = interleaved(32)
    track_bars = array(cell, kit["pair"], 0.0, TRACK_Y, PAIR_W, owners, PAIR_TRACKS, BAR_X, BAR_X)
    hold_bars = array(cell, kit["pair"], 0.0, HOLD_Y, PAIR_W, owners, PAIR_TRACKS, BAR_X, BAR_X)

    # tails on the west columns
    tail_trk, tail_hld = CLOCK_Y + CLOCK_TRACKS["a"], CLOCK_Y + CLOCK_TRACKS["b"]
    track_s, hold_s = TRACK_Y + PAIR_TRACKS["s"], HOLD_Y + PAIR_TRACKS["s"]
    hwire(cell, 2, TRK_X - 0.25, CLOCK_X, tail_trk, 0.5)
    hwire(cell, 2, HLD_X - 0.25, CLOCK_X, tail_hld, 0.5)
    hwire(cell, 2, TRK_X - 0.25, 0.0, track_s, 0.5)
    hwire(cell, 2, HLD_X - 0.25, 0.0, hold_s, 0.5)
    vwire(cell, 3, TRK_X, tail_trk - 0.25, track_s + 0.25)
    vwire(cell, 3, HLD_X, tail_hld - 0.25, hold_s + 0.25)
    for x, y in ((TRK_X, tail_trk), (TRK_X, track_s), (HLD_X, tail_hld), (HLD_X, hold_s)):
        via(cell, 2, x, y)

    # drains and gates on the east columns
    drains_a = [TRACK_Y + PAIR_TRACKS["a"], HOLD_Y + PAIR_TRACKS["a"]]
    drains_b = [TRACK_Y + PAIR_TRACKS["b"], HOLD_Y + PAIR_TRACKS["b"]]
    taps = {"da": drains_a + [hold_bars[1]], "db": drains_b + [hold_bars[0]],
            "ga": [track_bars[0]], "gb": [track_bars[1]]}
    for name, heights in taps.items():
        x = COLUMN[name]
        for y in heights:
            start = ARRAY_END if y in drains_a + drains_b else BAR_X
            hwire(cell, 2, start - 0.2, x + 0.25, y, 0.5 if start == ARRAY_END else 0.4)
            via(cell, 2, x, y)
        vwire(cell, 3, x, COLUMN_FOOT, max(heights) + 0.25)

    # loads, vdd at the outer end and the drain end down to the hold drains
    for x, drain in ((LOAD_A_X, drains_a[1]), (LOAD_B_X, drains_b[1])):
        cell.add(gdstk.Reference(kit["rload"], (x, LOAD_Y)))
        middle, bottom, top = x + 1.0, LOAD_Y - 0.28, LOAD_Y + 2.8 + 0.28
        for dx in (-0.45, 0.0, 0.45):
            via(cell, 1, middle + dx, bottom, pad=0.29)
            via(cell, 1, middle + dx, top, pad=0.29)
        hwire(cell, 2, middle - 0.6, middle + 0.6, bottom, 0.4)
        via(cell, 2, middle, bottom)
        via(cell, 2, middle, drain)
        vwire(cell, 3, middle, drain - 0.25, bottom + 0.25)
    box(cell, METAL[2], -0.3, VDD_Y0, ARRAY_END + 0.3, VDD_Y1)
    return cell, clock_outer, clock_inner


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def block(kit):
    top = gdstk.Cell("cml_div2")
    half, clock_outer, clock_inner = latch(kit)
    top.add(gdstk.Reference(half, (0, 0)))
    top.add(gdstk.Reference(half, (0, 0), x_reflection=True))

    # shared substrate tap and vss rail on the axis
    top.add(gdstk.Reference(kit["tap"], (0.0, -0.25)))
    for k in range(20):
        via(top, 1, 0.5 + 0.8 * k, 0.0, pad=0.2)
    hwire(top, 2, -0.3, ARRAY_END + 0.3, 0.0, 0.4)

    # Clocks cross the axis: ckp drives the master's a clock and the slave's
    # b clock. Every clock feed runs out to the outer column, so ckp and ckn
    # carry equal lengths of wire.
    for y, column in ((clock_outer, CKP_X), (clock_inner, CKN_X), (-clock_outer, CKN_X), (-clock_inner, CKP_X)):
        hwire(top, 2, CKN_X - 0.25, CLOCK_BAR_X + 0.2, y, 0.3)
        via(top, 2, column, y)

    # Drains and gates cross the axis on Metal4, each net on its own track.
    # The slave's gb column (mn) would meet the master's (outp) on Metal3, so
    # it climbs on Metal5.
    east = COLUMN["gb"] + 1.6
    rows = {"outp": -0.8, "mp": 0.0, "outn": 0.8, "mn": 1.6}
    master = {"da": "mn", "db": "mp", "ga": "outn", "gb": "outp"}
    slave = {"da": "outn", "db": "outp", "ga": "mp", "gb": "mn"}
    for name, x in COLUMN.items():
        y = rows[master[name]]
        vwire(top, 3, x, y - 0.25, COLUMN_FOOT)
        via(top, 3, x, y)
        if name != "gb":
            y = rows[slave[name]]
            vwire(top, 3, x, -COLUMN_FOOT, y + 0.25)
            via(top, 3, x, y)
    x = COLUMN["gb"]
    via(top, 3, x, -COLUMN_FOOT - 0.15)
    via(top, 4, x, -COLUMN_FOOT - 0.15)
    via(top, 4, x, rows["mn"])
    vwire(top, 5, x, -COLUMN_FOOT - 0.35, rows["mn"] + 0.2)
    hwire(top, 4, COLUMN["da"] - 0.25, COLUMN["gb"] + 0.25, rows["mn"])
    hwire(top, 4, COLUMN["db"] - 0.25, COLUMN["ga"] + 0.25, rows["mp"])
    # outp and outn both start at the first column, so their routes to the
    # east edge are equal in length.
    for net in ("outp", "outn"):
        hwire(top, 4, COLUMN["da"] - 0.25, east, rows[net])
        label(top, 4, net, east - 0.2, rows[net])

    # vdd rails at both outer edges, joined on Metal3 east of the columns
    vwire(top, 3, east - 0.5, -VDD_Y1, VDD_Y1, 0.8)
    for sign in (1, -1):
        hwire(top, 2, ARRAY_END, east - 0.1, sign * (VDD_Y0 + VDD_Y1) / 2, 1.0)
        for dy in (-0.25, 0.25):
            via(top, 2, east - 0.5, sign * (VDD_Y0 + VDD_Y1) / 2 + dy)
    label(top, 2, "vdd", 8.0, (VDD_Y0 + VDD_Y1) / 2)
    label(top, 2, "vss", 8.0, 0.0)

    west_input(top, kit)
    west_bias(top, kit)
    return top


# ------------------------------------------------------------------------------
# Input coupling, west
# ------------------------------------------------------------------------------
# The coupling capacitors sit above and below the vcm capacitor, mirrored
# about the axis, so inp and inn run the same length of TopMetal1 from the
# west edge.
WEST = -28.0
RCK_X, RCK_Y = -5.0, 1.0
CCOUP_X, CCOUP_Y = -16.0, 11.0
CVCM_X, CVCM_Y = -22.0, -7.5
RVCM_X, RVCM_Y = -24.5, -4.8
BIAS_X, BIAS_Y = -26.5, 6.0


def west_input(top, kit):
    for sign, net, column in ((1, "inp", CKP_X), (-1, "inn", CKN_X)):
        mirror = sign < 0
        top.add(gdstk.Reference(kit["rck"], (RCK_X, sign * RCK_Y), x_reflection=mirror))
        top.add(gdstk.Reference(kit["ccoup"], (CCOUP_X, sign * CCOUP_Y), x_reflection=mirror))

        # resistor end and bottom plate to the clock column
        end, plate = sign * (RCK_Y + 19.2 + 0.28), sign * 20.1
        via(top, 1, RCK_X + 0.25, end, pad=0.29)
        hwire(top, 2, RCK_X + 0.1, CKP_X + 0.25, end, 0.4)
        via(top, 2, column, end)
        via(top, 3, column, plate)
        vwire(top, 3, column, -sign * 0.8, end + sign * 0.25)
        hwire(top, 4, -8.2, CKP_X + 0.25, plate)
        for x in (-6.8, -7.4, -8.0):
            via(top, 4, x, plate)

        # tank input on TopMetal1
        y = sign * (CCOUP_Y + 4.5)
        box(top, METAL[6], WEST, y - 1.0, CCOUP_X + 1.0, y + 1.0)
        label(top, 6, net, WEST + 0.5, y)

    # vcm joins the resistor ends across the axis
    box(top, METAL[1], RCK_X + 0.02, -(RCK_Y - 0.13), RCK_X + 0.48, RCK_Y - 0.13)


def west_bias(top, kit):
    top.add(gdstk.Reference(kit["cvcm"], (CVCM_X, CVCM_Y)))
    top.add(gdstk.Reference(kit["rvcm"], (RVCM_X, RVCM_Y)))

    # vcm: the capacitor's top plate reaches both resistor ends on TopMetal1
    vcm_x = RCK_X + 0.25
    box(top, METAL[6], CVCM_X + 15.0, -0.9, vcm_x + 0.85, 0.9)
    stack(top, vcm_x, 0.0, 1, 6)
    rvcm_end = RVCM_Y - 0.28
    box(top, METAL[6], RVCM_X - 0.6, rvcm_end - 0.9, CVCM_X, rvcm_end + 0.9)
    stack(top, RVCM_X + 0.25, rvcm_end, 1, 6)

    # vss to the bottom plate on Metal4, from the tap rail
    stack(top, -0.1, 0.0, 2, 4)
    vwire(top, 4, -0.1, -1.7, 0.2)
    hwire(top, 4, -8.2, 0.1, -1.5)
    for x in (-6.8, -7.4, -8.0):
        via(top, 4, x, -1.5)

    # bias diode, drain and gate on ibias, with its own tap
    top.add(gdstk.Reference(kit["bias"], (BIAS_X, BIAS_Y)))
    top.add(gdstk.Reference(kit["tapb"], (BIAS_X - 0.71, BIAS_Y)))
    gate_x, drain_x, source_x = BIAS_X + 0.405, BIAS_X + 0.66, BIAS_X + 0.15
    bar = BIAS_Y + 2.8 + 0.55
    box(top, POLY, gate_x - 0.065, BIAS_Y + 2.8, gate_x + 0.065, bar)
    box(top, POLY, gate_x - 0.15, bar - 0.15, gate_x + 0.15, bar + 0.15)
    box(top, CONT, gate_x - 0.08, bar - 0.08, gate_x + 0.08, bar + 0.08)
    box(top, METAL[1], gate_x - 0.15, bar - 0.15, drain_x + 0.08, bar + 0.15)
    box(top, METAL[1], drain_x - 0.08, RVCM_Y + 9.6 + 0.13, drain_x + 0.08, bar)
    rvcm_top = RVCM_Y + 9.6 + 0.28
    box(top, METAL[1], drain_x - 0.08, rvcm_top - 0.15, RVCM_X + 0.48, rvcm_top + 0.15)
    via(top, 1, RVCM_X - 0.5, rvcm_top)
    hwire(top, 2, WEST, RVCM_X - 0.3, rvcm_top)
    label(top, 2, "ibias", WEST + 0.3, rvcm_top)

    # source to the tap and on Metal5 to the vss plate
    tap_x = BIAS_X - 0.71 + 0.25
    box(top, METAL[1], tap_x - 0.2, BIAS_Y + 0.1, source_x + 0.08, BIAS_Y + 0.5)
    stack(top, tap_x, BIAS_Y + 1.5, 1, 5)
    box(top, METAL[1], tap_x - 0.2, BIAS_Y + 0.1, tap_x + 0.2, BIAS_Y + 1.7)
    hwire(top, 5, tap_x - 0.2, CVCM_X - 0.3, BIAS_Y + 1.5)


def main():
    kit = kit_cells()
    lib = gdstk.Library("cml_div2", unit=1e-6, precision=1e-9)
    top = block(kit)
    lib.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    print(f"cml_div2.py: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
