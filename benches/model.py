#!/usr/bin/env python3
# ==============================================================================
# model.py    Block runs, then the edge-by-edge model around the RTL
# ==============================================================================

import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import isf  # noqa: E402
from model import blocks, harness, loop, noise, plant  # noqa: E402
from model.parameters import ParameterError  # noqa: E402

START_PHASES = [index / 8 for index in range(8)]
BANK_SCALES = [1.0, 0.9, 1.1]

# Low-gear transfer runs to reach the decision jitter's fixed point, and the
# share by which the jitter of the last run may miss it
TRANSFER_RUNS      = 3
TRANSFER_TOLERANCE = 0.02


def cpu_minutes():
    usage = os.times()
    return (usage.user + usage.system + usage.children_user + usage.children_system) / 60


def show(name, value, digits=4):
    if not math.isfinite(value):
        raise loop.LoopError(f"{name} could not be formed ({value})")
    print(f"{name} = {value:.{digits}g}")


def noise_figures(folder, parameters, coarse, fine, runs, edges_s, white, free, jitter, kp, ki, tones,
                  reference, detector_noise, divider, bandwidth, reason):
    """Decision jitter at its fixed point, the bandwidth and the noise estimate, printed."""
    for run in range(TRANSFER_RUNS):
        if run:
            bandwidth, reason, tones = loop.transfer_at(parameters, jitter, folder / f"transfer_{run}")
        gain, _ = noise.fit_transfer(*tones, kp, ki)
        settled, dco = noise.fixed_point(white, free, gain, jitter, kp, ki)
        print(f"* transfer run {run + 1} at {jitter * 1e12:.4f} ps: fitted gain {gain:.4g}, "
              f"decision jitter {settled * 1e12:.4f} ps at its fixed point")
        if abs(settled - jitter) <= TRANSFER_TOLERANCE * settled:
            break
        jitter = settled
    else:
        raise loop.LoopError(f"the decision jitter moved by more than {100 * TRANSFER_TOLERANCE:g}% "
                             f"after {TRANSFER_RUNS} transfer runs")
    (frequency, magnitude) = tones

    print(f"* decision jitter at its fixed point: reference floor, the detector's own devices, the divider path "
          f"to fb and the DCO through 1 - H of the transfer below, which was taken at {jitter * 1e12:.4f} ps")
    show("decision_jitter_ps", settled * 1e12)
    show("decision_jitter_reference_ps", reference * 1e12)
    show("decision_jitter_detector_ps", detector_noise["jitter_s"] * 1e12)
    show("decision_jitter_divider_ps", divider * 1e12)
    show("decision_jitter_dco_ps", dco * 1e12)

    print("* limit cycle from a noiseless low-gear run, bandwidth from the jitter transfer at the decision jitter")
    print("* transfer " + " ".join(f"{tone / 1e6:.2f}:{value:.2f}" for tone, value in zip(frequency, magnitude)))

    # A transfer that is no lowpass leaves the row unmeasured, so it fails.
    if math.isnan(bandwidth):
        print(f"* bandwidth_mhz not formed: {reason}")
    else:
        show("bandwidth_mhz", bandwidth / 1e6)

    # ------------------------------------------------------------------------------
    # Noise estimate, nominal banks
    # ------------------------------------------------------------------------------
    estimate = noise.combine(*runs, tones, edges_s, folder / "noise")
    print("* phase noise and random jitter are estimates from the ISF and .noise of the schematic "
          "(ngspice has no periodic noise analysis)")
    print(f"* ISF from {estimate['kicks']} kicks of {estimate['kick_charge_c'] * 1e15:.1f} fC at coarse {coarse}, "
          f"fine {fine}, {estimate['carrier_hz'] / 1e9:.4f} GHz; gamma_dc is the mean of Gamma (c0/2); q_max is "
          f"C x V_peak with C = {estimate['capacitance_f'] * 1e15:.0f} fF from the frequency and the coil's primary")
    show("isf_kicks", estimate["kicks"])
    show("gamma_rms", estimate["gamma_rms"])
    show("gamma_dc", estimate["gamma_dc"])
    show("q_max_fc", estimate["q_max_c"] * 1e15)
    print(f"* device noise at {estimate['bias_points']} bias points of the cycle, DCO at 1 MHz by source")
    show("pn_1mhz_dbc", estimate["pn_1mhz_dbc"])
    for group, value in estimate["pn_1mhz_by_group_dbc"].items():
        show(f"pn_{group}_dbc", value)

    # The base network's RC corner is near 40 MHz, so its noise and cts's
    # reach the bases over the whole loop band. Past a third of the total,
    # cts is to be filtered or the base current cancelled.
    share = 10 ** ((estimate["pn_1mhz_by_group_dbc"]["base"] - estimate["pn_1mhz_dbc"]) / 10) * 100
    show("pn_base_share_pct", share)
    print(f"* jitter at the 2 GHz output over 10 kHz to 62.5 MHz through the linearised low gear "
          f"(kp {estimate['kp']:g}, ki {estimate['ki']:g}), its gain fitted to the transfer above "
          f"(rms miss {estimate['loop_miss']:.3f}); reference floor -150 dBc/Hz; edges that reach fb low-passed, "
          f"those that reach clk_out white to 1 GHz, those on both paths with the loop's in-band correction")
    show("rj_ps", estimate["rj_s"] * 1e12)
    show("rj_dco_ps", estimate["rj_dco_s"] * 1e12)
    for name, value in estimate["rj_by_source_s"].items():
        show(f"rj_{name.removeprefix('dco_')}_ps", value * 1e12)
    print(f"* dominant source at 1 MHz: {isf.dominant(estimate['pn_1mhz_by_group_dbc'])}")


def main():
    folder = Path(blocks.setting("SIGNOFF_DIR"))
    corner = blocks.setting("SIGNOFF_CORNER")
    started = time.time()
    spent = {}

    # ------------------------------------------------------------------------------
    # Block runs
    # ------------------------------------------------------------------------------
    parameters = blocks.measure(folder)
    parameters.save(folder / "parameters.json")
    tuning = parameters.tuning
    coarse, integrator = loop.static_code(tuning)
    detector = parameters.source["detector"]
    spent["block runs"] = cpu_minutes()
    print(f"* corner {corner}, parameters from block runs in {time.time() - started:.0f} s")
    print(f"* 4.000 GHz at coarse {coarse}, fine {integrator:.3f}")
    show("fine_step_khz", tuning.fine_step(coarse) / 1e3)
    show("coarse_step_mhz", (tuning.frequency(coarse, 128) - tuning.frequency(coarse + 1, 128)) / 1e6)
    show("table_miss_mhz", parameters.source["table_miss_hz"] / 1e6)
    show("fb_count", parameters.fb_count)
    show("fb_delay_ps", parameters.fb_delay_s * 1e12)
    show("tap_count", parameters.tap_count)
    show("tap_delay_ps", parameters.tap_delay_s * 1e12)
    amplitude = parameters.source["amplitude"]
    print("* tuning table at tail_dac's mid code 32; tail_dac then set for the middle of amp_det's window at the "
          "operating codes: " + ", ".join(f"{run['code']} {run['amplitude_v']:.3f} V" for run in amplitude["runs"]))
    show("amplitude_code", amplitude["code"])
    print("* amp_det's thresholds from its bench deck; the plant's amplitude at code 32 and per code from two "
          "codes at the operating codes, the push stated")
    show("amp_lo_threshold_v", parameters.amp_low_v)
    show("amp_hi_threshold_v", parameters.amp_high_v)
    show("amp_mid_v", parameters.amp_mid_v)
    show("amp_step_mv", parameters.amp_step_v * 1e3)
    walk, other = amplitude["walk"], amplitude["other"]
    print(f"* tail_dac {amplitude['code']} at coarse {walk['codes'][0]}, fine {walk['codes'][1]}: "
          f"{walk['amplitude_v']:.3f} V at {walk['frequency_hz'] / 1e9:.4f} GHz; the power of frequency from the "
          f"run at coarse {other['codes'][0]}, fine {other['codes'][1]} ({other['amplitude_v']:.3f} V at "
          f"{other['frequency_hz'] / 1e9:.4f} GHz)")
    show("amp_power", parameters.amp_power, 3)
    for name, (at_coarse, at_fine) in (("walk", walk["codes"]), ("band", (coarse, round(integrator)))):
        codes = plant.window_codes(parameters, tuning.frequency(at_coarse, at_fine))
        shown = f"{codes[0]} to {codes[-1]}" if codes else "none"
        print(f"* plant's window at coarse {at_coarse}, fine {at_fine} ({name}): tail_dac codes {shown}")
    show("amp_push_khz", parameters.amp_push_hz / 1e3)
    print(f"* detector offset and hysteresis from the {detector['deck']}")
    show("detector_offset_ps", detector["offset_ps"])
    show("detector_hysteresis_ps", detector["hysteresis_ps"])
    response = parameters.source["fine_step"]
    print(f"* logic delay: the bank codes' budget at {corner} from flow/constraint.sdc (bank_due_{corner}, "
          f"which the routed logic is held to), then the fine bank's dead time from the step run")
    show("bank_due_ps", response["bank_due_s"] * 1e12)
    show("fine_dead_ps", response["dead_s"] * 1e12)
    show("logic_delay_ps", parameters.logic_delay_s * 1e12)
    print(f"* fine step of {blocks.STEP_CODES} codes about coarse {response['coarse']}, fine {response['fine']}, "
          f"converter and kit drivers on the bank; the table's fine lines scaled by {response['table_ratio']:.4f} "
          f"to its local step")
    show("local_fine_step_khz", response["fine_step_hz"] / 1e3)
    show("fine_settle_share", response["settle_share"], 3)
    show("fine_settle_ns", response["settle_s"] * 1e9, 3)
    print(f"* DCO start {parameters.dco_start_s * 1e9:.0f} ns, stated")
    print(f"* plant's tank amplitude from the runs above: {parameters.amp_mid_v:.3f} V at DAC code 32 and "
          f"4.0 GHz, {parameters.amp_step_v * 1e3:.1f} mV a code, as frequency to the power "
          f"{parameters.amp_power:.2f}, amp_det window {parameters.amp_low_v:.3f} to "
          f"{parameters.amp_high_v:.3f} V; every cold start walks the DAC before its search")

    # ------------------------------------------------------------------------------
    # Cold starts, nominal banks first
    # ------------------------------------------------------------------------------
    bound = loop.run_bound()
    worst, where, missing = 0.0, "", []
    for scale in BANK_SCALES:
        cases = [(parameters.with_changes(bank_scale=scale), phase) for phase in START_PHASES]
        results = loop.cold_starts(cases, folder / f"cold_{scale:.1f}")
        for phase, result in zip(START_PHASES, results):
            lock_time = result["lock_time"]
            state = "cal_fail" if result["cal_fail"] else ("no lock" if math.isnan(lock_time) else "lock")
            shown = f"{lock_time * 1e6:.2f} us" if math.isfinite(lock_time) else f"none in {bound * 1e6:.1f} us"
            print(f"* bank x{scale:.1f}, start phase {phase:.3f}: {state}, lock time {shown}, "
                  f"coarse {result['coarse']}, fine {result['fine']}")
            if result["cal_fail"] or math.isnan(lock_time):
                missing.append((scale, phase, state))
            elif lock_time > worst:
                worst, where = lock_time, f"bank x{scale:.1f}, start phase {phase:.3f}"
        if missing:
            break

    if missing:
        # A start without lock is beyond any lock time this run can show.
        skipped = [f"x{scale:.1f}" for scale in BANK_SCALES[BANK_SCALES.index(missing[0][0]) + 1:]]
        print(f"* {len(missing)} starts ended without lock (first: bank x{missing[0][0]:.1f}, "
              f"start phase {missing[0][1]:.3f}, {missing[0][2]}); the lock time shown is the run length")
        if skipped:
            print(f"* banks {', '.join(skipped)} not run, because a start has already failed")
        show("lock_time_us", bound * 1e6)
    else:
        print(f"* worst lock time at {where}")
        show("lock_time_us", worst * 1e6)
    show("cold_failures", len(missing))

    spent["lock-time starts"] = cpu_minutes()

    # ------------------------------------------------------------------------------
    # Noise runs: DCO, clock path and detector
    # ------------------------------------------------------------------------------
    fine = round(integrator)
    vdd = float(blocks.setting("SIGNOFF_VDD"))
    runs = noise.device_runs(coarse, fine, tuning.frequency(coarse, fine), folder / "noise", vdd,
                             parameters.source["amplitude"]["code"])
    found = runs[0]
    spent["DCO noise runs"] = cpu_minutes()
    clock, replay = noise.measure_clock_path(found["amplitude"] / 2, found["frequency"], folder / "noise", vdd)
    spent["clock path runs"] = cpu_minutes()
    detector_noise = noise.measure_detector_noise(replay, parameters.offset_s, folder / "noise", vdd)
    spent["detector runs"] = cpu_minutes()

    print(f"* clock path driven by a {found['amplitude'] / 2:.3f} V tank at {found['frequency'] / 1e9:.4f} GHz; "
          f".noise of each block frozen at its edge, integrated from its window frequency, over its slew")
    for name, figure in clock.items():
        print(f"* {name}: slew {figure['slew_v_s'] / 1e9:.1f} mV/ps, swing {figure['swing_v']:.3f} V, "
              f"window from {figure['window_hz'] / 1e9:.2f} GHz, reaches {' and '.join(figure['paths'])}")
        show(f"edge_{name}_ps", figure["jitter_s"] * 1e12)
    print(f"* detector balanced at a skew of {detector_noise['balance_s'] * 1e12:.2f} ps on the loop's edges, ref "
          f"through the loop's driver ({detector_noise['driver_delay_s'] * 1e12:.1f} ps); "
          f"integration {detector_noise['window_s'] * 1e12:.1f} ps, fb and fbb slew "
          f"{detector_noise['slew_v_s'] / 1e9:.1f} mV/ps, input-referred "
          f"{math.sqrt(detector_noise['referred_v2_hz']) * 1e9:.1f} nV/rtHz")
    show("detector_jitter_ps", detector_noise["jitter_s"] * 1e12)

    # ------------------------------------------------------------------------------
    # Decision jitter and low gear at its fixed point, nominal banks
    # ------------------------------------------------------------------------------
    edges_s = {"detector": (detector_noise["jitter_s"], ("fb",))}
    edges_s.update({name: (figure["jitter_s"], tuple(figure["paths"])) for name, figure in clock.items()})
    divider = math.sqrt(sum(figure["jitter_s"] ** 2 for figure in clock.values() if "fb" in figure["paths"]))
    reference = noise.reference_jitter()
    white = math.sqrt(reference ** 2 + detector_noise["jitter_s"] ** 2 + divider ** 2)
    _, free = noise.free_running(*runs)
    kp, ki = noise.low_gear_gains()

    jitter = math.hypot(white, noise.per_cycle_dco(*runs))
    limit_cycle, bandwidth, reason, tones = loop.low_gear(parameters, jitter, folder / "low_gear")
    show("dj_pp_ps", limit_cycle * 1e12)

    # Past its fixed point the noise estimate has no figure to give, and the
    # rows that rest on it are left unmeasured, so they fail. The figures
    # above stand on their own runs.
    try:
        noise_figures(folder, parameters, coarse, fine, runs, edges_s, white, free, jitter, kp, ki, tones,
                      reference, detector_noise, divider, bandwidth, reason)
    except (noise.NoiseError, loop.LoopError) as error:
        print(f"* noise estimate not formed: {error}; decision_jitter_ps, bandwidth_mhz, pn_1mhz_dbc and "
              f"rj_ps are not given")
    spent["noise estimate"] = cpu_minutes()

    # CPU by part
    marks = [0.0, *spent.values()]
    print("* CPU-minutes by part: " + ", ".join(f"{name} {end - start:.2f}"
                                                for name, start, end in zip(spent, marks, marks[1:])))
    show("cpu_minutes", cpu_minutes(), 3)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, harness.HarnessError, loop.LoopError, noise.NoiseError, ParameterError,
            ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
