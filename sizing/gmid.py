#!/usr/bin/env python3
# ==============================================================================
# gmid.py    gm/ID, ft and gds/ID tables of the SG13G2 MOS devices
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

WIDTH_UM = 1.0
VGS_STEP = 0.005
GMID_POINTS = 20
MAX_NGSPICE = 2

# name, polarity, lengths (um), |vds| (V), top of |vgs| sweep (V)
DEVICES = [
    ("sg13_lv_nmos", +1, (0.13, 0.26, 0.5), 0.6, 1.2),
    ("sg13_lv_pmos", -1, (0.13, 0.26, 0.5), 0.6, 1.2),
    ("sg13_hv_nmos", +1, (0.45, 1.0),       0.9, 1.8),
    ("sg13_hv_pmos", -1, (0.45, 1.0),       0.9, 1.8),
]

TT_LIBS = [
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
]
TEMPERATURE = 27

# ------------------------------------------------------------------------------
# Deck per device type
# ------------------------------------------------------------------------------

OP_VECTORS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")


def device_deck(models, device, polarity, lengths, vds, vgs_top):
    w = WIDTH_UM
    diffusion = f"ad={w * 0.34:.4g}p as={w * 0.34:.4g}p pd={2 * (w + 0.34):.4g}u ps={2 * (w + 0.34):.4g}u"
    lines = [f"gm/ID sweep of {device}"]
    for lib, section in TT_LIBS:
        lines.append(f".lib {models / lib} {section}")
    lines.append(f".temp {TEMPERATURE}")
    lines.append(f"vd d 0 {polarity * vds}")
    lines.append("vg g 0 0")
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {device} w={w}u l={length}u ng=1 {diffusion}")

    saves = []
    for index in range(len(lengths)):
        for vector in OP_VECTORS:
            saves.append(f"@n.xm{index}.n{device}[{vector}]")
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vg 0 {polarity * vgs_top} {polarity * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path, lengths):
    if not path.is_file():
        fail(f"ngspice wrote no sweep file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        fail(f"sweep file {path} is short or garbled")
    columns = {name.lower(): data[:, k] for k, name in enumerate(names)}
    scale = data[:, 0]
    per_length = []
    for index in range(len(lengths)):
        op = {}
        for vector in OP_VECTORS:
            key = next((k for k in columns if k.startswith(f"@n.xm{index}.") and k.endswith(f"[{vector}]")), None)
            if key is None:
                fail(f"vector {vector} of xm{index} missing in {path}")
            op[vector] = columns[key]
        per_length.append(op)
    return scale, per_length


# ------------------------------------------------------------------------------
# Reduction to gm/ID points
# ------------------------------------------------------------------------------


def table_rows(vgs, op):
    ids = np.abs(op["ids"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    # Gate capacitance for ft: intrinsic cgg plus both overlap capacitances.
    cgate = np.abs(op["cgg"]) + np.abs(op["cgsol"]) + np.abs(op["cgdol"])
    with np.errstate(divide="ignore", invalid="ignore"):
        gmid = gm / ids
        ft = gm / (2 * np.pi * cgate)
        gdsid = gds / ids

    # Keep the part of the sweep above 10 nA/um, where gm/ID falls with vgs.
    valid = ids / WIDTH_UM > 1e-8
    peak = int(np.argmax(np.where(valid, gmid, 0)))
    top = gmid[peak]
    bottom = gmid[-1]
    targets = np.linspace(top, bottom, GMID_POINTS)

    falling = slice(peak, len(vgs))
    x = gmid[falling][::-1]
    rows = []
    for target in targets:
        def at(values):
            return float(np.interp(target, x, values[falling][::-1]))
        rows.append((at(np.abs(vgs)), target, at(ids) / WIDTH_UM * 1e6, at(ft) / 1e9, at(gdsid)))
    return rows


def format_table(device, length, vds, rows):
    out = [f"# {device}  l = {length} um  |vds| = {vds} V  w = {WIDTH_UM} um  ng = 1  tt 27 C",
           f"# {'|vgs|_V':>8} {'gm/ID_1/V':>10} {'ID/W_uA/um':>11} {'ft_GHz':>8} {'gds/ID_1/V':>11}"]
    for vgs, gmid, idw, ft, gdsid in rows:
        out.append(f"  {vgs:8.3f} {gmid:10.2f} {idw:11.3f} {ft:8.2f} {gdsid:11.3f}")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def sweep_device(models, osdi, spec, workdir):
    device, polarity, lengths, vds, vgs_top = spec
    folder = workdir / device
    folder.mkdir()
    write_spiceinit(folder, [osdi / "psp103.osdi", osdi / "r3_cmc.osdi"], digits=10)
    (folder / "sweep.sp").write_text(device_deck(models, device, polarity, lengths, vds, vgs_top))
    run_ngspice(folder, "sweep.sp")
    vgs, per_length = read_sweep(folder / "sweep.txt", lengths)
    text = ""
    for length, op in zip(lengths, per_length):
        text += format_table(device, length, vds, table_rows(vgs, op)) + "\n"
    return device, text


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 sizing/gmid.py OUTDIR")
    outdir = Path(sys.argv[1])
    outdir.mkdir(parents=True, exist_ok=True)
    models, osdi = kit_paths("models/cornerMOSlv.lib", "osdi/psp103.osdi")

    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
            results = list(pool.map(lambda spec: sweep_device(models, osdi, spec, Path(scratch)), DEVICES))

    for device, text in results:
        path = outdir / f"gmid_{device}.txt"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
