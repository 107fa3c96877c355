#!/usr/bin/env python3
# ==============================================================================
# loop_behavioural.py    Behavioural closed loop around the cosimulated RTL
# ==============================================================================

import argparse
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import edges, raw  # noqa: E402
import warm_start  # noqa: E402

# ==============================================================================
# Run settings
# ==============================================================================

REF_PERIOD  = 8e-9
REF_EDGE    = 20e-12
FIRST_REF   = 20e-9
LOCK_CYCLES = 32
LOCK_LIMIT  = 20e-12
LOGIC_DELAY = 100e-12

BLOCKS = [
    "dco_behavioural.spice",
    "cml_div2_behavioural.spice",
    "cml_to_cmos_behavioural.spice",
    "tspc_div16_behavioural.spice",
    "bbpd_behavioural.spice",
]

SAVED = ["v(ref)", "v(fb)", "v(gear)", "v(early)"] + [f"v(f{bit})" for bit in range(8)]


def node(column):
    return column.replace("[", "").replace("]", "")


def deck(args, stimulus, library, ref_delay, stop, raw_path):
    """Deck text, with the ref clock's first rise starting at ref_delay."""
    boot_nodes = " ".join(node(column) for column in warm_start.COLUMNS)
    code_nodes = [f"c{bit}" for bit in range(5, -1, -1)] + [f"f{bit}" for bit in range(7, -1, -1)]
    control_nodes = ["dco_en", "bias_en", "div_rst", "lock", "cal_fail", "gear"]
    outputs = code_nodes + control_nodes
    digital_outputs = " ".join(f"{name}_d" for name in outputs)
    header = f".include {args.header}" if args.header else ".param vdd=1.2 vdda=1.8"
    includes = "\n".join(f".include {HERE / block}" for block in BLOCKS)
    saved = " ".join(SAVED)

    return f"""behavioural PLL loop, warm start around pll_ctrl
* ==============================================================================
* loop_behavioural.sp    Behavioural loop around the cosimulated RTL
* ==============================================================================

{header}
{includes}

.param dco_f_center    = {args.f_center:.9e}
.param dco_coarse_step = {args.coarse_step:.9e}
.param dco_fine_step   = {args.fine_step:.9e}
.param dco_amplitude   = 0.4

* ------------------------------------------------------------------------------
* Supplies, bias and reference
* ------------------------------------------------------------------------------
vvdd  vdd  0 {{vdd}}
vvdda vdda 0 {{vdda}}

ibias_dco  vdd ibias_dco  200u
ibias_cml  vdd ibias_cml  100u
ibias_conv vdd ibias_conv 100u

vref  ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} {REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})
rref  ref_source ref 50

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
xdco   tankp tankn c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 dco_en ibias_dco vdda vdd 0 dco
xdiv2  tankp tankn divp divn ibias_cml vdd 0 cml_div2
xconv  divp divn clock ibias_conv vdd 0 cml_to_cmos
xdiv16 clock div_rst fb fbb tap vdd 0 tspc_div16
xbbpd  ref fb fbb early vdd 0 bbpd

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
ain [ref early tap] [ref_d early_d tap_d] logic_in
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)

aboot [{boot_nodes}] boot
.model boot d_source(input_file="{stimulus}")

alogic [ref_d rst_n early_d tap_d {boot_nodes.split(' ', 1)[1]}]
+      [{digital_outputs}] logic
.model logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:.3e})

aout [{digital_outputs}]
+    [{' '.join(outputs)}] logic_out
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12)

.options method=trap

.control
set num_threads=1
set filetype=binary
tran 1e-12 {stop:.6e} 0 {args.max_step:.3e}
write {raw_path} {saved}
quit
.endc

.end
"""


def simulate(text, path, log):
    path.write_text(text)
    raw_path = path.with_suffix(".raw")
    raw_path.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=path.parent)
    text = Path(log).read_text(errors="replace")
    failed = result.returncode != 0 or "simulation(s) aborted" in text or not raw_path.exists()
    if failed:
        raise RuntimeError(f"ngspice failed on {path}, see {log}")
    return raw.read(raw_path)


def rises(data, name):
    # Half of the high level is vdd/2 at any corner
    high = np.max(data[name])
    if high < 0.5:
        raise ValueError(f"{name} never rises above 0.5 V")
    return edges.crossings(data["time"], data[name], 0.5 * high, "rise")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural PLL loop around the cosimulated pll_ctrl.")
    parser.add_argument("run_dir", help="folder for the deck, stimulus, raw files and logs")
    parser.add_argument("--header", help="corner header to include (defines vdd and vdda)")
    parser.add_argument("--f-center", type=float, default=4.0e9, help="Hz at coarse 32, fine 128")
    parser.add_argument("--coarse-step", type=float, default=13e6)
    parser.add_argument("--fine-step", type=float, default=200e3)
    parser.add_argument("--coarse", type=int, default=32)
    parser.add_argument("--integrator", type=float, default=128.0)
    # A window of 32 shifts while the integrator is still unwinding the pull-in
    # and loads it about 2 codes low, and low gear then rings past 20 ps.
    parser.add_argument("--window", type=int, default=48, help="high-gear test window in cycles")
    parser.add_argument("--phase-error", type=float, default=50e-12, help="fb lag at the first ref edge")
    parser.add_argument("--stop", type=float, default=2.0e-6)
    parser.add_argument("--max-step", type=float, default=2e-12)
    args = parser.parse_args(argv)

    library = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
    if not library.exists():
        print(f"loop_behavioural.py: {library} is missing, run benches/cosim/build.sh", file=sys.stderr)
        return 1
    if args.header:
        args.header = Path(args.header).resolve()
        if not args.header.exists():
            print(f"loop_behavioural.py: header {args.header} is missing", file=sys.stderr)
            return 1

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    stimulus = run_dir / "boot.stim"
    try:
        warm_start.write_stimulus(stimulus, coarse=args.coarse, integrator=args.integrator,
                                  gear="high", window=args.window)
    except ValueError as problem:
        print(f"loop_behavioural.py: {problem}", file=sys.stderr)
        return 1
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # ==========================================================================
    # Placement run: the codes hold until the first ref edge, so a run with
    # the ref clock held low shows where the fb edges fall
    # ==========================================================================
    try:
        probe_stop = FIRST_REF + REF_PERIOD
        probe = simulate(deck(args, stimulus, library, 1.0, probe_stop, run_dir / "placement.raw"),
                         run_dir / "placement.sp", run_dir / "placement.log")
        fb_edges = rises(probe, "v(fb)")
        fb_edges = fb_edges[fb_edges >= FIRST_REF]
        if len(fb_edges) == 0:
            raise ValueError("no fb edge near the first ref edge")
        ref_delay = fb_edges[0] - args.phase_error - REF_EDGE / 2

        # ======================================================================
        # Closed loop
        # ======================================================================
        data = simulate(deck(args, stimulus, library, ref_delay, args.stop, run_dir / "loop.raw"),
                        run_dir / "loop.sp", run_dir / "loop.log")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start

        ref = rises(data, "v(ref)")
        fb = rises(data, "v(fb)")
        error = edges.phase_error(ref, fb)
        if len(error) < LOCK_CYCLES:
            raise ValueError(f"{len(error)} ref edges, fewer than the {LOCK_CYCLES} of the lock window")

        # The logic outputs sit low until the boot, so look only after it
        half_vdd = 0.5 * np.max(data["v(ref)"])
        after_boot = data["time"] > REF_PERIOD
        gear_time, gear = data["time"][after_boot], data["v(gear)"][after_boot]
        gear_falls = edges.crossings(gear_time, gear, half_vdd, "fall") \
            if np.any(gear < half_vdd) else np.array([])
        shift_cycle = int(np.searchsorted(ref, gear_falls[0] - LOGIC_DELAY) - 1) if len(gear_falls) else -1

        fine = np.zeros(len(ref), dtype=int)
        for bit in range(8):
            level = np.interp(ref + 2 * LOGIC_DELAY, data["time"], data[f"v(f{bit})"])
            fine += (level > half_vdd).astype(int) << bit
    except (ValueError, RuntimeError, raw.RawError) as problem:
        print(f"loop_behavioural.py: {problem}", file=sys.stderr)
        return 1

    # High gear alone can stay within 20 ps, so lock also needs low gear
    # throughout the lock window
    worst = edges.worst_abs(error[-LOCK_CYCLES:])
    in_low_gear = 0 <= shift_cycle < len(ref) - LOCK_CYCLES
    locked = int(abs(worst) <= LOCK_LIMIT and in_low_gear)

    # Trace, one line per ref edge
    with open(run_dir / "phase_error.txt", "w") as handle:
        handle.write("# cycle  ref_ns  error_ps  fine\n")
        for cycle, (time, value, code) in enumerate(zip(ref, error, fine)):
            handle.write(f"{cycle:6d}  {time * 1e9:9.3f}  {value * 1e12:8.2f}  {code:4d}\n")

    first = " ".join(f"{value * 1e12:.1f}" for value in error[:12])
    print(f"first_errors_ps    = {first}")
    print(f"shift_cycle        = {shift_cycle}")
    print(f"worst_last{LOCK_CYCLES}_ps    = {worst * 1e12:.2f}")
    print(f"mean_last{LOCK_CYCLES}_ps     = {np.mean(error[-LOCK_CYCLES:]) * 1e12:.2f}")
    print(f"fine_last{LOCK_CYCLES}        = {fine[-LOCK_CYCLES:].min()} .. {fine[-LOCK_CYCLES:].max()}")
    print(f"ref_cycles         = {len(ref)}")
    print(f"cpu_s              = {cpu:.1f}")
    print(f"cpu_s_per_ns       = {cpu / ((probe_stop + args.stop) * 1e9):.3f}")
    print(f"locked             = {locked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
