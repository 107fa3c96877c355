#!/usr/bin/env python3
# ==============================================================================
# npn.py    npn13G2 ic, gm, ft and V_BE tables
# ==============================================================================

import sys
import tempfile
from pathlib import Path

import numpy as np

from kit import fail, kit_paths, run_ngspice, write_spiceinit

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

SIZES = (1, 2, 4, 8)
VCE = 1.0
VBE_START = 0.70
VBE_STOP = 1.00
VBE_STEP = 0.01
FT_PROBE_HZ = 5e9
TEMPERATURES = (27, -40, 125)

# collector currents (mA per Nx) at which V_BE is tabulated
IC_POINTS_MA = (0.1, 0.25, 0.5, 1.0, 1.5, 2.0, 2.5)

HBT_LIB = ("cornerHBT.lib", "hbt_typ")

# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------


def read_columns(path, count):
    if not path.is_file():
        fail(f"ngspice wrote no file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 5 or data.shape[1] < count:
        fail(f"sweep file {path} is short or garbled")
    return data


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def header(models, title, temperature):
    return [title,
            f".lib {models / HBT_LIB[0]} {HBT_LIB[1]}",
            f".temp {temperature}",
            f"vc c 0 {VCE}",
            "vb b 0 0.8"]


def dc_deck(models, temperature):
    lines = header(models, f"npn13G2 dc sweep at {temperature} C", temperature)
    for nx in SIZES:
        lines.append(f"vm{nx} c c{nx} 0")
        lines.append(f"xq{nx} c{nx} b 0 0 npn13G2 Nx={nx}")
    lines += [".control",
              f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP / 5}",
              "set wr_singlescale",
              "wrdata dc.txt " + " ".join(f"i(vm{nx})" for nx in SIZES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(models):
    # One ac point per bias; ft = f x |h21| holds where h21 rolls off at 20 dB/dec.
    lines = header(models, "npn13G2 ft sweep at 27 C", 27)
    lines[-1] = "vb b 0 0.8 ac 1"
    for nx in SIZES:
        lines.append(f"vm{nx} c c{nx} 0")
        lines.append(f"vi{nx} b b{nx} 0")
        lines.append(f"xq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}")
    lines += [".control",
              "set wr_singlescale",
              f"let vbe = {VBE_START}",
              "while vbe < " + f"{VBE_STOP + VBE_STEP / 2}",
              "  alter vb dc = vbe"]
    lines.append(f"  ac lin 1 {FT_PROBE_HZ:g} {FT_PROBE_HZ:g}")
    for nx in SIZES:
        lines.append(f"  let h21_{nx} = mag(i(vm{nx}) / i(vi{nx}))")
    lines.append("  echo $&vbe " + " ".join(f"$&h21_{nx}" for nx in SIZES) + " >> ac.txt")
    lines += [f"  let vbe = vbe + {VBE_STEP}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def ft_table(data, dc):
    out = [f"# npn13G2  vce = {VCE} V  tt 27 C  ft from |h21| at {FT_PROBE_HZ / 1e9:g} GHz",
           f"# {'Nx':>3} {'vbe_V':>7} {'ic_mA':>9} {'gm_mS':>9} {'ft_GHz':>8}"]
    vbe = data[:, 0]
    dc_vbe, dc_currents = dc
    for k, nx in enumerate(SIZES):
        dc_ic = np.abs(dc_currents[:, k])
        ic = np.interp(vbe, dc_vbe, dc_ic)
        gm = np.interp(vbe, dc_vbe, np.gradient(dc_ic, dc_vbe))
        h21 = data[:, 1 + k]
        for row in range(len(vbe)):
            if ic[row] < 1e-6 * nx:
                continue
            out.append(f"  {nx:3d} {vbe[row]:7.3f} {ic[row] * 1e3:9.4f} {gm[row] * 1e3:9.2f} "
                       f"{h21[row] * FT_PROBE_HZ / 1e9:8.1f}")
    return "\n".join(out) + "\n"


def vbe_table(by_temperature):
    out = [f"# npn13G2  vce = {VCE} V  V_BE (V) at a collector current per Nx",
           f"# {'Nx':>3} {'ic/Nx_mA':>9} " + " ".join(f"{f'{t} C':>8}" for t in TEMPERATURES)]
    for k, nx in enumerate(SIZES):
        for point in IC_POINTS_MA:
            row = f"  {nx:3d} {point:9.2f} "
            for temperature in TEMPERATURES:
                vbe, currents = by_temperature[temperature]
                ic = np.abs(currents[:, k]) / nx * 1e3
                row += f" {float(np.interp(point, ic, vbe)):8.3f}"
            out.append(row)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 sizing/npn.py OUTDIR")
    outdir = Path(sys.argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    models, _ = kit_paths("models/" + HBT_LIB[0])

    with tempfile.TemporaryDirectory(prefix="npn_") as scratch:
        folder = Path(scratch)
        write_spiceinit(folder)

        by_temperature = {}
        for temperature in TEMPERATURES:
            name = f"dc_{temperature}.sp".replace("-", "m")
            (folder / name).write_text(dc_deck(models, temperature))
            (folder / "dc.txt").unlink(missing_ok=True)
            run_ngspice(folder, name)
            data = read_columns(folder / "dc.txt", 1 + len(SIZES))
            by_temperature[temperature] = (data[:, 0], data[:, 1:])

        (folder / "ac.sp").write_text(ac_deck(models))
        run_ngspice(folder, "ac.sp")
        ac = read_columns(folder / "ac.txt", 1 + len(SIZES))

    path = outdir / "npn13g2_ft.txt"
    path.write_text(ft_table(ac, by_temperature[27]))
    print(f"wrote {path}")
    path = outdir / "npn13g2_vbe.txt"
    path.write_text(vbe_table(by_temperature))
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
