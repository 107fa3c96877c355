#!/usr/bin/env python3
# ==============================================================================
# loop.py    Closed-loop PLL bench on transistors
# ==============================================================================
"""Characterise the codes for 4.000 GHz, then close the loop on transistors.

At tt the whole transistor deck runs from a warm start. At slow and fast a
behavioural settling run and ten transistor cycles from lock take its place
(LOOP_WHOLE=1 runs the whole deck there too). Both runs end 24 cycles after
the model's shift plus one window, the settling run earlier once a window of
low gear passes the lock test, and the figures come from the first window that
passes. Run by signoff with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set;
LOOP_BEHAVIOURAL=dco,tspc_div16,... swaps blocks for their models, and
LOOP_CYCLES=n runs exactly n cycles past the first and judges the last window.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# The project root goes first, because benches/model.py would hide the model package.
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import edges, lock, logic_replay, raw, segments, short_run  # noqa: E402
from model import blocks, budget, compare, harness, pins  # noqa: E402
import warm_start  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

F_TARGET      = 4.000e9
F_REF         = 125e6
T_REF         = 1 / F_REF
MAX_STEP      = 5e-12       # 50 steps a DCO cycle, the same in every run here
PHASE_ERROR   = 50e-12      # fb lags ref at the first acting edge
PHASE_STEP    = 30e-12      # fb lag at the start of the phase-step run for model_gap
# The run from lock starts 0.5 ps later than the settled phase. That is twice
# the half swing of the low-gear limit cycle (about 0.5 ps peak to peak), so
# the first decision is the step's, and low gear pulls it back in about six
# cycles (kp 0.06 ps a cycle, ki 0.006 ps a cycle squared), so the decisions
# can turn within the ten.
SHORT_STEP    = 0.5e-12
FIRST_ERROR_TOLERANCE = 10e-12
REF_EDGE      = 50e-12
PLACEMENT     = 56e-9       # the DCO starts from its operating point, so fb runs by 40 ns
FIXED_CYCLES  = int(os.environ["LOOP_CYCLES"]) if os.environ.get("LOOP_CYCLES") else None
MODEL_CYCLES  = 256         # the model run that predicts the shift to low gear
SHORT_CYCLES  = 10
FB_DIVIDE     = 32
RESPONSE_CYCLES = 16        # the phase-step response that the model must follow
CHAR_STOP     = 10e-9
CHAR_SETTLE   = 4e-9
# At slow the amplitude settles with about 1.2 ns, and a read from 4 ns lay
# 89 kHz above the settled frequency, so the runs that the behavioural DCO is
# fitted to read from 7 ns.
CHAR_SETTLE_FITTED = 7e-9
COARSE_START  = 32
SEARCH_TRIES  = 4
SHIFT_WINDOW  = 16
BAND_STEP     = 64
# The synthesised logic is not simulated at transistor level. Its share is
# the flow bench's figure at typical Liberty (1.20 V, 25 C), from the routed
# netlist with the switching of a locked window (logic_power_tt_mw,
# development run of the flow bench on 5268933). Glitch power is not in it.
LOGIC_POWER = 7.730e-3

# Blocks taken from benches/behavioural in place of their transistors
BEHAVIOURAL_BLOCKS = {
    "dco":         ["dco_core", "dco_coarse", "dco_fine"],
    "cml_div2":    ["cml_div2"],
    "cml_to_cmos": ["cml_to_cmos"],
    "clk_buffer":  ["clk_buffer"],
    "tspc_div16":  ["tspc_div16"],
    "bbpd":        ["bbpd"],
    "bias_gen":    ["bias_gen"],
}
# The behavioural dividers, converter and buffer are functions of the behavioural DCO's phase.
PHASE_FOLLOWERS = ("cml_div2", "cml_to_cmos", "clk_buffer", "tspc_div16")
# The converter, buffer and bias carry no signal to fb in the settling run, so
# their models only save device evaluations.
SETTLING_BLOCKS = ["dco", "cml_div2", "cml_to_cmos", "clk_buffer", "tspc_div16", "bias_gen"]
# Input load of the kit flop that retimes early, from the kit's Liberty
EARLY_FLOP_LOAD = 1.7e-15

FINE_NETS = [f"fl{bit}" for bit in range(4)] + [f"fu{line}" for line in range(1, 16)]
BANK_NETS = [f"c{bit}" for bit in range(6)] + FINE_NETS
AMPLITUDE_NETS = [f"amp{bit}" for bit in range(6)]
CODE_NETS = BANK_NETS + AMPLITUDE_NETS + ["amp_en", "dco_en", "bias_en", "div_rst"]
COSIM_STEP = 1e-12   # output step of the cosimulated logic, the bank lines' budget added after it

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COSIM = ROOT / "build/cosim/pll_ctrl_cosim.so"


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff or make loop")
    return value


def folder():
    return Path(setting("SIGNOFF_DIR"))


def fine_levels(code):
    """Fine code to its 4 binary and 15 unary lines."""
    if not 0 <= code <= 255:
        raise BenchError(f"fine code {code} is outside 0 .. 255")
    levels = {f"fl{bit}": (code >> bit) & 1 for bit in range(4)}
    levels.update({f"fu{line}": int((code >> 4) >= line) for line in range(1, 16)})
    return levels


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def behavioural():
    names = [name for name in os.environ.get("LOOP_BEHAVIOURAL", "").split(",") if name]
    for name in names:
        if name not in BEHAVIOURAL_BLOCKS:
            raise BenchError(f"LOOP_BEHAVIOURAL names {name}, which has no behavioural model")
        if name in PHASE_FOLLOWERS and "dco" not in names:
            raise BenchError(f"the behavioural {name} follows the behavioural DCO's phase, so LOOP_BEHAVIOURAL "
                             f"must name dco too")
    return names


def netlist_without(cells, name):
    """The leaf netlist less the subcircuits that behavioural models replace."""
    text = Path(setting("SIGNOFF_NETLIST")).read_text()
    for cell in cells:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", "", text)
        if count != 1:
            raise BenchError(f"{cell} appears {count} times in the netlist")
    path = folder() / f"cells_{name}.spice"
    path.write_text(text)
    return path


def includes(swapped, fit=None):
    netlist = setting("SIGNOFF_NETLIST")
    if swapped:
        netlist = netlist_without([cell for name in swapped for cell in BEHAVIOURAL_BLOCKS[name]],
                                  "_".join(swapped))
    files = [setting("SIGNOFF_HEADER"), netlist, KIT_CELLS]
    if "dco" not in swapped:
        files += [ROOT / "analog/coil.spice", ROOT / "analog/dco.spice"]
    files += [ROOT / f"benches/behavioural/{name}_behavioural.spice" for name in swapped]
    files += [ROOT / "analog/pll_analog.spice"]
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    lines = [f'.include "{path}"' for path in files]
    if "dco" in swapped:
        if fit is None or "dco" not in fit:
            raise BenchError("a behavioural DCO needs its fit to the corner's tuning table")
        lines += dco_parameters(fit["dco"], fit["amplitude"])
    if "tspc_div16" in swapped:
        lines += divider_parameters(fit["fb_edge"], fit["dco"]["centre"])
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Behavioural models of the settling run
# ------------------------------------------------------------------------------

def line_states(coarse, fine):
    """Every bank line and whether it is high at the codes, named as the DCO model's weights."""
    states = {f"wc{bit}": (coarse >> bit) & 1 for bit in range(6)}
    for net, level in fine_levels(fine).items():
        states[("wu" if net.startswith("fu") else "wl") + net[2:]] = level
    return states


def line_weights(tuning):
    """The table fit's 1/f^2 weight of every bank line, in s^2."""
    _, coarse, binary, unary = tuning.arrays()
    weights = {f"wc{bit}": float(coarse[bit]) for bit in range(6)}
    weights.update({f"wl{bit}": float(binary[bit]) for bit in range(4)})
    weights.update({f"wu{line}": float(unary[line - 1]) for line in range(1, 16)})
    return weights


def anchored_fit(tuning, points, coarse, fine):
    """The table's 1/f^2 fit, scaled and offset onto the bench's own runs at the operating band.

    The table deck runs the DCO without the logic's loads and reads its
    frequency after 0.7 ns, so its level differs from this bench's own runs
    by a few MHz. Its shape is kept: the two outer runs at the operating
    coarse code set the scale of the bank terms, and the offset as well
    unless points holds a run at the operating codes, which then sets it.
    points maps (coarse, fine) to the frequency of every characterisation run.
    """
    weights = line_weights(tuning)

    def load(codes):
        return sum(weights[name] for name, high in line_states(*codes).items() if high)

    band = sorted(point for point in points if point[0] == coarse)
    if len(band) < 2 or band[0][1] == band[-1][1]:
        raise BenchError(f"the characterisation has no two fine codes at coarse {coarse}")
    low, high = band[0], band[-1]
    scale = (points[low] ** -2 - points[high] ** -2) / (load(low) - load(high))
    if not np.isfinite(scale) or scale <= 0:
        raise BenchError(f"the fine bank raises the frequency at coarse {coarse}, so the table cannot be fitted")
    centre = (coarse, fine)
    anchor = centre if centre in points else low
    offset = points[anchor] ** -2 - scale * load(anchor)

    def frequency(codes):
        return (offset + scale * load(codes)) ** -0.5

    centre_inverse = frequency(centre) ** -2
    misses = {point: frequency(point) - value for point, value in points.items()
              if point not in (low, high, centre)}
    return {"centre": frequency(centre),
            "step": frequency(centre) - frequency((coarse, fine + 1)),
            "scale": scale,
            "weights": {name: scale * weight / centre_inverse for name, weight in weights.items()},
            "load_centre": scale * load(centre) / centre_inverse,
            "misses": misses}


def fit_frequency(dco, coarse, fine):
    """Frequency of the behavioural DCO at the codes, from its deck parameters."""
    load = sum(dco["weights"][name] for name, high in line_states(coarse, fine).items() if high)
    return dco["centre"] / np.sqrt(1 + load - dco["load_centre"])


def behavioural_fit(fit):
    """Tuning table of the corner, measured here, then fitted for the behavioural DCO."""
    table = folder() / "table"
    table.mkdir(exist_ok=True)
    tuning, table_miss, measured = blocks.measure_table(table, float(setting("SIGNOFF_VDD")),
                                                        fit["amplitude_code"])
    codes = (fit["coarse"], fit["fine"])
    if codes not in fit["points"]:
        raise BenchError(f"the characterisation has no run at the operating codes {codes}")
    outer = anchored_fit(tuning, {point: value for point, value in fit["points"].items() if point != codes}, *codes)
    dco = anchored_fit(tuning, fit["points"], *codes)
    unanchored = tuning.frequency(fit["coarse"], fit["fine"])
    worst = max(dco["misses"].items(), key=lambda item: abs(item[1]), default=None)
    table_worst = max(((point, fit_frequency(dco, *point) - value) for point, value in measured.items()),
                      key=lambda item: abs(item[1]))

    print(f"dco_table_miss_khz = {table_miss / 1e3:.1f}")
    print(f"dco_table_to_bench_mhz = {(dco['centre'] - unanchored) / 1e6:.3f}")
    print(f"dco_fit_centre_ghz = {dco['centre'] / 1e9:.6f}")
    print(f"dco_outer_fit_miss_khz = {(outer['centre'] - dco['centre']) / 1e3:.1f}")
    print(f"dco_fit_step_khz = {dco['step'] / 1e3:.2f}")
    print(f"dco_fit_bank_scale = {dco['scale']:.4f}")
    if worst is None and fit.get("checks"):
        print(f"* the fit is checked against the first runs, at tail_dac's mid code {blocks.AMPLITUDE_START}")
        worst = max(((point, fit_frequency(dco, *point) - value) for point, value in fit["checks"].items()),
                    key=lambda item: abs(item[1]))
    if worst is None:
        raise BenchError("no characterisation run is left to check the DCO fit against")
    print(f"dco_fit_miss_khz = {worst[1] / 1e3:.1f}")
    print(f"* worst fit miss at coarse {worst[0][0]}, fine {worst[0][1]}")
    print(f"dco_fit_table_miss_mhz = {table_worst[1] / 1e6:.3f}")
    print(f"* worst miss against the table at coarse {table_worst[0][0]}, fine {table_worst[0][1]}")
    return dco


def dco_parameters(dco, amplitude):
    names = ["wc0", "wc1", "wc2", "wc3", "wc4", "wc5", "wl0", "wl1", "wl2", "wl3"] + \
        [f"wu{line}" for line in range(1, 16)]
    lines = [f".param dco_f_centre={dco['centre']:.12e} dco_amplitude={amplitude:.4f}"
             f" dco_load_centre={dco['load_centre']:.12e}"]
    for first in range(0, len(names), 5):
        lines.append(".param " + " ".join(f"dco_{name}={dco['weights'][name]:.12e}"
                                          for name in names[first:first + 5]))
    return lines


def edge_sharpness(edge, period):
    """k of 0.5 (1 + tanh(k sin(2 pi t / period))) whose 20% to 80% rise is 0.6 edge."""
    angle = np.pi * 0.6 * edge / period
    if not 0 < angle < np.pi / 2:
        raise BenchError(f"an edge of {edge * 1e12:.1f} ps does not fit a period of {period * 1e9:.3f} ns")
    return float(np.log(2) / np.sin(angle))


def divider_parameters(edge, centre):
    """fb and tap sharpness that give the transistor divider's fb edge at the corner."""
    return [f".param div16_sharpness={edge_sharpness(edge, 32 / centre):.6g}"
            f" tap_sharpness={edge_sharpness(edge, 16 / centre):.6g}"]


SUPPLIES = """
* supplies
vvdda   vdda   0 {vdda}
vvdd    vdd    0 {vdd}
vbench  vbench 0 {vdd}
"""


def analog_top(settling=False):
    """The analog half with its bank drivers, the logic's input pins and the wire loads.

    Each bank and control line comes from the logic's pin through the kit
    buffer's drive resistance at this corner, and tap sees the counter's pin
    load (model/pins.py). In the settling run the behavioural blocks drive
    tap from a source, so only the early flop's input load is kept there.
    """
    fine = " ".join(FINE_NETS)
    wires = "\n".join(f"xw_{net} {net} 0 cparasitic c=10f" for net in CODE_NETS)
    corner = setting("SIGNOFF_CORNER")
    ohms = pins.drive_ohms(corner)
    drivers = "* bank and control lines, from the logic's pins through the kit buffer's drive\n" + \
        "\n".join(f"rdrv_{net} {net}_logic {net} {ohms:.0f}" for net in CODE_NETS)
    if settling:
        inputs = f"""* logic inputs: clock-tree root on ref, synchroniser flop input on early
xref_root ref_tree ref_pin vdd 0 sg13g2_buf_8
cref_tree ref_tree 0 150f
cearly_ff early 0 {EARLY_FLOP_LOAD:.3g}"""
    else:
        inputs = f"""* logic inputs: clock-tree root on ref, synchroniser flop on early, counter pins on tap
xref_root ref_tree ref_pin vdd 0 sg13g2_buf_8
cref_tree ref_tree 0 150f
xearly_ff early_q early_qb ref_tree early vdd vdd 0 sg13g2_dfrbp_1
ctap_pins tap 0 {pins.tap_load_farads(corner):.4g}"""
    return f"""
{drivers}

* code routes from the logic to the banks, about 100 um of Metal2
{wires}

* analog half
xpll ref_pin early tap c0 c1 c2 c3 c4 c5
+    {fine}
+    amp0 amp1 amp2 amp3 amp4 amp5 amp_en amp_hi amp_lo
+    dco_en bias_en div_rst clk_out vdda vdd 0 pll_analog
cload clk_out 0 200f

{inputs}
xw_early early 0 cparasitic c=10f
xw_tap tap 0 cparasitic c=10f
"""


def static_codes(coarse, fine, amplitude):
    """DC levels on the drivers' inputs for an open-loop run."""
    level = {f"c{bit}": (coarse >> bit) & 1 for bit in range(6)}
    level.update(fine_levels(fine))
    level.update({net: (amplitude >> bit) & 1 for bit, net in enumerate(AMPLITUDE_NETS)})
    level.update(amp_en=1, dco_en=1, bias_en=1, div_rst=0)
    return "\n".join(f"vset_{net} {net}_logic 0 {'{vdd}' if level[net] else 0}" for net in CODE_NETS)


def tank_preset(swapped):
    # A small kick of 0.4 V / coil_q. A larger one stores coil current at the
    # operating point and stops the slow and fast corners.
    if "dco" in swapped:
        return ""
    return ".ic v(xpll.tankp)={vdda+0.4/coil_q} v(xpll.tankn)={vdda-0.4/coil_q}"


def bias_seed():
    """.nodeset lines for bias_gen's own nodes, from its operating point alone.

    The whole deck's operating point is badly conditioned: at DC the
    divider's clock inputs are balanced, so the converter's inverters sit at
    their switching points, and a Newton search from zero meets NaN (ngspice
    then names the first npn). Whether gmin or source stepping recovers turns
    on small changes of the netlist, the corner or rshunt. bias_gen alone
    converges, and from its point the first characterisation starts near its
    own. Its outputs are mirror drains, so the nodes inside do not depend on
    the loads, and the pins are held near their running voltages.
    """
    path = folder() / "bias_seed"
    deck = f"""* bias_gen alone, the seed of the first characterisation's operating point
.include "{setting('SIGNOFF_HEADER')}"
.include "{setting('SIGNOFF_NETLIST')}"
vvdda vdda 0 {{vdda}}
vvdd  vdd  0 {{vdd}}
xbias vdd ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen
vdco  ibias_dco  0 0.8
vcml  ibias_cml  0 0.6
vconv ibias_conv 0 0.6
.control
set num_threads=1
set filetype=binary
op
write {path}.raw all
.endc
.end
"""
    ngspice(deck, "bias_seed")
    point = raw.read(f"{path}.raw")
    lines = [f".nodeset v(xpll.{column[2:-1]})={float(point[column][0]):.6g}" for column in point
             if re.fullmatch(r"v\(xbias\.\w+\)", column)]
    if len(lines) < 10:
        raise BenchError(f"bias_gen's nodes are missing from {path}.raw")
    return "\n".join(lines)


def operating_point(values, swapped):
    """.ic lines that start the bias and the DCO from their running state."""
    if not values:
        return ""
    # Bias and core only, because bank and divider nodes follow the codes and
    # the divider state, which differ from the characterisation's.
    kept = ("xpll.xbias.", "xpll.ibias_", "xpll.xdco.xcore.", "xpll.xdco.secp", "xpll.xdco.secn",
            "xpll.xdco.cts", "xpll.xdco.xdac.", "xpll.xdco.itail")
    models = [prefix for name, prefix in (("dco", "xpll.xdco."), ("bias_gen", "xpll.xbias."),
                                           ("bias_gen", "xpll.ibias_")) if name in swapped]
    lines = []
    for name, value in sorted(values.items()):
        if name.startswith(kept) and not name.startswith(tuple(models)):
            lines.append(f".ic v({name})={value:.6g}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice(deck, name):
    path = folder() / f"{name}.sp"
    log = folder() / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder(), capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line or "doAnalyses" in line]
    if done.returncode != 0 or bad:
        shown = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {shown} (see {log})")
    return done.stdout


def characterise(coarse, fine, amplitude, name, operating=False, seed="", fitted=False):
    """DCO frequency and tank amplitude with the whole analog half open loop at fixed codes.

    seed holds .nodeset lines that start the operating point's search. A
    fitted run, one that the behavioural DCO is fitted to, carries the
    logic's input bridges and reads from CHAR_SETTLE_FITTED.
    """
    path = folder() / name
    settle = CHAR_SETTLE_FITTED if fitted else CHAR_SETTLE
    # ref runs at 125 MHz, as in the loop deck, because it clocks amp_det and
    # the detector, whose edges cut the analog step as the bridges do below.
    # At fast the bridges cut the analog step near every crossing on their
    # inputs, and the trapezoidal rule's frequency error (about -0.13% at
    # 5 ps steps) falls with the step, so the loop deck's DCO ran 0.32 MHz
    # faster than the same codes in a deck without them.
    bridges = input_bridges() if fitted else ""
    # A plain op does not converge on the cross-coupled pair, so the state at
    # t = 0 of a 2 ps transient, with the tank preset, serves as the point.
    # The reset clears the kit's OSDI charge states, without which the second
    # transient stops at its first steps.
    op_lines = f"tran 1p 2p\nwrite {path}_op.raw all\nreset\n" if operating else ""
    deck = f"""* DCO characterisation at coarse {coarse}, fine {fine}
{includes([])}
{SUPPLIES}
{static_codes(coarse, fine, amplitude)}
{analog_top()}
vref ref_pin 0 pulse(0 {{vdd}} {T_REF / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
{bridges}
{seed}
{tank_preset([])}
.control
set num_threads=1
set filetype=binary
{op_lines}save v(xpll.tankp) v(xpll.tankn) v(xpll.fb) v(xpll.fbb)
tran 1p {CHAR_STOP} 0 {MAX_STEP}
write {path}.raw v(xpll.tankp) v(xpll.tankn) v(xpll.fb) v(xpll.fbb)
{segments.STEP_COUNTS}
.endc
.end
"""
    ngspice(deck, name)
    waves = raw.read(f"{path}.raw")
    t = waves["time"]
    tank = waves["v(xpll.tankp)"] - waves["v(xpll.tankn)"]
    settled = t >= settle
    result = {"frequency": edges.frequency(t, tank, 0.0, start=settle),
              "amplitude": 0.25 * (np.max(tank[settled]) - np.min(tank[settled]))}

    # fb edge from 20% to 80% of vdd, for the behavioural divider's fit
    vdd = float(setting("SIGNOFF_VDD"))
    low = edges.crossings(t, waves["v(xpll.fb)"], 0.2 * vdd, "rise")
    high = edges.crossings(t, waves["v(xpll.fb)"], 0.8 * vdd, "rise")
    result["fb_edge"] = float(high[-1] - low[low < high[-1]][-1]) / 0.6
    if operating:
        point = raw.read(f"{path}_op.raw")
        result["operating"] = {column[2:-1]: float(point[column][0]) for column in point
                               if column.startswith("v(xpll.")}
        if not result["operating"]:
            raise BenchError(f"no node voltages in {path}_op.raw")
    return result


def find_codes(fitted=False):
    """Coarse band holding 4.000 GHz near mid fine range, the fine code for it, the steps and tail_dac's code.

    The first two runs, at coarse 32 and 36 with tail_dac at its mid code,
    point to the band. tail_dac is then set there for the middle of amp_det's
    window (its thresholds from its own deck), as the sequencer's trim leaves
    it, and every later run is at that code. The first run in the band gives
    the operating point that presets the closed-loop runs. With fitted, every
    run is one that the behavioural DCO is fitted to, and one more run at the
    codes found anchors the fit there.
    """
    vdd = float(setting("SIGNOFF_VDD"))
    thresholds = blocks.measure_amp_det(folder())
    middle = characterise(COARSE_START, 128, blocks.AMPLITUDE_START, "char_c32_f128", operating=True,
                          seed=bias_seed(), fitted=fitted)
    # Every later run starts its search from this point, which differs from
    # its own only in the bank nodes of the changed code bits and tail_dac.
    seed = "\n".join(f".nodeset v({name})={value:.6g}" for name, value in sorted(middle["operating"].items()))
    f_next = characterise(COARSE_START + 4, 128, blocks.AMPLITUDE_START, "char_c36_f128", seed=seed,
                          fitted=fitted)["frequency"]
    coarse_step = (middle["frequency"] - f_next) / 4
    if coarse_step <= 0:
        raise BenchError(f"coarse bank is not monotonic: {middle['frequency']:.4e} Hz at 32, "
                         f"{f_next:.4e} Hz at 36")
    coarse = int(round(COARSE_START + (middle["frequency"] - F_TARGET) / coarse_step))
    coarse = min(63, max(0, coarse))

    amplitude, amplitude_runs = blocks.amplitude_code(coarse, 128, folder(), vdd, thresholds)
    # Runs at another tail_dac code only check the fit, since the DAC pushes the DCO.
    first_runs = {(COARSE_START, 128): middle["frequency"], (COARSE_START + 4, 128): f_next}
    points, checks = ({}, first_runs) if amplitude != blocks.AMPLITUDE_START else (dict(first_runs), {})

    best = None
    for attempt in range(SEARCH_TRIES):
        coarse = min(63, max(0, coarse))
        # The operating point is the preset of the closed-loop runs, so it is taken at their tail_dac code.
        low = characterise(coarse, 64, amplitude, f"char_c{coarse}_f64", operating=attempt == 0, seed=seed,
                           fitted=fitted)
        if attempt == 0:
            operating = low
        high = characterise(coarse, 192, amplitude, f"char_c{coarse}_f192", seed=seed, fitted=fitted)
        points.update({(coarse, 64): low["frequency"], (coarse, 192): high["frequency"]})
        fine_step = (low["frequency"] - high["frequency"]) / 128
        if fine_step <= 0:
            raise BenchError(f"fine bank is not monotonic at coarse {coarse}")
        fine = int(round(64 + (low["frequency"] - F_TARGET) / fine_step))
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best["fine"] - 128)):
            best = {"coarse": coarse, "fine": fine, "fine_step": fine_step, "coarse_step": coarse_step,
                    "frequency": low["frequency"] - fine_step * (fine - 64),
                    "amplitude": 0.5 * (low["amplitude"] + high["amplitude"]),
                    "fb_edge": operating["fb_edge"],
                    "operating": operating["operating"],
                    "amplitude_code": amplitude, "amplitude_runs": amplitude_runs,
                    "points": points, "checks": checks}
        if 96 <= fine <= 160:
            break

        # Another band puts the fine code nearer mid-range, so the loop has room both ways.
        coarse += int(round((fine - 128) * fine_step / coarse_step)) or (1 if fine > 128 else -1)
    if best is None or not 32 <= best["fine"] <= 223:
        raise BenchError(f"no coarse band holds 4.000 GHz within fine 32..223 after {SEARCH_TRIES} tries")

    # The table's shape missed a run at the operating codes by 0.9 code at fast.
    codes = (best["coarse"], best["fine"])
    if fitted and codes not in points:
        points[codes] = characterise(*codes, amplitude, f"char_c{codes[0]}_f{codes[1]}", seed=seed,
                                     fitted=True)["frequency"]
    return best


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def node(column):
    return column.replace("[", "").replace("]", "")


LOGIC_OUTPUTS = ([f"c{bit}" for bit in range(5, -1, -1)] + [f"fl{bit}" for bit in range(3, -1, -1)]
                 + [f"fu{line}" for line in range(15, 0, -1)]
                 + ["dco_en", "bias_en", "div_rst", "lock", "cal_fail", "gear1", "gear0"])


def input_bridges():
    """The logic's input bridges on ref, early, tap and amp_det's levels."""
    return """ain [ref_pin early tap amp_hi amp_lo] [ref_d early_d tap_d amp_hi_d amp_lo_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"""


def logic_lines(stimulus, delay):
    """pll_ctrl through d_cosim, its boot stimulus and the bridges to the drivers.

    The bank code lines arrive delay after the ref edge, the SDC's budget.
    The enables and status lines take only the cosimulation's own step,
    because the deck's operating point is preset with the DCO and bias
    enabled, and a boot that held them off for the budget would let the
    bias collapse before the first reference edge.
    """
    boot = [node(column) for column in warm_start.COLUMNS]
    digital = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    banks = [name for name in LOGIC_OUTPUTS if name in BANK_NETS]
    delayed = " ".join(f"{name}_late" if name in BANK_NETS else f"{name}_d" for name in LOGIC_OUTPUTS)
    analog = " ".join(f"{name}_logic" if name in CODE_NETS else f"{name}_probe" for name in LOGIC_OUTPUTS)
    lines = "\n".join(f"abank_{name} {name}_d {name}_late bank_due" for name in banks)
    return f"""
* logic, cosimulated
{input_bridges()}
aboot [{" ".join(boot)}] boot
.model boot d_source(input_file="{stimulus}")
alogic [ref_d rst_n early_d tap_d {" ".join(boot[1:])} amp_hi_d amp_lo_d]
+      [{digital}] logic
.model logic d_cosim(simulation="{COSIM}" delay={COSIM_STEP:.4e})
{lines}
.model bank_due d_buffer(rise_delay={delay - COSIM_STEP:.4e} fall_delay={delay - COSIM_STEP:.4e})
aout [{delayed}]
+    [{analog}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12)
"""


def held_amplitude(code):
    """tail_dac's lines at the warm start's stored code.

    The logic's DAC lines stay inside the cosimulation wrapper, because
    d_cosim garbles an output vector past 32 bits (doc/notes/cosim-vector-width.rst).
    The warm start keeps the stored code, and the guard's first read in lock
    falls 256 cycles after lock, past the end of every run here.
    """
    levels = {net: (code >> bit) & 1 for bit, net in enumerate(AMPLITUDE_NETS)}
    levels["amp_en"] = 1
    return "* tail_dac's code, held\n" + "\n".join(
        f"vset_{net} {net}_logic 0 {'{vdd}' if level else 0}" for net, level in levels.items())


SAVED = (["v(ref_pin)", "v(xpll.fb)", "v(xpll.fbb)", "v(early)", "v(xpll.tankp)", "v(xpll.tankn)",
          "i(vvdda)", "i(vvdd)", "v(gear1_probe)", "v(gear0_probe)", "v(lock_probe)"]
         + [f"v({net})" for net in FINE_NETS])


def saved_columns(swapped):
    return [column for column in SAVED if "dco" not in swapped or "tank" not in column]


def loop_deck(start, ref_delay, stop, name, swapped=(), gear="high", fit=None, settling=False, segmented=False):
    """The closed-loop deck. A segmented deck leaves its transient to a segments.Session."""
    stimulus = folder() / f"{name}.boot"
    warm_start.write_stimulus(stimulus, coarse=start["coarse"], integrator=start["integrator"],
                              gear=gear, window=SHIFT_WINDOW, band_step=BAND_STEP, residue=start.get("residue"),
                              amplitude=start["amplitude"])
    saved = saved_columns(swapped)
    run = "" if segmented else (f"tran 1p {stop:.6e} 0 {MAX_STEP}\n"
                                f"write {folder() / name}.raw {' '.join(saved)}\n{segments.STEP_COUNTS}\n")
    return f"""* Closed loop, warm start at coarse {start['coarse']}, integrator {start['integrator']}, {gear} gear
{includes(list(swapped), fit)}
{SUPPLIES}
{analog_top(settling)}
* reference, a pulse source through 50 ohm into a kit buffer
vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
rref_src ref_src ref_in 50
xref_drv ref_pin ref_in vbench 0 sg13g2_buf_4
{logic_lines(stimulus, start["logic_delay"])}
{held_amplitude(start["amplitude"])}
{operating_point(start.get("operating"), swapped)}
{tank_preset(swapped)}
.control
set num_threads=1
set filetype=binary
save {" ".join(saved)}
{run}.endc
.end
"""


def place_reference(start, lag, name, swapped=(), fit=None, settling=False, latest=False, gear="high"):
    """Delay of the first reference edge that puts it lag ahead of an fb edge.

    The codes hold until the first reference edge acts, so a run with one
    late reference edge shows where the fb edges fall and the driver's delay.
    With latest, the delay for the last fb edge of that run is returned as well.
    """
    probe = PLACEMENT - 2e-9
    ngspice(loop_deck(start, probe, PLACEMENT, name, swapped, gear=gear, fit=fit, settling=settling), name)
    waves = raw.read(folder() / f"{name}.raw")
    t = waves["time"]
    vdd = float(setting("SIGNOFF_VDD"))
    fb = edges.crossings(t, waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0, "rise")
    ref = edges.crossings(t, waves["v(ref_pin)"], vdd / 2, "rise")
    driver = ref[0] - (probe + REF_EDGE / 2)

    # the first fb edge after two periods within 1% of the reference period
    periods = np.diff(fb)
    steady = np.flatnonzero((np.abs(periods[1:] / T_REF - 1) < 0.01) & (np.abs(periods[:-1] / T_REF - 1) < 0.01))
    if len(steady) == 0:
        raise BenchError(f"fb is not running at the reference period by {probe * 1e9:.0f} ns in {name}")
    target = fb[steady[0] + 2]
    if target > probe - 1e-9:
        raise BenchError(f"fb settles only at {target * 1e9:.1f} ns in {name}")
    delay = target - lag - driver - REF_EDGE / 2
    if not latest:
        return delay, driver
    last = fb[fb < probe - 1e-9][-1]
    return delay, driver, last - lag - driver - REF_EDGE / 2


def trace(waves):
    """Per reference edge: error, early, fine code, low gear, fb edges and time."""
    t = waves["time"]
    vdd = float(setting("SIGNOFF_VDD"))
    ref = edges.crossings(t, waves["v(ref_pin)"], vdd / 2, "rise")
    fb = edges.crossings(t, waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0, "rise")
    ref = ref[ref + 0.8 * T_REF < t[-1]]
    error = edges.phase_error(ref, fb)

    # lines just before each ref edge, and early once retimed on the falling edge
    before = np.maximum(np.searchsorted(t, ref) - 1, 0)
    after = np.minimum(np.searchsorted(t, ref + 0.75 * T_REF), len(t) - 1)
    high = {net: waves[f"v({net})"][before] > vdd / 2 for net in FINE_NETS}
    fine = sum(high[f"fl{bit}"].astype(int) << bit for bit in range(4)) + \
        16 * sum(high[f"fu{line}"].astype(int) for line in range(1, 16))
    gear = 2 * (waves["v(gear1_probe)"][before] > vdd / 2) + (waves["v(gear0_probe)"][before] > vdd / 2)
    early = waves["v(early)"][after] > vdd / 2
    counts = lock.fb_per_period(ref, fb)
    return {"time": ref, "error": error, "early": early, "fine": fine, "gear": gear, "fb_counts": counts}


def write_trace(columns, name):
    with open(folder() / name, "w") as handle:
        handle.write("# cycle  ref_ns  error_ps  early  fine  gear  fb_edges\n")
        for cycle in range(len(columns["time"])):
            handle.write(f"{cycle:6d}  {columns['time'][cycle] * 1e9:9.3f}  {columns['error'][cycle] * 1e12:8.2f}"
                         f"  {int(columns['early'][cycle]):5d}  {columns['fine'][cycle]:4d}"
                         f"  {columns['gear'][cycle]:4d}  {columns['fb_counts'][cycle]:8d}\n")


def check_first_error(columns, preset, name):
    first = columns["error"][0]
    if abs(first - preset) > FIRST_ERROR_TOLERANCE:
        raise BenchError(f"first error in {name} is {first * 1e12:.1f} ps against a preset of "
                         f"{preset * 1e12:.1f} ps")


def supply_power(waves, start, stop):
    t = waves["time"]
    window = (t >= start) & (t <= stop)
    span = t[window][-1] - t[window][0]
    vdda = float(setting("SIGNOFF_VDDA"))
    vdd = float(setting("SIGNOFF_VDD"))
    return -(vdda * np.trapezoid(waves["i(vvdda)"][window], t[window])
             + vdd * np.trapezoid(waves["i(vvdd)"][window], t[window])) / span


def print_verdict(verdict, prefix=""):
    print(f"{prefix}worst_error_ps = {verdict.worst * 1e12:.2f}")
    print(f"{prefix}slope_ps_per_cycle = {verdict.slope * 1e12:.4f}")
    print(f"{prefix}early_pct = {100 * verdict.early_share:.1f}")
    print(f"{prefix}fine_span = {verdict.fine_span}")
    for reason in verdict.reasons():
        print(f"{prefix}not locked: {reason}")


def model_gap(start, columns, gear, fit):
    """Largest gap between the model's and the transistors' response to the phase step, in % of the step."""
    measured = columns["error"][:RESPONSE_CYCLES]
    if len(measured) < SHORT_CYCLES:
        raise BenchError(f"{len(measured)} cycles of phase-step response, fewer than {SHORT_CYCLES}")
    # The tuning points and the behavioural fit are keyed by code pairs, which
    # the model's JSON record cannot hold.
    parameters = {key: value for key, value in fit.items() if key not in ("points", "checks", "dco")}

    # fine step and settling at the codes
    response = blocks.measure_fine_step(start["coarse"], int(round(start["integrator"])), folder(),
                                        float(setting("SIGNOFF_VDD")), start["amplitude"])
    parameters.update(fine_step=response["fine_step_hz"], fine_settle_share=response["settle_share"],
                      fine_settle_s=response["settle_s"], logic_delay_s=start["logic_delay"] + response["dead_s"])
    print(f"model_fine_step_khz = {response['fine_step_hz'] / 1e3:.2f}")
    print(f"model_fine_dead_ps = {response['dead_s'] * 1e12:.1f}")
    print(f"model_fine_settle_share = {response['settle_share']:.3f}")
    print(f"model_fine_settle_ns = {response['settle_s'] * 1e9:.2f}")

    modelled = compare.warm_start_response(parameters, coarse=start["coarse"], integrator=start["integrator"],
                                           gear=gear, phase_error=measured[0], cycles=len(measured),
                                           window=SHIFT_WINDOW, band_step=BAND_STEP,
                                           folder=folder() / f"model_{gear}")
    for name, trace_errors in (("model", modelled), ("transistor", measured)):
        slew, zero = compare.slew_and_zero(trace_errors)
        print(f"{name}_slew_ps_per_cycle = {slew * 1e12:.3f}")
        print(f"{name}_zero_cycle = {zero}")
    return compare.gap_pct(modelled, measured)


# ------------------------------------------------------------------------------
# Runs judged in segments
# ------------------------------------------------------------------------------

def shift_job(start, fit, error=PHASE_ERROR):
    """The model run of a warm start, without reference jitter."""
    # The codes act the SDC's budget after the ref edge, as in the deck; the
    # bank's dead time is measured only for model_gap, after the run.
    parameters = compare.parameters_from_fit({key: fit[key] for key in compare.FIT_KEYS})
    parameters = parameters.with_changes(ref_jitter_s=0.0, logic_delay_s=start["logic_delay"])
    return harness.warm_start(parameters, MODEL_CYCLES, start["coarse"],
                              start["integrator"], gear="high", error_s=error, window=SHIFT_WINDOW,
                              band_step=BAND_STEP)


def first_low(modelled):
    in_low = np.flatnonzero(modelled["gear"] == segments.LOW_GEAR)
    if len(in_low) == 0:
        raise BenchError(f"the model does not reach low gear in {MODEL_CYCLES} cycles, so the run has no bound")
    return int(in_low[0])


def predicted_shift(start, fit):
    """The model's first cycle in low gear from the same warm start and phase error."""
    modelled, = harness.simulate([shift_job(start, fit)], folder() / "model_shift")
    return first_low(modelled)


def judged_run(start, ref_delay, name, swapped=(), fit=None, settling=False, prefix="", pauses=True):
    """A loop run that stops once a window of low gear passes the lock test.

    Returns the trace up to the end of the first locked window (the whole
    trace when none passes), the verdict of that window or of the last one,
    and the waves. Without pauses the run goes to its bound in one batch
    transient and is judged afterwards.
    """
    if FIXED_CYCLES is None:
        shift = predicted_shift(start, fit)
        bound = segments.run_bound(shift)
        print(f"{prefix}model_shift_cycle = {shift}")
    else:
        shift, bound = FIXED_CYCLES, FIXED_CYCLES + 1
    print(f"{prefix}run_bound_cycles = {bound}")
    end = ref_delay + (bound - 1 + 0.9) * T_REF
    if not pauses:
        ngspice(loop_deck(start, ref_delay, end, name, swapped, fit=fit, settling=settling), name)
        waves = raw.read(folder() / f"{name}.raw")
        columns = trace(waves)
        if len(columns["error"]) != bound:
            raise BenchError(f"the run {name} to cycle {bound - 1} holds {len(columns['error'])} cycles")
        found, verdict = segments.first_lock(columns, 0) if FIXED_CYCLES is None else (None, None)
        return finish(columns, found, verdict, waves, name, prefix)
    deck = folder() / f"{name}.sp"
    deck.write_text(loop_deck(start, ref_delay, end, name, swapped, fit=fit, settling=settling, segmented=True))
    session = segments.Session(deck, folder() / f"{name}.log")
    columns, found, judged = {}, None, 0
    try:
        while found is None:
            last = segments.next_stop(columns, shift, bound)
            session.advance(ref_delay + (last + 0.9) * T_REF, end, MAX_STEP, folder() / f"{name}.raw",
                            saved_columns(swapped))
            waves = raw.read(folder() / f"{name}.raw")
            columns = trace(waves)
            if len(columns["error"]) != last + 1:
                raise BenchError(f"the segment of {name} to cycle {last} holds {len(columns['error'])} cycles")
            if FIXED_CYCLES is None:
                found, verdict = segments.first_lock(columns, judged)
                judged = last + 1
            if last == bound - 1:
                break
    except BaseException:
        session.kill()
        raise
    session.close()
    return finish(columns, found, verdict if FIXED_CYCLES is None else None, waves, name, prefix)


def finish(columns, found, verdict, waves, name, prefix):
    write_trace(columns, f"{name}_phase_error.txt" if prefix else "phase_error.txt")
    if FIXED_CYCLES is not None:
        verdict = segments.judge_until(columns, len(columns["error"]) - 1)
        found = len(columns["error"]) - 1 if verdict.locked else None
    in_low = np.flatnonzero(columns["gear"] == segments.LOW_GEAR)
    print(f"{prefix}shift_cycle = {int(in_low[0]) if len(in_low) else -1}")
    print(f"{prefix}ref_cycles = {len(columns['error'])}")
    print(f"{prefix}lock_cycle = {found if found is not None else -1}")
    if found is not None:
        columns = segments.clip(columns, found)
    return columns, verdict, waves


# ------------------------------------------------------------------------------
# Bench forms
# ------------------------------------------------------------------------------

def whole_run(start, fit):
    """The whole transistor deck from a warm start in high gear."""
    swapped = behavioural()
    ref_delay, driver = place_reference(start, PHASE_ERROR, "placement", swapped, fit)
    print(f"ref_driver_ps = {driver * 1e12:.1f}")
    columns, verdict, waves = judged_run(start, ref_delay, "loop", swapped, fit)
    check_first_error(columns, PHASE_ERROR, "the loop run")
    print(f"first_error_ps = {columns['error'][0] * 1e12:.2f}")
    print_verdict(verdict)
    mean = np.mean(columns["error"][-lock.WINDOW:])
    print(f"mean_error_ps = {mean * 1e12:.2f}")
    print(f"offset_gap_ps = {(mean - fit['offset_s']) * 1e12:.2f}")

    analog = supply_power(waves, columns["time"][-lock.WINDOW], columns["time"][-1])
    print(f"analog_power_mw = {analog * 1e3:.3f}")
    print(f"logic_power_mw = {LOGIC_POWER * 1e3:.3f}")
    print(f"power_mw = {(analog + LOGIC_POWER) * 1e3:.3f}")
    print(f"model_gap_pct = {model_gap(start, columns, 'high', fit):.2f}")
    return int(verdict.locked)


def early_before(waves, columns):
    """Level of early just before the first ref edge of a run."""
    index = max(int(np.searchsorted(waves["time"], columns["time"][0])) - 1, 0)
    return bool(waves["v(early)"][index] > float(setting("SIGNOFF_VDD")) / 2)


def matching_replay(boot, run, name, first_early):
    """The replay of a run's decisions through the RTL whose codes and gears are the run's.

    In the deck the first ref edge after the boot has been seen to act on
    the early level before it, where the RTL alone discards it, so both
    starts are replayed. Returns the matching replay (None when neither
    matches), whether it acted on the first edge, and the misses.
    """
    misses = []
    for acts in (False, True):
        found = logic_replay.replay(boot, run["early"], folder() / f"{name}_replay_{int(acts)}", acts, first_early)
        try:
            logic_replay.check_against(found, run["fine"], run["gear"])
        except logic_replay.ReplayError as error:
            misses.append(f"the first edge {'acting' if acts else 'discarded'}: {error}")
            continue
        return found, acts, misses
    return None, None, misses


def settled_state(start, settle, first_early):
    """Integrator and sigma-delta residue after the last edge of the settling trace.

    The logic's state is not saved by the deck, so its decisions are
    replayed through the RTL from the same warm start.
    """
    boot = {"coarse": start["coarse"], "integrator": start["integrator"], "gear": "high",
            "window": SHIFT_WINDOW, "band_step": BAND_STEP, "amplitude": start["amplitude"]}
    found, acts, misses = matching_replay(boot, settle, "settle", first_early)
    if found is None:
        raise BenchError("no replay of the settling run's decisions matches its codes: " + "; ".join(misses))
    print(f"settle_first_edge_acts = {int(acts)}")
    return found["integrator"][-1] / 256, int(found["residue"][-1])


def replayed_start(start, short, first_early):
    """Whether the short run's codes are the RTL's from the settled integrator and residue.

    Returns that, whether the matching replay acted on the first edge's
    decision (None when no replay matches), and the integrator behind each
    row's code in codes (None when no replay matches).
    """
    boot = {"coarse": start["coarse"], "integrator": start["integrator"], "gear": "low",
            "window": SHIFT_WINDOW, "band_step": BAND_STEP, "residue": start["residue"],
            "amplitude": start["amplitude"]}
    found, acts, misses = matching_replay(boot, short, "short", first_early)
    for miss in misses:
        print(f"* short run against the replay with {miss}")
    if found is None:
        return False, None, None
    print(f"short_first_edge_acts = {int(acts)}")
    # the code of row k is set at edge k - 1, row 0's by the warm start
    behind = np.concatenate(([start["integrator"]], np.asarray(found["integrator"][:-1]) / 256))
    return True, acts, behind


def dco_cycles(waves, columns):
    """Tank rises between each ref edge's fb rise and the fb rise before it."""
    t = waves["time"]
    tank = edges.crossings(t, waves["v(xpll.tankp)"] - waves["v(xpll.tankn)"], 0.0, "rise")
    fb = edges.crossings(t, waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0, "rise")
    paired = np.searchsorted(fb, columns["time"] + columns["error"] - T_REF / 4)
    if np.any(paired < 1) or np.any(paired >= len(fb)):
        raise BenchError("an fb rise of the short run has no fb rise before it")
    return np.searchsorted(tank, fb[paired]) - np.searchsorted(tank, fb[paired - 1])


def two_run(start, fit):
    """Behavioural settling run, then ten transistor cycles in low gear from its lock."""
    # settling run, oscillator and dividers fitted to this corner
    ref_delay, _ = place_reference(start, PHASE_ERROR, "settle_placement", SETTLING_BLOCKS, fit, settling=True)
    settle, verdict, settle_waves = judged_run(start, ref_delay, "settle", SETTLING_BLOCKS, fit, settling=True,
                                               prefix="settle_")
    check_first_error(settle, PHASE_ERROR, "the settling run")
    print("settle: behavioural DCO on this corner's tuning fit, dividers smooth in its phase")
    print_verdict(verdict, "settle_")

    # state at the end of the first passing window (the last cycle when none passed)
    integrator, residue = settled_state(start, settle, early_before(settle_waves, settle))
    settled_error = float(settle["error"][-1])
    settle_balance = float(np.mean(settle["error"][-lock.WINDOW:]))
    locked_start = dict(start, integrator=integrator, residue=residue)
    print(f"short_integrator = {integrator:.4f}")
    print(f"short_residue = {residue}")
    print(f"short_settled_error_ps = {settled_error * 1e12:.2f}")
    print(f"short_settle_mean_error_ps = {settle_balance * 1e12:.2f}")
    print(f"short_step_ps = {SHORT_STEP * 1e12:.2f}")

    # The detector balances on the settling run's smooth fb edges away from
    # its balance on transistor edges, so the settled phase is carried as its
    # distance from the settling run's mean and placed about the detector's
    # offset on the loop's edges.
    lag = fit["offset_s"] + settled_error - settle_balance + SHORT_STEP
    print(f"short_start_error_ps = {lag * 1e12:.2f}")

    # Ten transistor cycles in low gear from that state, the phase stepped.
    # The transistor DCO is still pulling in from its start-up when fb first
    # runs at the reference period (3.8 ps a period at 25 ns at slow), so
    # these cycles start on the last fb edge of the placement run.
    # The placement boots in low gear as the run does, because the gear
    # written at the boot can move the landed code by one (145 in high gear
    # and 146 in low at slow), which put the first edge 2.3 ps off.
    step_ref, _, ref_delay = place_reference(locked_start, lag, "short_placement", latest=True,
                                             gear="low")
    print(f"short_first_ref_ns = {(ref_delay + REF_EDGE / 2) * 1e9:.2f}")
    stop = ref_delay + (SHORT_CYCLES + 0.9) * T_REF
    ngspice(loop_deck(locked_start, ref_delay, stop, "short", gear="low"), "short")
    waves = raw.read(folder() / "short.raw")
    short = trace(waves)
    if len(short["error"]) != SHORT_CYCLES + 1:
        raise BenchError(f"the short run holds {len(short['error'])} ref edges against {SHORT_CYCLES + 1}")
    check_first_error(short, lag, "the short run")
    started, first_acts, behind = replayed_start(locked_start, short, early_before(waves, short))
    if behind is not None:
        short["integrator"] = behind
    short["dco_cycles"] = dco_cycles(waves, short)
    short["model_drift"] = np.array([FB_DIVIDE / fit_frequency(fit["dco"], start["coarse"], int(value)) - T_REF
                                     for value in short["fine"]])
    share = 1 - start["logic_delay"] / T_REF
    # Without a matching replay the first edge is taken as acting; the run
    # then fails on its replay anyway.
    first_acts = True if first_acts is None else first_acts
    scalars = {"cycles": SHORT_CYCLES, "step_ps": SHORT_STEP * 1e12, "integrator": integrator,
               "fine_step_khz": fit["fine_step"] / 1e3, "code_share": share, "first_edge_acts": int(first_acts)}
    short_run.write(folder() / "short_phase_error.txt", short, scalars)
    result = short_run.judge(short, SHORT_CYCLES, SHORT_STEP, integrator, fit["fine_step"], share, first_acts)
    print(f"short_dco_cycles_min = {result.dco_cycles_min}")
    print(f"short_dco_cycles_max = {result.dco_cycles_max}")
    print(f"short_worst_error_ps = {result.worst * 1e12:.2f}")
    print(f"short_early_pct = {100 * result.early_share:.1f}")
    print(f"short_low_gear = {int(result.low_gear)}")
    print(f"short_first_opposes_step = {int(result.first_opposes)}")
    print(f"short_correction_code = {result.correction:+.3f}")
    print(f"short_correction_right_sign = {int(result.right_sign)}")
    print(f"short_code_offset = {result.code_offset:+.3f}")
    print(f"short_start_replayed = {int(started)}")
    for reason in result.reasons() + ([] if started else ["the codes are not the RTL's from the settled state"]):
        print(f"short_failed: {reason}")
    print(f"short_locked = {int(result.passed and started)}")

    # The phase-step response for model_gap keeps its high gear, 30 ps step
    # and first fb edge at the reference period. It starts at the code that
    # the run from lock held before its first edge, with the same boot
    # writes, so the placement above serves it as well.
    step_start = dict(start, integrator=float(short["fine"][0]), residue=0)
    step_delay = step_ref + lag - PHASE_STEP
    stop = step_delay + (SHORT_CYCLES + 0.9) * T_REF
    ngspice(loop_deck(step_start, step_delay, stop, "step", gear="high"), "step")
    step = trace(raw.read(folder() / "step.raw"))
    write_trace(step, "step_phase_error.txt")
    check_first_error(step, PHASE_STEP, "the phase-step run")
    print(f"step_first_error_ps = {step['error'][0] * 1e12:.2f}")
    print(f"step_last_error_ps = {step['error'][-1] * 1e12:.2f}")
    print(f"model_gap_pct = {model_gap(step_start, step, 'high', fit):.2f}")
    return int(verdict.locked and result.passed and started)


def main():
    started = time.process_time()
    corner = setting("SIGNOFF_CORNER")
    if not COSIM.is_file():
        raise BenchError(f"missing {COSIM}; build it with make cosim")

    # The logic's delay, the d_cosim delay of the deck and the model's, is the
    # SDC's budget for the bank codes at this corner (bank_due_<corner> in
    # flow/constraint.sdc, ns after the ref edge at the logic's pin), which
    # the flow holds the routed logic to; not one kit flop's clock-to-Q.
    delay = budget.bank_due_s(corner)

    # detector on the divider's fb and fbb, for the shift run and model_gap
    detector = blocks.measure_detector(folder())

    # The whole deck at tt only starts from the searched codes, so its runs keep their plain form.
    whole = corner == "tt" or os.environ.get("LOOP_WHOLE") == "1"
    fitted = not whole or "dco" in behavioural()
    fit = find_codes(fitted)
    # Hysteresis below zero means the flips crossed, which the model reads as none.
    fit["offset_s"] = detector["offset_ps"] * 1e-12
    fit["hysteresis_s"] = max(detector["hysteresis_ps"], 0.0) * 1e-12
    print(f"coarse_code = {fit['coarse']}")
    print(f"fine_code = {fit['fine']}")
    print(f"fine_step_khz = {fit['fine_step'] / 1e3:.2f}")
    print(f"coarse_step_mhz = {fit['coarse_step'] / 1e6:.3f}")
    print(f"tank_amplitude_v = {fit['amplitude']:.3f}")
    print("* tail_dac for the middle of amp_det's window in the band of the first two runs: " +
          ", ".join(f"{run['code']} {run['amplitude_v']:.3f} V" for run in fit["amplitude_runs"]))
    print(f"amplitude_code = {fit['amplitude_code']}")
    print(f"fb_edge_ps = {fit['fb_edge'] * 1e12:.1f}")
    print(f"* logic delay: bank_due_{corner} of flow/constraint.sdc, the SDC's budget for the bank codes")
    print(f"logic_delay_ps = {delay * 1e12:.1f}")
    print(f"detector_offset_ps = {detector['offset_ps']:.2f}")
    print(f"detector_hysteresis_ps = {detector['hysteresis_ps']:.2f}")
    start = {"coarse": fit["coarse"], "integrator": float(fit["fine"]), "logic_delay": delay,
             "operating": fit["operating"], "amplitude": fit["amplitude_code"]}

    if fitted:
        fit["dco"] = behavioural_fit(fit)

    if whole:
        print("run: whole transistor deck")
        locked = whole_run(start, fit)
    else:
        print("run: two-run form, behavioural settling run and ten transistor cycles from lock")
        locked = two_run(start, fit)
    print(f"cpu_minutes = {(time.process_time() - started + child_cpu()) / 60:.2f}")
    print(f"locked = {locked}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, raw.RawError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
