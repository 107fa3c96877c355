#!/usr/bin/env python3
# ==============================================================================
# tuning.py    Plot of the DCO band edges against coarse code
# ==============================================================================
"""Usage: python3 doc/plots/tuning.py BANDS_TXT OUT_PNG

BANDS_TXT is the bands.txt that benches/dco.py writes in its run folder
(coarse, frequency at fine 0 and at fine 255 in Hz, amplitude at each in V).
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = 64
BAND_EDGES_GHZ = (3.90, 4.10)


def read_bands(path):
    text = Path(path).read_text()
    corner = re.search(r"^#.*corner (\S+)", text, re.MULTILINE)
    if not corner:
        raise ValueError(f"{path} names no corner in its header")
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) != CODES or any(len(row) != 5 for row in rows):
        raise ValueError(f"{path} is not a band table of {CODES} rows of five columns")
    codes = [int(row[0]) for row in rows]
    if codes != list(range(CODES)):
        raise ValueError(f"{path} does not list coarse codes 0 to {CODES - 1} in order")
    high = [float(row[1]) / 1e9 for row in rows]
    low = [float(row[2]) / 1e9 for row in rows]
    if any(not lo < hi for lo, hi in zip(low, high)):
        raise ValueError(f"{path} has a band whose fine 255 frequency is not below its fine 0 frequency")
    return corner.group(1), codes, high, low


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corner, codes, high, low = read_bands(argv[1])
    except (OSError, ValueError) as problem:
        print(f"tuning.py: {problem}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.bar(codes, [hi - lo for hi, lo in zip(high, low)], bottom=low, width=0.7,
             color="tab:blue", label="fine 255 to fine 0")
    for edge in BAND_EDGES_GHZ:
        axis.axhline(edge, color="tab:red", linestyle="--", linewidth=0.9)
    axis.annotate("3.90 to 4.10 GHz", (CODES - 1, BAND_EDGES_GHZ[1]), xytext=(0, 4),
                  textcoords="offset points", ha="right", color="tab:red")
    axis.set_xlim(-1, CODES)
    axis.set_xlabel("coarse code")
    axis.set_ylabel("tank frequency (GHz)")
    axis.set_title(f"DCO bands, dco bench at {corner} (schematic DCO, extracted cml_div2 load)", fontsize=10)
    axis.grid(True, color="0.9")
    axis.set_axisbelow(True)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
