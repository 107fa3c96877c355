#!/usr/bin/env python3
# ==============================================================================
# tank_spectrum.py    Tank spectrum with and without the RC base network
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import dco  # noqa: E402
from measure import edges, raw, spectrum  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# 4.0 GHz codes and tail_dac code of the dco bench at tt (signoff sim on 5f74f0c)
COARSE         = 23
FINE           = 103
AMPLITUDE_CODE = 21

# 125 steps a cycle at 4.0 GHz. The interpolation onto the FFT grid then
# adds harmonics near -100 dBc, and the bench prints that floor.
MAX_STEP = 2e-12

# A 40 fC kick leaves under a tenth of the tank's own amplitude in the first
# cycle. The tank must grow from it by at least START_GROWTH, so that a tank
# that only rings down from the kick is never read.
KICK_AMPS    = 2e-3
KICK_WIDTH   = 20e-12
START_GROWTH = 3

STOP        = 40e-9
WINDOW      = (32e-9, 40e-9)
DRIFT_LIMIT = 0.1           # % a ns, per-cycle amplitude over WINDOW
HARMONICS   = 9
SHOWN       = range(2, 6)

CORES = {"rc": ("dco", None),
         "direct": ("dco_direct", ROOT / "benches/spectrum/dco_core_direct.spice")}


def fail(message):
    print(f"tank_spectrum.py: error: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def harmonic_levels(t, v, fundamental_hz, harmonics=HARMONICS):
    """Magnitudes of harmonics 1..harmonics over the last whole periods, by FFT."""
    t, v = edges.check_waveform(t, v)
    if not fundamental_hz > 0:
        raise ValueError(f"fundamental {fundamental_hz} Hz, must be positive")
    period = 1.0 / fundamental_hz
    periods = int(np.floor((t[-1] - t[0]) / period + 1e-9))
    if periods < 4:
        raise ValueError(f"waveform spans {periods} periods of {fundamental_hz:.6g} Hz, at least 4 are needed")
    per_period = max(64, 4 * harmonics, -(-len(t) // periods))
    grid = t[-1] - periods * period + np.arange(periods * per_period) * (period / per_period)
    magnitude = 2 * np.abs(np.fft.rfft(np.interp(grid, t, v))) / len(grid)
    levels = magnitude[periods * np.arange(1, harmonics + 1)]
    if levels[0] <= 1e-9 * np.max(magnitude):
        raise ValueError(f"no component at {fundamental_hz:.6g} Hz")
    return levels


def cycle_amplitudes(t, diff):
    """Centre time and single-ended amplitude (quarter of the differential
    peak-to-peak) of every whole cycle between rising zero crossings."""
    rises = edges.crossings(t, diff, 0.0, "rise")
    centres, values = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        keep = (t >= start) & (t <= stop)
        if np.count_nonzero(keep) < 8:
            raise ValueError(f"too few samples in the cycle at {start:g} s")
        centres.append(0.5 * (start + stop))
        values.append(0.25 * float(np.max(diff[keep]) - np.min(diff[keep])))
    return np.array(centres), np.array(values)


def drift(centres, values, start, stop):
    """Slope of the per-cycle amplitude over start..stop, in % of its mean a ns."""
    keep = (centres >= start) & (centres <= stop)
    if np.count_nonzero(keep) < 8:
        raise ValueError(f"{np.count_nonzero(keep)} cycles between {start:g} and {stop:g} s, at least 8 are needed")
    slope = np.polyfit(centres[keep], values[keep], 1)[0]
    return 100.0 * slope * 1e-9 / float(np.mean(values[keep]))


def decibels(ratio):
    return 20.0 * np.log10(np.maximum(ratio, 1e-12))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def direct_parent(core_file):
    """The dco parent of analog/dco.spice, renamed, around dco_core_direct."""
    text = (ROOT / "analog/dco.spice").read_text()
    text, subckt = re.subn(r"(?im)^\.subckt\s+dco\b", ".subckt dco_direct", text)
    text, ends = re.subn(r"(?im)^\.ends\s+dco\b", ".ends dco_direct", text)
    text, cores = re.subn(r"(?i)\bdco_core\b", "dco_core_direct", text)
    if (subckt, ends, cores) != (1, 1, 1):
        fail(f"analog/dco.spice has {subckt} .subckt dco, {ends} .ends dco and {cores} dco_core, one each expected")
    if not core_file.is_file():
        fail(f"missing {core_file}")
    return f".include {core_file}\n{text}"


def deck(name, values, kit_cells, folder):
    top, core_file = CORES[name]
    levels = dco.bits(COARSE, 6) + dco.fine_levels(FINE)
    vdd = values["vdd"]
    divider, ports = dco.DIVIDER
    lines = [
        f"* tank spectrum bench, {top} at coarse {COARSE} and fine {FINE}",
        f".include {values['SIGNOFF_HEADER']}",
        f".include {values['SIGNOFF_NETLIST']}",
        *([f".include {kit_cells}"] if kit_cells else []),
        f".include {ROOT / 'analog/coil.spice'}",
        f".include {ROOT / 'analog/dco.spice'}",
        *([direct_parent(core_file)] if core_file else []),
        "",
        "* supplies, bias and enable",
        "vdda   vdda  0  {vdda}",
        "vdd    vdd   0  {vdd}",
        "ven    enin  0  {vdd}",
        f"ren    enin  en  {dco.INPUT_OHMS}",
        "xbias  en ibias ibias_cml ibias_conv vdda vdd 0 bias_gen",
        "",
        "* bank inputs through a source resistance",
    ]
    for line, level in zip([f"c{k}" for k in range(6)] + dco.FINE_LINES, levels):
        lines.append(f"v{line:<6} in{line:<5} 0  dc {vdd if level else 0}")
        lines.append(f"r{line:<6} in{line:<5} {line:<5} {dco.INPUT_OHMS}")
    lines += ["", f"* tail_dac at {AMPLITUDE_CODE}, the dco bench's calibrated code at tt, and amp_det's clock"]
    for line, level in zip(dco.AMP_LINES, dco.bits(AMPLITUDE_CODE, 6)):
        lines.append(f"v{line:<6} {line:<6} 0  dc {vdd if level else 0}")
    lines += [f"vclk   clk    0  pulse(0 {vdd} {dco.FIRST_EDGE:g} {dco.EDGE:g} {dco.EDGE:g} "
              f"{dco.REF_PERIOD / 2 - dco.EDGE:g} {dco.REF_PERIOD:g})",
              "cahi   amp_hi 0  2f",
              "calo   amp_lo 0  2f"]
    lines += [
        "",
        "xdco " + " ".join(dco.PORT_NETS.get(port, port) for port in dco.CALIBRATED_PORTS) + f" {top}",
        f"{divider} " + " ".join(net or "0" for net in ports.values()) + " cml_div2",
        "",
        "* small kick from the operating point",
        f"ikick  tankn tankp pulse(0 {KICK_AMPS:g} 0 1p 1p {KICK_WIDTH:g} 1)",
        ".option method=trap",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(tankp) v(tankn) i(vdda)",
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        f"write {folder / f'{name}.raw'} v(tankp) v(tankn) i(vdda)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(name, values, kit_cells, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, values, kit_cells, folder))
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace").lower()
    for marker in ("simulation(s) aborted", "timestep too small", "fatal error", "no such vector"):
        if marker in log_text:
            fail(f"ngspice reported '{marker}' for the {name} core, see {log_path}")
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} for the {name} core, see {log_path}")
    try:
        return raw.read(folder / f"{name}.raw")
    except raw.RawError as error:
        fail(str(error))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(data, name):
    for key in ("time", "v(tankp)", "v(tankn)", "i(vdda)"):
        if key not in data:
            fail(f"the {name} run lacks {key}")
    t = data["time"]
    diff = data["v(tankp)"] - data["v(tankn)"]
    keep = (t >= WINDOW[0]) & (t <= WINDOW[1])
    try:
        frequency = edges.frequency(t, diff, 0.0, *WINDOW)
        centres, amplitudes = cycle_amplitudes(t, diff)
        slope = drift(centres, amplitudes, *WINDOW)
        levels = harmonic_levels(t[keep], diff[keep], frequency)
        thd = spectrum.thd(t[keep], diff[keep], frequency, HARMONICS)

        # the interpolation floor: a pure sine on the same time points
        sine = np.sin(2 * np.pi * frequency * t[keep])
        floor = harmonic_levels(t[keep], sine, frequency)
    except ValueError as error:
        fail(f"{name} core: {error}")
    if abs(slope) > DRIFT_LIMIT:
        fail(f"{name} core: the amplitude still moves {slope:+.3f} % a ns over "
             f"{WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, against {DRIFT_LIMIT} % a ns")
    in_window = (centres >= WINDOW[0]) & (centres <= WINDOW[1])
    amplitude = float(np.mean(amplitudes[in_window]))
    if amplitude < START_GROWTH * amplitudes[0]:
        fail(f"{name} core: the tank went from {amplitudes[0]:.4f} V in its first cycle to {amplitude:.4f} V, "
             f"so it did not start from the kick")
    return {
        "ghz": frequency / 1e9,
        "amplitude_v": amplitude,
        "start_amplitude_v": float(amplitudes[0]),
        "drift_pct_ns": slope,
        "supply_ma": -1e3 * float(np.mean(data["i(vdda)"][keep])),
        "thd_pct": thd,
        "levels": levels,
        "floor_dbc": float(np.max(decibels(floor[1:] / floor[0]))),
    }


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            fail(f"{name} is not set, run this bench through signoff (make spectrum)")
    values, folder = dco.environment()
    header_text = Path(values["SIGNOFF_HEADER"]).read_text()
    values["vdd"] = dco.header_value(header_text, "vdd")
    kit_cells = dco.kit_cells_include(Path(values["SIGNOFF_NETLIST"]).read_text().lower())

    results = {name: figures(simulate(name, values, kit_cells, folder), name) for name in CORES}

    table = folder / "spectrum.txt"
    with open(table, "w") as out:
        out.write(f"# tank spectrum bench, corner {values['SIGNOFF_CORNER']}, coarse {COARSE}, fine {FINE}, "
                  f"window {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns\n")
        for name, result in results.items():
            for key in ("ghz", "amplitude_v", "supply_ma", "thd_pct", "floor_dbc"):
                out.write(f"# {name}_{key} = {result[key]:.6g}\n")
        out.write("# harmonic  " + "  ".join(f"{name}_dbc" for name in results) + "\n")
        for k in range(2, HARMONICS + 1):
            out.write(f"{k} " + " ".join(f"{decibels(r['levels'][k - 1] / r['levels'][0]):.3f}"
                                         for r in results.values()) + "\n")

    print(f"* corner {values['SIGNOFF_CORNER']}, coarse {COARSE}, fine {FINE}, trap with "
          f"{MAX_STEP * 1e12:g} ps maximum step, kick {KICK_AMPS * KICK_WIDTH * 1e15:g} fC")
    print(f"* FFT of tankp - tankn over the whole periods of {WINDOW[0] * 1e9:g} to {WINDOW[1] * 1e9:g} ns, "
          f"THD of harmonics 2 to {HARMONICS}")
    print("* rc is dco_core, direct is benches/spectrum/dco_core_direct.spice")
    gap = 100 * (results["direct"]["amplitude_v"] / results["rc"]["amplitude_v"] - 1)
    print(f"* compared at equal current, bias_gen's reference into the same tail mirror; "
          f"the direct core's amplitude differs from the rc core's by {gap:+.1f}%")
    for name, result in results.items():
        print(f"* {name}: amplitude {result['start_amplitude_v']:.4f} V in the first cycle after the kick, "
              f"interpolation floor {result['floor_dbc']:.1f} dBc")
    for name, result in results.items():
        shown = [("ghz", result["ghz"]), ("amplitude_v", result["amplitude_v"]),
                 ("drift_pct_ns", result["drift_pct_ns"]), ("supply_ma", result["supply_ma"]),
                 ("thd_pct", result["thd_pct"])]
        shown += [(f"hd{k}_dbc", float(decibels(result["levels"][k - 1] / result["levels"][0]))) for k in SHOWN]
        for key, number in shown:
            if not np.isfinite(number):
                fail(f"{name}_{key} could not be measured")
            print(f"{name}_{key} = {number:.6g}")


if __name__ == "__main__":
    main()
