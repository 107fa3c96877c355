#!/usr/bin/env python3
# ==============================================================================
# delay.py    SG13G2 inverter delay and slew versus load
# ==============================================================================

import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit import fail, kit_paths, run_ngspice, write_spiceinit

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

WN_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
P_TO_N = 2.0
LENGTH_UM = 0.13
LOADS_FF = (5, 10, 20, 50, 100, 200)
MAX_NGSPICE = 2

INPUT_EDGE_PS = 40
HALF_PERIOD_NS = 4.0
STOP_NS = 12.0
MAX_STEP_PS = 1

# name, MOS section, temperature (C), vdd (V)
CORNERS = [
    ("tt",   "mos_tt", 27,  1.20),
    ("slow", "mos_ss", 125, 1.14),
    ("fast", "mos_ff", -40, 1.26),
]

# ------------------------------------------------------------------------------
# Deck per corner
# ------------------------------------------------------------------------------


def mos(name, d, g, s, b, device, w):
    return (f"{name} {d} {g} {s} {b} {device} w={w:g}u l={LENGTH_UM}u ng=1 "
            f"ad={w * 0.34:.4g}p as={w * 0.34:.4g}p pd={2 * (w + 0.34):.4g}u ps={2 * (w + 0.34):.4g}u")


def inverter(tag, node_in, node_out, wn):
    wp = P_TO_N * wn
    return [mos(f"xn{tag}", node_out, node_in, "0", "0", "sg13_lv_nmos", wn),
            mos(f"xp{tag}", node_out, node_in, "vdd", "vdd", "sg13_lv_pmos", wp)]


def corner_deck(models, corner):
    name, section, temperature, vdd = corner
    edge = INPUT_EDGE_PS * 1e-12
    half = HALF_PERIOD_NS * 1e-9
    lines = [f"inverter delay sweep at {name}",
             f".lib {models / 'cornerMOSlv.lib'} {section}",
             f".temp {temperature}",
             f"vsupply vdd 0 {vdd}",
             f"vin src 0 pwl(0 0 {half:g} 0 {half + edge:g} {vdd} {2 * half:g} {vdd} {2 * half + edge:g} 0)"]

    # Every DUT is driven by its own equal-size stage so its input edge is realistic.
    outputs = []
    for i, wn in enumerate(WN_UM):
        for j, load in enumerate(LOADS_FF):
            tag = f"{i}_{j}"
            lines += inverter(f"pre{tag}", "src", f"in{tag}", wn)
            lines += inverter(f"dut{tag}", f"in{tag}", f"out{tag}", wn)
            lines.append(f"cload{tag} out{tag} 0 {load}f")
            outputs += [f"v(in{tag})", f"v(out{tag})"]

    lines += [".control",
              "save " + " ".join(outputs),
              f"tran {MAX_STEP_PS}p {STOP_NS}n 0 {MAX_STEP_PS}p",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(outputs),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edge measurements
# ------------------------------------------------------------------------------


def crossing(t, v, level, rising, after):
    mask = t >= after
    t, v = t[mask], v[mask]
    above = v > level
    hits = np.nonzero(above[1:] != above[:-1])[0]
    for k in hits:
        if above[k + 1] == rising:
            return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    raise ValueError("no crossing")


def measure(t, v_in, v_out, vdd):
    half = HALF_PERIOD_NS * 1e-9
    mid = vdd / 2
    # Input edge 1 is the rising src edge, so in falls and out rises; edge 2 is the reverse.
    t_in_fall = crossing(t, v_in, mid, False, half)
    t_out_rise = crossing(t, v_out, mid, True, half)
    rise_20 = crossing(t, v_out, 0.2 * vdd, True, half)
    rise_80 = crossing(t, v_out, 0.8 * vdd, True, half)
    t_in_rise = crossing(t, v_in, mid, True, 2 * half)
    t_out_fall = crossing(t, v_out, mid, False, 2 * half)
    fall_80 = crossing(t, v_out, 0.8 * vdd, False, 2 * half)
    fall_20 = crossing(t, v_out, 0.2 * vdd, False, 2 * half)
    return (t_out_fall - t_in_rise, t_out_rise - t_in_fall, rise_80 - rise_20, fall_20 - fall_80)


def sweep_corner(models, osdi, corner, workdir):
    name, _, temperature, vdd = corner
    folder = workdir / name
    folder.mkdir()
    write_spiceinit(folder, [osdi / "psp103.osdi"], digits=10)
    (folder / "delay.sp").write_text(corner_deck(models, corner))
    run_ngspice(folder, "delay.sp")

    waves = folder / "waves.txt"
    if not waves.is_file():
        fail(f"ngspice wrote no waveform file at corner {name}")
    with open(waves) as handle:
        names = [n.lower() for n in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data[-1, 0] < STOP_NS * 1e-9 * 0.99:
        fail(f"waveform file at corner {name} is short or garbled")
    column = {n: data[:, k] for k, n in enumerate(names)}
    t = data[:, 0]

    out = [f"# inverter sg13_lv l = {LENGTH_UM} um  Wp = {P_TO_N:g} Wn  corner {name}  "
           f"{temperature} C  vdd {vdd} V  input from an equal-size stage",
           f"# {'Wn_um':>6} {'Cload_fF':>9} {'tpd_ps':>8} {'tphl_ps':>8} {'tplh_ps':>8} "
           f"{'rise_ps':>8} {'fall_ps':>8}"]
    for i, wn in enumerate(WN_UM):
        for j, load in enumerate(LOADS_FF):
            tag = f"{i}_{j}"
            try:
                tphl, tplh, rise, fall = measure(t, column[f"v(in{tag})"], column[f"v(out{tag})"], vdd)
            except (KeyError, ValueError) as error:
                fail(f"corner {name} Wn {wn} load {load} fF: {error}")
            values = np.array([(tphl + tplh) / 2, tphl, tplh, rise, fall]) * 1e12
            out.append(f"  {wn:6.2f} {load:9d} " + " ".join(f"{x:8.1f}" for x in values))
    return name, "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 sizing/delay.py OUTDIR")
    outdir = Path(sys.argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    models, osdi = kit_paths("models/cornerMOSlv.lib", "osdi/psp103.osdi")

    with tempfile.TemporaryDirectory(prefix="delay_") as scratch:
        with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
            results = list(pool.map(lambda c: sweep_corner(models, osdi, c, Path(scratch)), CORNERS))

    for name, text in results:
        path = outdir / f"delay_inv_{name}.txt"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
