#!/usr/bin/env python3
# ==============================================================================
# lock_model.py    Plot of one model cold start from the model bench
# ==============================================================================
"""Usage: python3 doc/plots/lock_model.py COLD_FOLDER OUT_PNG [JOB]

COLD_FOLDER is a cold_1.0 folder that benches/model.py leaves in its run
folder, with the jobs.json and traces.npz of its cold starts at nominal banks,
beside the bench's command.log.
JOB picks one start (default 0, start phase 0.000).
"""

import json
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from model import harness  # noqa: E402

GEARS = {1: ("high gear", "tab:orange"), 2: ("middle gear", "tab:purple"), 3: ("low gear", "tab:green")}


def read_start(folder, job):
    folder = Path(folder)

    # The bench prints lock_time_us once every cold start of its run is judged.
    log = folder.parent / "command.log"
    if not re.search(r"^lock_time_us = \S+$", log.read_text(), re.MULTILINE):
        raise ValueError(f"{log} prints no lock_time_us, so the model bench's cold starts did not finish")
    jobs = json.loads((folder / "jobs.json").read_text())
    if not 0 <= job < len(jobs) or jobs[job].get("kind") != "cold":
        raise ValueError(f"{folder / 'jobs.json'} holds no cold start number {job}")
    with np.load(folder / "traces.npz") as stored:
        missing = [name for name in harness.TRACE_NAMES if f"{job}_{name}" not in stored]
        if missing:
            raise ValueError(f"{folder / 'traces.npz'} lacks {', '.join(missing)} of start {job}")
        trace = {name: stored[f"{job}_{name}"] for name in harness.TRACE_NAMES}

    # The harness leaves zeros after a run that stopped after lock.
    cycles = int(np.count_nonzero(trace["time"] > 0))
    if cycles < 2 or np.any(trace["time"][:cycles] <= 0):
        raise ValueError(f"start {job} in {folder} holds no run")
    trace = {name: values[:cycles] for name, values in trace.items()}
    return jobs[job], trace


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        job, trace = read_start(argv[1], int(argv[3]) if len(argv) == 4 else 0)
    except (OSError, ValueError, KeyError) as problem:
        print(f"lock_model.py: {problem}", file=sys.stderr)
        return 1
    lock = harness.lock_time(trace, harness.RESET_RELEASE)
    if math.isnan(lock):
        print(f"lock_model.py: the start in {argv[1]} never locked", file=sys.stderr)
        return 1

    time = trace["time"] * 1e6
    release = harness.RESET_RELEASE * 1e6
    corner = job["parameters"]["source"].get("corner", "unknown corner")
    scale = job["parameters"]["tuning"].get("bank_scale", 1.0)

    figure, (coarse, fine, error) = plt.subplots(3, 1, sharex=True, figsize=(8, 5), dpi=100)
    coarse.step(time, trace["coarse"], where="post", linewidth=1.0)
    coarse.set_ylabel("coarse code")
    fine.step(time, trace["fine"], where="post", linewidth=1.0)
    fine.set_ylabel("fine code")
    error.plot(time, trace["error"] * 1e12, ".", markersize=1.5)
    error.set_yscale("symlog", linthresh=10)
    error.set_ylabel("fb - ref (ps)")
    error.set_xlabel("time (us)")

    # gear spans and the lock instant
    gear = trace["gear"]
    for number, (label, colour) in GEARS.items():
        where = np.flatnonzero(gear == number)
        if len(where):
            for axis in (coarse, fine, error):
                axis.axvspan(time[where[0]], time[where[-1]], color=colour, alpha=0.12, linewidth=0,
                             label=label if axis is coarse else None)
    for axis in (coarse, fine, error):
        axis.axvline(release + lock * 1e6, color="0.3", linestyle="--", linewidth=0.9)
        axis.grid(True, color="0.92")
    fine.annotate(f"lock {lock * 1e6:.2f} us after reset", (release + lock * 1e6, 0.2),
                    xycoords=("data", "axes fraction"), xytext=(-4, 0), textcoords="offset points",
                    ha="right", fontsize=8)
    coarse.legend(loc="lower left", fontsize=7)
    coarse.set_title(f"Model cold start at {corner}, banks x{scale:.1f}, start phase {job['start_phase']:.3f}, "
                     f"parameters from the model bench's block runs", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
