#!/usr/bin/env python3
# ==============================================================================
# nominal.py    Writes the fixed tt model parameters of the logic bench
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import budget  # noqa: E402
from model.parameters import Parameters, Tuning  # noqa: E402

OUTPUT = ROOT / "tests" / "cases" / "logic_tt.json"

# ------------------------------------------------------------------------------
# Figures typed in
# ------------------------------------------------------------------------------

# DCO at tt from the dco bench (schematic): band edges and fine step at 4.0 GHz
F_HIGHEST   = 4.419e9
F_LOWEST    = 3.572e9
FINE_STEP   = 215.7e3
F_TARGET    = 4.0e9

# Detector offset at tt from the spe bench (schematic). Hysteresis and
# reference jitter are the budget values of the plan, not simulated figures.
OFFSET      = -6.0e-12
HYSTERESIS  = 0.5e-12
METASTABLE  = 0.2e-12
REF_JITTER  = 0.5e-12

# Divider counts from div_rst release, and delays. tap leads fb by 4 tank
# cycles (1 ns), so its edges sit between ref edges in lock.
FB_COUNT    = 32
TAP_COUNT   = 12
FB_DELAY    = 150e-12
TAP_DELAY   = 120e-12

# The logic delay is the SDC's budget for the bank codes at tt
# (bank_due_tt in flow/constraint.sdc), the delay of the loop deck and the
# model. DCO start is the model's first stated value, and the fine bank
# settles at once, so the cases keep the edge times they were written for.
LOGIC_DELAY       = budget.bank_due_s("tt")
DCO_START         = 20e-9
FINE_SETTLE_SHARE = 0.0
FINE_SETTLE       = 0.0


def nominal():
    """Tank terms in 1/f^2, with each fine code adding the same capacitance."""
    fine_weight = 2 * FINE_STEP / F_TARGET ** 3
    base = 1 / F_HIGHEST ** 2
    coarse_unit = (1 / F_LOWEST ** 2 - base - 255 * fine_weight) / 63
    tuning = Tuning(
        base=base,
        coarse_weights=[coarse_unit * 2 ** bit for bit in range(6)],
        binary_weights=[fine_weight * 2 ** bit for bit in range(4)],
        unary_weights=[fine_weight * 16] * 15,
    )
    source = {
        "generator": "benches/logic/nominal.py",
        "tuning": "dco bench band edges and fine step at tt, schematic, README results",
        "offset_s": "spe bench at tt, schematic",
        "hysteresis_s": "budget of the plan, not simulated",
        "ref_jitter_s": "budget of the plan, not simulated",
        "divider": "nominal counts and delays, not simulated",
        "logic_delay_s": "bank_due_tt of flow/constraint.sdc, the SDC's budget for the bank codes at tt",
        "fine_settle": "not modelled here",
        "amplitude": "stated in model/parameters.py until the dco and amp_det benches give them, not simulated",
    }
    return Parameters(tuning=tuning, fb_count=FB_COUNT, fb_delay_s=FB_DELAY, tap_count=TAP_COUNT,
                      tap_delay_s=TAP_DELAY, offset_s=OFFSET, hysteresis_s=HYSTERESIS,
                      metastable_s=METASTABLE, ref_jitter_s=REF_JITTER, logic_delay_s=LOGIC_DELAY,
                      dco_start_s=DCO_START, fine_settle_share=FINE_SETTLE_SHARE, fine_settle_s=FINE_SETTLE,
                      source=source).check()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the nominal tt parameters of the logic bench.")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    nominal().save(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
