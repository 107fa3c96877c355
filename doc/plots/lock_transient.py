#!/usr/bin/env python3
# ==============================================================================
# lock_transient.py    Plot of the loop bench's phase error trace
# ==============================================================================
"""Usage: python3 doc/plots/lock_transient.py PHASE_ERROR_TXT OUT_PNG [LOCK_CYCLE]

PHASE_ERROR_TXT is the phase_error.txt that benches/loop.py writes in its run
folder (cycle, ref_ns, error_ps, early, fine, gear, fb_edges; gear 3 is low).
LOCK_CYCLE is the run's lock_cycle, the last cycle of the first window that
passed the lock test; without it the last 32 cycles are shaded.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_trace(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or any(len(row) != 7 for row in rows):
        raise ValueError(f"{path} is not a loop bench trace of seven columns")
    cycle = [int(row[0]) for row in rows]
    error = [float(row[2]) for row in rows]
    fine = [int(row[4]) for row in rows]
    low = [row[5] == "3" for row in rows]
    return cycle, error, fine, low


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        cycle, error, fine, low = read_trace(argv[1])
        end = int(argv[3]) if len(argv) == 4 else cycle[-1]
        if end not in cycle or end - 31 not in cycle:
            raise ValueError(f"lock cycle {end} leaves no 32-cycle window in the trace")
    except (OSError, ValueError) as problem:
        print(f"lock_transient.py: {problem}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(cycle, error, ".-", markersize=3, linewidth=0.8)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    bottom.step(cycle, fine, where="post", linewidth=0.8)
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycle")
    if any(low):
        shift = low.index(True)
        for axis in (top, bottom):
            axis.axvline(shift, color="0.5", linestyle="--", linewidth=0.8)
        top.annotate("low gear", (shift + 1, max(error) * 0.8))
    for axis in (top, bottom):
        axis.axvspan(end - 31, end, color="tab:green", alpha=0.08, zorder=0)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
