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

# Device groups by instance in dco_core, then by block
CORE_GROUPS = {
    "pair": ("xq1", "xq2"),
    "tail": ("xqt1", "xqt2", "xqt3", "xqref", "xcbias", "xmoff"),
    "base": ("xcbp", "xcbn", "xrbp", "xrbn", "xrsp", "xrsn", "xrtop", "xqvm", "xrvm1", "xrvm2", "xmen", "xccts"),
    "tank": ("xrdamp",),
}
BLOCK_GROUPS = {"xdco.xcoil": "tank", "xbias": "tail", "xdco.xcoarse": "loads", "xdco.xfine": "loads",
                "xdco.xwp": "loads", "xdco.xwn": "loads", "xdiv2": "loads", "xconv": "loads",
                "xw_": "loads", "rdrv_": "loads"}
GROUPS = ("pair", "tail", "base", "tank", "loads")

# Sources that reach the tank as a common current which the pair steers to
# one side or the other: the tail, its bias, and the base bias at cts. Their
# differential transfer takes the sign of the base voltage difference.
STEERED_CORE = ("xqt1", "xqt2", "xqt3", "xqref", "xcbias", "xmoff",
                "xrtop", "xqvm", "xrvm1", "xrvm2", "xmen", "xccts")
STEERED_BLOCKS = ("xbias",)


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


def isf_deck(kind, coarse, fine, times, step, stop, folder, vdd):
    body, ports = blocks.oscillator(with_dividers=False, preset=False, buffered=False, converter=False)
    saved = ["v(tankp)", "v(tankn)"]
    if kind == "reference":
        saved += [f"v({CORE}.{node})" for node in HELD]
        kicks = ["* kicks of no charge, so that both runs share their breakpoints", kick_source(times, 0.0)]
    else:
        kicks = ["* charge kicks, differential into the tank", kick_source(times, KICK_AMPS)]
    control = ["set num_threads=1", "option method=trap", "set filetype=binary", "save " + " ".join(saved)]
    for net, level in blocks.code_levels(coarse, fine, ports, vdd).items():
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


def measure_isf(coarse, fine, frequency, folder, vdd):
    """Gamma on a grid of BIAS_POINTS phases, q_max and the bias points, from two transients."""
    folder = Path(folder).resolve()
    step, times, stop = isf_plan(frequency)
    for kind in ("reference", "kicked"):
        blocks.ngspice(isf_deck(kind, coarse, fine, times, step, stop, folder, vdd), f"isf_{kind}", folder)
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

def noise_deck(coarse, fine, points, folder, vdd):
    """One .noise run a bias point, with the tank, bases and tail held at the point's voltages.

    The tank nodes are held by sources whose currents are sensed, so the
    output is the short-circuit noise current into each tank node. The bases
    and the tail are held at dc only, through large inductors, so that their
    own noise still reaches the pair.
    """
    body, ports = blocks.oscillator(with_dividers=False, preset=False, buffered=False, converter=False)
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
    for net, level in blocks.code_levels(coarse, fine, ports, vdd).items():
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
    generators = set()
    for name in names:
        generators.update(other for other in names if other.startswith(name + "_"))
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


def measure_noise(coarse, fine, points, folder, vdd):
    """Frequencies and {device: densities (A^2/Hz), one row a bias point} of the differential tank current."""
    folder = Path(folder).resolve()
    blocks.ngspice(noise_deck(coarse, fine, points, folder, vdd), "noise", folder)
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

def device_runs(coarse, fine, frequency, folder, vdd):
    """ISF and .noise runs of the DCO at the codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = measure_isf(coarse, fine, frequency, folder, vdd)
    sweep, devices = measure_noise(coarse, fine, found["points"], folder, vdd)
    return found, sweep, devices


def estimate(coarse, fine, frequency, tones, detector_jitter, folder, vdd):
    """Phase noise, random jitter and their sources; writes noise.json into folder."""
    return combine(*device_runs(coarse, fine, frequency, folder, vdd), tones, detector_jitter, folder)


def decision_jitter(found, sweep, devices):
    """rms skew between ref and fb at one decision, open loop, in s.

    The reference floor is white up to half the reference rate. The DCO's
    part is its 1 MHz phase noise taken as 1/f^2, which adds up over one
    reference period. The detector's own devices are not in it.
    """
    carrier = found["frequency"]
    signs = [1.0 if point["basep"] >= point["basen"] else -1.0 for point in found["points"]]
    by_group = phase_noise_by_group(found["gamma"], sweep, devices, signs, carrier, found["q_max"])
    one_mhz = float(np.interp(6.0, np.log10(OFFSETS), np.sum(list(by_group.values()), axis=0)))
    dco = math.sqrt(one_mhz * 1e12 / F_REF) / carrier
    floor = isf.time_density(10 ** (REFERENCE_FLOOR_DBC / 10), F_REF)
    reference = math.sqrt(float(floor) * F_REF / 2)
    return {"reference_s": reference, "dco_s": dco, "total_s": math.hypot(reference, dco)}


def combine(found, sweep, devices, tones, detector_jitter, folder):
    carrier = found["frequency"]
    signs = [1.0 if point["basep"] >= point["basen"] else -1.0 for point in found["points"]]
    by_group = phase_noise_by_group(found["gamma"], sweep, devices, signs, carrier, found["q_max"])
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
    sources["detector"] = np.full(len(OFFSETS), detector_jitter ** 2 / (F_REF / 2)) * passed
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
        "pn_1mhz_dbc": pn_1mhz, "pn_1mhz_by_group_dbc": one_mhz,
        "rj_s": total, "rj_dco_s": dco_total, "rj_by_source_s": jitter,
        "offsets_hz": OFFSETS.tolist(),
        "dco_dbc": {group: isf.dbc(by_group[group]).tolist() for group in GROUPS},
        "output_dbc": {name: isf.dbc(density * (2 * math.pi * carrier / 2) ** 2 / 2).tolist()
                       for name, density in sources.items()},
        "transfer": np.abs(closed).tolist(),
    }
    (folder / "noise.json").write_text(json.dumps(result, indent=1))
    return result
