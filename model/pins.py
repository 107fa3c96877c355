# ==============================================================================
# pins.py    The logic's pins seen from the analog half: drive and load
# ==============================================================================
"""Drive resistance and input load of the logic's pins, from the kit's Liberty.

The SDC's bank-code budget is the arrival at the logic's output pin, and the
flow's timing of that arrival already holds the logic's own output buffer. A
deck therefore drives each bank and control line from that time through the
buffer's drive resistance, taken as the slope of the kit buf_1's delay over
load (mean of rise and fall, fastest input slew, between the table's 23.4 and
39 fF, about the 10 fF route plus the bank's input):

    R = d(cell delay) / d(C_load)

and loads the divider's tap with the pin capacitances of the logic's flop
clock and inverter input, as the synthesised counter sees it. Each corner
reads the Liberty that bounds it: typ 1.20 V 25 C at tt, slow 1.08 V 125 C
at slow (1.14 V), fast 1.32 V -40 C at fast (1.26 V).
"""

import os
import re
from pathlib import Path

from .parameters import ParameterError

LIBERTY = {
    "tt":   "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DRIVER = "sg13g2_buf_1"
# the columns of the delay table (load, pF) between which the slope is taken
LOAD_LOW, LOAD_HIGH = 0.0234, 0.039


class PinError(ParameterError):
    """A missing Liberty file, cell, pin or table, or an unknown corner."""


def liberty_path(corner):
    if corner not in LIBERTY:
        raise PinError(f"unknown corner {corner!r}: the logic's pins are read at {', '.join(LIBERTY)} only")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]


def cell_text(corner, cell):
    path = liberty_path(corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise PinError(f"cannot read the kit's Liberty {path}: {error.strerror or error}") from None
    start = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(cell), text)
    if not start:
        raise PinError(f"{path}: no cell {cell}")
    end = re.search(r'\bcell\s*\(', text[start.end():])
    return path, text[start.start():start.end() + (end.start() if end else len(text))]


def pin_capacitance(corner, cell, pin):
    """Input capacitance of a kit cell's pin at a corner, in farads."""
    path, text = cell_text(corner, cell)
    match = re.search(r'\bpin\s*\(\s*"?%s"?\s*\)\s*\{[^{}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;' % re.escape(pin),
                      text)
    if not match:
        raise PinError(f"{path}: no capacitance for pin {pin} of {cell}")
    return float(match.group(1)) * 1e-12


def delay_slope(text, path, table):
    match = re.search(table + r'\s*\(\s*\w+\s*\)\s*\{\s*index_1\s*\("([^"]+)"\);\s*index_2\s*\("([^"]+)"\);'
                      r'\s*values\s*\((.*?)\);', text, re.S)
    if not match:
        raise PinError(f"{path}: no {table} table for {DRIVER}")
    loads = [float(value) for value in match.group(2).split(",")]
    rows = re.findall(r'"([^"]+)"', match.group(3))
    if not rows or LOAD_LOW not in loads or LOAD_HIGH not in loads:
        raise PinError(f"{path}: the {table} table of {DRIVER} has no loads {LOAD_LOW} and {LOAD_HIGH} pF")
    first = [float(value) for value in rows[0].split(",")]
    low, high = loads.index(LOAD_LOW), loads.index(LOAD_HIGH)
    return (first[high] - first[low]) / (LOAD_HIGH - LOAD_LOW) * 1e3    # ns/pF to ohms


def drive_ohms(corner):
    """Drive resistance of the logic's output pins at a corner, in ohms."""
    path, text = cell_text(corner, DRIVER)
    return 0.5 * (delay_slope(text, path, "cell_rise") + delay_slope(text, path, "cell_fall"))


def tap_load_farads(corner):
    """The logic's load on tap: a counter flop's clock and the inverter to the other edge's flop."""
    return pin_capacitance(corner, "sg13g2_dfrbp_1", "CLK") + pin_capacitance(corner, "sg13g2_inv_1", "A")
