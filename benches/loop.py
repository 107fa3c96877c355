#!/usr/bin/env python3
# ==============================================================================
# loop.py    Closed-loop PLL bench on transistors
# ==============================================================================
"""Characterise the DCO codes for 4.000 GHz, then run the whole transistor loop.

Run by the sign-off tool from the project root with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set. `make loop` runs it at tt.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import edges, raw  # noqa: E402
import warm_start  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

F_TARGET     = 4.000e9
F_REF        = 125e6
T_REF        = 1 / F_REF
MAX_STEP     = 5e-12       # 50 steps a DCO cycle, the same in every run here
PHASE_ERROR  = 50e-12      # ref leads fb at the first acting edge
FIRST_REF    = 64e-9       # bias_gen starts in about 45 ns after bias_en at tt
REF_EDGE     = 50e-12
LOGIC_DELAY  = 100e-12
# The whole transistor deck costs about 4.3 CPU-s a simulated ns, so the run
# stops about 46 cycles after the shift to low gear. `make loop-long` runs 2.0 us.
STOP         = float(os.environ.get("LOOP_STOP", 0.9e-6))
LOCK_WINDOW  = 32          # reference cycles judged at the end
LOCK_LIMIT   = 20e-12
# A 32-cycle window shifts while the integrator still unwinds the pull-in and
# loads it about 2 codes low, so low gear then rings past 20 ps.
HIGH_WINDOW  = 48
CHAR_STOP    = 10e-9
CHAR_SETTLE  = 4e-9
COARSE_START = 32
SEARCH_TRIES = 4

# Blocks taken from benches/behavioural in place of their transistors, for the
# one-at-a-time swap and for the behavioural settling run
BEHAVIOURAL_BLOCKS = {
    "dco":         ["dco_core", "dco_coarse", "dco_fine"],
    "cml_div2":    ["cml_div2"],
    "cml_to_cmos": ["cml_to_cmos"],
    "tspc_div16":  ["tspc_div16"],
    "bbpd":        ["bbpd"],
}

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


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def behavioural():
    names = [name for name in os.environ.get("LOOP_BEHAVIOURAL", "").split(",") if name]
    for name in names:
        if name not in BEHAVIOURAL_BLOCKS:
            raise BenchError(f"LOOP_BEHAVIOURAL names {name}, which has no behavioural model")
    return names


def netlist_without(cells):
    """The leaf netlist less the subcircuits that behavioural models replace."""
    text = Path(setting("SIGNOFF_NETLIST")).read_text()
    for cell in cells:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", "", text)
        if count != 1:
            raise BenchError(f"{cell} appears {count} times in the netlist")
    path = Path(setting("SIGNOFF_DIR")) / "cells_mixed.spice"
    path.write_text(text)
    return path


def includes():
    swapped = behavioural()
    netlist = setting("SIGNOFF_NETLIST")
    if swapped:
        netlist = netlist_without([cell for name in swapped for cell in BEHAVIOURAL_BLOCKS[name]])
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
        lines.append(".param dco_f_center=4.0e9 dco_coarse_step=13e6 dco_fine_step=200e3 dco_amplitude=0.4")
    return "\n".join(lines)


def supplies():
    return """
* supplies
vvdda   vdda   0 {vdda}
vvdd    vdd    0 {vdd}
vbench  vbench 0 {vdd}
"""


def analog_top(code_nets):
    """The IP's analog half, its bank drivers and its loads."""
    bits = " ".join(code_nets)
    return f"""
* bank and control drivers, kit cells as in the logic's output stage
{drivers(code_nets)}
* analog half
xpll ref_pin early tap {bits} clk_out vdda vdd 0 pll_analog
cload clk_out 0 200f
"""


def drivers(code_nets):
    lines = []
    for net in code_nets:
        lines.append(f"xdrv_{net} {net} {net}_logic vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


CODE_NETS = [f"c{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(8)] + ["dco_en", "bias_en", "div_rst"]


def static_codes(coarse, fine):
    """DC levels on the drivers' inputs for an open-loop run."""
    level = {f"c{bit}": (coarse >> bit) & 1 for bit in range(6)}
    level.update({f"f{bit}": (fine >> bit) & 1 for bit in range(8)})
    level.update(dco_en=1, bias_en=1, div_rst=0)
    return "\n".join(f"vset_{net} {net}_logic 0 {'{vdd}' if level[net] else 0}" for net in CODE_NETS)


def tank_preset():
    # Start the tank with a differential kick so the oscillator needs no noise to start.
    if "dco" in behavioural():
        return ""
    return ".ic v(xpll.tankp)={vdda+0.3} v(xpll.tankn)={vdda-0.3}"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice(deck, name):
    folder = Path(setting("SIGNOFF_DIR"))
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line or "doAnalyses" in line]
    if done.returncode != 0 or bad:
        shown = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {shown} (see {log})")
    return log


def frequency_at(coarse, fine, name):
    """DCO frequency with the whole analog half running open loop at fixed codes."""
    folder = Path(setting("SIGNOFF_DIR"))
    deck = f"""* DCO characterisation at coarse {coarse}, fine {fine}
{includes()}
{supplies()}
{static_codes(coarse, fine)}
{analog_top(CODE_NETS)}
vref ref_pin 0 0
{tank_preset()}
.control
set filetype=binary
save v(xpll.tankp) v(xpll.tankn)
tran 1p {CHAR_STOP} 0 {MAX_STEP}
write {folder / name}.raw v(xpll.tankp) v(xpll.tankn)
.endc
.end
"""
    ngspice(deck, name)
    waves = raw.read(folder / f"{name}.raw")
    tank = waves["v(xpll.tankp)"] - waves["v(xpll.tankn)"]
    return edges.frequency(waves["time"], tank, 0.0, start=CHAR_SETTLE)


def find_codes():
    """Coarse code whose band holds 4.000 GHz near mid fine range, the fine code for it and the step."""
    f_mid = frequency_at(COARSE_START, 128, "char_c32_f128")
    f_next = frequency_at(COARSE_START + 4, 128, "char_c36_f128")
    coarse_step = (f_mid - f_next) / 4
    if coarse_step <= 0:
        raise BenchError(f"coarse bank is not monotonic: {f_mid:.4e} Hz at 32, {f_next:.4e} Hz at 36")
    coarse = int(round(COARSE_START + (f_mid - F_TARGET) / coarse_step))

    best = None
    for attempt in range(SEARCH_TRIES):
        coarse = min(63, max(0, coarse))
        f_low = frequency_at(coarse, 64, f"char_c{coarse}_f64")
        f_high = frequency_at(coarse, 192, f"char_c{coarse}_f192")
        fine_step = (f_low - f_high) / 128
        if fine_step <= 0:
            raise BenchError(f"fine bank is not monotonic at coarse {coarse}")
        fine = int(round(64 + (f_low - F_TARGET) / fine_step))
        if 0 <= fine <= 255 and (best is None or abs(fine - 128) < abs(best[1] - 128)):
            best = (coarse, fine, fine_step, coarse_step)
        if 96 <= fine <= 160:
            break

        # Another band puts the fine code nearer mid-range, so the loop has room both ways.
        coarse += int(round((fine - 128) * fine_step / coarse_step)) or (1 if fine > 128 else -1)
    if best is not None and 32 <= best[1] <= 223:
        return best
    raise BenchError(f"no coarse band holds 4.000 GHz within fine 32..223 after {SEARCH_TRIES} tries")


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def node(column):
    return column.replace("[", "").replace("]", "")


def logic_lines(stimulus):
    """pll_ctrl through d_cosim, its boot stimulus and the bridges to the drivers."""
    boot = [node(column) for column in warm_start.COLUMNS]
    outputs = [f"c{bit}" for bit in range(5, -1, -1)] + [f"f{bit}" for bit in range(7, -1, -1)] + \
        ["dco_en", "bias_en", "div_rst", "lock", "cal_fail", "gear"]
    digital = " ".join(f"{name}_d" for name in outputs)
    analog = " ".join(f"{name}_logic" if name in CODE_NETS else f"{name}_probe" for name in outputs)
    return f"""
* logic, cosimulated
ain [ref_pin early tap] [ref_d early_d tap_d] logic_in
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
aboot [{" ".join(boot)}] boot
.model boot d_source(input_file="{stimulus}")
alogic [ref_d rst_n early_d tap_d {" ".join(boot[1:])}]
+      [{digital}] logic
.model logic d_cosim(simulation="{COSIM}" delay={LOGIC_DELAY:.3e})
aout [{digital}]
+    [{analog}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12)
"""


def loop_deck(coarse, fine, ref_delay, stop, name):
    folder = Path(setting("SIGNOFF_DIR"))
    stimulus = folder / f"{name}.boot"
    warm_start.write_stimulus(stimulus, coarse=coarse, integrator=float(fine), gear="high",
                              window=HIGH_WINDOW)
    saved = ["v(ref_pin)", "v(xpll.fb)", "v(xpll.fbb)", "v(early)", "i(vvdda)", "i(vvdd)",
             "v(gear_probe)"] + [f"v(f{bit})" for bit in range(8)]
    return f"""* Closed loop on transistors, warm start at coarse {coarse}, fine {fine}
{includes()}
{supplies()}
{analog_top(CODE_NETS)}
* reference, a pulse source through 50 ohm into a kit buffer
vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
rref_src ref_src ref_in 50
xref_drv ref_pin ref_in vbench 0 sg13g2_buf_4
{logic_lines(stimulus)}
{tank_preset()}
.control
set filetype=binary
save {" ".join(saved)}
tran 1p {stop:.6e} 0 {MAX_STEP}
write {folder / name}.raw {" ".join(saved)}
.endc
.end
"""


def detector_error(waves):
    """fb minus ref at the detector pins, one value per ref edge."""
    t = waves["time"]
    ref = edges.crossings(t, waves["v(ref_pin)"], float(setting("SIGNOFF_VDD")) / 2, "rise")
    fb = edges.crossings(t, waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0, "rise")
    return ref, edges.phase_error(ref, fb)


def main():
    started = time.process_time()
    corner = setting("SIGNOFF_CORNER")
    if not COSIM.is_file():
        raise BenchError(f"missing {COSIM}; build it with make cosim")
    folder = Path(setting("SIGNOFF_DIR"))

    coarse, fine, fine_step, coarse_step = find_codes()
    print(f"coarse_code = {coarse}")
    print(f"fine_code = {fine}")
    print(f"fine_step_khz = {fine_step / 1e3:.2f}")
    print(f"coarse_step_mhz = {coarse_step / 1e6:.3f}")

    # placement run: the codes hold until the first ref edge acts, so one
    # late ref edge shows the fb edges and the reference driver's delay
    probe_edge = FIRST_REF + T_REF + 1e-9
    ngspice(loop_deck(coarse, fine, probe_edge, probe_edge + 1e-9, "placement"), "placement")
    waves = raw.read(folder / "placement.raw")
    t = waves["time"]
    vdd = float(setting("SIGNOFF_VDD"))
    fb = edges.crossings(t, waves["v(xpll.fb)"] - waves["v(xpll.fbb)"], 0.0, "rise")
    ref = edges.crossings(t, waves["v(ref_pin)"], vdd / 2, "rise")
    driver_delay = ref[0] - (probe_edge + REF_EDGE / 2)
    target = fb[fb >= FIRST_REF]
    if len(target) == 0:
        raise BenchError("no fb edge after the settling time in the placement run")
    ref_delay = target[0] - PHASE_ERROR - driver_delay - REF_EDGE / 2
    print(f"ref_driver_ps = {driver_delay * 1e12:.1f}")

    # closed loop
    ngspice(loop_deck(coarse, fine, ref_delay, STOP, "loop"), "loop")
    waves = raw.read(folder / "loop.raw")
    ref_times, error = detector_error(waves)
    if len(error) < LOCK_WINDOW + 8:
        raise BenchError(f"only {len(error)} reference edges in the loop run")
    t = waves["time"]
    vdda = float(setting("SIGNOFF_VDDA"))

    # gear and fine code as the drivers saw them just before each ref edge
    at_edge = np.minimum(np.searchsorted(t, ref_times) - 1, len(t) - 1)
    low_gear = waves["v(gear_probe)"][at_edge] < vdd / 2
    fine_code = sum((waves[f"v(f{bit})"][at_edge] > vdd / 2).astype(int) << bit for bit in range(8))
    shift = int(np.argmax(low_gear)) if np.any(low_gear) else -1

    # High gear alone can stay within 20 ps, so lock also needs low gear
    # over the whole window.
    last = error[-LOCK_WINDOW:]
    worst = edges.worst_abs(last)
    locked = int(np.all(np.abs(last) <= LOCK_LIMIT) and np.all(low_gear[-LOCK_WINDOW:]))

    # supplies over the lock window
    window = (t >= ref_times[-LOCK_WINDOW]) & (t <= ref_times[-1])
    span = t[window][-1] - t[window][0]
    power = -(vdda * np.trapezoid(waves["i(vvdda)"][window], t[window])
              + vdd * np.trapezoid(waves["i(vvdd)"][window], t[window])) / span

    with open(folder / "phase_error.txt", "w") as trace:
        trace.write("# cycle  ref_ns  error_ps  fine  gear\n")
        for cycle, (when, value, code, low) in enumerate(zip(ref_times, error, fine_code, low_gear)):
            trace.write(f"{cycle:6d}  {when * 1e9:9.3f}  {value * 1e12:8.2f}  {code:4d}  {'low' if low else 'high'}\n")

    print(f"first_error_ps = {error[0] * 1e12:.2f}")
    print(f"shift_cycle = {shift}")
    print(f"worst_error_ps = {worst * 1e12:.2f}")
    print(f"mean_error_ps = {np.mean(last) * 1e12:.2f}")
    print(f"ref_cycles = {len(error)}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {(time.process_time() - started + child_cpu()) / 60:.2f}")
    print(f"locked = {locked}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
