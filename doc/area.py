#!/usr/bin/env python3
# ==============================================================================
# area.py    Block area estimate from kit device footprints
# ==============================================================================

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.dco import logical_lines  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ["dco_core", "dco_coarse", "dco_fine", "bias_gen", "cml_div2",
          "cml_to_cmos", "clk_buffer", "tspc_div16", "bbpd"]

# signoff's CELL.area_um2 of the extracted layout, CI run on commit 3fea5f2
DRAWN = {"cml_div2": 2081.0, "cml_to_cmos": 994.5}

PCELLS = {
    "sg13_lv_nmos": ("nmos",    ("w", "l", "ng")),
    "sg13_lv_pmos": ("pmos",    ("w", "l", "ng")),
    "sg13_hv_nmos": ("nmosHV",  ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV",  ("w", "l", "ng")),
    "npn13g2":      ("npn13G2", ("Nx",)),
    "cap_cmim":     ("cmim",    ("w", "l")),
    "rhigh":        ("rhigh",   ("w", "l")),
    "rppd":         ("rppd",    ("w", "l")),
}
WIRE_LOADS = {"cparasitic"}
CELL_PREFIX = "sg13g2_"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEF = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout"


def fail(message):
    sys.exit(f"area.py: {message}")


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def instances(block):
    path = ROOT / "analog" / f"{block}.spice"
    inside = False
    found = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == block
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            found.append((words[0], model, params))
    if not found:
        fail(f"no instance of {block} found in {path}")
    return found


# ------------------------------------------------------------------------------
# Footprints
# ------------------------------------------------------------------------------

def cell_sizes():
    sizes = {}
    macro = None
    for line in LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
    return sizes


def device_key(model, params):
    pcell, names = PCELLS[model.lower()]
    missing = [name for name in names if name not in params]
    if missing:
        fail(f"{model} instance lacks {missing}")
    return pcell, tuple((name, params[name]) for name in names)


def pcell_areas(keys):
    """Bounding-box area of each device as the kit's PCell draws it."""
    spec = {f"device{index}": [pcell, dict(values)] for index, (pcell, values) in enumerate(keys)}
    with tempfile.TemporaryDirectory() as work:
        spec_path = Path(work) / "devices.json"
        gds_path = Path(work) / "devices.gds"
        spec_path.write_text(json.dumps(spec))
        run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                              "-rd", f"spec={spec_path}", "-rd", f"out={gds_path}"],
                             env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT_PATH)},
                             capture_output=True, text=True)
        if run.returncode != 0 or not gds_path.is_file():
            fail(f"klayout did not draw the devices: {run.stdout[-400:]} {run.stderr[-400:]}")
        cells = {cell.name: cell for cell in gdstk.read_gds(str(gds_path)).top_level()}
    areas = {}
    for index, key in enumerate(keys):
        cell = cells.get(f"device{index}")
        if cell is None:
            fail(f"PCell {key} is missing from the drawn devices")
        (x0, y0), (x1, y1) = cell.bounding_box()
        areas[key] = (x1 - x0) * (y1 - y0)
    return areas


# ------------------------------------------------------------------------------
# Block sums
# ------------------------------------------------------------------------------

def main():
    sizes = cell_sizes()
    listed = {block: instances(block) for block in BLOCKS}

    keys = []
    for block, found in listed.items():
        for name, model, params in found:
            if model.lower() in PCELLS:
                key = device_key(model, params)
                if key not in keys:
                    keys.append(key)
            elif model.lower() not in WIRE_LOADS and not model.startswith(CELL_PREFIX):
                fail(f"{block}.{name}: no footprint for model {model}")
    areas = pcell_areas(keys)

    rows = {}
    for block, found in listed.items():
        count = 0
        total = 0.0
        for name, model, params in found:
            if model.lower() in WIRE_LOADS:
                continue
            multiple = int(params.get("m", "1"))
            if model.startswith(CELL_PREFIX):
                if model not in sizes:
                    fail(f"{block}.{name}: {model} is not in {LEF}")
                each = sizes[model]
            else:
                each = areas[device_key(model, params)]
            count += multiple
            total += multiple * each
        rows[block] = (count, total)

    # Layout factor of the drawn blocks
    factors = [DRAWN[block] / rows[block][1] for block in DRAWN]
    factor = sum(factors) / len(factors)

    print(".. generated by doc/area.py, layout factor "
          + ", ".join(f"{block} {DRAWN[block] / rows[block][1]:.2f}" for block in DRAWN)
          + f", mean {factor:.2f}")
    print()
    width = max(map(len, BLOCKS))
    rule = f"{'=' * width}  =======  =========  =========  ================================"
    print(rule)
    print(f"{'block':<{width}}  devices  footprint  area       source")
    print(f"{'':<{width}}           (um2)      (um2)")
    print(rule)
    estimated = 0.0
    drawn = 0.0
    for block in BLOCKS:
        count, total = rows[block]
        if block in DRAWN:
            area = DRAWN[block]
            drawn += area
            source = "extracted layout, CI run 3fea5f2"
        else:
            area = total * factor
            estimated += area
            source = f"estimate, footprint x {factor:.2f}"
        shown = f"{area:g}" if block in DRAWN else f"{area:.0f}"
        print(f"{block:<{width}}  {count:>7}  {total:>9.0f}  {shown:>9}  {source}")
    print(f"{'total':<{width}}  {'':>7}  {'':>9}  {estimated + drawn:>9.0f}  "
          f"{estimated:.0f} estimated, {drawn:.0f} drawn")
    print(rule)


if __name__ == "__main__":
    main()
