#!/usr/bin/env python3
# ==============================================================================
# dco.py    DCO bench, band sweep, fine step, THD and stress
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import edges, raw, spectrum  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# Trap pulls the frequency down by (omega h)^2 / 12, 5.3 MHz at 4.0 GHz with
# this step. The loop deck uses the same maximum step.
MAX_STEP = 5e-12

COARSE_CODES = 64
FINE_TOP = 255
TARGET_HZ = 4.0e9
IBIAS = 200e-6
INPUT_OHMS = 1e3

# bank inputs switch like a kit buffer driving the pins and their wiring
EDGE = 50e-12

# Sweep run: settle, fine 0 window, step to fine 255, settle, fine 255 window.
# Each window holds two periods at 3.4 GHz. The base network is still
# settling in the first window, which reads up to 4 MHz low, so the fine
# range and the overlap read slightly low. The decoder takes up to 0.9 ns to
# settle a code at the slow corner.
SWEEP_STOP = 2.7e-9
FINE_SWITCH = 1.1e-9
HIGH_WINDOW = (0.45e-9, 1.08e-9)
LOW_WINDOW = (2.05e-9, 2.7e-9)

# centre run at the codes for 4.0 GHz
CENTRE_STOP = 8e-9
CENTRE_WINDOW = (4e-9, 8e-9)

# the first part of each run is the release from the preset
STRESS_START = 0.3e-9

LEAF_CELLS = ("dco_core", "dco_coarse", "dco_fine")
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CELL_PREFIX = "sg13g2_"
NPN_MODEL = "npn13g2"
DCO_PORTS = ("tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en ibias "
             "vdda vdd vss").split()


def fail(message):
    print(f"dco.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    values = {}
    for name in names:
        value = os.environ.get(name)
        if not value:
            fail(f"{name} is not set")
        values[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            fail(f"{name} names a missing file: {values[name]}")
    workdir = Path(values["SIGNOFF_DIR"])
    if not workdir.is_dir():
        fail(f"SIGNOFF_DIR is not a folder: {workdir}")
    for part in ("analog/coil.spice", "analog/dco.spice"):
        if not Path(part).is_file():
            fail(f"{part} not found, run from the project root")
    header = Path(values["SIGNOFF_HEADER"]).read_text()
    if not re.search(r"^\s*\.param\s+coil_q\s*=", header, re.MULTILINE | re.IGNORECASE):
        fail(f"header {values['SIGNOFF_HEADER']} sets no coil_q")
    return values, workdir


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    cells = {}
    name = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            name = tokens[1]
            cells[name] = {"ports": [t for t in tokens[2:] if "=" not in t], "instances": []}
        elif tokens[0] == ".ends":
            name = None
        elif name and tokens[0].startswith("x"):
            cells[name]["instances"].append(tokens)
    return cells


def instance_nodes(tokens, model_test):
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            break
        if model_test(token):
            return token, tokens[1:index]
    return None, None


def is_lv(token):
    return token in LV_MODELS or token.startswith(CELL_PREFIX)


def devices(netlist_text, dco_text):
    """lv devices and npn devices of the leaf cells, as top-level vector names."""
    cells = subcircuits(netlist_text)
    for cell in LEAF_CELLS:
        if cell not in cells:
            fail(f"leaf cell {cell} is not in SIGNOFF_NETLIST")
    parent = subcircuits(dco_text).get("dco")
    if parent is None:
        fail("analog/dco.spice holds no subcircuit dco")

    def top_name(node):
        if node in ("0", "vss"):
            return None
        if node in DCO_PORTS:
            return node
        return f"xdco.{node}"

    lv, npn = [], []
    for tokens in parent["instances"]:
        cell = next((t for t in tokens[1:] if t in LEAF_CELLS), None)
        if cell is None:
            continue
        instance = tokens[0]
        nets = tokens[1:tokens.index(cell)]
        ports = dict(zip(cells[cell]["ports"], nets))

        def net(node):
            if node in ports:
                return top_name(ports[node])
            return None if node == "0" else f"xdco.{instance}.{node}"

        for device in cells[cell]["instances"]:
            model, nodes = instance_nodes(device, is_lv)
            if model:
                lv.append((f"{instance}.{device[0]}", [net(n) for n in nodes]))
            model, nodes = instance_nodes(device, lambda t: t == NPN_MODEL)
            if model:
                npn.append((f"{instance}.{device[0]}", [net(n) for n in nodes[:3]]))
    if not lv or len(npn) < 2:
        fail("found no lv devices or fewer than two npn13G2 in the leaf cells")
    return lv, npn


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def kit_cells_include(netlist_text):
    """The kit's standard-cell netlist, when the leaf cells use cells it lacks."""
    cells = subcircuits(netlist_text)
    used = set()
    for cell in LEAF_CELLS:
        for tokens in cells[cell]["instances"]:
            used.update(t for t in tokens[1:] if t.startswith(CELL_PREFIX) and "=" not in t)
    if used <= set(cells):
        return None
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail(f"cells {sorted(used - set(cells))} are not in SIGNOFF_NETLIST and PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        fail(f"kit standard-cell netlist not found: {path}")
    return path


def bits(code, count):
    return [(code >> k) & 1 for k in range(count)]


def deck(values, workdir, saved, kit_cells):
    root = Path.cwd()
    lines = [
        "* dco bench, band sweep and centre run",
        f".include {values['SIGNOFF_HEADER']}",
        f".include {values['SIGNOFF_NETLIST']}",
        *([f".include {kit_cells}"] if kit_cells else []),
        f".include {root / 'analog/coil.spice'}",
        f".include {root / 'analog/dco.spice'}",
        "",
        "* supplies and reference",
        "vdda   vdda  0  {vdda}",
        "vddc   vddc  0  {vdda}",
        "vdd    vdd   0  {vdd}",
        f"iref   vddc  ibias  {IBIAS}",
        "ven    enin  0  {vdd}",
        f"ren    enin  en  {INPUT_OHMS}",
        "",
        "* bank inputs through a source resistance",
    ]
    for k in range(6):
        lines.append(f"vc{k}    cin{k}  0  dc 0")
        lines.append(f"rc{k}    cin{k}  c{k}  {INPUT_OHMS}")
    for k in range(8):
        lines.append(f"vf{k}    fin{k}  0  pulse(0 {{vdd}} {FINE_SWITCH} {EDGE} {EDGE} 1 2)")
        lines.append(f"rf{k}    fin{k}  f{k}  {INPUT_OHMS}")
    lines += [
        "",
        "xdco tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 en ibias vdda vdd 0 dco",
        "",
        "* Preset the coil current near its steady peak so that the tank starts at",
        "* full swing. The DC solve forces 0.8 V / coil_q across the primary.",
        ".ic v(tankp)={vdda + 0.4/coil_q} v(tankn)={vdda - 0.4/coil_q}",
        ".option method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saved) + " i(vdda)",
        "set bestd = 1e12",
        "set bestc = 0",
        "set besthi = 4e9",
        "set bestlo = 4e9",
    ]

    # Band sweep, one run a coarse code. Each run starts with reset because a
    # second tran after alter starts from stale charge states of the kit's
    # OSDI devices and the tank does not restart.
    for code in range(COARSE_CODES):
        lines.append("reset")
        for k, bit in enumerate(bits(code, 6)):
            lines.append(f"alter vc{k} dc = {values['vdd'] if bit else 0}")
        lines += [
            f"tran {MAX_STEP:g} {SWEEP_STOP:g} 0 {MAX_STEP:g}",
            f"write {workdir / f'band_{code:02d}.raw'} {' '.join(saved)}",
            "let ta = 0",
            "let tb = 0",
            "let tc = 0",
            "let td = 0",
            f"meas tran ta when v(tankp)=v(tankn) rise=1 td={HIGH_WINDOW[0]:g}",
            f"meas tran tb when v(tankp)=v(tankn) rise=2 td={HIGH_WINDOW[0]:g}",
            f"meas tran tc when v(tankp)=v(tankn) rise=1 td={LOW_WINDOW[0]:g}",
            f"meas tran td when v(tankp)=v(tankn) rise=2 td={LOW_WINDOW[0]:g}",
            "if (tb > ta) & (td > tc)",
            "  let fhi = 1 / (tb - ta)",
            "  let flo = 1 / (td - tc)",
            f"  let dist = abs((fhi + flo) / 2 - {TARGET_HZ:g})",
            "  let bd = $bestd",
            "  if dist < bd",
            "    set bestd = \"$&dist\"",
            f"    set bestc = {code}",
            "    set besthi = \"$&fhi\"",
            "    set bestlo = \"$&flo\"",
            "  end",
            "end",
            "destroy all",
        ]

    # centre run: coarse code nearest 4.0 GHz, fine code by interpolation
    lines += [
        "reset",
        "let cc = $bestc",
        "let fhi = $besthi",
        "let flo = $bestlo",
        f"let fc = floor(0.5 + {FINE_TOP} * (fhi - {TARGET_HZ:g}) / (fhi - flo))",
        "if fc < 0",
        "  let fc = 0",
        "end",
        f"if fc > {FINE_TOP}",
        f"  let fc = {FINE_TOP}",
        "end",
        "echo centre_codes $&cc $&fc",
        "let rest = cc",
    ]
    for k in reversed(range(6)):
        lines += [f"let bit = floor(rest / {2 ** k})",
                  f"let rest = rest - {2 ** k} * bit",
                  f"let level = bit * {values['vdd']}",
                  f"alter vc{k} dc = $&level"]
    lines.append("let rest = fc")
    for k in reversed(range(8)):
        lines += [f"let bit = floor(rest / {2 ** k})",
                  f"let rest = rest - {2 ** k} * bit",
                  f"let level = bit * {values['vdd']}",
                  f"alter @vf{k}[pulse] = [ $&level $&level {FINE_SWITCH:g} {EDGE:g} {EDGE:g} 1 2 ]"]
    lines += [
        f"tran {MAX_STEP:g} {CENTRE_STOP:g} 0 {MAX_STEP:g}",
        f"write {workdir / 'centre.raw'} {' '.join(saved)} i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def header_value(text, name):
    match = re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"header sets no numeric {name}")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def vector(data, name, path):
    key = f"v({name})"
    if key not in data:
        fail(f"{path.name} lacks {key}")
    return data[key]


def node(data, name, path):
    if name is None:
        return np.zeros_like(data["time"])
    return vector(data, name, path)


def worst_stress(data, path, lv):
    # Kit cells are judged at their pins only, their inner nets are not saved.
    keep = data["time"] >= STRESS_START
    worst, where = 0.0, ""
    for name, nodes in lv:
        waves = [node(data, n, path)[keep] for n in nodes]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                value = float(np.max(np.abs(waves[i] - waves[j])))
                if value > worst:
                    worst, where = value, name
    return worst, where


def npn_peaks(data, path, npn, start):
    keep = data["time"] >= start
    vce, vbc = -np.inf, -np.inf
    for _, (collector, base, emitter) in npn:
        c = node(data, collector, path)[keep]
        b = node(data, base, path)[keep]
        e = node(data, emitter, path)[keep]
        vce = max(vce, float(np.max(c - e)))
        vbc = max(vbc, float(np.max(b - c)))
    return vce, vbc


def read_raw(path):
    try:
        return raw.read(path)
    except raw.RawError as error:
        fail(str(error))


def main():
    values, workdir = environment()
    header_text = Path(values["SIGNOFF_HEADER"]).read_text()
    values["vdd"] = header_value(header_text, "vdd")
    vdda = header_value(header_text, "vdda")

    netlist_text = Path(values["SIGNOFF_NETLIST"]).read_text().lower()
    lv, npn = devices(netlist_text, Path("analog/dco.spice").read_text().lower())
    kit_cells = kit_cells_include(netlist_text)
    saved = {"tankp", "tankn"}
    for _, nodes in lv + npn:
        saved.update(n for n in nodes if n)
    saved = [f"v({n})" for n in sorted(saved)]

    deck_path = workdir / "dco.sp"
    deck_path.write_text(deck(values, workdir, saved, kit_cells))
    log_path = workdir / "dco.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    for marker in ("simulation(s) aborted", "Timestep too small", "fatal error", "no such vector"):
        if marker.lower() in log_text.lower():
            fail(f"ngspice reported '{marker}', see {log_path}")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}")
    match = re.search(r"^centre_codes\s+(\S+)\s+(\S+)", log_text, re.MULTILINE)
    if not match:
        fail(f"the deck chose no centre codes, see {log_path}")
    centre_coarse, centre_fine = int(float(match.group(1))), int(float(match.group(2)))

    # band edges
    high = np.zeros(COARSE_CODES)
    low = np.zeros(COARSE_CODES)
    stress, stress_device = 0.0, ""
    band_vce, band_vbc = -np.inf, -np.inf
    for code in range(COARSE_CODES):
        path = workdir / f"band_{code:02d}.raw"
        data = read_raw(path)
        t = data["time"]
        diff = vector(data, "tankp", path) - vector(data, "tankn", path)
        try:
            high[code] = edges.frequency(t, diff, 0.0, *HIGH_WINDOW)
            low[code] = edges.frequency(t, diff, 0.0, *LOW_WINDOW)
        except ValueError as error:
            fail(f"coarse code {code}: {error}")
        value, device = worst_stress(data, path, lv)
        if value > stress:
            stress, stress_device = value, device
        vce, vbc = npn_peaks(data, path, npn, HIGH_WINDOW[0])
        band_vce, band_vbc = max(band_vce, vce), max(band_vbc, vbc)

    fine_range = high - low
    if np.any(fine_range <= 0):
        fail(f"fine code 255 does not lower the frequency at coarse codes "
             f"{np.flatnonzero(fine_range <= 0).tolist()}")
    # Bands c and c+1 overlap from the top of band c+1 down to the bottom of
    # band c, taken as a share of the mean fine range of the two.
    overlap = (high[1:] - low[:-1]) / (0.5 * (fine_range[1:] + fine_range[:-1])) * 100
    worst_pair = int(np.argmin(overlap))

    # centre run
    path = workdir / "centre.raw"
    data = read_raw(path)
    t = data["time"]
    diff = vector(data, "tankp", path) - vector(data, "tankn", path)
    keep = t >= CENTRE_WINDOW[0]
    try:
        centre_hz = edges.frequency(t, diff, 0.0, *CENTRE_WINDOW)
        thd = spectrum.thd(t[keep], diff[keep], centre_hz)
    except ValueError as error:
        fail(f"centre run: {error}")
    if "i(vdda)" not in data:
        fail(f"{path.name} lacks i(vdda)")
    power = -vdda * float(np.mean(data["i(vdda)"][keep]))
    amplitude = 0.25 * float(np.max(diff[keep]) - np.min(diff[keep]))
    vce, vbc = npn_peaks(data, path, npn, CENTRE_WINDOW[0])
    value, device = worst_stress(data, path, lv)
    if value > stress:
        stress, stress_device = value, device

    figures = [
        ("fmin_ghz", float(np.min(low)) / 1e9),
        ("fmax_ghz", float(np.max(high)) / 1e9),
        ("overlap_pct", float(overlap[worst_pair])),
        ("fine_step_khz", fine_range[centre_coarse] / FINE_TOP / 1e3),
        ("thd_pct", thd),
        ("vce_peak_v", vce),
        ("vbc_peak_v", vbc),
        ("lv_stress_v", stress),
        ("power_mw", power * 1e3),
        ("centre_coarse", centre_coarse),
        ("centre_fine", centre_fine),
        ("centre_ghz", centre_hz / 1e9),
        ("amplitude_v", amplitude),
        ("vce_band_peak_v", band_vce),
        ("vbc_band_peak_v", band_vbc),
    ]
    for name, number in figures:
        if not np.isfinite(number):
            fail(f"figure {name} could not be measured")
    print(f"* corner {values['SIGNOFF_CORNER']}, trap with {MAX_STEP * 1e12:g} ps maximum step")
    print(f"* least overlap between coarse codes {worst_pair} and {worst_pair + 1}, "
          f"largest lv stress on {stress_device}")
    print("* code  f(fine 0) GHz  f(fine 255) GHz")
    for code in range(COARSE_CODES):
        print(f"* {code:4d}  {high[code] / 1e9:13.5f}  {low[code] / 1e9:15.5f}")
    for name, number in figures:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
