# ==============================================================================
# cml_to_cmos.py    Layout of the CML to CMOS converter
# ==============================================================================
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "cml_to_cmos"
WORK = ROOT / "build" / "layout"
OUT = ROOT / "build" / "gds" / f"{CELL}.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
V3, M4, V4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]
PIN, TEXT = 2, 25

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
DEVICES = {
    "tail":     ["nmos",  {"w": "4u",   "l": "0.26u", "ng": "2"}],
    "pair":     ["nmos",  {"w": "4u",   "l": "0.13u", "ng": "2"}],
    "load":     ["rppd",  {"w": "1u",   "l": "5.4u"}],
    "coupling": ["cmim",  {"w": "7u",   "l": "7u"}],
    "feedback": ["rhigh", {"w": "0.5u", "l": "13.4u"}],
    "n_inv":    ["nmos",  {"w": "3u",   "l": "0.13u", "ng": "1"}],
    "p_inv":    ["pmos",  {"w": "6.5u", "l": "0.13u", "ng": "2"}],
    "n_keep":   ["nmos",  {"w": "0.5u", "l": "0.13u", "ng": "1"}],
    "p_keep":   ["pmos",  {"w": "1.1u", "l": "0.13u", "ng": "1"}],
    "n_drive":  ["nmos",  {"w": "5u",   "l": "0.13u", "ng": "2"}],
    "p_drive":  ["pmos",  {"w": "8.5u", "l": "0.13u", "ng": "2"}],
    "ptap":     ["ptap1", {"w": "23.2u", "l": "0.6u"}],
    "ntap":     ["ntap1", {"w": "18u",  "l": "0.6u"}],
}


def kit_cells():
    """Draw the devices with the kit's PCells and read them back."""
    WORK.mkdir(parents=True, exist_ok=True)
    spec, gds = WORK / f"{CELL}_devices.json", WORK / f"{CELL}_devices.gds"
    spec.write_text(json.dumps(DEVICES, indent=1))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                          "-rd", f"spec={spec}", "-rd", f"out={gds}"],
                         env=env, capture_output=True, text=True)
    if run.returncode != 0 or not gds.exists():
        sys.exit(f"{CELL}.py: the kit's PCells were not drawn\n{run.stdout}{run.stderr}")
    cells = {}
    for cell in gdstk.read_gds(str(gds)).cells:
        if cell.name not in DEVICES:
            continue
        # The PCells' own labels and pin shapes would name nets inside the
        # block, so only their drawing shapes are kept.
        kept = gdstk.Cell(f"{CELL}_{cell.name}")
        kept.add(*[p for p in cell.polygons if p.datatype != PIN])
        cells[cell.name] = kept
    missing = set(DEVICES) - set(cells)
    if missing:
        sys.exit(f"{CELL}.py: the PCells gave no {sorted(missing)}")
    return cells


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
top = gdstk.Cell(CELL)


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def hwire(layer, x0, x1, y, width=0.3):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=0.3):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def pad(layer, x, y, size=0.4):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(lower, upper, x, y):
    """Cuts from metal index lower to upper (0 is Metal1), each with its pads."""
    for level in range(lower, upper):
        pad(VIAS[level], x, y, 0.19)
        pad(METALS[level], x, y, 0.31 if level == 0 else 0.4)
        pad(METALS[level + 1], x, y, 0.4)


def top_via(x, y):
    """Metal5 island with a TopVia1 up to a TopMetal1 pad."""
    pad(M5, x, y, 0.62)
    pad(TV1, x, y, 0.42)
    pad(TM1, x, y, 1.64)


def label(layer, text, x, y, size=0.3):
    pad((layer[0], PIN), x, y, size)
    top.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=TEXT))


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (x, y)))


class Mos:
    """A kit MOSFET with its active area's lower left corner at (x, y)."""

    def __init__(self, cell, x, y, w, ng, l=0.13, gate="top"):
        self.x, self.y, self.h = x, y, w / ng
        # Metal1 stripes and poly fingers of the kit's PCell
        pitch = l + 0.38
        self.stripes = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.fingers = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        self.gate = gate
        if gate == "top":
            top.add(gdstk.Reference(cell, (x, y)))
            self.gate_y = y + self.h + 0.35
        else:
            top.add(gdstk.Reference(cell, (x, y + self.h), x_reflection=True))
            self.gate_y = y - 0.35
        self.mid = y + self.h / 2

    def gate_bar(self, x0=None, x1=None):
        """Poly bar over the finger ends with a contact on each finger, and its Metal1 strap."""
        left, right = self.fingers[0] - 0.15, self.fingers[-1] + 0.15
        gy = self.gate_y
        overlap = -0.25 if self.gate == "top" else 0.25
        box(POLY, left, gy + overlap, right, gy - 0.6 * overlap)
        for fx in self.fingers:
            pad(CONT, fx, gy, 0.16)
        x0 = left + 0.02 if x0 is None else x0
        x1 = right - 0.02 if x1 is None else x1
        box(M1, min(x0, left + 0.02), gy - 0.13, max(x1, right - 0.02), gy + 0.13)

    def sources(self, indices, rail_y):
        """Source stripes run on to a rail or bus at rail_y."""
        for i in indices:
            edge = self.y if rail_y < self.y else self.y + self.h
            box(M1, self.stripes[i] - 0.08, edge, self.stripes[i] + 0.08, rail_y)

    def drain(self, i):
        """Via1 on a drain stripe with a Metal2 pad; returns its centre."""
        x = self.stripes[i]
        box(M1, x - 0.105, self.mid - 0.16, x + 0.105, self.mid + 0.16)
        pad(V1, x, self.mid, 0.19)
        pad(M2, x, self.mid, 0.4)
        return x, self.mid


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The block is mirror-symmetric about x = 0, with the an half (an, gn, bn, cn
# and out) on the left and the ap half (ap, gp, bp, cp and twin) on the right,
# so both paths see the same wires. The inputs enter at the bottom edge, which
# faces the divider, and out leaves at the top edge. From the bottom up: vss
# rail, tail row, input pair, loads, coupling capacitors, vdd rail, PMOS row,
# routing channel, NMOS row, vss rail.
HALF = 11.8
Y_TAIL, Y_PAIR = 2.0, 5.6
Y_TAILBUS = 5.05
Y_GATE_B, Y_GATE_A, Y_DRAIN_B, Y_DRAIN_A = 8.6, 9.2, 9.8, 10.4
Y_LOAD = 12.8
LOAD_LENGTH = 5.4
Y_ISLAND = 17.5
Y_MIM = 19.4
Y_VDD = 28.3
Y_P = 29.5
TRACKS = {"b": 34.6, "g": 35.3, "c_left": 36.0, "c_right": 36.7}
Y_N = 38.0
Y_VSS_TOP = 41.9
TOP_EDGE = 42.5


def draw(cells):
    # --------------------------------------------------------------------------
    # Supply rails
    # --------------------------------------------------------------------------
    place(cells["ptap"], -11.6, 0.2)
    box(M1, -HALF + 0.1, 0.1, HALF - 0.1, 0.9)
    place(cells["ptap"], -11.6, 41.6)
    box(M1, -HALF + 0.1, 41.5, HALF - 0.1, 42.3)
    place(cells["ntap"], -9.0, 28.0)
    box(M1, -9.3, 27.9, 9.3, 28.7)
    box(NWELL, -9.45, 27.76, 9.45, 34.1)

    # Both vss rails meet in Metal2 at the outer edges.
    for side in (-1, 1):
        x = side * 11.45
        vwire(M2, x, 0.5, Y_VSS_TOP)
        via(0, 1, x, 0.5)
        via(0, 1, x, Y_VSS_TOP)

    # --------------------------------------------------------------------------
    # Bias and tail
    # --------------------------------------------------------------------------
    # Four tail devices and the bias diode share one gate bar, with the diode
    # in the middle so that the tail's halves mirror each other.
    row = [Mos(cells["tail"], x, Y_TAIL, 4.0, 2, l=0.26) for x in (-5.58, -3.18, -0.79, 1.6, 4.0)]
    bias = row[2]
    for device in row:
        device.sources([0, 2], 0.9)
    left = row[0].fingers[0] - 0.15
    right = row[-1].fingers[-1] + 0.15
    box(POLY, left, bias.gate_y - 0.25, right, bias.gate_y + 0.15)
    for device in row:
        for fx in device.fingers:
            pad(CONT, fx, device.gate_y, 0.16)
    box(M1, left + 0.02, bias.gate_y - 0.13, right - 0.02, bias.gate_y + 0.13)
    box(M1, bias.stripes[1] - 0.08, bias.y + bias.h, bias.stripes[1] + 0.08, bias.gate_y)

    # ibias enters at the bottom edge in Metal2 over the diode.
    via(0, 1, 0.0, bias.gate_y)
    vwire(M2, 0.0, 0.15, bias.gate_y)
    label(M2, "ibias", 0.0, 0.3)

    # Each half of the tail feeds the pair's source bus through its own strap.
    for pair in ((row[0], row[1]), (row[3], row[4])):
        xs = [device.drain(1)[0] for device in pair]
        hwire(M2, xs[0], xs[1], Y_TAIL + 1.0)
        inner = min(xs, key=abs)
        vwire(M2, inner, Y_TAIL + 1.0, Y_TAILBUS)
        via(0, 1, inner, Y_TAILBUS)
    box(M1, -4.4, Y_TAILBUS - 0.15, 4.4, Y_TAILBUS + 0.15)

    # --------------------------------------------------------------------------
    # Input pair, common centroid A B B A
    # --------------------------------------------------------------------------
    # A (inp, drain an) sits at the outer places and B (inn, drain ap) at the
    # inner ones, so both halves share one centroid at x = 0 and gradients in
    # either direction cancel.
    pair = {"A": [Mos(cells["pair"], x, Y_PAIR, 4.0, 2) for x in (-4.32, 3.0)],
            "B": [Mos(cells["pair"], x, Y_PAIR, 4.0, 2) for x in (-1.82, 0.5)]}
    tracks = {"A": (Y_GATE_A, Y_DRAIN_A), "B": (Y_GATE_B, Y_DRAIN_B)}
    for name, devices in pair.items():
        gate_y, drain_y = tracks[name]
        for device in devices:
            device.sources([0, 2], Y_TAILBUS)
            device.gate_bar()
            x = device.stripes[1]
            via(0, 1, x, device.gate_y)
            vwire(M2, x, device.gate_y, gate_y)
            device.drain(1)
            via(1, 2, x, device.mid)
            vwire(M3, x, device.mid, drain_y)
        xs = [device.stripes[1] for device in devices]
        hwire(M3, xs[0], xs[1], drain_y)
    hwire(M2, -3.66, 3.66, Y_GATE_A)
    hwire(M2, -2.2, 2.2, Y_GATE_B)
    hwire(M3, -3.0, 3.0, Y_DRAIN_B)

    # inp and inn leave their gate tracks between the A and B devices and run
    # down the sides in Metal4, at equal distances from the centre.
    via(1, 3, -2.2, Y_GATE_A)
    hwire(M4, -6.5, -2.2, Y_GATE_A)
    vwire(M4, -6.5, 0.15, Y_GATE_A)
    label(M4, "inp", -6.5, 0.3)
    via(1, 3, 2.2, Y_GATE_B)
    hwire(M4, 2.2, 6.5, Y_GATE_B)
    vwire(M4, 6.5, 0.15, Y_GATE_B)
    label(M4, "inn", 6.5, 0.3)

    # --------------------------------------------------------------------------
    # Loads and coupling capacitors
    # --------------------------------------------------------------------------
    # an and ap rise in Metal4 from the drain tracks to the load and on to the
    # capacitor's top plate, within 0.6 um of the same length.
    starts = {-1: (-3.66, Y_DRAIN_A), 1: (3.0, Y_DRAIN_B)}
    for side in (-1, 1):
        xs, ys = starts[side]
        xl = side * 3.33
        via(2, 3, xs, ys)
        vwire(M4, xs, ys, 11.5)
        hwire(M4, xs, xl, 11.5)
        vwire(M4, xl, 11.5, Y_ISLAND)
        place(cells["load"], xl - 0.5, Y_LOAD)
        via(0, 3, xl, Y_LOAD - 0.28)
        via(3, 4, xl, Y_ISLAND)
        top_via(xl, Y_ISLAND)
        box(TM1, xl - 0.82, Y_ISLAND, xl + 0.82, Y_MIM + 0.6)
        # load to the vdd rail
        xv = side * 3.7
        via(0, 1, xv, Y_LOAD + LOAD_LENGTH + 0.28)
        vwire(M2, xv, Y_LOAD + LOAD_LENGTH + 0.28, Y_VDD)
        via(0, 1, xv, Y_VDD)
        place(cells["coupling"], 1.5 if side > 0 else -8.5, Y_MIM)

    # --------------------------------------------------------------------------
    # Inverter columns
    # --------------------------------------------------------------------------
    # From the centre out: keeper, output driver, second inverter, first
    # inverter. Every column has its gate riser on its inner side and its drain
    # riser on the same place of the device, so the two halves are mirror
    # images and each net of one half has its twin in the other.
    columns = {"keep": 0.9, "drive": 3.2, "inv2": 5.5, "inv1": 7.8}
    sizes = {"keep": (0.5, 1, 1.1, 1), "drive": (5.0, 2, 8.5, 2),
             "inv2": (3.0, 1, 6.5, 2), "inv1": (3.0, 1, 6.5, 2)}
    kinds = {"keep": "keep", "drive": "drive", "inv2": "inv", "inv1": "inv"}
    riser = {}
    for side in (-1, 1):
        for name, x0 in columns.items():
            wn, ngn, wp, ngp = sizes[name]
            kind = kinds[name]
            pcell, ncell = cells[f"p_{kind}"], cells[f"n_{kind}"]
            pw, nw = ngp * 0.51 + 0.30, ngn * 0.51 + 0.30
            px = x0 if side > 0 else -x0 - pw
            nx = x0 if side > 0 else -x0 - nw
            p = Mos(pcell, px, Y_P, wp, ngp, gate="top")
            n = Mos(ncell, nx, Y_N, wn, ngn, gate="bottom")
            gx = side * (x0 - 0.4)
            dx = side * (x0 + 0.66)
            for device, rail in ((p, Y_VDD + 0.4), (n, Y_VSS_TOP - 0.4)):
                index = min(range(len(device.stripes)), key=lambda i: abs(device.stripes[i] - dx))
                device.sources([i for i in range(len(device.stripes)) if i != index], rail)
                device.drain(index)
                device.gate_bar(gx - 0.13, gx + 0.13)
            box(M1, gx - 0.13, p.gate_y, gx + 0.13, n.gate_y)
            # The twin's drain riser runs on to the top edge as out's does, so
            # that both drivers carry the same wire.
            top_y = TOP_EDGE - 0.15 if name == "drive" else n.mid
            vwire(M2, dx, p.mid, top_y)
            riser[side, name] = (gx, dx)

    # --------------------------------------------------------------------------
    # Channel
    # --------------------------------------------------------------------------
    # cn and cp reach the other half's keeper gate on two neighbouring tracks
    # of the same length. The 13.4 um feedback resistors run up the outer edges
    # beside the capacitors, from the bottom plate to the b track.
    for side in (-1, 1):
        def gate(name, track):
            x = riser[side, name][0]
            via(0, 2, x, TRACKS[track])
            return x

        def drain(name, track):
            x = riser[side, name][1]
            via(1, 2, x, TRACKS[track])
            return x

        # first inverter out to the second inverter and the feedback resistor
        xr = side * 10.85
        hwire(M3, gate("inv2", "b"), xr, TRACKS["b"])
        drain("inv1", "b")
        via(0, 2, xr, TRACKS["b"])

        # the capacitor's bottom plate up to the first inverter in Metal5
        xs = side * 9.9
        hwire(M3, gate("inv1", "g"), xs, TRACKS["g"])
        via(2, 4, xs, TRACKS["g"])
        vwire(M5, xs, 20.64, TRACKS["g"], 0.4)

        # second inverter out to the driver, its own keeper's drain and the
        # other keeper's gate
        own = "c_left" if side < 0 else "c_right"
        far = -side * 0.5
        x_end = drain("inv2", own)
        gate("drive", own)
        drain("keep", own)
        via(0, 2, far, TRACKS[own])
        hwire(M3, x_end, far, TRACKS[own])

        # feedback resistor from the first inverter's output down to the plate
        place(cells["feedback"], xr - 0.25, TRACKS["b"] - 13.68)
        yb = TRACKS["b"] - 13.68 - 0.28
        via(0, 4, xr, yb)
        box(M5, side * 9.0, yb - 0.2, xr + side * 0.2, yb + 0.2)

    label(M2, "out", riser[-1, "drive"][1], TOP_EDGE - 0.2)
    label(M1, "vdd", 0.0, Y_VDD)
    label(M1, "vss", 0.0, 0.5)


def main():
    cells = kit_cells()
    draw(cells)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(top, *cells.values())
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(OUT))
    print(f"{CELL}.py: wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
