# ==============================================================================
# blocks.py    Block simulations that give the model its parameters
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure import edges, raw, startup

from . import budget, pins
from .parameters import DAC_MID, F_CENTRE, Parameters, ParameterError, Tuning

ROOT = Path(__file__).resolve().parent.parent
RAMP_DECK = ROOT / "benches/bbpd_ramp.sp"

# Trap with 50 steps a DCO cycle, as in the dco and loop benches
MAX_STEP = 5e-12

# Each table point is its own run from the DC point, so the fine bank's gate
# bias starts settled and carries no memory of an earlier code.
TABLE_STOP   = 2.2e-9
TABLE_WINDOW = 0.7e-9
TANK_PRESET  = "{vdda + 0.4/coil_q}", "{vdda - 0.4/coil_q}"
DRIVE_OHMS   = 1e3

# (coarse, fine) points: coarse bits at mid-scale fine, where the search
# looks, fine groups at coarse 0, then band edges that check the table.
COARSE_POINTS  = [(0, 128)] + [(1 << bit, 128) for bit in range(6)]
FINE_POINTS    = [(0, 0), (0, 15), (0, 16), (0, 255)]
CHECK_POINTS   = [(63, 128), (63, 0), (63, 255), (31, 0), (31, 255)]
TABLE_LIMIT_HZ = 20e6

# divider run: release, then two fb periods
RELEASE      = 1.0e-9
DIVIDER_STOP = 18e-9

# Fine step run: the codes step from 8 below the operating code to 8 above,
# beside a run that holds the first code. The tank is still settling from its
# preset, so each rise is compared with the held run's phase at that time.
STEP_CODES  = 16
STEP_AT     = 3e-9
STEP_STOP   = 12e-9
STEP_FINAL  = 2.5e-9
STEP_EDGE   = 30e-12
STEP_SKIP   = 0.5e-9

REF_JITTER  = 0.5e-12
DCO_START   = 20e-9

# Amplitude calibration's stand-in: tail_dac's code that the sequencer leaves.
# Each run gives the tank amplitude 16 ns after a small kick, and the next
# code follows from tail_dac's I = I_in 0.016 (21 + code) and A ~ I^1.15 until
# the amplitude sits near the middle of the window that amp_det's own deck
# measures. amp_det's outputs settle about 30 ns after the tank, too late for
# runs this short, so they are read in the dco bench and not here.
AMPLITUDE_LINES      = [f"amp{bit}" for bit in range(6)]
AMPLITUDE_START      = 32
AMPLITUDE_STOP       = 16e-9
AMPLITUDE_KICK       = 2e-3
AMPLITUDE_TAIL       = 2e-9
AMPLITUDE_TRIES      = 4
DAC_OFFSET           = 21
AMP_DECK             = ROOT / "benches/amp_det.sp"
REF_PERIOD           = 8e-9

# The plant's amplitude against frequency comes from the band's code run
# again at the search's first codes, where the walk sets the DAC. Where those
# lie within 3% of the band in frequency, the top of the band is used
# instead, so that the power is not taken over a span the runs cannot
# resolve. The step a code comes from a second code 4 away at the band.
WALK_CODES = (32, 128)
TOP_CODES  = (0, 128)
NEAR_SHARE = 0.03
STEP_SPAN  = 4

RAMP_FIGURES    = ("flip_up_ps", "flip_down_ps", "offset_ps", "hysteresis_ps")
FAILURE_MARKERS = ("error", "fatal")
FAILURE_TEXT    = ("simulation(s) aborted", "Timestep too small", "doAnalyses", "no such vector")


class BlockError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set; run this bench through signoff")
    return value


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice(deck, name, folder, expected=()):
    """Run a deck in batch mode, failing on any error line but those holding a fragment of expected."""
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if (line.lstrip().lower().startswith(FAILURE_MARKERS) or any(part in line for part in FAILURE_TEXT))
           and not any(part in line for part in expected)]
    if done.returncode != 0 or bad:
        shown = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise BlockError(f"ngspice failed in {name}: {shown} (see {log})")
    return text


def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise BlockError(f"{path} holds no subcircuit {name}")
    return [token for token in match.group(1).replace("\n+", " ").split() if "=" not in token]


def fine_lines(ports):
    """Fine line names of the DCO and the level of each for a fine code."""
    binary = [port for port in ports if re.fullmatch(r"fl[0-3]", port)]
    unary = [port for port in ports if re.fullmatch(r"fu([1-9]|1[0-5])", port)]
    if len(binary) == 4 and len(unary) == 15:
        def levels(code):
            state = {f"fl{bit}": (code >> bit) & 1 for bit in range(4)}
            state.update({f"fu{line}": int((code >> 4) >= line) for line in range(1, 16)})
            return state
        return binary + unary, levels
    plain = [port for port in ports if re.fullmatch(r"f[0-7]", port)]
    if len(plain) == 8:
        return plain, lambda code: {f"f{bit}": (code >> bit) & 1 for bit in range(8)}
    raise BlockError(f"the dco ports {' '.join(ports)} hold neither fl0..fl3 with fu1..fu15 nor f0..f7")


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def includes():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    files = [Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST")), kit,
             ROOT / "analog/coil.spice", ROOT / "analog/dco.spice"]
    for path in files:
        if not path.is_file():
            raise BlockError(f"missing file {path}")
    return "\n".join(f'.include "{path}"' for path in files)


def oscillator(with_dividers, preset=True, logic_pins=True, converter=True):
    """Bias, DCO and its loads as in pll_analog, each control driven as from the logic's pin.

    Without preset the deck sets no initial tank voltages, so that its caller
    can start or hold the tank in its own way. With logic_pins, each control comes
    through the kit buffer's drive resistance at this corner (model/pins.py),
    as in the loop deck; otherwise through DRIVE_OHMS, as in the dco bench.
    Without the converter cml_div2 drives its wiring alone.
    """
    ports = subckt_ports(ROOT / "analog/dco.spice", "dco")
    lines, _ = fine_lines(ports)
    amplitude = [line for line in AMPLITUDE_LINES + ["amp_en"] if line in ports]
    controls = [f"c{bit}" for bit in range(6)] + lines + amplitude + ["dco_en", "bias_en", "div_rst"]
    nets = {"en": "dco_en", "ibias": "ibias_dco", "vss": "0", "clk": "ref_clk"}
    instance = " ".join(nets.get(port, port) for port in ports)
    text = ["* supplies",
            "vvdda  vdda  0  {vdda}",
            "vvdd   vdd   0  {vdd}",
            "",
            "* controls from the logic's pins" if logic_pins else "* controls through a source resistance"]
    ohms = pins.drive_ohms(setting("SIGNOFF_CORNER")) if logic_pins else DRIVE_OHMS
    for net in controls:
        text.append(f"vset_{net}  {net}_logic  0  dc 0")
        text.append(f"rdrv_{net}  {net}_logic  {net}  {ohms:.0f}")
    if "clk" in ports:
        text += ["", "* reference clock of amp_det",
                 f"vref_clk  ref_clk  0  pulse(0 {{vdd}} {REF_PERIOD * 3 / 4:g} 50p 50p {REF_PERIOD / 2 - 50e-12:g} "
                 f"{REF_PERIOD:g})"]
    text += ["",
             "* bias, oscillator and divide-by-2",
             "xbias   bias_en ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen",
             f"xdco    {instance} dco",
             "xdiv2   tankp tankn divp divn ibias_cml vdd 0 cml_div2"]
    if converter or with_dividers:
        text += ["xconv   divp divn clk2g ibias_conv vdd 0 cml_to_cmos",
                 "xw_clk  clk2g 0 cparasitic c=10f"]
    text += ["xw_div  divp 0 cparasitic c=5f",
             "xw_divn divn 0 cparasitic c=5f",
             "xw_dco  ibias_dco 0 cparasitic c=10f",
             "xw_cml  ibias_cml 0 cparasitic c=10f",
             "xw_conv ibias_conv 0 cparasitic c=10f"]
    if with_dividers:
        text += ["",
                 "* output buffer and feedback divider",
                 "xbuf    clk2g clk_out vdd 0 clk_buffer",
                 "cload   clk_out 0 200f",
                 "xdiv16  clk2g div_rst fb fbb tap vdd 0 tspc_div16",
                 "xw_fb   fb 0 cparasitic c=10f",
                 "xw_fbb  fbb 0 cparasitic c=10f",
                 "xw_tap  tap 0 cparasitic c=10f"]
    if preset:
        text += ["", f".ic v(tankp)={TANK_PRESET[0]} v(tankn)={TANK_PRESET[1]}"]
    return "\n".join(text), ports


def code_levels(coarse, fine, ports, vdd, amplitude=None):
    """Control levels for bank codes and, where the DCO has tail_dac, its code."""
    _, levels = fine_lines(ports)
    state = {f"c{bit}": (coarse >> bit) & 1 for bit in range(6)}
    state.update(levels(fine))
    if any(line in ports for line in AMPLITUDE_LINES):
        if amplitude is None or not 0 <= amplitude <= 63:
            raise BlockError(f"the DCO has tail_dac, and the amplitude code {amplitude!r} is not in 0 .. 63")
        state.update({line: (amplitude >> bit) & 1 for bit, line in enumerate(AMPLITUDE_LINES)})
        state.update(amp_en=1)
    state.update(dco_en=1, bias_en=1, div_rst=1)
    return {net: vdd if level else 0.0 for net, level in state.items()}


# ------------------------------------------------------------------------------
# Amplitude calibration
# ------------------------------------------------------------------------------

def amplitude_deck(coarse, fine, amplitude, folder, vdd, name, stop):
    body, ports = oscillator(with_dividers=False, preset=False)
    body += f"\n\n* tank start\nikick  tankn tankp pulse(0 {AMPLITUDE_KICK:g} 0 1p 1p 20p 1)"
    control = ["set num_threads=1", "option method=trap", "set filetype=binary"]
    for net, level in code_levels(coarse, fine, ports, vdd, amplitude).items():
        control.append(f"alter vset_{net} dc = {level:g}")
    control += [f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
                f"write {folder / name}.raw v(tankp) v(tankn)"]
    return "\n".join([f"* model bench, amplitude at coarse {coarse}, fine {fine}, tail_dac {amplitude}",
                      includes(), body, ".control", *control, ".endc", ".end", ""])


def amplitude_run(coarse, fine, amplitude, folder, vdd):
    """Tank amplitude and frequency once the tank, started from a small kick, holds its amplitude.

    A tank still growing at the end of the run gets one run twice as long;
    one still growing then is an error, never a reading.
    """
    for stop in (AMPLITUDE_STOP, 2 * AMPLITUDE_STOP):
        name = f"amplitude_{coarse}_{fine}_{amplitude}" + ("" if stop == AMPLITUDE_STOP else "_long")
        ngspice(amplitude_deck(coarse, fine, amplitude, folder, vdd, name, stop), name, folder)
        try:
            waves = raw.read(folder / f"{name}.raw")
            t = waves["time"]
            diff = waves["v(tankp)"] - waves["v(tankn)"]
            verdict = startup.judge(t, diff, 20e-12, stop, 0.0)
            frequency = edges.frequency(t, diff, 0.0, start=stop - AMPLITUDE_TAIL)
        except (ValueError, raw.RawError) as error:
            raise BlockError(f"amplitude run at tail_dac {amplitude}: {error}") from None
        if verdict.verdict != startup.UNSETTLED:
            return {"code": amplitude, "amplitude_v": verdict.final, "frequency_hz": frequency}
    raise BlockError(f"amplitude run at tail_dac {amplitude}, coarse {coarse}, fine {fine}: the tank is "
                     f"{verdict.reason} after {stop * 1e9:g} ns")


def amplitude_guess(code, found, target):
    """tail_dac code for the target amplitude, from the amplitude at code."""
    if found <= 0:
        raise BlockError(f"no tank with tail_dac {code}")
    units = (DAC_OFFSET + code) * (target / found) ** (1 / 1.15)
    return int(np.clip(round(units - DAC_OFFSET), 0, 63))


def amplitude_code(coarse, fine, folder, vdd, thresholds, start=AMPLITUDE_START):
    """tail_dac code that holds the tank inside amp_det's window at these codes, and the runs it took.

    The window is amp_det's two thresholds from its own deck, and the code
    aims at its middle, where the sequencer's walk lands.
    """
    folder = Path(folder).resolve()
    low, high = thresholds["amp_lo_v"], thresholds["amp_hi_v"]
    target = 0.5 * (low + high)
    code, runs = start, []
    for _ in range(AMPLITUDE_TRIES):
        run = amplitude_run(coarse, fine, code, folder, vdd)
        runs.append(run)
        if low < run["amplitude_v"] < high and abs(run["amplitude_v"] - target) < 0.25 * (high - low):
            return code, runs
        guess = amplitude_guess(code, run["amplitude_v"], target)
        if guess == code or any(earlier["code"] == guess for earlier in runs):
            inside = [earlier for earlier in runs if low < earlier["amplitude_v"] < high]
            if inside:
                best = min(inside, key=lambda earlier: abs(earlier["amplitude_v"] - target))
                return best["code"], runs
            guess = int(np.clip(code + (1 if run["amplitude_v"] < target else -1), 0, 63))
        code = guess
    raise BlockError(f"tail_dac found no code inside amp_det's window ({low:.3f} to {high:.3f} V) at coarse "
                     f"{coarse}, fine {fine} in {AMPLITUDE_TRIES} runs: " +
                     ", ".join(f"{run['code']}: {run['amplitude_v']:.3f} V" for run in runs))


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

def table_deck(points, folder, vdd, amplitude=None):
    body, ports = oscillator(with_dividers=False)
    control = ["set num_threads=1", "option method=trap", "set filetype=binary",
               "save v(tankp) v(tankn)"]
    for index, (coarse, fine) in enumerate(points):
        if index:
            control.append("reset")
        for net, level in code_levels(coarse, fine, ports, vdd, amplitude).items():
            control.append(f"alter vset_{net} dc = {level:g}")
        control += [f"tran {MAX_STEP:g} {TABLE_STOP:g} 0 {MAX_STEP:g}",
                    f"write {folder / f'table_{index:02d}.raw'} v(tankp) v(tankn)",
                    "destroy all"]
    return "\n".join([f"* model bench, DCO tuning table at {len(points)} codes", includes(), body,
                      ".control", *control, ".endc", ".end", ""])


def tank_frequency(path, start):
    waves = raw.read(path)
    return edges.frequency(waves["time"], waves["v(tankp)"] - waves["v(tankn)"], 0.0, start=start)


def measure_table(folder, vdd, amplitude=None):
    folder = Path(folder).resolve()
    points = COARSE_POINTS + FINE_POINTS + CHECK_POINTS
    ngspice(table_deck(points, folder, vdd, amplitude), "table", folder)
    measured = {}
    for index, point in enumerate(points):
        try:
            measured[point] = tank_frequency(folder / f"table_{index:02d}.raw", TABLE_WINDOW)
        except (ValueError, raw.RawError) as error:
            raise BlockError(f"table point {point}: {error}") from None
    return fit_table(measured)


def fit_table(measured):
    """Tank weights in 1/f^2 from the measured points, and the worst check miss in Hz."""
    for point in COARSE_POINTS + FINE_POINTS:
        if point not in measured:
            raise ParameterError(f"the tuning table lacks coarse {point[0]}, fine {point[1]}")
    for point, value in measured.items():
        if not (np.isfinite(value) and 1e9 < value < 10e9):
            raise ParameterError(f"f{point} = {value!r} Hz is not a DCO frequency")
    inverse = {point: 1 / value ** 2 for point, value in measured.items()}

    base = inverse[(0, 0)]
    binary_total = inverse[(0, 15)] - base
    first_unary = inverse[(0, 16)] - base
    lower_unary = (inverse[(0, 128)] - base - first_unary) / 7
    upper_unary = (inverse[(0, 255)] - inverse[(0, 128)] - binary_total) / 7
    tuning = Tuning(
        base=base,
        coarse_weights=[inverse[(1 << bit, 128)] - inverse[(0, 128)] for bit in range(6)],
        binary_weights=[binary_total * (1 << bit) / 15 for bit in range(4)],
        unary_weights=[first_unary] + [lower_unary] * 7 + [upper_unary] * 7,
    ).check()

    misses = [abs(tuning.frequency(*point) - measured[point]) for point in CHECK_POINTS if point in measured]
    if len(misses) != len(CHECK_POINTS):
        raise ParameterError("the tuning table lacks one of its check points")
    worst = max(misses)
    if worst > TABLE_LIMIT_HZ:
        raise ParameterError(f"the table misses a check point by {worst / 1e6:.1f} MHz, so the bank "
                             f"is not a sum of its lines")
    return tuning, worst, measured


# ------------------------------------------------------------------------------
# Divider delays
# ------------------------------------------------------------------------------

def divider_deck(coarse, fine, folder, vdd, amplitude=None):
    body, ports = oscillator(with_dividers=True)
    release = f"pwl(0 {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 30e-12:g} 0)"
    control = ["set num_threads=1", "option method=trap", "set filetype=binary",
               "save v(tankp) v(tankn) v(fb) v(tap) v(div_rst)"]
    for net, level in code_levels(coarse, fine, ports, vdd, amplitude).items():
        if net != "div_rst":
            control.append(f"alter vset_{net} dc = {level:g}")
    control += [f"tran {MAX_STEP:g} {DIVIDER_STOP:g} 0 {MAX_STEP:g}",
                f"write {folder / 'divider.raw'} v(tankp) v(tankn) v(fb) v(tap) v(div_rst)"]
    body = body.replace("vset_div_rst  div_rst_logic  0  dc 0", f"vset_div_rst  div_rst_logic  0  {release}")
    return "\n".join([f"* model bench, divider delays at coarse {coarse}, fine {fine}", includes(), body,
                      ".control", *control, ".endc", ".end", ""])


def count_and_delay(tank_rises, release, edge):
    """Tank rises from release to the one before edge, and the time from that rise to edge."""
    counted = tank_rises[(tank_rises > release) & (tank_rises < edge)]
    if len(counted) == 0:
        raise BlockError("no tank rise between the divider release and its first edge")
    return len(counted), float(edge - counted[-1])


def measure_dividers(coarse, fine, folder, vdd, amplitude=None):
    folder = Path(folder).resolve()
    ngspice(divider_deck(coarse, fine, folder, vdd, amplitude), "divider", folder)
    try:
        waves = raw.read(folder / "divider.raw")
        t = waves["time"]
        tank = edges.crossings(t, waves["v(tankp)"] - waves["v(tankn)"], 0.0, "rise")
        release = edges.crossings(t, waves["v(div_rst)"], vdd / 2, "fall")[0]
        fb = edges.crossings(t, waves["v(fb)"], vdd / 2, "rise")
        tap = edges.crossings(t, waves["v(tap)"], vdd / 2, "both")
    except (ValueError, raw.RawError) as error:
        raise BlockError(f"divider run: {error}") from None
    fb, tap = fb[fb > release], tap[tap > release]
    if len(fb) < 2 or len(tap) < 4:
        raise BlockError(f"divider run: {len(fb)} fb rises and {len(tap)} tap edges after the release")

    fb_count, fb_delay = count_and_delay(tank, release, fb[0])
    tap_count, tap_delay = count_and_delay(tank, release, tap[0])

    # Later edges must follow every 32 (fb) and 8 (tap) tank cycles. The spacing
    # is judged in time, because a delay near a whole tank period puts an edge
    # on either side of a tank rise.
    period = float(np.mean(np.diff(tank[tank > release])))
    for name, times, step in (("fb", fb[:2], 32), ("tap", tap[:4], 8)):
        spacing = np.diff(times) / period
        if np.any(np.abs(spacing - step) > 0.5):
            raise BlockError(f"divider run: {name} edges come {np.round(spacing, 2).tolist()} tank cycles "
                             f"apart, not every {step}")
    return {"fb_count": fb_count, "fb_delay_s": fb_delay, "tap_count": tap_count, "tap_delay_s": tap_delay,
            "release_s": float(release)}


# ------------------------------------------------------------------------------
# Local fine step and its settling
# ------------------------------------------------------------------------------

def fine_step_deck(coarse, fine, folder, vdd, amplitude=None):
    body, ports = oscillator(with_dividers=False)
    before = code_levels(coarse, fine - STEP_CODES // 2, ports, vdd, amplitude)
    after = code_levels(coarse, fine + STEP_CODES // 2, ports, vdd, amplitude)
    control = ["set num_threads=1", "option method=trap", "set filetype=binary", "save v(tankp) v(tankn)"]
    for run, name in enumerate(("fine_held", "fine_step")):
        if run:
            control.append("reset")
        for net, level in before.items():
            final = after[net] if run and net != "div_rst" else level
            control.append(f"alter @vset_{net}[pulse] = [ {level:g} {final:g} {STEP_AT:g} {STEP_EDGE:g} "
                           f"{STEP_EDGE:g} 1 2 ]")
        control += [f"tran {MAX_STEP:g} {STEP_STOP:g} 0 {MAX_STEP:g}",
                    f"write {folder / name}.raw v(tankp) v(tankn)", "destroy all"]
    lines = [line.replace("0  dc 0", f"0  pulse(0 0 {STEP_AT:g} {STEP_EDGE:g} {STEP_EDGE:g} 1 2)")
             if line.startswith("vset_") else line
             for line in body.splitlines()]
    return "\n".join([f"* model bench, fine step of {STEP_CODES} codes about coarse {coarse}, fine {fine}",
                      includes(), *lines, ".control", *control, ".endc", ".end", ""])


def settling_fit(times, delays):
    """Dead time, and amplitude and time constant of d0 + d1 (1 - exp(-t / tau)) fitted to delays (s) at times."""
    best = None
    for settle in np.geomspace(0.2e-9, 40e-9, 400):
        basis = np.column_stack([np.ones_like(times), 1 - np.exp(-times / settle)])
        (dead, amplitude), *_ = np.linalg.lstsq(basis, delays, rcond=None)
        miss = float(np.sum((delays - basis @ (dead, amplitude)) ** 2))
        if best is None or miss < best[0]:
            best = (miss, float(dead), float(amplitude), float(settle))
    return best[1:]


def measure_fine_step(coarse, fine, folder, vdd, amplitude=None):
    """Local fine step at the codes with the real loads, and how late the tank follows a step.

    Each tank rise after the step is compared with the rise of a tank that
    took the whole step at the middle of the code edge. The lag, as a delay of
    that step, is fitted as a dead time (the driver and the bank) plus a part
    that follows the gate bias with its own time constant.
    """
    folder = Path(folder).resolve()
    if not STEP_CODES // 2 <= fine <= 255 - STEP_CODES // 2:
        raise BlockError(f"fine {fine} leaves no room for a step of {STEP_CODES} codes about it")
    ngspice(fine_step_deck(coarse, fine, folder, vdd, amplitude), "fine_step", folder)
    rises = {}
    for name in ("fine_held", "fine_step"):
        try:
            waves = raw.read(folder / f"{name}.raw")
            rises[name] = edges.crossings(waves["time"], waves["v(tankp)"] - waves["v(tankn)"], 0.0, "rise")
        except (ValueError, raw.RawError) as error:
            raise BlockError(f"fine step run, {name}: {error}") from None
    held = rises["fine_held"]
    stepped = rises["fine_step"][rises["fine_step"] <= held[-1]]

    # held phase at each stepped rise, both counted from the last rise before the step
    switch = STEP_AT + 0.5 * STEP_EDGE
    origin = [np.searchsorted(run, switch) - 1 for run in (held, stepped)]
    if min(origin) < 0:
        raise BlockError("fine step run: no tank rise before the step")
    held_cycles = np.interp(stepped, held, np.arange(len(held)) - origin[0])
    lost = held_cycles - (np.arange(len(stepped)) - origin[1])
    final = stepped >= STEP_STOP - STEP_FINAL
    after = (stepped > switch + STEP_SKIP) & ~final
    if np.count_nonzero(final) < 3 or np.count_nonzero(after) < 20:
        raise BlockError("fine step run: too few tank rises after the step")
    rate, _ = np.polyfit(stepped[final], lost[final], 1)
    if rate <= 0:
        raise BlockError(f"the fine bank does not lower the frequency at coarse {coarse}, fine {fine}")

    # Without any lag the lost phase would grow as rate (t - switch).
    delays = (stepped[after] - switch) - lost[after] / rate
    dead, amplitude, settle = settling_fit(stepped[after] - switch, delays)
    ending = held[held >= STEP_STOP - STEP_FINAL]
    frequency = (len(ending) - 1) / (ending[-1] - ending[0])
    return {"fine_step_hz": rate / STEP_CODES, "dead_s": dead, "settle_share": amplitude / settle,
            "settle_s": settle, "frequency_hz": frequency}


def localised(tuning, coarse, fine, step):
    """The tuning table with its fine lines scaled to a local step (Hz) at the codes, the frequency there kept."""
    base, _, binary, unary = tuning.arrays()
    span = STEP_CODES // 2
    table_step = (tuning.frequency(coarse, fine - span) - tuning.frequency(coarse, fine + span)) / STEP_CODES
    ratio = step / table_step
    held = sum(binary[bit] for bit in range(4) if (fine >> bit) & 1) + sum(unary[:fine >> 4])
    scaled = Tuning(base=tuning.base - (ratio - 1) * held,
                    coarse_weights=list(tuning.coarse_weights),
                    binary_weights=[weight * ratio for weight in tuning.binary_weights],
                    unary_weights=[weight * ratio for weight in tuning.unary_weights],
                    bank_scale=tuning.bank_scale)
    return scaled.check(), ratio


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def ramp_deck_text():
    """The hysteresis bench deck, with the corner's header and netlist after its title."""
    if not RAMP_DECK.is_file():
        raise BlockError(f"missing {RAMP_DECK}, the detector ramp deck")
    title, _, rest = RAMP_DECK.read_text().partition("\n")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    head = [f'.include "{setting("SIGNOFF_HEADER")}"', f'.include "{setting("SIGNOFF_NETLIST")}"',
            f'.include "{kit}"']
    return "\n".join([title, *head, rest])


# The hysteresis deck stops its run once a ref edge is decided, and its first
# stop repeats the operating point's stale Newton message. Its own failures
# print lines that begin with error, and its figures are then missing.
RAMP_DECK_PAUSES = ("doAnalyses: pause requested", "doAnalyses: Too many iterations without convergence")


def printed_figures(text, names, deck):
    """{name: value} of figures that a deck prints once each as name = value."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"the {deck} deck printed {name} {len(found)} times, expected once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BlockError(f"the {deck} deck printed {name} = {found[0]}, not a number") from None
    return figures


def measure_detector(folder):
    text = ngspice(ramp_deck_text(), "bbpd_ramp", folder, expected=RAMP_DECK_PAUSES)
    figures = printed_figures(text, RAMP_FIGURES, "ramp")
    if abs(figures["flip_up_ps"] - figures["flip_down_ps"] - figures["hysteresis_ps"]) > 0.05 or \
            abs(0.5 * (figures["flip_up_ps"] + figures["flip_down_ps"]) - figures["offset_ps"]) > 0.05:
        raise BlockError(f"the ramp deck's figures do not agree with each other: {figures}")
    return figures


def measure_amp_det(folder):
    """amp_det's two thresholds (V of single-ended amplitude) from its own bench deck."""
    if not AMP_DECK.is_file():
        raise BlockError(f"missing {AMP_DECK}, the amp_det deck")
    title, _, rest = AMP_DECK.read_text().partition("\n")
    head = [f'.include "{setting("SIGNOFF_HEADER")}"', f'.include "{setting("SIGNOFF_NETLIST")}"']
    text = ngspice("\n".join([title, *head, rest]), "amp_det", folder)
    return printed_figures(text, ("amp_lo_v", "amp_hi_v"), "amp_det")


def amplitude_levels(band, code, other):
    """The plant's amplitude at DAC code 32 and 4.0 GHz, its step a code and its power of frequency.

    A = (A_mid + step (code - 32)) (f / 4.0 GHz)^power, fitted to the band's
    runs at two or more codes and to one run at another frequency at the
    band's code. The DCO's push a code is left at its stated value: over the
    two ns that a run leaves for it, the frequency is not resolved to the few
    kHz that one code moves it.
    """
    low, high = min(band, key=lambda run: run["code"]), max(band, key=lambda run: run["code"])
    if high["code"] == low["code"]:
        raise BlockError(f"the band's amplitude runs hold only tail_dac code {low['code']}, two are needed")
    at_code = [run for run in band if run["code"] == code]
    if not at_code:
        raise BlockError(f"no band run at tail_dac code {code}")
    centre = at_code[-1]
    ratio = other["frequency_hz"] / centre["frequency_hz"]
    if abs(math.log(ratio)) < 0.5 * math.log(1 + NEAR_SHARE):
        raise BlockError(f"the amplitude runs at {other['frequency_hz'] / 1e9:.4f} and "
                         f"{centre['frequency_hz'] / 1e9:.4f} GHz are too close to give a power of frequency")
    power = math.log(other["amplitude_v"] / centre["amplitude_v"]) / math.log(ratio)
    step = (high["amplitude_v"] - low["amplitude_v"]) / (high["code"] - low["code"])
    scale = (F_CENTRE / centre["frequency_hz"]) ** power
    return {"amp_mid_v": (centre["amplitude_v"] - step * (code - DAC_MID)) * scale,
            "amp_step_v": step * scale, "amp_power": power}


def amplitude_against_frequency(coarse, fine, code, runs, folder, vdd):
    """The band's runs with a second code for the step, and the run at another frequency for the power."""
    runs = list(runs)
    if len({run["code"] for run in runs}) < 2:
        other = code + STEP_SPAN if code + STEP_SPAN <= 63 else code - STEP_SPAN
        runs.append(amplitude_run(coarse, fine, other, folder, vdd))
    band = [run for run in runs if run["code"] == code][-1]
    walk = amplitude_run(*WALK_CODES, code, folder, vdd)
    walk["codes"] = WALK_CODES
    if abs(walk["frequency_hz"] / band["frequency_hz"] - 1) >= NEAR_SHARE:
        return runs, walk, walk
    top = amplitude_run(*TOP_CODES, code, folder, vdd)
    top["codes"] = TOP_CODES
    return runs, walk, top


# ------------------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------------------

def measure(folder, target=4.0e9):
    """Every model parameter from block runs at the corner in SIGNOFF_HEADER."""
    folder = Path(folder)
    vdd = float(setting("SIGNOFF_VDD"))
    # The logic's delay is the SDC's bank code budget at the corner
    # (flow/constraint.sdc, which the routed logic is held to), read first so
    # that a missing or garbled budget stops the bench before any block run.
    bank_due = budget.bank_due_s(setting("SIGNOFF_CORNER"))

    # The table runs at tail_dac's mid code, where the sequencer starts: its
    # push, about 5 kHz a code, moves the table by far less than the table's
    # own miss. tail_dac is then set at the operating codes for amp_det's
    # window, as the sequencer's trim leaves it.
    thresholds = measure_amp_det(folder)
    table, table_miss, measured = measure_table(folder, vdd, AMPLITUDE_START)
    coarse = table.nearest_coarse(target)
    levels = np.array([table.frequency(coarse, code) for code in range(256)])
    fine = int(np.clip(np.argmin(np.abs(levels - target)), STEP_CODES // 2, 255 - STEP_CODES // 2))
    amplitude, trim_runs = amplitude_code(coarse, fine, folder, vdd, thresholds)
    dividers = measure_dividers(coarse, 128, folder, vdd, amplitude)

    # local step and settling at the fine code that the table gives for the target
    response = measure_fine_step(coarse, fine, folder, vdd, amplitude)
    tuning, ratio = localised(table, coarse, fine, response["fine_step_hz"])
    response.update(coarse=coarse, fine=fine, table_ratio=ratio)

    trim_runs, walk_run, other_run = amplitude_against_frequency(coarse, fine, amplitude, trim_runs, folder, vdd)
    levels = amplitude_levels(trim_runs, amplitude, other_run)

    detector = measure_detector(folder)
    detector["deck"] = "hysteresis bench deck, fb at the fb-fbb crossing, ref at its pin behind the loop's driver and loads"

    # The codes reach the tank the SDC's bank code budget and the bank's own dead time after the ref edge.
    response["bank_due_s"] = bank_due

    # Hysteresis below zero means the flips crossed, which the model reads as none.
    parameters = Parameters(
        tuning=tuning,
        fb_count=dividers["fb_count"], fb_delay_s=dividers["fb_delay_s"],
        tap_count=dividers["tap_count"], tap_delay_s=dividers["tap_delay_s"],
        offset_s=detector["offset_ps"] * 1e-12,
        hysteresis_s=max(detector["hysteresis_ps"], 0.0) * 1e-12,
        metastable_s=0.0,
        ref_jitter_s=REF_JITTER,
        logic_delay_s=bank_due + response["dead_s"],
        dco_start_s=DCO_START,
        fine_settle_share=response["settle_share"],
        fine_settle_s=response["settle_s"],
        amp_low_v=thresholds["amp_lo_v"], amp_high_v=thresholds["amp_hi_v"], **levels,
        source={"corner": setting("SIGNOFF_CORNER"), "table_miss_hz": table_miss,
                "measured": {f"{c},{f}": value for (c, f), value in measured.items()},
                "detector": detector, "fine_step": response,
                "amplitude": {"code": amplitude, "thresholds": thresholds, "runs": trim_runs,
                              "walk": walk_run, "other": other_run}},
    ).check()
    return parameters
