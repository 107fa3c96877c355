# ==============================================================================
# harness.py    Loop around the RTL under cocotb and Icarus
# ==============================================================================

import inspect
import json
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from .parameters import T_REF, Parameters
from .plant import Plant

ROOT = Path(__file__).resolve().parent.parent
BUILD_SCRIPT = ROOT / "benches/cosim/build.sh"
TOPLEVEL = "pll_ctrl_cosim"

TRACE_NAMES = ("time", "error", "jitter", "early", "coarse", "fine", "gear", "lock", "cal_fail")
GEAR_NAMES = {"idle": 0, "high": 1, "middle": 2, "low": 3}

# First ref edge of a run, after the warm-start boot
FIRST_EDGE = 2e-9
RESET_CYCLES = 4
RESET_RELEASE = FIRST_EDGE + RESET_CYCLES * T_REF

# Register writes of a cold start, address and data. CTRL bit 0 is enable.
COLD_WRITES = [(0x0, 0x0001)]


class HarnessError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cold_start(parameters, cycles, start_phase=0.0, seed=1):
    """A run from reset through the search to lock.

    start_phase (0..1 of a ref period) moves the DCO start, and with it every
    tap and fb edge, against the reference.
    """
    return {"kind": "cold", "parameters": parameters.to_dict(), "cycles": int(cycles),
            "start_phase": float(start_phase), "seed": int(seed)}


def modulated(job, tones):
    """The same job with sine phase modulation on the ref edges, (Hz, s, rad) a tone."""
    return dict(job, modulation=[[float(value) for value in tone] for tone in tones])


def stop_after_lock(job, cycles):
    """The same job, ended this many cycles after lock or cal_fail first rise."""
    return dict(job, stop_after_lock=int(cycles))


def warm_start(parameters, cycles, coarse, integrator, gear="high", error_s=50e-12,
               window=64, band_step=None, seed=1, gains=None):
    """A run from the warm-start registers, the transistor loop's own start.

    The first fb rise comes error_s after the first acting ref edge (positive
    when fb lags). gains may name register values of write_stimulus
    (kp_low=, ki_low=, ...) in fine codes.
    """
    if gear not in ("high", "middle", "low"):
        raise HarnessError(f"gear {gear!r} is not high, middle or low")
    return {"kind": "warm", "parameters": parameters.to_dict(), "cycles": int(cycles),
            "coarse": int(coarse), "integrator": float(integrator), "gear": gear,
            "error_s": float(error_s), "window": int(window), "band_step": band_step,
            "gains": dict(gains or {}), "seed": int(seed)}


def sources():
    """RTL sources in the order that the cosimulation build lists them."""
    if not BUILD_SCRIPT.is_file():
        raise HarnessError(f"missing {BUILD_SCRIPT}")
    found = re.findall(r'"\$root/([^"]+\.s?v)"', BUILD_SCRIPT.read_text())
    if not found:
        raise HarnessError(f"{BUILD_SCRIPT} lists no SystemVerilog sources")
    paths = [ROOT / name for name in found]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise HarnessError(f"missing RTL sources: {', '.join(missing)}")
    return paths


def simulate(jobs, folder=None):
    """Run each job in one Icarus simulation and return one trace dict a job.

    Every trace holds arrays named as in TRACE_NAMES, one entry a ref edge:
    time (s), error (fb minus ref, s, nan without an fb edge), jitter (ref
    edge displacement, s), early, coarse, fine (0..255), gear (0 idle or
    calibrating, 1 high, 2 middle, 3 low), lock and cal_fail.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder or tempfile.mkdtemp(prefix="model_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    job_file = folder / "jobs.json"
    result_file = folder / "traces.npz"
    job_file.write_text(json.dumps(jobs))
    if result_file.exists():
        result_file.unlink()

    runner = get_runner("icarus")
    log = folder / "icarus.log"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="model.harness", hdl_toplevel=TOPLEVEL,
                    build_dir=folder / "sim_build", test_dir=folder,
                    extra_env={"MODEL_JOBS": str(job_file), "MODEL_TRACES": str(result_file),
                               "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])},
                    log_file=log)
    except Exception as error:
        raise HarnessError(f"the Icarus run failed: {error} (see {folder})") from None
    if not result_file.is_file():
        raise HarnessError(f"the Icarus run wrote no traces, see {log}")

    stored = np.load(result_file)
    traces = []
    for index in range(len(jobs)):
        traces.append({name: stored[f"{index}_{name}"] for name in TRACE_NAMES})
    return traces


def lock_time(trace, start=0.0):
    """Time from start to the first ref edge with lock high, or nan."""
    locked = np.flatnonzero(trace["lock"] == 1)
    if len(locked) == 0:
        return math.nan
    return float(trace["time"][locked[0]] - start)


# ------------------------------------------------------------------------------
# Vector layout of the cosimulation wrapper
# ------------------------------------------------------------------------------

IN_BITS = {"ref_clk": 29, "rst_n": 28, "early": 27, "tap": 26, "boot": 25, "boot_clk": 24,
           "cfg_sel": 23, "cfg_write": 22, "amp_hi": 1, "amp_lo": 0}
IN_BITS.update({f"cfg_addr[{bit}]": 18 + bit for bit in range(4)})
IN_BITS.update({f"cfg_wdata[{bit}]": 2 + bit for bit in range(16)})


def decode(width, word):
    """Outputs of the wrapper's out_bits."""
    if width != 32:
        raise HarnessError(f"out_bits is {width} bits wide, expected 32")
    return {"coarse": (word >> 26) & 0x3F, "fine_bin": (word >> 22) & 0xF, "unary": (word >> 7) & 0x7FFF,
            "dco_en": (word >> 6) & 1, "bias_en": (word >> 5) & 1, "div_rst": (word >> 4) & 1,
            "lock": (word >> 3) & 1, "cal_fail": (word >> 2) & 1, "gear": word & 3}


def fine_code(outputs):
    return outputs["fine_bin"] + 16 * bin(outputs["unary"]).count("1")


# ------------------------------------------------------------------------------
# cocotb side
# ------------------------------------------------------------------------------

class Driver:
    """The wrapper's input vector, kept as an integer."""

    def __init__(self, dut):
        self.dut = dut
        self.word = 0
        self.width = len(dut.out_bits)

    def set(self, **levels):
        for name, level in levels.items():
            bit = IN_BITS[name]
            self.word = (self.word | (1 << bit)) if level else (self.word & ~(1 << bit))
        self.dut.in_bits.value = self.word

    def bus(self, address, data):
        levels = {f"cfg_addr[{bit}]": (address >> bit) & 1 for bit in range(4)}
        levels.update({f"cfg_wdata[{bit}]": (data >> bit) & 1 for bit in range(16)})
        self.set(**levels)

    def read(self):
        value = self.dut.out_bits.value
        if not value.is_resolvable:
            raise HarnessError(f"out_bits holds X or Z: {value}")
        outputs = decode(self.width, value.to_unsigned())

        # The DAC code is not on the wrapper's vector, which is full
        amp = self.dut.amp.value
        if not amp.is_resolvable:
            raise HarnessError(f"amp holds X or Z: {amp}")
        outputs["amp"] = amp.to_unsigned()
        return outputs


async def wait_until(time_s, origin_ps):
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time

    target = origin_ps + int(round(time_s * 1e12))
    now = get_sim_time(unit="ps")
    if target > now:
        await Timer(target - now, unit="ps")


async def boot(driver, job, origin_ps, folder):
    """Replay the warm-start stimulus, as the transistor loop's d_source does."""
    sys.path.insert(0, str(ROOT / "benches"))
    import warm_start as stimulus

    path = Path(folder) / "warm.boot"
    options = {"coarse": job["coarse"], "integrator": job["integrator"], "gear": job["gear"],
               "window": job["window"], **job.get("gains", {})}
    if job["band_step"] is not None:
        if "band_step" not in inspect.signature(stimulus.write_stimulus).parameters:
            raise HarnessError("warm_start.write_stimulus takes no band_step yet")
        options["band_step"] = job["band_step"]
    stimulus.write_stimulus(path, **options)

    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        time, *states = line.split()
        await wait_until(float(time), origin_ps)
        driver.set(**{name: int(state.rstrip("s")) for name, state in zip(stimulus.COLUMNS, states)})


async def run_job(dut, job, folder):
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time

    parameters = Parameters.from_dict(job["parameters"])
    plant = Plant(parameters, job.get("start_phase", 0.0), job["seed"], job.get("modulation", ()))
    driver = Driver(dut)
    driver.set(ref_clk=0, rst_n=0, early=0, tap=0, boot=0, boot_clk=0, cfg_sel=0, cfg_write=0,
               amp_hi=0, amp_lo=0)
    driver.bus(0, 0)
    await Timer(100, unit="ps")
    origin = get_sim_time(unit="ps")

    writes = []
    if job["kind"] == "warm":
        await boot(driver, job, origin, folder)
        driver.set(boot=0, ref_clk=0)
        await Timer(1, unit="ps")
        outputs = driver.read()
        codes = (outputs["coarse"], outputs["fine_bin"], outputs["unary"])
        plant.preset(FIRST_EDGE, codes, FIRST_EDGE + job["error_s"], outputs["amp"])
    else:
        writes = list(COLD_WRITES)

    cycles = job["cycles"]
    trace = {name: np.zeros(cycles) for name in TRACE_NAMES}
    early = False
    stop_after = job.get("stop_after_lock")
    ended = None
    for cycle in range(cycles):
        if ended is not None and cycle >= ended + stop_after:
            break
        edge = FIRST_EDGE + cycle * T_REF

        # rising ref edge and the logic's new outputs
        await wait_until(edge, origin)
        if job["kind"] == "cold" and cycle == RESET_CYCLES:
            driver.set(rst_n=1)
        driver.set(ref_clk=1)
        await Timer(1, unit="ps")
        outputs = driver.read()
        codes = (outputs["coarse"], outputs["fine_bin"], outputs["unary"])
        # amp_det samples the tank at this edge, and the logic reads it at the next
        amp_hi, amp_lo = plant.amp_levels()
        # The DCO has no tail current until bias_en is high.
        plant.advance(edge, codes, outputs["dco_en"] and outputs["bias_en"], outputs["div_rst"], outputs["amp"])
        early, error = plant.detect(edge)

        for name, value in (("time", edge), ("error", error), ("jitter", plant.jitter),
                            ("early", early), ("coarse", outputs["coarse"]),
                            ("fine", fine_code(outputs)), ("gear", outputs["gear"]),
                            ("lock", outputs["lock"]), ("cal_fail", outputs["cal_fail"])):
            trace[name][cycle] = value
        if stop_after is not None and ended is None and (outputs["lock"] or outputs["cal_fail"]):
            ended = cycle

        # Register writes go out on the falling edge, after the synchroniser.
        write = None
        if job["kind"] == "cold" and cycle >= RESET_CYCLES + 3 and writes:
            write = writes.pop(0)

        # tap edges and the falling edge, in time order
        events = [(when, "tap") for when in plant.take_taps(edge + T_REF)]
        events.append((edge + 0.5 * T_REF, "fall"))
        for when, kind in sorted(events):
            await wait_until(when, origin)
            if kind == "tap":
                driver.set(tap=not (driver.word >> IN_BITS["tap"]) & 1)
            else:
                driver.set(ref_clk=0, early=early, amp_hi=amp_hi, amp_lo=amp_lo)
                if write:
                    driver.set(cfg_sel=1, cfg_write=1)
                    driver.bus(*write)
                else:
                    driver.set(cfg_sel=0, cfg_write=0)
    return trace


try:
    import cocotb

    @cocotb.test()
    async def close_loop(dut):
        jobs = json.loads(Path(os.environ["MODEL_JOBS"]).read_text())
        folder = Path(os.environ["MODEL_TRACES"]).parent
        stored = {}
        for index, job in enumerate(jobs):
            trace = await run_job(dut, job, folder)
            for name in TRACE_NAMES:
                stored[f"{index}_{name}"] = trace[name]
        np.savez(os.environ["MODEL_TRACES"], **stored)
except ImportError:
    pass
