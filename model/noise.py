# ==============================================================================
# noise.py    DCO ISF and device-noise runs, random jitter estimate
# ==============================================================================

import inspect
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import edges, isf, raw

from . import blocks
from .parameters import F_REF

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# Trap with 200 steps a DCO cycle, as for any jitter figure
STEPS_PER_CYCLE = 200

# Tank start, about 60% of the settled swing at tt and 85% at slow
START_AMPS  = 16e-3
START_WIDTH = 20e-12

# The tank must hold its amplitude within HOLD_SHARE of its mean over the
# kicks, over the last HOLD_CYCLES before them and the first and last
# HOLD_CYCLES among them. At slow it still grows by about 1% over the kicks,
# and a longer settling would break the CPU budget.
SETTLE_CYCLES = 16
HOLD_CYCLES   = 4
HOLD_SHARE    = 0.02
LEAST_SWING   = 0.05

# Kicks of 2 fC, 0.33% of q_max at tt and 0.5% at slow, each 1.55 cycles after
# the one before, so that they walk once through the period in steps of 0.05.
# The phase after a kick settles with the amplitude (about 0.6 ns at tt), so a
# kick comes before the one ahead has settled and the fit in isf.kick_steps
# separates them. The spacing is set by the CPU budget: kicks 10 cycles apart
# at tt, superposed at this spacing, were fitted back within 2.2% of the
# largest step, and at 1.3 cycles within 9%.
KICKS        = 20
KICK_SPACING = 1.55
KICK_AMPS    = 1e-3
KICK_EDGE    = 0.5e-12
KICK_FLAT    = 1.5e-12
KICK_CHARGE  = KICK_AMPS * (KICK_EDGE + KICK_FLAT)
KICK_WIDTH   = 2 * KICK_EDGE + KICK_FLAT
KICK_LIMIT   = 0.01
END_CYCLES   = 2.5
GUARD_CYCLES = 0.25
FIT_LIMIT    = 0.01
TAUS         = np.geomspace(0.1e-9, 4e-9, 60)

# Bias points of the .noise runs over one cycle of the reference run
BIAS_POINTS   = 32
SWEEP         = (5, 1e4, 1.6e10)
CARRIER_BANDS = 3
HOLD_HENRY    = 1e3

# Held nodes besides the tank
CORE = "xdco.xcore"
HELD = ("basep", "basen", "tail")

# Offsets of the phase-noise curve, the output band and the stated reference floor
OFFSETS             = np.logspace(4, 8, 41)
BAND                = (10e3, 62.5e6)
REFERENCE_FLOOR_DBC = -150.0
LATENCY             = 1
GAINS               = np.geomspace(1e-3, 10, 400)
TRANSFER_LIMIT      = 0.15

# Decision jitter: steps of its fixed point through the fitted gain, and the
# share by which two steps may differ at the end
FIXED_POINT_STEPS     = 20
FIXED_POINT_TOLERANCE = 0.005

# Device groups by instance in dco_core, then by block. The base network is
# the bases' RC coupling and the cts bias behind it; the stoppers are apart.
CORE_GROUPS = {
    "pair": ("xq1", "xq2"),
    "tail": ("xqt1", "xqt2", "xqt3", "xqref", "xcbias", "xmoff"),
    "base": ("xcbp", "xcbn", "xrbp", "xrbn", "xrtop", "xrx", "xqvm", "xrvm1", "xrvm2", "xmen", "xmenn",
             "xrenp", "xccts"),
    "stoppers": ("xrsp", "xrsn"),
}
BLOCK_GROUPS = {"xdco.xcoil": "tank", "xbias": "tail", "xdco.xdac": "tail", "xdco.xamp": "loads",
                "xdco.xcoarse": "loads", "xdco.xfine": "loads",
                "xdco.xwp": "loads", "xdco.xwn": "loads", "xdiv2": "loads", "xconv": "loads",
                "xw_": "loads", "rdrv_": "loads"}
GROUPS = ("pair", "tail", "base", "stoppers", "tank", "loads")

# Sources that reach the tank as a common current which the pair steers to
# one side or the other: the tail, its bias, and the base bias at cts. Their
# differential transfer takes the sign of the base voltage difference.
STEERED_CORE = ("xqt1", "xqt2", "xqt3", "xqref", "xcbias", "xmoff",
                "xrtop", "xrx", "xqvm", "xrvm1", "xrvm2", "xmen", "xmenn", "xrenp", "xccts")
STEERED_BLOCKS = ("xbias", "xdco.xdac")


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# ISF runs
# ------------------------------------------------------------------------------

def trap_pull(frequency, step):
    """Relative frequency pull of trap at a step."""
    return (2 * math.pi * frequency * step) ** 2 / 12


def kick_times(period):
    """Start of each kick."""
    return SETTLE_CYCLES * period + np.arange(KICKS) * KICK_SPACING * period


def kick_source(times, amps):
    corners = [(0.0, 0.0)]
    for start in times:
        corners += [(start, 0.0), (start + KICK_EDGE, amps), (start + KICK_EDGE + KICK_FLAT, amps),
                    (start + KICK_WIDTH, 0.0)]
    pairs = [f"{time:.9e} {level:g}" for time, level in corners]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "ikick  tankn tankp pwl(" + "\n+ ".join(rows) + ")"


def isf_deck(kind, coarse, fine, times, step, stop, folder, vdd, amplitude=None):
    body, ports = blocks.oscillator(with_dividers=False, preset=False, logic_pins=False, converter=False)
    saved = ["v(tankp)", "v(tankn)"]
    if kind == "reference":
        saved += [f"v({CORE}.{node})" for node in HELD]
        kicks = ["* kicks of no charge, so that both runs share their breakpoints", kick_source(times, 0.0)]
    else:
        kicks = ["* charge kicks, differential into the tank", kick_source(times, KICK_AMPS)]
    control = ["set num_threads=1", "option method=trap", "set filetype=binary", "save " + " ".join(saved)]
    for net, level in blocks.code_levels(coarse, fine, ports, vdd, amplitude).items():
        control.append(f"alter vset_{net} dc = {level:g}")
    control += [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                f"write {folder / f'isf_{kind}.raw'} " + " ".join(saved)]
    return "\n".join([f"* model bench, DCO ISF, {kind} run at coarse {coarse}, fine {fine}", blocks.includes(), body,
                      "", "* tank start",
                      f"istart tankn tankp pulse(0 {START_AMPS:g} 0 1p 1p {START_WIDTH:g} 1)",
                      *kicks, ".control", *control, ".endc", ".end", ""])


def primary_inductance():
    """Differential primary inductance of the coil model, both halves in series."""
    text = (ROOT / "analog/coil.spice").read_text()
    found = re.findall(r"(?im)^\.param\s+lpri\s*=\s*([0-9.eE+-]+)n\s*$", text)
    if len(found) != 1:
        raise NoiseError("analog/coil.spice does not set lpri once in nH")
    return 2 * float(found[0]) * 1e-9


def cycle_amplitudes(t, v, rises):
    """Half the peak-to-peak of v in each cycle between rises."""
    index = np.searchsorted(t, rises)
    return np.array([0.5 * (np.max(v[a:b + 1]) - np.min(v[a:b + 1])) for a, b in zip(index[:-1], index[1:])])


def isf_plan(frequency):
    """Time step, kick starts and stop time, from the table's frequency at the code."""

    # The table ran at MAX_STEP, so its trap pull is taken out and this run's put in.
    estimate = frequency * (1 + trap_pull(frequency, blocks.MAX_STEP))
    step = 1 / (estimate * STEPS_PER_CYCLE)
    period = 1 / (estimate * (1 - trap_pull(estimate, step)))
    times = kick_times(period)
    return step, times, times[-1] + END_CYCLES * period


def measure_isf(coarse, fine, frequency, folder, vdd, amplitude=None):
    """Gamma on a grid of BIAS_POINTS phases, q_max and the bias points, from two transients."""
    folder = Path(folder).resolve()
    step, times, stop = isf_plan(frequency)
    for kind in ("reference", "kicked"):
        blocks.ngspice(isf_deck(kind, coarse, fine, times, step, stop, folder, vdd, amplitude), f"isf_{kind}", folder)
    return read_isf(folder, times, stop)


def read_isf(folder, times, stop):
    try:
        reference = raw.read(folder / "isf_reference.raw")
        kicked = raw.read(folder / "isf_kicked.raw")
        t = reference["time"]
        tank = reference["v(tankp)"] - reference["v(tankn)"]
        rises = edges.crossings(t, tank, 0.0, "rise")
        both = edges.crossings(t, tank, 0.0, "both")
        kicked_both = edges.crossings(kicked["time"], kicked["v(tankp)"] - kicked["v(tankn)"], 0.0, "both")
    except (ValueError, raw.RawError) as error:
        raise NoiseError(f"ISF runs: {error}") from None

    # Started and holding
    first = times[0]
    amplitudes = cycle_amplitudes(t, tank, rises)
    starts = rises[:-1]
    during = amplitudes[(starts >= first) & (starts < stop)]
    before = amplitudes[starts < first]
    if len(during) < 2 * HOLD_CYCLES or len(before) < HOLD_CYCLES:
        raise NoiseError(f"the reference run has {len(before)} cycles before the kicks and {len(during)} "
                         f"during them")
    settled = float(np.mean(during))
    if settled < LEAST_SWING:
        raise NoiseError(f"the tank swings {settled:.3f} V during the kicks, so it has not started")
    checks = {"before the kicks": before[-HOLD_CYCLES:], "at the first kicks": during[:HOLD_CYCLES],
              "at the end": during[-HOLD_CYCLES:]}
    for where, values in checks.items():
        change = float(np.mean(values)) / settled - 1
        if abs(change) > HOLD_SHARE:
            raise NoiseError(f"the tank amplitude {where} differs by {100 * change:.2f}% from its mean of "
                             f"{settled:.4f} V over the kicks, so it does not hold")

    # Frequency, tank capacitance and q_max
    window = rises[(rises >= first) & (rises < stop)]
    frequency = (len(window) - 1) / (window[-1] - window[0])
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * primary_inductance())
    q_max = capacitance * settled
    if KICK_CHARGE > KICK_LIMIT * q_max:
        raise NoiseError(f"the kick of {KICK_CHARGE * 1e15:.2f} fC is over {100 * KICK_LIMIT:.0f}% of q_max")

    # Steps and Gamma
    centres = times + KICK_WIDTH / 2
    try:
        phases = isf.crossing_phases(both, kicked_both, frequency)
        steps, tau, residual = isf.kick_steps(both, phases, centres, TAUS, KICK_WIDTH, GUARD_CYCLES / frequency)
        theta = isf.kick_phases(rises, centres)
        gamma = isf.gamma_samples(steps, KICK_CHARGE, q_max)
        grid = isf.uniform(theta, gamma, BIAS_POINTS, largest_gap=3 * 2 * math.pi / KICKS)
    except ValueError as error:
        raise NoiseError(f"ISF: {error}") from None
    if residual > FIT_LIMIT * np.max(np.abs(steps)):
        raise NoiseError(f"the phase steps leave a residual of {residual * 1e6:.1f} urad, over "
                         f"{100 * FIT_LIMIT:.0f}% of the largest step")
    if tau in (TAUS[0], TAUS[-1]):
        raise NoiseError(f"the amplitude time constant {tau * 1e9:.2f} ns lies at an end of the search")

    # Bias points over the last whole cycle before the first kick
    start, end = rises[rises < first][-2:]
    instants = start + (end - start) * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = []
    for instant in instants:
        point = {"tankp": np.interp(instant, t, reference["v(tankp)"]),
                 "tankn": np.interp(instant, t, reference["v(tankn)"])}
        point.update({node: np.interp(instant, t, reference[f"v({CORE}.{node})"]) for node in HELD})
        points.append({name: float(value) for name, value in point.items()})

    return {"frequency": frequency, "amplitude": settled, "capacitance": capacitance, "q_max": q_max,
            "tau": tau, "residual": residual, "kicks": len(steps), "theta": theta.tolist(),
            "gamma_samples": gamma.tolist(), "gamma": grid.tolist(), "points": points}


# ------------------------------------------------------------------------------
# Device noise at bias points
# ------------------------------------------------------------------------------

def noise_deck(coarse, fine, points, folder, vdd, amplitude=None):
    """One .noise run a bias point, with the tank, bases and tail held at the point's voltages.

    The tank nodes are held by sources whose currents are sensed, so the
    output is the short-circuit noise current into each tank node. The bases
    and the tail are held at dc only, through large inductors, so that their
    own noise still reaches the pair.
    """
    body, ports = blocks.oscillator(with_dividers=False, preset=False, logic_pins=False, converter=False)
    held = ["* tank held, the current into each holder sensed",
            "vholdp  tankp  0  dc 0",
            "vholdn  tankn  0  dc 0",
            "hsensep sensep 0  vholdp 1",
            "hsensen sensen 0  vholdn 1",
            "",
            "* bases and tail held at dc"]
    for node in HELD:
        held += [f"vfeed_{node}  feed_{node}  0  dc 0",
                 f"lfeed_{node}  feed_{node}  {CORE}.{node}  {HOLD_HENRY:g}"]
    held += ["", "* noise input of no gain, for the noise command",
             "vnoisein noisein 0 dc 0 ac 1",
             "rnoisein noisein 0 1 noisy=0"]

    # KLU breaks .noise, so this run uses the sparse solver.
    control = ["set num_threads=1", "option sparse", "set sqrnoise", "set filetype=binary"]
    for net, level in blocks.code_levels(coarse, fine, ports, vdd, amplitude).items():
        control.append(f"alter vset_{net} dc = {level:g}")
    per_decade, start, stop = SWEEP
    for index, point in enumerate(points):
        control += [f"alter vholdp dc = {point['tankp']:.9g}",
                    f"alter vholdn dc = {point['tankn']:.9g}"]
        control += [f"alter vfeed_{node} dc = {point[node]:.9g}" for node in HELD]
        control += [f"noise v(sensep, sensen) vnoisein dec {per_decade} {start:g} {stop:g} 1",
                    "setplot noise1",
                    f"write {folder / f'noise_{index:02d}.raw'} all",
                    "destroy all"]
    return "\n".join([f"* model bench, DCO device noise at {len(points)} bias points, coarse {coarse}, fine {fine}",
                      blocks.includes(), body, "", *held, ".control", *control, ".endc", ".end", ""])


def read_noise(path):
    """Frequencies and {vector name: density} of one noise1 plot.

    The kit's r3_cmc generators carry spaces in their names, which raw.read
    cuts, so the variable lines are split at tabs here.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: no Binary: section")
    lines = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for line in lines:
        if line.startswith("\t"):
            parts = line.split("\t")
            if len(parts) < 4 or parts[1] != str(len(names)):
                raise NoiseError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[2].lower())
        else:
            key, colon, value = line.partition(":")
            if not colon:
                raise NoiseError(f"{path}: garbled header line {line!r}")
            fields[key.strip().lower()] = value.strip()
    try:
        variables, count = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if "noise spectral density" not in fields.get("plotname", "").lower():
        raise NoiseError(f"{path}: plot {fields.get('plotname')!r} is not a noise spectrum")
    if len(names) != variables or names[:1] != ["frequency"]:
        raise NoiseError(f"{path}: {len(names)} variables listed, {variables} expected, frequency first")
    body = data[marker + len(b"\nBinary:\n"):]
    if len(body) < variables * count * 8:
        raise NoiseError(f"{path}: truncated, {len(body)} of {variables * count * 8} data bytes")
    values = np.frombuffer(body, dtype="<f8", count=variables * count).reshape(count, variables)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: NaN or infinite values")
    return values[:, 0], {name: values[:, column] for column, name in enumerate(names) if column}


def device_totals(vectors):
    """{device: density} from one noise plot, with the device totals checked against the output."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    generators = {name for name in names
                  if any(name[:cut] in known for cut in range(len(name)) if name[cut] == "_" and cut > 7)}
    totals = {name.removeprefix("onoise_"): vectors[name] for name in names if name not in generators}
    if "onoise_spectrum" not in vectors or not totals:
        raise NoiseError("the noise plot holds no output spectrum or no device contributions")
    summed = np.sum(list(totals.values()), axis=0)
    output = vectors["onoise_spectrum"]
    if np.any(np.abs(summed - output) > 1e-3 * output):
        raise NoiseError("the device contributions do not add up to the output noise")
    return totals


def instance_path(device):
    letter, dot, rest = device.partition(".")
    return rest if dot and len(letter) == 1 else device


def steered(device):
    path = instance_path(device)
    if path.startswith(CORE + "."):
        return path.split(".")[2] in STEERED_CORE
    return any(path.startswith(block + ".") for block in STEERED_BLOCKS)


def group_of(device):
    """Source group of a device such as q.xdco.xcore.xq1.qnpn13g2 or rdrv_c0."""
    path = instance_path(device)
    if path.startswith(CORE + "."):
        instance = path.split(".")[2]
        for group, instances in CORE_GROUPS.items():
            if instance in instances:
                return group
        raise NoiseError(f"dco_core instance {instance} of {device} belongs to no noise group")
    for prefix, group in BLOCK_GROUPS.items():
        if path.startswith(prefix if prefix.endswith("_") else prefix + "."):
            return group
    raise NoiseError(f"device {device} belongs to no noise group")


def measure_noise(coarse, fine, points, folder, vdd, amplitude=None):
    """Frequencies and {device: densities (A^2/Hz), one row a bias point} of the differential tank current."""
    folder = Path(folder).resolve()
    blocks.ngspice(noise_deck(coarse, fine, points, folder, vdd, amplitude), "noise", folder)
    return read_noise_runs(folder, len(points))


def read_noise_runs(folder, count):
    rows = {}
    frequency = None
    for index in range(count):
        sweep, vectors = read_noise(folder / f"noise_{index:02d}.raw")
        if frequency is None:
            frequency = sweep
        elif not np.array_equal(sweep, frequency):
            raise NoiseError(f"bias point {index} was swept at other frequencies")
        totals = device_totals(vectors)
        if rows and set(totals) != set(rows):
            raise NoiseError(f"bias point {index} lists other devices than the first")
        for device, density in totals.items():
            rows.setdefault(device, []).append(density)

    # The sensed output is i(tankp) - i(tankn), twice the differential current.
    return frequency, {device: np.array(values) / 4 for device, values in rows.items()}


def at_frequency(frequency, densities, targets):
    """Densities at target frequencies, by interpolation in log frequency."""
    logs = np.log(frequency)
    return np.array([[np.interp(math.log(target), logs, row) for target in np.atleast_1d(targets)]
                     for row in densities])


def phase_noise_by_group(gamma, frequency, devices, signs, carrier, q_max, offsets=OFFSETS):
    """Single-sideband phase noise (linear) of each group at each offset.

    The DC term of each device's effective ISF sees its noise at the offset,
    which holds the flicker noise, and harmonic n sees its noise at n times
    the carrier, the last band serving every higher harmonic.
    """
    gamma = np.asarray(gamma, dtype=float)
    harmonics = carrier * np.arange(1, CARRIER_BANDS + 1)
    if harmonics[-1] > frequency[-1] or offsets[0] < frequency[0]:
        raise NoiseError("the noise sweep does not cover the offsets and carrier harmonics")
    totals = {group: np.zeros(len(offsets)) for group in GROUPS}
    for device, densities in devices.items():
        low = at_frequency(frequency, densities, offsets).T
        bands = list(at_frequency(frequency, densities, harmonics).T)
        try:
            power = isf.effective_power(gamma, low, bands, signs if steered(device) else None)
        except ValueError as error:
            raise NoiseError(f"{device}: {error}") from None
        totals[group_of(device)] += power
    return {group: isf.phase_noise(power, q_max, offsets) for group, power in totals.items()}


# ------------------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------------------

def low_gear_gains():
    """kp and ki (fine codes) that the model's low-gear runs write, from the warm-start stimulus."""
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import warm_start
    finally:
        sys.path.pop(0)
    defaults = inspect.signature(warm_start.write_stimulus).parameters
    return float(defaults["kp_low"].default), float(defaults["ki_low"].default)


def transfer(frequency, gain, kp, ki):
    """Linearised low gear, reference phase to fb phase, at the reference rate.

    gain is the detector gain times the fb phase that one fine code moves in
    one reference cycle. The code acts LATENCY cycles after its decision and
    moves the next fb edge.
    """
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / F_REF)
    opened = gain * (kp + ki * z / (z - 1)) * z ** (-LATENCY) / (z - 1)
    return opened / (1 + opened)


def fit_transfer(frequency, magnitude, kp, ki):
    """Gain of the linearised low gear that best matches measured |H|, and the rms miss."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 3:
        raise NoiseError("the jitter transfer needs at least 3 tones of frequency and magnitude")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise NoiseError("the jitter transfer holds NaN or infinite values")
    misses = [float(np.sqrt(np.mean((np.abs(transfer(frequency, gain, kp, ki)) - magnitude) ** 2)))
              for gain in GAINS]
    best = int(np.argmin(misses))
    if best in (0, len(GAINS) - 1):
        raise NoiseError("the fitted loop gain lies at an end of its search")
    return float(GAINS[best]), misses[best]


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def device_runs(coarse, fine, frequency, folder, vdd, amplitude=None):
    """ISF and .noise runs of the DCO at the codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = measure_isf(coarse, fine, frequency, folder, vdd, amplitude)
    sweep, devices = measure_noise(coarse, fine, found["points"], folder, vdd, amplitude)
    return found, sweep, devices


def free_running(found, sweep, devices):
    """Phase noise of the free-running DCO by group, and its time density (s^2/Hz), at OFFSETS."""
    signs = [1.0 if point["basep"] >= point["basen"] else -1.0 for point in found["points"]]
    by_group = phase_noise_by_group(found["gamma"], sweep, devices, signs, found["frequency"], found["q_max"])
    density = isf.time_density(np.sum(list(by_group.values()), axis=0), found["frequency"])
    return by_group, density


def per_cycle_dco(found, sweep, devices):
    """The DCO's jitter over one reference period, from its 1 MHz phase noise taken as 1/f^2."""
    by_group, _ = free_running(found, sweep, devices)
    one_mhz = float(np.interp(6.0, np.log10(OFFSETS), np.sum(list(by_group.values()), axis=0)))
    return math.sqrt(one_mhz * 1e12 / F_REF) / found["frequency"]


def reference_jitter():
    """The reference floor, white up to half the reference rate, as rms skew at a decision."""
    floor = isf.time_density(10 ** (REFERENCE_FLOOR_DBC / 10), F_REF)
    return math.sqrt(float(floor) * F_REF / 2)


def in_loop_dco(density, gain, kp, ki, offsets=OFFSETS):
    """rms of the DCO's part of the detector error: its free-running density through 1 - H to half the reference rate."""
    rejected = np.abs(1 - transfer(offsets, gain, kp, ki)) ** 2
    try:
        return isf.rms_jitter(offsets, density * rejected, offsets[0], F_REF / 2)
    except ValueError as error:
        raise NoiseError(f"in-loop DCO jitter: {error}") from None


def fixed_point(white, density, gain, jitter, kp, ki, count=FIXED_POINT_STEPS, tolerance=FIXED_POINT_TOLERANCE):
    """Decision jitter that reproduces itself through the loop's gain.

    The gain fitted at a jitter scales as 1 / jitter, which is the
    bang-bang detector's linearised gain. Each step takes the total of the
    white sources and the DCO's in-loop part at the gain of the last total.
    """
    total = jitter
    for _ in range(count):
        dco = in_loop_dco(density, gain * jitter / total, kp, ki)
        updated = math.hypot(white, dco)
        if abs(updated - total) <= tolerance * updated:
            return updated, dco
        total = updated
    raise NoiseError(f"the decision jitter did not settle within {count} steps ({total * 1e12:.4f} ps last)")


def edge_density(jitter, paths, closed, output_rate):
    """Jitter density (s^2/Hz) at the output of white edge jitter that reaches fb, the output or both.

    An edge on both paths is one sample in every output_rate / F_REF at fb,
    and the loop moves the DCO by -H times what fb sees. Only the unaliased
    part of that correction is the same noise as the output edge's own, so
    the output holds 1 - 2 Re(H) + N |H|^2 of the output edge's density,
    with N the division ratio, instead of 1 + N |H|^2.
    """
    at_output = jitter ** 2 / (output_rate / 2)
    at_fb = jitter ** 2 / (F_REF / 2)
    density = np.zeros(len(closed))
    if "fb" in paths:
        density += at_fb * np.abs(closed) ** 2
    if "out" in paths:
        density += at_output
    if "fb" in paths and "out" in paths:
        density -= 2 * at_output * np.real(closed)
    return density


def combine(found, sweep, devices, tones, edges_s, folder):
    """Phase noise and random jitter by source, with the loop's transfer fitted to the model's tones.

    edges_s holds the detector's and each clock-path block's rms jitter and
    the paths that each reaches: fb (sampled at each decision, so white to
    half the reference rate, and low-passed by the loop), out (white to
    half the rate of the 2 GHz edges, and not shaped by the loop) or both.
    """
    carrier = found["frequency"]
    by_group, free = free_running(found, sweep, devices)
    dco = np.sum(list(by_group.values()), axis=0)

    # Loop
    kp, ki = low_gear_gains()
    gain, miss = fit_transfer(*tones, kp, ki)
    if miss > TRANSFER_LIMIT:
        raise NoiseError(f"the linearised low gear misses the model's jitter transfer by {miss:.3f} rms")
    closed = transfer(OFFSETS, gain, kp, ki)
    rejected = np.abs(1 - closed) ** 2
    passed = np.abs(closed) ** 2

    # Jitter densities in s^2/Hz, the same at the DCO and at the 2 GHz output
    reference_floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    sources = {f"dco_{group}": isf.time_density(by_group[group], carrier) * rejected for group in GROUPS}
    sources["reference"] = isf.time_density(np.full(len(OFFSETS), reference_floor), F_REF) * passed
    output_rate = carrier / 2
    for name, (jitter, paths) in edges_s.items():
        if not paths or set(paths) - {"fb", "out"}:
            raise NoiseError(f"{name} reaches no known path ({paths})")
        sources[name] = edge_density(jitter, paths, closed, output_rate)
    try:
        jitter = {name: isf.rms_jitter(OFFSETS, density, *BAND) for name, density in sources.items()}
        total = isf.rms_jitter(OFFSETS, np.sum(list(sources.values()), axis=0), *BAND)
        dco_total = math.sqrt(sum(jitter[f"dco_{group}"] ** 2 for group in GROUPS))
        one_mhz = {group: float(isf.dbc(np.interp(6.0, np.log10(OFFSETS), by_group[group]))) for group in GROUPS}
        pn_1mhz = float(isf.dbc(np.interp(6.0, np.log10(OFFSETS), dco)))
    except ValueError as error:
        raise NoiseError(f"jitter: {error}") from None

    gamma = np.array(found["gamma"])
    result = {
        "carrier_hz": carrier, "amplitude_v": found["amplitude"], "capacitance_f": found["capacitance"],
        "q_max_c": found["q_max"], "tau_s": found["tau"], "fit_residual_rad": found["residual"],
        "kicks": found["kicks"], "kick_charge_c": KICK_CHARGE, "gamma_rms": isf.gamma_rms(gamma),
        "gamma_dc": isf.gamma_dc(gamma), "gamma": found["gamma"], "theta": found["theta"],
        "gamma_samples": found["gamma_samples"], "bias_points": len(found["points"]),
        "loop_gain": gain, "loop_miss": miss, "kp": kp, "ki": ki,
        "in_loop_dco_s": in_loop_dco(free, gain, kp, ki),
        "pn_1mhz_dbc": pn_1mhz, "pn_1mhz_by_group_dbc": one_mhz,
        "rj_s": total, "rj_dco_s": dco_total, "rj_by_source_s": jitter,
        "edges_s": {name: {"jitter_s": value, "paths": list(paths)} for name, (value, paths) in edges_s.items()},
        "offsets_hz": OFFSETS.tolist(),
        "dco_dbc": {group: isf.dbc(by_group[group]).tolist() for group in GROUPS},
        "output_dbc": {name: isf.dbc(density * (2 * math.pi * carrier / 2) ** 2 / 2).tolist()
                       for name, density in sources.items()},
        "transfer": np.abs(closed).tolist(),
    }
    (folder / "noise.json").write_text(json.dumps(result, indent=1))
    return result


# ------------------------------------------------------------------------------
# Clock path and detector edges
# ------------------------------------------------------------------------------

# Clock path transient: the tank drive of the duty bench at the ISF run's
# amplitude, the divider started by a kick, tspc_div16 released from reset
EDGE_STEP     = 2e-12
KICK_AT       = 1e-9
RELEASE_AT    = 3e-9
EDGE_GUARD    = 0.3e-9
EDGE_SWEEP    = (10, 1e6, 1.6e10)

# Blocks of the clock path: instance, edge node (a pair for a differential
# edge), direction, and the path that its jitter reaches
CLOCK_BLOCKS = {
    "cml_div2":    ("xdiv2",  ("divp", "divn"), "both", ("fb", "out")),
    "cml_to_cmos": ("xconv",  ("clk2g",),       "rise", ("fb", "out")),
    "clk_buffer":  ("xbuf",   ("clk_out",),     "fall", ("out",)),
    "tspc_div16":  ("xdiv16", ("fb",),          "rise", ("fb",)),
}

# Nodes that sources fix in the frozen runs, which therefore hold no feed
FIXED_NODES = {"0", "vdd", "vdda", "bias_en", "div_rst", "ref", "tankp", "tankn", "fbs", "fbbs", "refs"}

# Detector runs: fb rises at FB_AT, ref comes through the loop's driver, and
# a decision is read from oa and ob DECIDE_AFTER the ref edge at the pin. The
# skew is timed on the loop's edges (fb where fb and fbb cross, ref at vdd/2
# on the pin). Its balance is searched over SKEW_SPAN either side of the
# offset of the hysteresis deck.
FB_AT          = 0.35e-9
DETECTOR_SPAN  = 0.8e-9
DETECTOR_STEP  = 1e-12
REF_EDGE       = 50e-12
DECIDE_AFTER   = 250e-12
SKEW_SPAN      = 24e-12
BISECTIONS     = 4
LATCH_NODES    = ("xpd.oa", "xpd.ob")
PAIR_NODES     = ("xpd.dp", "xpd.dn")
EDGE_NODES     = ("ref", "fb", "fbb")
DETECTOR_FIXED = {"0", "vdd", "vbench", "fb", "fbb", "refs", "skew", "fb_held", "fbb_held"}


def clock_path_text(amplitude, frequency, frozen=False):
    """Clock path of pll_analog behind a driven tank, with its wiring and the detector as fb's load.

    Frozen, the tank and the controls are sources at dc, for the .noise runs.
    """
    if frozen:
        drive = ["* tank and controls held",
                 "vholdp  tankp 0 dc 0",
                 "vholdn  tankn 0 dc 0",
                 "vrst    div_rst 0 dc 0"]
    else:
        drive = [f'.include "{ROOT / "benches/tank_drive.spice"}"',
                 "* tank, divider start and release",
                 f"xtank   tankp tankn vdda tank_drive fdco={frequency:.6g} atank={amplitude:.6g}",
                 f"ikick   0 divp pulse(0 20u {KICK_AT:g} 10p 10p 30p 1)",
                 f"vrst    div_rst 0 pwl(0 {{vdd}} {RELEASE_AT:g} {{vdd}} {RELEASE_AT + 30e-12:g} 0)"]
    return "\n".join([
        "* supplies and bias",
        "vvdda   vdda 0  {vdda}",
        "vvdd    vdd  0  {vdd}",
        "vbias   bias_en 0 {vdd}",
        "xbias   bias_en ibias_dco ibias_cml ibias_conv vdda vdd 0 bias_gen",
        "xqdco   ibias_dco ibias_dco 0 0 npn13G2 Nx=1",
        "vref    ref 0 dc 0",
        "",
        *drive,
        "",
        "* clock path as in pll_analog",
        "xdiv2   tankp tankn divp divn ibias_cml vdd 0 cml_div2",
        "xconv   divp divn clk2g ibias_conv vdd 0 cml_to_cmos",
        "xbuf    clk2g clk_out vdd 0 clk_buffer",
        "cload   clk_out 0 200f",
        "xdiv16  clk2g div_rst fb fbb tap vdd 0 tspc_div16",
        "xpd     ref fb fbb early vdd 0 bbpd",
        "xw_div  divp 0 cparasitic c=5f",
        "xw_divn divn 0 cparasitic c=5f",
        "xw_clk  clk2g 0 cparasitic c=10f",
        "xw_fb   fb 0 cparasitic c=10f",
        "xw_fbb  fbb 0 cparasitic c=10f",
        "xw_tap  tap 0 cparasitic c=10f",
        "xw_ref  ref 0 cparasitic c=10f",
        "xw_dco  ibias_dco 0 cparasitic c=10f",
        "xw_cml  ibias_cml 0 cparasitic c=10f",
        "xw_conv ibias_conv 0 cparasitic c=10f",
    ])


def clock_path_deck(amplitude, frequency, stop, folder):
    control = ["set num_threads=1", "option method=trap", "set filetype=binary", "save all",
               f"tran {EDGE_STEP:g} {stop:g} 0 {EDGE_STEP:g}",
               f"write {folder / 'clock_path.raw'} all"]
    return "\n".join(["* model bench, clock path edges for the additive jitter", blocks.includes(),
                      clock_path_text(amplitude, frequency), ".control", *control, ".endc", ".end", ""])


def detector_text(fb=None, fbb=None):
    """The detector, fb and fbb replayed from the clock path run, ref, early and their loads as in the loop deck.

    Without waves fb, fbb and the ref source are sources at dc, for the frozen run.
    """
    def replay(name, node, wave):
        if wave is None:
            sign = 1 if node == "fb" else -1
            return f"{name} {node}_held 0 dc 0\ne{name} {node} {node}_held skew 0 {sign}"
        pairs = [f"{time:.6e} {level:.6g}" for time, level in wave]
        rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"
    return "\n".join([
        "* supplies, fb and fbb of the clock path run",
        "vvdd    vdd  0  {vdd}",
        "vbench  vbench 0 {vdd}",
        replay("vfb", "fb", fb),
        replay("vfbb", "fbb", fbb),
        *(["vskew   skew 0 dc 0 ac 1"] if fb is None else []),
        "",
        "* ref through the loop's driver and wire",
        "vref    refs 0 dc 0" if fb is None else f"vref    refs 0 pwl(0 0 1 0 {1 + REF_EDGE:g} {{vdd}})",
        "rref    refs ref0 50",
        "xrefdrv ref ref0 vbench 0 sg13g2_buf_4",
        "xw_ref  ref 0 cparasitic c=10f",
        "",
        "* detector, clock-tree root and early synchroniser",
        "xpd     ref fb fbb early vdd 0 bbpd",
        "xroot   tree ref vdd 0 sg13g2_buf_8",
        "ctree   tree 0 150f",
        "xearly  earlyq earlyqb tree early vdd vdd 0 sg13g2_dfrbp_1",
        "xw_ear  early 0 cparasitic c=10f",
    ])


def ref_wave(skew, vdd, crossing, delay):
    """The ref source for a skew of fb minus ref at the pins, given fb's crossing and the driver's delay."""
    start = crossing - skew - delay - REF_EDGE / 2
    return f"[ 0 0 {start:.6e} 0 {start + REF_EDGE:.6e} {vdd:g} ]"


def detector_deck(fb, fbb, skews, folder, name, vdd, whole=False, crossing=FB_AT, delay=0.0):
    """One transient a skew; with whole, the first run saves every node for the frozen run."""
    saved = " ".join(f"v({node})" for node in LATCH_NODES + PAIR_NODES + EDGE_NODES)
    control = ["set num_threads=1", "option method=trap", "set filetype=binary"]
    for index, skew in enumerate(skews):
        keep = "all" if whole and index == 0 else saved
        if index:
            control.append("reset")
        control += [f"save {keep}",
                    f"alter @vref[pwl] = {ref_wave(skew, vdd, crossing, delay)}",
                    f"tran {DETECTOR_STEP:g} {DETECTOR_SPAN:g} 0 {DETECTOR_STEP:g}",
                    f"write {folder / f'{name}_{index}.raw'} {keep}",
                    "destroy all"]
    return "\n".join([f"* model bench, detector decision at {len(skews)} skews", blocks.includes(),
                      detector_text(fb, fbb), ".control", *control, ".endc", ".end", ""])


def detector_runs(fb, fbb, skews, folder, name, vdd, whole=False, crossing=FB_AT, delay=0.0):
    blocks.ngspice(detector_deck(fb, fbb, skews, folder, name, vdd, whole, crossing, delay), name, folder)
    try:
        return [raw.read(folder / f"{name}_{index}.raw") for index in range(len(skews))]
    except raw.RawError as error:
        raise NoiseError(f"detector run: {error}") from None


def fb_crossing(t, fb, fbb):
    """Where fb and fbb cross, rising, the fb edge of the loop's phase error."""
    try:
        return float(edges.crossings(t, np.asarray(fb) - np.asarray(fbb), 0.0, "rise")[0])
    except (ValueError, IndexError):
        raise NoiseError("fb and fbb do not cross") from None


def ref_crossing(waves, vdd):
    """The ref edge at vdd/2 on the detector pin."""
    try:
        return float(edges.crossings(waves["time"], waves["v(ref)"], vdd / 2, "rise")[0])
    except (ValueError, IndexError):
        raise NoiseError("ref does not rise at the detector pin") from None


def decision(waves, vdd):
    """oa minus ob DECIDE_AFTER the ref edge at the pin: its sign is the decision."""
    instant = ref_crossing(waves, vdd) + DECIDE_AFTER
    return float(np.interp(instant, waves["time"], edge_signal(waves, LATCH_NODES)))


def balance_skew(run, offset, vdd):
    """Skew at which the decision changes sign, by bisection from the offset, then interpolation."""
    low, high = offset - SKEW_SPAN, offset + SKEW_SPAN
    ends = [decision(waves, vdd) for waves in run([low, high], "detector_ends")]
    if ends[0] * ends[1] >= 0:
        raise NoiseError(f"the decision does not change sign between skews of {low * 1e12:.1f} and "
                         f"{high * 1e12:.1f} ps")
    for step in range(BISECTIONS):
        middle = 0.5 * (low + high)
        value = decision(run([middle], f"detector_bisection{step}")[0], vdd)
        if value * ends[0] > 0:
            low, ends[0] = middle, value
        else:
            high, ends[1] = middle, value
    return low + (high - low) * ends[0] / (ends[0] - ends[1])


def measure_detector_noise(replay, offset, folder, vdd):
    """Decision jitter of the detector's own devices, referred to the fb skew.

    At the balanced skew the state is frozen halfway through the input pair's
    integration, from the ref edge to the fall of the mean of dp and dn
    through mid-supply. The detector's noise on dp minus dn is referred to a
    differential step of fb and fbb, taken at the window frequency of that
    integration over its noise bandwidth 1 / 2T, and divided by the mean
    slew of fb and fbb at their crossing.
    """
    folder = Path(folder).resolve()
    fb, fbb = ([(0.0, replay[node][0][1])] + [(time + FB_AT, level) for time, level in replay[node]]
               for node in ("fb", "fbb"))
    crossing = fb_crossing([time for time, _ in fb], [level for _, level in fb], [level for _, level in fbb])

    # Driver delay from the source's mid-edge to the pin, from one run at the offset
    start = detector_runs(fb, fbb, [offset], folder, "detector_delay", vdd, crossing=crossing)[0]
    delay = ref_crossing(start, vdd) - (crossing - offset)

    def run(skews, name, whole=False):
        return detector_runs(fb, fbb, skews, folder, name, vdd, whole, crossing, delay)

    nominal = balance_skew(run, offset, vdd)
    centre = run([nominal], "detector", whole=True)[0]
    t = centre["time"]
    ref_at = ref_crossing(centre, vdd)
    balance = crossing - ref_at
    mean = 0.5 * (centre["v(xpd.dp)"] + centre["v(xpd.dn)"])
    late = t > ref_at
    if not np.any(mean[late] < vdd / 2):
        raise NoiseError("dp and dn do not fall through mid-supply after the ref edge")
    window = float(edges.crossings(t[late], mean[late], vdd / 2, "fall")[0]) - ref_at
    instant = ref_at + window / 2
    slew = 0.5 * (abs(edge_slew(t, centre["v(fb)"], crossing, DETECTOR_STEP)) +
                  abs(edge_slew(t, centre["v(fbb)"], crossing, DETECTOR_STEP)))

    nodes = held_nodes(centre, DETECTOR_FIXED)
    point = {node: float(np.interp(instant, t, centre[f"v({node})"])) for node in nodes}
    point.update({"@vfb": float(np.interp(instant, t, centre["v(fb)"])),
                  "@vfbb": float(np.interp(instant, t, centre["v(fbb)"])),
                  "@vref": float(np.interp(instant, t, centre["v(refs)"]))})
    deck = frozen_deck("* model bench, detector noise frozen in its decision", detector_text(), nodes,
                       [point], [PAIR_NODES], folder, "detector_noise", source="vskew")
    blocks.ngspice(deck, "detector_noise", folder)
    sweep, vectors = read_noise(folder / "detector_noise_0.raw")
    if "inoise_spectrum" not in vectors:
        raise NoiseError("the detector's noise run gave no input-referred spectrum")
    referred = block_density(vectors, "xpd") * vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    low = window_frequency(window)
    if not sweep[0] <= low <= sweep[-1]:
        raise NoiseError(f"the detector's window frequency {low / 1e9:.3g} GHz lies outside the noise sweep")
    density = float(np.exp(np.interp(math.log(low), np.log(sweep), np.log(referred))))
    jitter = math.sqrt(density / (2 * window)) / slew
    return {"jitter_s": jitter, "balance_s": balance, "window_s": window, "window_hz": low,
            "referred_v2_hz": density, "slew_v_s": slew, "driver_delay_s": delay}


def held_nodes(waves, fixed):
    """Circuit nodes of a run that a frozen .noise run holds, device-internal nodes left out."""
    nodes = []
    for name in waves:
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        if match and match.group(1) not in fixed:
            nodes.append(match.group(1))
    if not nodes:
        raise NoiseError("the run saved no node to hold")
    return nodes


def frozen_deck(title, circuit, nodes, points, outputs, folder, prefix, source="vnoisein"):
    """.noise at frozen states: every listed node held at dc behind HOLD_HENRY, one output a state.

    points holds one {node: voltage} a state, with the sources of the
    circuit that set the state as {"@source": voltage}.
    """
    lines = ["* every node held at dc, free at the noise frequencies"]
    for index, node in enumerate(nodes):
        lines += [f"vfeed{index} feed{index} 0 dc 0", f"lfeed{index} feed{index} {node} {HOLD_HENRY:g}"]
    lines += ["", "* noise input of no gain, for the noise command",
              "vnoisein noisein 0 dc 0 ac 1",
              "rnoisein noisein 0 1 noisy=0"]
    control = ["set num_threads=1", "option sparse", "set sqrnoise", "set filetype=binary"]
    per_decade, start, stop = EDGE_SWEEP
    for number, (point, output) in enumerate(zip(points, outputs)):
        for name, value in point.items():
            if name.startswith("@"):
                control.append(f"alter {name[1:]} dc = {value:.9g}")
        control += [f"alter vfeed{index} dc = {point[node]:.9g}" for index, node in enumerate(nodes)]
        probe = f"v({output[0]})" if len(output) == 1 else f"v({output[0]}, {output[1]})"
        control += [f"noise {probe} {source} dec {per_decade} {start:g} {stop:g} 1",
                    "setplot noise1",
                    f"write {folder / f'{prefix}_{number}.raw'} all",
                    "destroy all"]
    return "\n".join([title, blocks.includes(), circuit, *lines, ".control", *control, ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Edge figures
# ------------------------------------------------------------------------------

def edge_signal(waves, nodes):
    signal = waves[f"v({nodes[0]})"]
    return signal - waves[f"v({nodes[1]})"] if len(nodes) == 2 else signal


def edge_slew(t, signal, instant, step):
    """Slope of signal at instant, from its values a step either side."""
    return float((np.interp(instant + step, t, signal) - np.interp(instant - step, t, signal)) / (2 * step))


def window_frequency(window):
    """Lowest frequency at which a node integrates noise within one edge.

    A node that takes a time T to cross holds a white noise current for about
    T, which gives the variance of a capacitor charged for T when its
    stationary noise voltage is integrated from 1 / (2 pi^2 T) up.
    """
    window = float(window)
    if not (math.isfinite(window) and window > 0):
        raise NoiseError(f"an edge window of {window!r} s")
    return 1 / (2 * math.pi ** 2 * window)


def edge_jitter(frequency, density, window, slew):
    """rms time jitter of an edge: the noise voltage over its window band, over its slew."""
    low = window_frequency(window)
    if not frequency[0] <= low < frequency[-1]:
        raise NoiseError(f"the edge's window starts at {low / 1e9:.3g} GHz, outside the noise sweep")
    if not (math.isfinite(slew) and slew != 0):
        raise NoiseError(f"an edge of slew {slew!r} V/s")
    try:
        variance = isf.integrate(frequency, density, low, frequency[-1])
    except ValueError as error:
        raise NoiseError(f"edge noise: {error}") from None
    return math.sqrt(variance) / abs(slew), low


def block_density(vectors, instance):
    """Summed noise density at the output from the devices of one instance."""
    totals = device_totals(vectors)
    mine = [density for device, density in totals.items() if instance_path(device).startswith(instance + ".")]
    if not mine:
        raise NoiseError(f"no noise device of {instance} at its output")
    return np.sum(mine, axis=0)


# ------------------------------------------------------------------------------
# Clock path runs
# ------------------------------------------------------------------------------

def clock_edges(t, waves, release, vdd):
    """Instant of each block's edge: the first fb rise after release and the 2 GHz edges just before it."""
    try:
        fb = edges.crossings(t, waves["v(fb)"], vdd / 2, "rise")
        fb = fb[fb > release]
        if len(fb) == 0:
            raise ValueError("no fb rise after the release")
        clock = edges.crossings(t, waves["v(clk2g)"], vdd / 2, "rise")
        clock = clock[clock < fb[0]]
        output = edges.crossings(t, waves["v(clk_out)"], vdd / 2, "fall")
        divider = edges.crossings(t, edge_signal(waves, ("divp", "divn")), 0.0, "both")
        if len(clock) == 0 or not np.any(output > clock[-1]) or not np.any(divider < clock[-1]):
            raise ValueError("the 2 GHz edges around the fb rise are missing")
    except (KeyError, ValueError) as error:
        raise NoiseError(f"clock path run: {error}") from None
    return {"tspc_div16": float(fb[0]), "cml_to_cmos": float(clock[-1]),
            "clk_buffer": float(output[output > clock[-1]][0]), "cml_div2": float(divider[divider < clock[-1]][-1])}


def measure_clock_path(amplitude, frequency, folder, vdd):
    """Additive jitter of each clock-path block at its edge, and fb and fbb about the fb rise."""
    folder = Path(folder).resolve()
    period = 2 / frequency
    stop = RELEASE_AT + 17 * period
    blocks.ngspice(clock_path_deck(amplitude, frequency, stop, folder), "clock_path", folder)
    try:
        waves = raw.read(folder / "clock_path.raw")
    except raw.RawError as error:
        raise NoiseError(f"clock path run: {error}") from None
    t = waves["time"]
    instants = clock_edges(t, waves, RELEASE_AT, vdd)

    nodes = held_nodes(waves, FIXED_NODES)
    points, outputs, figures = [], [], {}
    for name, (instance, output, _, paths) in CLOCK_BLOCKS.items():
        instant = instants[name]
        signal = edge_signal(waves, output)
        recent = (t >= instant - period) & (t <= instant + period)
        figures[name] = {"instant_s": instant, "slew_v_s": edge_slew(t, signal, instant, EDGE_STEP),
                         "swing_v": float(np.ptp(signal[recent])), "paths": list(paths)}
        point = {node: float(np.interp(instant, t, waves[f"v({node})"])) for node in nodes}
        point.update({"@vholdp": float(np.interp(instant, t, waves["v(tankp)"])),
                      "@vholdn": float(np.interp(instant, t, waves["v(tankn)"])),
                      "@vrst": float(np.interp(instant, t, waves["v(div_rst)"]))})
        points.append(point)
        outputs.append(output)
    deck = frozen_deck("* model bench, clock path noise frozen at each block's edge", clock_path_text(0, 0, True),
                       nodes, points, outputs, folder, "clock_noise")
    blocks.ngspice(deck, "clock_noise", folder)

    for number, (name, (instance, *_)) in enumerate(CLOCK_BLOCKS.items()):
        sweep, vectors = read_noise(folder / f"clock_noise_{number}.raw")
        figure = figures[name]
        window = figure["swing_v"] / abs(figure["slew_v_s"])
        figure["jitter_s"], figure["window_hz"] = edge_jitter(sweep, block_density(vectors, instance), window,
                                                             figure["slew_v_s"])

    # fb and fbb about the fb rise, for the detector run
    rise = instants["tspc_div16"]
    around = (t >= rise - DETECTOR_SPAN / 3) & (t <= rise + DETECTOR_SPAN / 3)
    replay = {node: list(zip(t[around] - rise, waves[f"v({node})"][around])) for node in ("fb", "fbb")}
    return figures, replay
