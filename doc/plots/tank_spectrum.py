#!/usr/bin/env python3
# ==============================================================================
# tank_spectrum.py    Plot of the tank harmonics with and without RC
# ==============================================================================
"""Usage: python3 doc/plots/tank_spectrum.py SPECTRUM_TXT OUT_PNG

SPECTRUM_TXT is the spectrum.txt that benches/tank_spectrum.py writes in its
run folder (harmonic number, then dBc of the rc and direct cores).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORES = {"rc": ("RC base network (dco_core)", "tab:blue"),
         "direct": ("bases straight from the secondary", "tab:orange")}
FLOOR_DBC = -140

# THD of the three simulated topologies in "Low Noise CMOS Voltage-Control
# Oscillator Design Methodology with Emphasis on Non-linear Effect
# Contributions", Chapter 3.6.1, Tables 4 (equal devices) and 5 (equal
# amplitude). Typed in, 2.4 GHz CMOS.
THESIS = [("cross-coupled pair", 2.90, 2.01),
          ("transformer, no RC network", 2.13, 0.63),
          ("transformer with RC network", 1.10, 1.10)]


def read_spectrum(path):
    text = Path(path).read_text()
    head = re.search(r"^# tank spectrum bench, corner (\S+), coarse (\d+), fine (\d+)", text, re.MULTILINE)
    if not head:
        raise ValueError(f"{path} lacks the tank spectrum bench's title line")
    figures = {key: float(value) for key, value in re.findall(r"^# (\w+) = (\S+)$", text, re.MULTILINE)}
    for name in CORES:
        for key in ("ghz", "amplitude_v", "supply_ma", "thd_pct", "floor_dbc"):
            if f"{name}_{key} " not in f"{' '.join(figures)} ":
                raise ValueError(f"{path} lacks {name}_{key}")
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 4 or any(len(row) != 1 + len(CORES) for row in rows):
        raise ValueError(f"{path} holds no table of harmonic, {' and '.join(CORES)} dBc")
    harmonics = [int(row[0]) for row in rows]
    if harmonics != list(range(2, 2 + len(rows))):
        raise ValueError(f"{path} lists harmonics {harmonics}, not 2 upwards")
    levels = {name: [float(row[1 + index]) for row in rows] for index, name in enumerate(CORES)}
    return head.groups(), figures, harmonics, levels


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        (corner, coarse, fine), figures, harmonics, levels = read_spectrum(argv[1])
    except (OSError, ValueError) as problem:
        print(f"tank_spectrum.py: {problem}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    width = 0.38
    for index, (name, (label, colour)) in enumerate(CORES.items()):
        offset = (index - 0.5) * width
        shown = (f"{label}: {figures[f'{name}_thd_pct']:.2f}% THD, "
                 f"{figures[f'{name}_amplitude_v']:.3f} V, {figures[f'{name}_ghz']:.3f} GHz")
        axis.bar([k + offset for k in harmonics], [level - FLOOR_DBC for level in levels[name]],
                 bottom=FLOOR_DBC, width=width, color=colour, label=shown)

    reference = [
        "THD here is of harmonics 2 to 9. For reference, THD of 2.4 GHz CMOS oscillators in Low Noise CMOS "
        "Voltage-Control Oscillator",
        "Design Methodology with Emphasis on Non-linear Effect Contributions, 3.6.1, Table 4 (equal devices) "
        "and Table 5 (equal amplitude):",
        ", ".join(f"{name} {first:.2f}% and {second:.2f}%" for name, first, second in THESIS)]
    figure.text(0.01, 0.01, "\n".join(reference), ha="left", va="bottom", fontsize=7.5)
    floor = max(figures[f"{name}_floor_dbc"] for name in CORES)
    axis.axhspan(FLOOR_DBC, floor, color="0.88", zorder=0,
                 label="numerical floor (a pure sine on the same time points)")
    axis.set_xticks(harmonics)
    axis.set_ylim(FLOOR_DBC, 0)
    axis.set_xlabel("harmonic of the tank frequency")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"Tank harmonics, tank spectrum bench at {corner}, coarse {coarse}, fine {fine} "
                   f"(schematic DCO, extracted cml_div2 load)", fontsize=9)
    axis.grid(True, axis="y", color="0.9")
    axis.set_axisbelow(True)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
