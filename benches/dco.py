#!/usr/bin/env python3
# ==============================================================================
# dco.py    DCO bench, band sweep, fine step, THD and stress
# ==============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import edges, raw, spectrum, startup  # noqa: E402
from model import blocks  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# Trap pulls the frequency down by (omega h)^2 / 12, 5.3 MHz at 4.0 GHz with
# this step. The loop deck uses the same maximum step.
MAX_STEP = 5e-12

COARSE_CODES = 64
FINE_TOP = 255
TARGET_HZ = 4.0e9
INPUT_OHMS = 1e3
FINE_LINES = [f"fl{k}" for k in range(4)] + [f"fu{k}" for k in range(1, 16)]

# tank start, 36 mA for 20 ps
KICK_AMPS = 36e-3
KICK_WIDTH = 20e-12

# bank inputs switch like a kit buffer driving the pins and their wiring
EDGE = 50e-12

# Sweep runs, fine 0 and fine 255 at each coarse code, each from its own
# operating point. A full-scale step inside one run kicks the gate common
# mode by about 80 mV, which takes 20 ns to settle and cut the fine 255
# amplitude by up to a third. The tank starts from the kick's swing and
# settles to its own in about 1 ns at tt, but much more slowly where the
# oscillator is short of current, so the amplitude is also read in an early
# window and the largest fall between the two is printed. Stress is read in
# the late window only, because the base bias lags the growing swing after
# the kick and put up to 0.07 V more forward V_BC on the pair than the
# steady tank does. The peaks from the early window on are printed apart.
# Each window holds two periods at 3.4 GHz.
SWEEP_STOP = 3.0e-9
EARLY_WINDOW = (0.45e-9, 1.08e-9)
WINDOW = (2.2e-9, 3.0e-9)

# Start-up is judged from a 0.5 mA kick, a few mV of tank, at a few codes
# only. At fast the first whole cycle after a 1 mA kick already held 9% of
# the final amplitude, because the tank grows quickly there. A window of 10 ns at every sweep code would take the bench well past
# its 9 CPU-minutes a corner, so frequency keeps the short kicked windows
# above. The divider's minimum is 0.2 V of tank, the least it divided at
# 3.4 and 4.6 GHz at every corner and crossing (0.15 V failed at 4.6 GHz at
# slow_cold).
STARTUP_KICK_AMPS = 0.5e-3
STARTUP_STOP = 10.2e-9
LONG_STOP = 20.4e-9
DIVIDER_MINIMUM = 0.2
SEARCH_FINE = 128
WEAKEST = 2

# Amplitude calibration as the sequencer runs it: DAC at mid code at the
# search's first code, one code a step on two agreeing reads of amp_det.
# amp_det's hold and replica filters follow a tank that grows from a small
# kick, but its decisions settle only about 30 ns after the kick (at slow the
# decision at 22 ns still read amp_lo low on a steady 0.31 V tank), so a step
# reads the decisions at 30 and 38 ns, 3 ns after each edge, and reads that
# disagree get one run two ref periods longer, as the sequencer reads again.
# A run a code would cost about 50 CPU-s, and a walk of 16 codes at slow
# took the bench past its budget. After the first run the walk therefore
# jumps to the code that the tank's amplitude asks for (tail_dac's current
# goes as 21 + code, the amplitude about as the current to the power 1.15)
# and steps one code a run from there: the reads of the codes it skips
# follow from the amplitude, which rises with the code. At the 4.0 GHz codes
# the same walk runs down from a tank above the window, while a tank below it
# is raised at most four codes, as the search repeats a low count.
DAC_CODES = 64
DAC_MID = 32
CALIBRATION_STEPS = 32
RAISE_STEPS = 4
REF_PERIOD = 8e-9
FIRST_EDGE = 6e-9
SETTLE = 26e-9
READ_DELAY = 3e-9
READS = 2
CALIBRATION_STOP = 42e-9
CALIBRATION_MORE = 16e-9
CALIBRATION_KICK_AMPS = 2e-3
PUSH_STOP = 8e-9

# Centre run at the codes for 4.0 GHz, then a step of 16 fine codes whose
# gate common-mode kick must settle within 5% in under 20 ns
CENTRE_STOP = 8e-9
CENTRE_WINDOW = (4e-9, 8e-9)
SETTLE_STEP = 16
SETTLE_STOP = 36e-9
SETTLE_SHARE = 0.05

DCO_CELLS = ("dco_core", "dco_coarse", "dco_fine")
CALIBRATION_CELLS = ("tail_dac", "amp_det")
LEAF_CELLS = DCO_CELLS + ("cml_div2", "bias_gen")
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CELL_PREFIX = "sg13g2_"
NPN_MODEL = "npn13g2"
DCO_PORTS = ["tankp", "tankn", "c0", "c1", "c2", "c3", "c4", "c5", *FINE_LINES,
             "en", "ibias", "vdda", "vdd", "vss"]
AMP_LINES = [f"amp{k}" for k in range(6)]
CALIBRATED_PORTS = ["tankp", "tankn", "c0", "c1", "c2", "c3", "c4", "c5", *FINE_LINES, *AMP_LINES,
                    "en", "amp_en", "clk", "amp_hi", "amp_lo", "ibias", "vdda", "vdd", "vss"]

# amp_det is enabled with the DCO, as the logic drives amp_en
PORT_NETS = {"amp_en": "en", "vss": "0"}

# the divider loads the tank as in pll_analog, and its lv devices see the
# tank through its input MIMs
DIVIDER = ("xdiv", {"inp": "tankp", "inn": "tankn", "outp": "divp", "outn": "divn",
                    "ibias": "ibias_cml", "vdd": "vdd", "vss": None})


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
        line = re.split(r";|\s\$\s", line)[0].rstrip()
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
    if parent["ports"] not in (DCO_PORTS, CALIBRATED_PORTS):
        fail(f"dco ports are {parent['ports']}, the bench expects {DCO_PORTS} or {CALIBRATED_PORTS}")
    placed_cells = DCO_CELLS
    if parent["ports"] == CALIBRATED_PORTS:
        placed_cells += CALIBRATION_CELLS
        for cell in CALIBRATION_CELLS:
            if cell not in cells:
                fail(f"cell {cell} of the calibrated dco is not in SIGNOFF_NETLIST")

    def top_name(node):
        if node in ("0", "vss"):
            return None
        if node in parent["ports"]:
            return PORT_NETS.get(node, node)
        return f"xdco.{node}"

    placed = []
    for tokens in parent["instances"]:
        cell = next((t for t in tokens[1:] if t in placed_cells), None)
        if cell is None:
            continue
        nets = tokens[1:tokens.index(cell)]
        ports = {port: top_name(net) for port, net in zip(cells[cell]["ports"], nets)}
        placed.append((f"xdco.{tokens[0]}", cell, ports))
    divider, ports = DIVIDER
    if list(ports) != cells["cml_div2"]["ports"]:
        fail(f"cml_div2 ports are {cells['cml_div2']['ports']}, the bench expects {list(ports)}")
    placed.append((divider, "cml_div2", ports))

    lv, npn = [], []
    for prefix, cell, ports in placed:

        def net(node):
            if node in ports:
                return ports[node]
            return None if node == "0" else f"{prefix}.{node}"

        for device in cells[cell]["instances"]:
            name = f"{prefix}.{device[0]}".removeprefix("xdco.")
            model, nodes = instance_nodes(device, is_lv)
            if model:
                lv.append((name, [net(n) for n in nodes]))
            # amp_det's followers take the tank on their bases by design, so
            # the V_CE and V_BC rows hold the oscillator's own devices only
            model, nodes = instance_nodes(device, lambda t: t == NPN_MODEL)
            if model and cell not in CALIBRATION_CELLS:
                npn.append((name, [net(n) for n in nodes[:3]]))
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


def fine_levels(code):
    """Levels of fl0..fl3 and fu1..fu15 for a fine code, as the logic drives them."""
    if not 0 <= code <= FINE_TOP:
        raise ValueError(f"fine code {code} outside 0..{FINE_TOP}")
    return bits(code, 4) + [1 if code >> 4 >= k else 0 for k in range(1, 16)]


def is_calibrated(dco_text):
    parent = subcircuits(dco_text.lower()).get("dco")
    return parent is not None and parent["ports"] == CALIBRATED_PORTS


def circuit(title, values, kit_cells, kick_amps, calibrated=False):
    root = Path.cwd()
    lines = [
        f"* {title}",
        f".include {values['SIGNOFF_HEADER']}",
        f".include {values['SIGNOFF_NETLIST']}",
        *([f".include {kit_cells}"] if kit_cells else []),
        f".include {root / 'analog/coil.spice'}",
        f".include {root / 'analog/dco.spice'}",
        "",
        "* supplies, bias and enable",
        "vdda   vdda  0  {vdda}",
        "vdd    vdd   0  {vdd}",
        "ven    enin  0  {vdd}",
        f"ren    enin  en  {INPUT_OHMS}",
        "xbias  en ibias ibias_cml ibias_conv vdda vdd 0 bias_gen",
        "",
        "* bank inputs through a source resistance",
    ]
    for k in range(6):
        lines.append(f"vc{k}    cin{k}  0  dc 0")
        lines.append(f"rc{k}    cin{k}  c{k}  {INPUT_OHMS}")
    for line in FINE_LINES:
        lines.append(f"v{line:<6} in{line:<5} 0  pulse(0 0 {CENTRE_STOP} {EDGE} {EDGE} 1 2)")
        lines.append(f"r{line:<6} in{line:<5} {line:<5} {INPUT_OHMS}")
    if calibrated:
        lines += ["", "* DAC lines, ref clock and the logic's input pins on amp_hi and amp_lo"]
        for line in AMP_LINES:
            lines.append(f"v{line:<6} in{line:<5} 0  dc 0")
            lines.append(f"r{line:<6} in{line:<5} {line:<5} {INPUT_OHMS}")
        half = REF_PERIOD / 2 - EDGE
        lines += [f"vclk   inclk  0  pulse(0 {values['vdd']} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {half:g} {REF_PERIOD:g})",
                  f"rclk   inclk  clk  {INPUT_OHMS}",
                  "cahi   amp_hi 0  2f",
                  "calo   amp_lo 0  2f"]
        instance = "xdco " + " ".join(PORT_NETS.get(port, port) for port in CALIBRATED_PORTS) + " dco"
    else:
        instance = "xdco tankp tankn c0 c1 c2 c3 c4 c5 " + " ".join(FINE_LINES) + " en ibias vdda vdd 0 dco"
    divider, ports = DIVIDER
    lines += [
        "",
        instance,
        f"{divider} " + " ".join(net or "0" for net in ports.values()) + " cml_div2",
        "",
        "* A 20 ps current kick starts the tank. A preset by .ic made the",
        "* operating point fail at slow, where it forced the primary.",
        f"ikick  tankn tankp pulse(0 {kick_amps:g} 0 1p 1p {KICK_WIDTH:g} 1)",
        ".option method=trap",
        "",
    ]
    return lines


def dac_lines(values, dac):
    if dac is None:
        return []
    if not 0 <= dac < DAC_CODES:
        raise ValueError(f"DAC code {dac} outside 0..{DAC_CODES - 1}")
    return [f"alter v{line} dc = {values['vdd'] if bit else 0}" for line, bit in zip(AMP_LINES, bits(dac, 6))]


def deck(values, workdir, saved, kit_cells, dac=None, centre=None):
    """Band sweep and centre run, or with centre (coarse and fine code) the
    centre run alone at those codes."""
    lines = circuit("dco bench, band sweep and centre run", values, kit_cells, KICK_AMPS,
                    calibrated=dac is not None) + [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save " + " ".join(saved) + " i(vdda)",
        "set bestd = 1e12",
        "set bestc = 0",
        "set besthi = 4e9",
        "set bestlo = 4e9",
    ]

    # Band sweep, two runs a coarse code. Each run starts with reset because
    # a second tran after alter starts from stale charge states of the kit's
    # OSDI devices and the tank does not restart.
    for code in range(COARSE_CODES if centre is None else 0):
        for fine in (0, FINE_TOP):
            level = values["vdd"] if fine else 0
            lines.append("reset")
            lines += dac_lines(values, dac)
            for k, bit in enumerate(bits(code, 6)):
                lines.append(f"alter vc{k} dc = {values['vdd'] if bit else 0}")
            for line in FINE_LINES:
                lines.append(f"alter @v{line}[pulse] = [ {level} {level} {CENTRE_STOP:g} {EDGE:g} {EDGE:g} 1 2 ]")
            lines += [
                f"tran {MAX_STEP:g} {SWEEP_STOP:g} 0 {MAX_STEP:g}",
                f"write {workdir / f'band_{code:02d}_{fine}.raw'} {' '.join(saved)}",
                "let ta = 0",
                "let tb = 0",
                f"meas tran ta when v(tankp)=v(tankn) rise=1 td={WINDOW[0]:g}",
                f"meas tran tb when v(tankp)=v(tankn) rise=2 td={WINDOW[0]:g}",
                "let fnow = 0",
                "if tb > ta",
                "  let fnow = 1 / (tb - ta)",
                "end",
            ]
            if fine == 0:
                lines.append("set fzero = \"$&fnow\"")
            else:
                lines += [
                    "let fhi = $fzero",
                    "let flo = fnow",
                    "if (fhi > 0) & (flo > 0)",
                    f"  let dist = abs((fhi + flo) / 2 - {TARGET_HZ:g})",
                    "  let bd = $bestd",
                    "  if dist < bd",
                    "    set bestd = \"$&dist\"",
                    f"    set bestc = {code}",
                    "    set besthi = \"$&fhi\"",
                    "    set bestlo = \"$&flo\"",
                    "  end",
                    "end",
                ]
            lines.append("destroy all")

    # centre run: coarse code nearest 4.0 GHz, fine code by interpolation
    lines += ["reset", *dac_lines(values, dac)]
    if centre is None:
        lines += [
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
        ]
    else:
        lines += [f"let cc = {centre[0]}", f"let fc = {centre[1]}"]
    lines += [
        "echo centre_codes $&cc $&fc",
        "let rest = cc",
    ]
    for k in reversed(range(6)):
        lines += [f"let bit = floor(rest / {2 ** k})",
                  f"let rest = rest - {2 ** k} * bit",
                  f"let level = bit * {values['vdd']}",
                  f"alter vc{k} dc = $&level"]
    # fine lines before and after the settle step, decoded as the logic does
    lines += [f"let fs = fc + {SETTLE_STEP}",
              f"if fs > {FINE_TOP}",
              f"  let fs = fc - {SETTLE_STEP}",
              "end",
              "echo settle_codes $&fc $&fs"]
    for name, code in (("before", "fc"), ("after", "fs")):
        lines.append(f"let rest = {code} - 16 * floor({code} / 16)")
        for k in reversed(range(4)):
            lines += [f"let bit = floor(rest / {2 ** k})",
                      f"let rest = rest - {2 ** k} * bit",
                      f"let {name}{k} = bit * {values['vdd']}"]
        for k in range(1, 16):
            lines += [f"let {name}u{k} = 0",
                      f"if floor({code} / 16) >= {k}",
                      f"  let {name}u{k} = {values['vdd']}",
                      "end"]
    for k in range(4):
        lines.append(f"alter @vfl{k}[pulse] = [ $&before{k} $&after{k} {CENTRE_STOP:g} {EDGE:g} {EDGE:g} 1 2 ]")
    for k in range(1, 16):
        lines.append(f"alter @vfu{k}[pulse] = [ $&beforeu{k} $&afteru{k} {CENTRE_STOP:g} {EDGE:g} {EDGE:g} 1 2 ]")
    lines += [
        f"tran {MAX_STEP:g} {SETTLE_STOP:g} 0 {MAX_STEP:g}",
        f"write {workdir / 'centre.raw'} {' '.join(saved)} i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def code_lines(values, coarse, fine):
    """alter lines that hold the banks at one code for a whole run."""
    vdd = values["vdd"]
    lines = [f"alter vc{k} dc = {vdd if bit else 0}" for k, bit in enumerate(bits(coarse, 6))]
    for line, level in zip(FINE_LINES, fine_levels(fine)):
        level = vdd if level else 0
        lines.append(f"alter @v{line}[pulse] = [ {level} {level} {CENTRE_STOP:g} {EDGE:g} {EDGE:g} 1 2 ]")
    return lines


def startup_deck(values, workdir, kit_cells, runs, stop, tag, kick_amps=STARTUP_KICK_AMPS):
    """Runs of (coarse, fine, DAC code), the DAC code None without calibration."""
    calibrated = any(dac is not None for _, _, dac in runs)
    lines = circuit(f"dco bench, {tag} runs to {stop * 1e9:g} ns", values, kit_cells, kick_amps, calibrated)
    saved = "v(tankp) v(tankn)" + (" v(amp_hi) v(amp_lo)" if calibrated else "")
    lines += [".control", "set num_threads=1", "set filetype=binary", f"save {saved}"]
    for coarse, fine, dac in runs:
        lines.append("reset")
        lines += code_lines(values, coarse, fine) + dac_lines(values, dac)
        lines += [f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
                  f"write {workdir / startup_raw(tag, coarse, fine, dac)} {saved}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_raw(tag, coarse, fine, dac=None):
    return f"{tag}_{coarse:02d}_{fine:03d}" + ("" if dac is None else f"_dac{dac:02d}") + ".raw"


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


def worst_stress(data, path, lv, start):
    # Kit cells are judged at their pins only, their inner nets are not saved.
    keep = data["time"] >= start
    worst, where = 0.0, ""
    for name, nodes in lv:
        waves = [node(data, n, path)[keep] for n in nodes]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                value = float(np.max(np.abs(waves[i] - waves[j])))
                if value > worst:
                    worst, where = value, name
    return worst, where


def npn_peaks(data, path, npn, start, stop=None):
    """Largest V_CE and forward V_BC of the npn13G2 devices, and where they fall."""
    time = data["time"]
    keep = (time >= start) & (time <= (np.inf if stop is None else stop))
    vce, vbc = (-np.inf, ""), (-np.inf, "")
    for name, (collector, base, emitter) in npn:
        c = node(data, collector, path)[keep]
        b = node(data, base, path)[keep]
        e = node(data, emitter, path)[keep]
        vce = max(vce, (float(np.max(c - e)), name))
        vbc = max(vbc, (float(np.max(b - c)), name))
    return vce, vbc


def amplitude(time, diff, start, stop):
    """Single-ended tank amplitude, a quarter of the differential peak-to-peak."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {start:g} and {stop:g} s")
    return 0.25 * float(np.max(diff[keep]) - np.min(diff[keep]))


def settle_time(time, diff, common, step, share):
    """Time from the code step until the cycle-averaged gate common mode stays
    within share of its largest excursion from the final value."""
    rises = edges.crossings(time, diff, 0.0, "rise")
    centres, means = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 3:
            raise ValueError(f"too few samples in the cycle at {start:g} s")
        centres.append(0.5 * (start + stop))
        means.append(np.trapezoid(common[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    centres, means = np.array(centres), np.array(means)
    after = centres > step
    tail = centres > centres[-1] - 2e-9
    if np.count_nonzero(after) < 20 or np.count_nonzero(tail) < 4:
        raise ValueError("the run after the code step is too short")
    final = np.mean(means[tail])
    kick = float(np.max(np.abs(means[after] - final)))

    # The settling is judged on a five-cycle running mean, because single
    # cycles scatter by about 0.15 mV peak-to-peak, close to 5% of the
    # smaller kicks.
    width = 5
    centres = np.convolve(centres, np.ones(width) / width, mode="valid")
    error = np.abs(np.convolve(means, np.ones(width) / width, mode="valid") - final)[centres > step]
    centres = centres[centres > step]
    outside = np.flatnonzero(error > share * kick)
    settle = float(centres[outside[-1] + 1] - step) if outside[-1] + 1 < len(error) else np.inf

    # The final value is the mean of the last 2 ns, so a run that ends still
    # drifting would seem to settle just before its end.
    if step + settle > centres[-1] - 4e-9:
        raise ValueError("the gate common mode has not settled 4 ns before the end of the run")
    return settle, kick


def read_raw(path):
    try:
        return raw.read(path)
    except raw.RawError as error:
        fail(str(error))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------


def startup_codes(amplitudes, centre_coarse):
    """Codes judged from a small kick: the search's first code, both band ends,
    the weakest fine code of the chosen band and the sweep's weakest codes."""
    last = COARSE_CODES - 1
    codes = [(32, SEARCH_FINE), (last, SEARCH_FINE), (last, FINE_TOP), (0, 0), (centre_coarse, FINE_TOP)]
    ranked = sorted((amplitudes[code, column], code, fine)
                    for code in range(COARSE_CODES) for column, fine in enumerate((0, FINE_TOP)))
    codes += [(code, fine) for _, code, fine in ranked[:WEAKEST]]
    return list(dict.fromkeys(codes))


def judge_codes(values, workdir, kit_cells, codes, stop, tag, dacs=None, threshold=None):
    """Start-up verdicts of codes, each with its DAC code from dacs when calibrated.
    Returns {code: (result, stop)} and, when calibrated, {code: amp_lo}.

    amp_det's decisions settle about 30 ns after a kick, three times the
    start-up run, so a calibrated code's amp_lo is its final amplitude held
    to the threshold that amp_det's own deck measures at this corner.
    """
    dacs = dacs or {}
    runs = [(coarse, fine, dacs.get((coarse, fine))) for coarse, fine in codes]
    run_deck(workdir, tag, startup_deck(values, workdir, kit_cells, runs, stop, tag))
    verdicts, lows = {}, {}
    for coarse, fine, dac in runs:
        path = workdir / startup_raw(tag, coarse, fine, dac)
        data = read_raw(path)
        diff = vector(data, "tankp", path) - vector(data, "tankn", path)
        try:
            result = startup.judge(data["time"], diff, KICK_WIDTH, stop, DIVIDER_MINIMUM)
        except startup.StartupError as error:
            fail(f"start-up at coarse {coarse} fine {fine}: {error}")

        # A dying tank has no final amplitude to compare, so its kick is
        # held to a tenth of the divider's minimum instead.
        limit = 0.1 * max(result.final, DIVIDER_MINIMUM)
        if result.first >= limit:
            fail(f"start-up at coarse {coarse} fine {fine}: the first cycle holds {result.first:.4f} V, "
                 f"not under a tenth of {limit * 10:.4f} V")
        verdicts[(coarse, fine)] = (result, stop)
        if dac is not None:
            lows[(coarse, fine)] = int(result.final > threshold)
    return (verdicts, lows) if dacs else verdicts


class Living:
    """Judged codes by their verdict. Any other code counts as living only when
    the sweep shows it stronger than a judged code that lives and than every
    judged code that does not, because the tank's amplitude falls steadily
    along the sweep's order. Codes between the two are not shown living."""

    def __init__(self, amplitudes, verdicts):
        self.amplitudes = amplitudes
        self.verdicts = verdicts
        strengths = {code: self.strength(*code) for code in verdicts}
        self.weakest_living = min((strengths[code] for code, (result, _) in verdicts.items()
                                   if result.verdict == startup.LIVING), default=np.inf)
        self.threshold = max((strengths[code] for code, (result, _) in verdicts.items()
                              if result.verdict != startup.LIVING), default=-np.inf)

    def strength(self, coarse, fine):
        first, last = self.amplitudes[coarse]
        return first + (last - first) * fine / FINE_TOP

    def reason(self, coarse, fine=None):
        """None for a living code, else why it is not counted as living."""
        if fine is None:
            coarse, fine = coarse
        if (coarse, fine) in self.verdicts:
            result = self.verdicts[(coarse, fine)][0]
            return None if result.verdict == startup.LIVING else f"judged {result.verdict}"
        strength = self.strength(coarse, fine)
        if strength <= self.threshold:
            return "weaker than a judged code that is not living"
        if strength < self.weakest_living:
            return "not judged, and weaker than every judged code that lives"
        return None

    def __call__(self, coarse, fine=None):
        return self.reason(coarse, fine) is None

    def disagree(self):
        return [code for code, (result, _) in sorted(self.verdicts.items())
                if result.verdict == startup.LIVING and self.strength(*code) <= self.threshold]


# ------------------------------------------------------------------------------
# Amplitude calibration
# ------------------------------------------------------------------------------


def amp_reads(data, path, vdd, stop, count):
    """(amp_lo, amp_hi) of the last count decisions on ref edges after SETTLE."""
    time = data["time"]
    if time[-1] < stop - 1e-12:
        fail(f"{path.name} ends at {time[-1]:g} s, short of its run's {stop:g} s")
    decisions = FIRST_EDGE + REF_PERIOD * np.arange(int(stop / REF_PERIOD) + 1)
    decisions = decisions[(decisions > SETTLE) & (decisions + READ_DELAY <= stop)][-count:]
    if len(decisions) < count:
        fail(f"{path.name} holds {len(decisions)} decisions of amp_det after {SETTLE:g} s, {count} are needed")
    reads = []
    for edge in decisions:
        moment = edge + READ_DELAY
        index = int(np.searchsorted(time, moment))
        # A tank right at a threshold leaves the comparator unresolved 3 ns
        # after its edge. The read is taken at half vdd, as the logic's flop
        # would take it, and said.
        levels = []
        for name in ("amp_lo", "amp_hi"):
            level = float(vector(data, name, path)[index])
            if 0.2 * vdd < level < 0.8 * vdd:
                print(f"* {path.name}: {name} at {level:.3f} V {READ_DELAY * 1e9:g} ns after the edge at "
                      f"{edge * 1e9:g} ns, read as {'high' if level > 0.5 * vdd else 'low'}")
            levels.append(int(level > 0.5 * vdd))
        reads.append(tuple(levels))
    return reads


def walk(values, workdir, kit_cells, code, dac, steps, tag, thresholds, raises=None):
    """Step the DAC up while amp_lo is low and down while amp_hi is high,
    until the window, jumping once after the first run to the code that the
    amplitude asks for. Returns (DAC code, history, how it ended), the end one
    of window, steps and rail. Steps counts the codes walked, jump included,
    and raises, where given, bounds them instead on a walk up."""
    history = []
    walked = 0
    while True:
        for stop in (CALIBRATION_STOP, CALIBRATION_STOP + CALIBRATION_MORE):
            name = f"{tag}_{len(history):02d}"
            run_deck(workdir, name, startup_deck(values, workdir, kit_cells, [(*code, dac)], stop, name,
                                                 CALIBRATION_KICK_AMPS))
            path = workdir / startup_raw(name, *code, dac)
            data = read_raw(path)
            reads = amp_reads(data, path, values["vdd"], stop, READS)
            if len(set(reads)) == 1:
                break
        else:
            fail(f"{tag} at coarse {code[0]} fine {code[1]}: amp_det's last reads {reads} still disagree "
                 f"at DAC code {dac} after {stop * 1e9:g} ns")
        diff = vector(data, "tankp", path) - vector(data, "tankn", path)
        try:
            result = startup.judge(data["time"], diff, KICK_WIDTH, stop, DIVIDER_MINIMUM)
        except startup.StartupError as error:
            fail(f"{tag} at DAC code {dac}: {error}")
        amp_lo, amp_hi = reads[0]
        history.append((dac, amp_lo, amp_hi, result))
        if amp_lo and not amp_hi:
            return dac, history, "window"
        up = not amp_lo
        if len(history) == 1 and up and raises is not None:
            steps = raises
        if walked >= steps:
            return dac, history, "steps"
        target = dac + (1 if up else -1)
        if len(history) == 1:
            middle = 0.5 * (thresholds["amp_lo_v"] + thresholds["amp_hi_v"])
            guess = blocks.amplitude_guess(dac, result.final, middle) if result.final > 0 else DAC_CODES - 1
            if (guess > target) if up else (guess < target):
                target = guess
        if not 0 <= target < DAC_CODES:
            return dac, history, "rail"
        walked += abs(target - dac)
        if walked > steps:
            target = dac + (steps - walked + abs(target - dac)) * (1 if up else -1)
            walked = steps
        dac = target


def print_walk(tag, code, history, end):
    print(f"* {tag} at coarse {code[0]} fine {code[1]}, ended at {end}")
    for dac, amp_lo, amp_hi, result in history:
        print(f"*   DAC {dac:2d}  amp_lo {amp_lo}  amp_hi {amp_hi}  tank {result.final:.4f} V {result.verdict}")


def push(values, workdir, kit_cells, coarse, fine, dac):
    """DCO frequency change for one DAC step up at one code, in Hz."""
    lower = dac if dac < DAC_CODES - 1 else dac - 1
    runs = [(coarse, fine, lower), (coarse, fine, lower + 1)]
    run_deck(workdir, "push", startup_deck(values, workdir, kit_cells, runs, PUSH_STOP, "push", KICK_AMPS))
    frequencies = []
    for run in runs:
        path = workdir / startup_raw("push", *run)
        data = read_raw(path)
        diff = vector(data, "tankp", path) - vector(data, "tankn", path)
        try:
            frequencies.append(edges.frequency(data["time"], diff, 0.0, *CENTRE_WINDOW))
        except ValueError as error:
            fail(f"DAC push at code {run[2]}: {error}")
    return frequencies[1] - frequencies[0]


def run_deck(workdir, name, text):
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(text)
    log_path = workdir / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    for marker in ("simulation(s) aborted", "Timestep too small", "fatal error", "no such vector"):
        if marker.lower() in log_text.lower():
            fail(f"ngspice reported '{marker}', see {log_path}")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log_path}")
    return log_text


def main():
    values, workdir = environment()
    header_text = Path(values["SIGNOFF_HEADER"]).read_text()
    values["vdd"] = header_value(header_text, "vdd")
    vdda = header_value(header_text, "vdda")

    netlist_text = Path(values["SIGNOFF_NETLIST"]).read_text().lower()
    lv, npn = devices(netlist_text, Path("analog/dco.spice").read_text().lower())
    kit_cells = kit_cells_include(netlist_text)
    saved = {"tankp", "tankn", "xdco.xfine.gatep", "xdco.xfine.gaten"}
    for _, nodes in lv + npn:
        saved.update(n for n in nodes if n)
    saved = [f"v({n})" for n in sorted(saved)]

    # amplitude calibration at the search's first code, as the sequencer runs it
    dac = None
    calibrated = is_calibrated(Path("analog/dco.spice").read_text())
    if calibrated:
        try:
            thresholds = blocks.measure_amp_det(workdir)
        except blocks.BlockError as error:
            fail(str(error))
        print(f"* amp_det's thresholds from its own deck: {thresholds['amp_lo_v']:.4f} and "
              f"{thresholds['amp_hi_v']:.4f} V")
        first = (32, SEARCH_FINE)
        dac, history, end = walk(values, workdir, kit_cells, first, DAC_MID, CALIBRATION_STEPS, "calibration",
                                 thresholds)
        print_walk("calibration", first, history, end)
        if end != "window":
            print(f"* cal_fail: the calibration ended at DAC code {dac} by {end}")
            fail(f"cal_fail: the calibration at coarse 32 fine 128 ended at DAC code {dac} "
                 f"by {end}, outside the amp_det window")

    log_text = run_deck(workdir, "dco", deck(values, workdir, saved, kit_cells, dac))
    log_path = workdir / "dco.log"
    match = re.search(r"^centre_codes\s+(\S+)\s+(\S+)", log_text, re.MULTILINE)
    if not match:
        fail(f"the deck chose no centre codes, see {log_path}")
    centre_coarse, centre_fine = int(float(match.group(1))), int(float(match.group(2)))

    match = re.search(r"^settle_codes\s+(\S+)\s+(\S+)", log_text, re.MULTILINE)
    if not match:
        fail(f"the deck printed no settle codes, see {log_path}")
    settle_from, settle_to = int(float(match.group(1))), int(float(match.group(2)))

    # band edges, amplitude and stress at every code of the sweep
    high = np.zeros(COARSE_CODES)
    low = np.zeros(COARSE_CODES)
    amplitudes = np.zeros((COARSE_CODES, 2))
    decay, decay_where = 0.0, ""
    start_vce, start_vbc = -np.inf, -np.inf
    stress, stress_where = 0.0, ""
    vce, vbc = (-np.inf, ""), (-np.inf, "")
    for code in range(COARSE_CODES):
        for column, fine in enumerate((0, FINE_TOP)):
            path = workdir / f"band_{code:02d}_{fine}.raw"
            data = read_raw(path)
            t = data["time"]
            diff = vector(data, "tankp", path) - vector(data, "tankn", path)
            try:
                frequency = edges.frequency(t, diff, 0.0, *WINDOW)
                amplitudes[code, column] = amplitude(t, diff, *WINDOW)
                early = amplitude(t, diff, *EARLY_WINDOW)
            except ValueError as error:
                fail(f"coarse code {code}, fine code {fine}: {error}")
            (high if fine == 0 else low)[code] = frequency
            where = f"coarse {code} fine {fine}"
            if 1 - amplitudes[code, column] / early > decay:
                decay, decay_where = 1 - amplitudes[code, column] / early, where
            value, device = worst_stress(data, path, lv, WINDOW[0])
            if value > stress:
                stress, stress_where = value, f"{device} at {where}"
            peak_vce, peak_vbc = npn_peaks(data, path, npn, WINDOW[0])
            vce = max(vce, (peak_vce[0], f"{peak_vce[1]} at {where}"))
            vbc = max(vbc, (peak_vbc[0], f"{peak_vbc[1]} at {where}"))
            peak_vce, peak_vbc = npn_peaks(data, path, npn, EARLY_WINDOW[0])
            start_vce, start_vbc = max(start_vce, peak_vce[0]), max(start_vbc, peak_vbc[0])

    # band table for doc/plots/tuning.py
    with open(workdir / "bands.txt", "w") as table:
        table.write(f"# dco bench band sweep, corner {values['SIGNOFF_CORNER']}\n")
        table.write("# coarse  f_fine0_hz  f_fine255_hz  amplitude_fine0_v  amplitude_fine255_v\n")
        for code in range(COARSE_CODES):
            table.write(f"{code} {high[code]:.6e} {low[code]:.6e} "
                        f"{amplitudes[code, 0]:.5f} {amplitudes[code, 1]:.5f}\n")

    fine_range = high - low
    if np.any(fine_range <= 0):
        fail(f"fine code 255 does not lower the frequency at coarse codes "
             f"{np.flatnonzero(fine_range <= 0).tolist()}")
    # Bands c and c+1 overlap from the top of band c+1 down to the bottom of
    # band c, taken as a share of the mean fine range of the two.
    overlap = (high[1:] - low[:-1]) / (0.5 * (fine_range[1:] + fine_range[:-1])) * 100

    # start-up from a small kick, then one longer run for codes still growing
    codes = startup_codes(amplitudes, centre_coarse)
    if calibrated:
        # A code that reads amp_lo low is judged again one DAC code up, at
        # most four times, as the search does before it counts.
        dacs = {code: dac for code in codes}
        verdicts, lows = judge_codes(values, workdir, kit_cells, codes, STARTUP_STOP, "startup", dacs,
                                     thresholds["amp_lo_v"])
        # The first raise goes straight to the code that the amplitude asks
        # for, within the four, and later ones one code a run: the codes
        # skipped would read low, because the amplitude rises with the code.
        start = dict(dacs)
        for attempt in range(RAISE_STEPS):
            raised = [code for code in codes if not lows[code] and dacs[code] < min(DAC_CODES - 1,
                                                                                 start[code] + RAISE_STEPS)]
            if not raised:
                break
            for code in raised:
                step = 1
                if attempt == 0 and verdicts[code][0].final > 0:
                    step = blocks.amplitude_guess(dacs[code], verdicts[code][0].final, thresholds["amp_lo_v"])
                    step = max(1, step + 1 - dacs[code])
                dacs[code] = min(dacs[code] + step, start[code] + RAISE_STEPS, DAC_CODES - 1)
            again, read = judge_codes(values, workdir, kit_cells, raised, STARTUP_STOP, f"raise{attempt + 1}",
                                      {code: dacs[code] for code in raised}, thresholds["amp_lo_v"])
            verdicts.update(again)
            lows.update(read)
        growing = [code for code, (result, _) in verdicts.items() if result.verdict == startup.UNSETTLED]
        if growing:
            longer = max(LONG_STOP, 2 * max(verdicts[code][1] for code in growing))
            verdicts.update(judge_codes(values, workdir, kit_cells, growing, longer, "longer",
                                        {code: dacs[code] for code in growing}, thresholds["amp_lo_v"])[0])
    else:
        dacs = {}
        verdicts = judge_codes(values, workdir, kit_cells, codes, STARTUP_STOP, "startup")
        growing = [code for code, (result, _) in verdicts.items() if result.verdict == startup.UNSETTLED]
        if growing:
            verdicts.update(judge_codes(values, workdir, kit_cells, growing, LONG_STOP, "longer"))
    living = Living(amplitudes, verdicts)

    # band rows over living codes only
    bottoms = [code for code in range(COARSE_CODES) if living(code, FINE_TOP)]
    tops = [code for code in range(COARSE_CODES) if living(code, 0)]
    whole = [code for code in range(COARSE_CODES) if living(code, 0) and living(code, FINE_TOP)]
    pairs = [code for code in range(COARSE_CODES - 1) if code in whole and code + 1 in whole]
    fmin = float(np.min(low[bottoms])) if bottoms else np.nan
    fmax = float(np.max(high[tops])) if tops else np.nan
    worst_pair = min(pairs, key=lambda code: overlap[code]) if pairs else None
    least_overlap = float(overlap[worst_pair]) if pairs else np.nan
    fine_step = fine_range[centre_coarse] / FINE_TOP if centre_coarse in whole else np.nan
    search = [(code, SEARCH_FINE) for code in range(COARSE_CODES)]
    search += [(centre_coarse, fine) for fine in range(FINE_TOP + 1)]
    dead = sorted({code for code in search if not living(code)})

    # trim at the 4.0 GHz codes, the centre run again at the trimmed code, push
    dac_figures = []
    if calibrated:
        centre = (centre_coarse, centre_fine)
        trimmed, history, end = walk(values, workdir, kit_cells, centre, dac, CALIBRATION_STEPS, "trim", thresholds,
                                     RAISE_STEPS)
        print_walk("trim", centre, history, end)
        if end != "window":
            print(f"* cal_fail: the trim ended at DAC code {trimmed} by {end}")
            fail(f"cal_fail: the trim at coarse {centre_coarse} fine {centre_fine} ended at DAC code {trimmed} "
                 f"by {end}, outside the amp_det window")
        if trimmed != dac:
            run_deck(workdir, "centre", deck(values, workdir, saved, kit_cells, trimmed, centre))
        dac_figures = [("dac_code", trimmed),
                       ("dac_margin", min(trimmed, DAC_CODES - 1 - trimmed)),
                       ("dac_push_khz", push(values, workdir, kit_cells, *centre, trimmed) / 1e3)]

    # centre run, then the settle step
    path = workdir / "centre.raw"
    data = read_raw(path)
    t = data["time"]
    diff = vector(data, "tankp", path) - vector(data, "tankn", path)
    keep = (t >= CENTRE_WINDOW[0]) & (t <= CENTRE_WINDOW[1])
    try:
        centre_hz = edges.frequency(t, diff, 0.0, *CENTRE_WINDOW)
        thd = spectrum.thd(t[keep], diff[keep], centre_hz)
        centre_amplitude = amplitude(t, diff, *CENTRE_WINDOW)
    except ValueError as error:
        fail(f"centre run: {error}")
    if "i(vdda)" not in data:
        fail(f"{path.name} lacks i(vdda)")
    power = -vdda * float(np.mean(data["i(vdda)"][keep]))
    peak_vce, peak_vbc = npn_peaks(data, path, npn, CENTRE_WINDOW[0])
    centre_stress = worst_stress(data, path, lv, CENTRE_WINDOW[0])[0]
    dac_figures += [("vce_centre_v", peak_vce[0]), ("vbc_centre_v", peak_vbc[0]),
                    ("lv_stress_centre_v", centre_stress)]
    where = f"coarse {centre_coarse} fine {settle_from} to {settle_to}"
    vce = max(vce, (peak_vce[0], f"{peak_vce[1]} at {where}"))
    vbc = max(vbc, (peak_vbc[0], f"{peak_vbc[1]} at {where}"))
    value, device = worst_stress(data, path, lv, CENTRE_WINDOW[0])
    if value > stress:
        stress, stress_where = value, f"{device} in the centre run"

    # the deck decodes the lines itself, so check them against the logic's rule
    for code, moment in ((settle_from, CENTRE_STOP - 1e-9), (settle_to, SETTLE_STOP)):
        index = min(int(np.searchsorted(t, moment)), len(t) - 1)
        levels = [int(vector(data, line, path)[index] > 0.5 * values["vdd"]) for line in FINE_LINES]
        if levels != fine_levels(code):
            fail(f"centre run: fine lines at {moment:g} s are {levels}, code {code} needs {fine_levels(code)}")

    common = 0.5 * (vector(data, "xdco.xfine.gatep", path) + vector(data, "xdco.xfine.gaten", path))
    try:
        settle, kick = settle_time(t, diff, common, CENTRE_STOP, SETTLE_SHARE)
    except ValueError as error:
        fail(f"settle step: {error}")

    band = [
        ("fmin_ghz", fmin / 1e9),
        ("fmax_ghz", fmax / 1e9),
        ("overlap_pct", least_overlap),
        ("fine_step_khz", fine_step / 1e3),
    ]
    figures = [
        ("dead_codes", len(dead)),
        ("thd_pct", thd),
        ("vce_peak_v", vce[0]),
        ("vbc_peak_v", vbc[0]),
        ("lv_stress_v", stress),
        ("power_mw", power * 1e3),
        ("centre_coarse", centre_coarse),
        ("centre_fine", centre_fine),
        ("centre_ghz", centre_hz / 1e9),
        ("amplitude_v", centre_amplitude),
        ("amplitude_high_end_v", float(amplitudes[0, 0])),
        ("amplitude_low_end_v", float(amplitudes[COARSE_CODES - 1, 1])),
        ("amplitude_min_v", float(np.min(amplitudes))),
        ("amplitude_max_v", float(np.max(amplitudes))),
        ("amplitude_fall_pct", decay * 100),
        ("vce_start_v", start_vce),
        ("vbc_start_v", start_vbc),
        ("fine_kick_mv", kick * 1e3),
        ("fine_settle_ns", settle * 1e9),
        *dac_figures,
    ]
    for name, number in figures:
        if not np.isfinite(number):
            fail(f"figure {name} could not be measured")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    print(f"* corner {values['SIGNOFF_CORNER']}, trap with {MAX_STEP * 1e12:g} ps maximum step")
    print(f"* ngspice CPU, user and system of every run, {cpu:.1f} s ({cpu / 60:.2f} min)")
    print(f"* start-up from {STARTUP_KICK_AMPS * 1e3:g} mA for {KICK_WIDTH * 1e12:g} ps, "
          f"living at or above {DIVIDER_MINIMUM:g} V and within {startup.CHANGE_BOUND * 100:g}% a ns "
          f"over the last {startup.TAIL * 1e9:g} ns")
    print("* coarse  fine  DAC  run ns  verdict    first V  final V  change %/ns")
    for (coarse, fine), (result, stop) in sorted(verdicts.items()):
        code = dacs.get((coarse, fine))
        print(f"* {coarse:6d}  {fine:4d}  {'-' if code is None else code:>3}  {stop * 1e9:6.1f}  "
              f"{result.verdict:9s}  {result.first:7.4f}  {result.final:7.4f}  {result.change * 100:11.2f}")
    reasons = {}
    for code in dead:
        reasons.setdefault(living.reason(code), []).append(code)
    for reason, codes in sorted(reasons.items()):
        print(f"* search codes not living, {reason}: {len(codes)}, "
              + " ".join(f"{coarse}/{fine}" for coarse, fine in codes))
    left = [f"{code}/{fine}" for code in range(COARSE_CODES) for fine in (0, FINE_TOP) if not living(code, fine)]
    if left:
        print(f"* sweep codes left out of the band rows: {' '.join(left)}")
    for code, fine in living.disagree():
        print(f"* coarse {code} fine {fine} lives, though the sweep shows it no stronger than a code that does not")
    if worst_pair is not None:
        print(f"* least overlap between coarse codes {worst_pair} and {worst_pair + 1}")
    print(f"* largest lv stress on {stress_where}")
    print(f"* largest V_CE on {vce[1]}, largest V_BC on {vbc[1]}")
    print(f"* settle step from fine {settle_from} to {settle_to} at coarse {centre_coarse}")
    print(f"* largest amplitude fall from the early to the late window at {decay_where}")
    print("* code  f(fine 0) GHz  f(fine 255) GHz  A(fine 0) V  A(fine 255) V")
    for code in range(COARSE_CODES):
        print(f"* {code:4d}  {high[code] / 1e9:13.5f}  {low[code] / 1e9:15.5f}"
              f"  {amplitudes[code, 0]:11.4f}  {amplitudes[code, 1]:13.4f}")
    for name, number in band:
        if np.isfinite(number):
            print(f"{name} = {number:.6g}")
        else:
            print(f"* {name} not measured, no living code to take it from")
    for name, number in figures:
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
