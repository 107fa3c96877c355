# ==============================================================================
# activity.py    Locked-loop switching activity of the routed netlist
# ==============================================================================

import json
import os
import re
import shutil
import sys
import traceback
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FOLDER))

from cases import LOCK_LIMIT, Loop  # noqa: E402
from model.parameters import T_REF, Parameters  # noqa: E402

PARAMETERS   = ROOT / "tests" / "cases" / "logic_tt.json"
WRAPPER      = FOLDER / "pll_ctrl_activity.sv"
TOPLEVEL     = "pll_ctrl_activity"
SCOPE        = "pll_ctrl_activity/core"
CELL_MODELS  = ("sg13g2_udp.v", "sg13g2_stdcell.v")
OUTPUT_PORTS = ("coarse", "fine_bin", "fine_unary", "dco_en", "bias_en", "div_rst", "lock", "cal_fail",
                "amp", "amp_en")
TRACED       = ("lock", "cal_fail", "coarse", "fine")

# Unpacked arrays of flops in the RTL, by index range (left, right). Yosys
# makes one vector of each, with the left word in the top bits. The RTL run
# dumps their words (array_dumps); an RTL without such arrays leaves this empty.
ARRAYS = {}


class ActivityError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Loop on the ports alone
# ------------------------------------------------------------------------------

class PortLoop(Loop):
    """The logic bench's loop, reading only the ports of pll_ctrl.

    Gear, state and integrator are internal to the routed netlist, so they
    are left unknown (None) in the outputs and the history.
    """

    def read_outputs(self):
        outputs = {name: self.value(getattr(self.dut, name), name) for name in OUTPUT_PORTS}
        outputs["fine"] = outputs["fine_bin"] + 16 * bin(outputs["fine_unary"]).count("1")
        outputs.update(gear=None, state=None, integrator=None)
        return outputs


async def locked_window(dut, parameters, cycles):
    """Cold start as in the logic bench, then dump exactly cycles reference cycles of lock.

    The window opens 1 ps after the first ref edge at which lock reads high
    and closes 1 ps after the edge cycles later, so it holds cycles rising
    and cycles falling ref edges.
    """
    from cocotb.triggers import Timer

    loop = PortLoop(dut, parameters)
    dut.dump.value = 0
    opened = []

    def open_window(current):
        if not opened and current.outputs["lock"] == 1:
            current.dut.dump.value = 1
            opened.append((current.cycle, current.slips))

    loop.hooks.append(open_window)
    await loop.cold_start()
    release = 2

    locked = await loop.run(LOCK_LIMIT, lambda outputs: outputs["lock"] == 1)
    if locked is None:
        failed = any(row[3] for row in loop.history)
        return {"locked": False, "detail": f"no lock in {LOCK_LIMIT} cycles, cal_fail {int(failed)}"}

    # The last edge of the window is raised here, and the run ends 1 ps after it
    await loop.run(cycles - 1)
    await loop.until(loop.cycle * T_REF)
    dut.ref_clk.value = 1
    await Timer(1, unit="ps")
    last = loop.read_outputs()

    window = loop.since(opened[0][0] + 1)
    slipped = loop.slips - opened[0][1]
    dropped = sum(1 for row in window if row[2] == 0) + (last["lock"] == 0)
    return {
        "locked":        True,
        "lock_cycle":    locked - release,
        "window_cycles": len(window) + 1,
        "lock_dropped":  dropped,
        "cal_fail":      any(row[3] for row in window) or last["cal_fail"] == 1,
        "slips":         slipped,
        "coarse":        last["coarse"],
        "fine":          last["fine"],
        "trace":         [list(row[2:6]) for row in loop.history] + [[last[name] for name in TRACED]],
        "detail":        (f"lock at cycle {locked - release} from reset, {len(window) + 1} cycles dumped, "
                          f"lock low in {dropped} of them, {slipped} slips"),
    }


# ------------------------------------------------------------------------------
# Icarus run
# ------------------------------------------------------------------------------

def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ActivityError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / name for name in CELL_MODELS]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise ActivityError(f"missing cell models {', '.join(missing)}")
    return models


def read_dump(path):
    """Span (ps), value changes after the first values, nets at X or Z, and toggles by net bit.

    Toggles are keyed by the net's path below the wrapper (core/...) and its
    bit, None for a scalar. The cell models' timing-check notifiers stay X
    throughout and are left out.
    """
    variables = {}
    widths = {}
    scope = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("$scope"):
                scope.append(line.split()[2])
            elif line.startswith("$upscope"):
                scope.pop()
            elif line.startswith("$var"):
                words = line.split()
                bits = [None]
                span = re.fullmatch(r"\[(\d+):(\d+)\]", words[5]) if len(words) > 6 else None
                if span:
                    high, low = int(span.group(1)), int(span.group(2))
                    bits = list(range(high, low - 1, -1) if high >= low else range(high, low + 1))
                variables.setdefault(words[3], []).append(("/".join([*scope[1:], words[4]]), bits))
                widths[words[3]] = int(words[2])
            elif line.startswith("$enddefinitions"):
                break

        last = {}
        counts = {}
        unknown = set()
        times = []
        changes = 0
        for line in handle:
            first = line[:1]
            if first == "#":
                times.append(int(line[1:]))
                continue
            if first in ("", "$", "\n"):
                continue
            if first in "bB":
                value, ident = line.split()
                value = value[1:]
            else:
                value, ident = first, line[1:].strip()
            if len(times) > 1:
                changes += 1
            if "x" in value or "z" in value or "X" in value or "Z" in value:
                unknown.update(name for name, _ in variables.get(ident, [(ident, None)])
                               if not name.endswith("/notifier"))
            width = widths.get(ident, 1)
            if width == 1:
                if ident in last and last[ident] != value:
                    counts[ident] = counts.get(ident, 0) + 1
                last[ident] = value
                continue
            value = value.rjust(width, "x" if value[0] in "xXzZ" else "0")
            previous = last.get(ident)
            if previous is not None and previous != value:
                moved = counts.setdefault(ident, [0] * width)
                for index in range(width):
                    if value[index] != previous[index]:
                        moved[index] += 1
            last[ident] = value

    toggles = {}
    for ident, names in variables.items():
        moved = counts.get(ident, 0 if widths[ident] == 1 else [0] * widths[ident])
        moved = moved if isinstance(moved, list) else [moved]
        for name, bits in names:
            for index, bit in enumerate(bits):
                toggles[(name, bit)] = moved[index]
    return {"span_ps": times[-1] - times[0] if times else 0, "changes": changes,
            "unknown": sorted(unknown), "toggles": toggles}


def array_indices(left, right):
    """Word indices of an array declared [left:right], left first."""
    return list(range(left, right + 1) if right >= left else range(left, right - 1, -1))


def array_dumps():
    """$dumpvars lines for the words of ARRAYS, which Icarus leaves out of a scope's dump.

    The wrapper includes them under ACTIVITY_ARRAYS; with no array there is
    nothing to include.
    """
    lines = []
    for array, (left, right) in ARRAYS.items():
        scope = array.replace("/", ".")
        words = ", ".join(f"{scope}[{index}]" for index in array_indices(left, right))
        lines.append(f"$dumpvars(0, {words});")
    return "".join(line + "\n" for line in lines)


def pack_arrays(toggles):
    """Toggles of the dump's array words moved onto the bits of Yosys's vector of each array."""
    packed = {}
    words = {}
    for (name, bit), count in toggles.items():
        word = re.fullmatch(r"(.+)/\\(\w+)\[(\d+)\]", name)
        if not word:
            packed[(name, bit)] = count
            continue
        array = f"{word.group(1)}/{word.group(2)}"
        if array not in ARRAYS:
            raise ActivityError(f"the dump holds words of {array}, an array of unknown range")
        if bit is None:
            raise ActivityError(f"the dump holds {name} without a bit range")
        words.setdefault(array, {}).setdefault(int(word.group(3)), {})[bit] = count

    for array, (left, right) in ARRAYS.items():
        indices = array_indices(left, right)
        found = words.get(array, {})
        if sorted(found) != sorted(indices):
            raise ActivityError(f"the dump holds words {sorted(found)} of {array}, not {left} to {right}")
        widths = {len(bits) for bits in found.values()}
        if len(widths) != 1:
            raise ActivityError(f"the words of {array} differ in width")
        width = widths.pop()
        for position, index in enumerate(indices):
            low = min(found[index])
            for bit, count in found[index].items():
                packed[(array, (len(indices) - 1 - position) * width + bit - low)] = count
    return packed


def simulate(sources, folder, cycles, parameters=PARAMETERS, arrays=False):
    """Run the locked window on sources (netlist and cell models, or RTL); returns the results.

    With arrays, the RTL's arrays of flops are dumped too (ARRAYS, which may be
    empty), and their toggles are given by the bits of Yosys's vectors.
    """
    from cocotb_tools.runner import Icarus

    class DumpingIcarus(Icarus):
        # The runner hands vvp -none unless it records waves itself, which
        # would silence the wrapper's own $dumpvars.
        def _test_command(self):
            return [[word for word in command if word != "-none"] for command in super()._test_command()]

    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ActivityError("iverilog or vvp is not on PATH")
    missing = [str(path) for path in [*sources, WRAPPER, parameters] if not Path(path).is_file()]
    if missing:
        raise ActivityError(f"missing {', '.join(missing)}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "activity.json"
    vcd = folder / "activity.vcd"
    for stale in (results, vcd):
        if stale.exists():
            stale.unlink()

    # The RTL's arrays of flops, named in a file that the wrapper includes
    dumps = array_dumps() if arrays else ""
    if dumps:
        (folder / "activity_arrays.svh").write_text(dumps)

    runner = DumpingIcarus()
    path = os.pathsep.join([str(ROOT), str(FOLDER), os.environ.get("PYTHONPATH", "")])
    try:
        runner.build(sources=[*sources, WRAPPER], hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     includes=[folder], defines={"ACTIVITY_ARRAYS": 1} if dumps else {},
                     log_file=folder / "build.log")
        runner.test(test_module="activity", hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                    test_dir=folder, log_file=folder / "sim.log", plusargs=[f"+activity_vcd={vcd}"],
                    extra_env={"LOGIC_PARAMETERS": str(parameters), "ACTIVITY_RESULTS": str(results),
                               "ACTIVITY_CYCLES": str(cycles), "PYTHONPATH": path})
    except (Exception, SystemExit) as error:
        log = folder / "build.log"
        cells = sorted(set(re.findall(r"Unknown module type: (\S+)", log.read_text()))) if log.is_file() else []
        if cells:
            raise ActivityError(f"no Verilog model of {', '.join(cells)} (see {log})") from None
        raise ActivityError(f"the Icarus run failed: {error} (see {folder})") from None

    if not results.is_file():
        raise ActivityError(f"the run wrote no results, see {folder / 'sim.log'}")
    outcome = json.loads(results.read_text())
    if "error" in outcome:
        raise ActivityError(f"the run crashed: {outcome['error']} (see {folder / 'sim.log'})")
    if not outcome["locked"]:
        raise ActivityError(outcome["detail"])
    if (outcome["window_cycles"] != cycles or outcome["lock_dropped"] or outcome["cal_fail"]
            or outcome["slips"]):
        raise ActivityError(f"the window was not locked throughout: {outcome['detail']}")
    if not vcd.is_file():
        raise ActivityError(f"the run wrote no activity dump {vcd}")
    dump = read_dump(vcd)
    if dump["span_ps"] != cycles * round(T_REF * 1e12) or dump["changes"] == 0:
        raise ActivityError(f"the dump {vcd} spans {dump['span_ps']} ps with {dump['changes']} changes, "
                            f"not {cycles} reference cycles of activity")
    if dump["unknown"]:
        raise ActivityError(f"{len(dump['unknown'])} nets are X or Z in the dump, among them "
                            + ", ".join(dump["unknown"][:5]))
    outcome["vcd"] = str(vcd)
    outcome["toggles"] = pack_arrays(dump["toggles"]) if arrays else dump["toggles"]
    return outcome


# ------------------------------------------------------------------------------
# cocotb entry
# ------------------------------------------------------------------------------

try:
    import cocotb

    @cocotb.test()
    async def locked_activity(dut):
        try:
            parameters = Parameters.load(os.environ["LOGIC_PARAMETERS"])
            outcome = await locked_window(dut, parameters, int(os.environ["ACTIVITY_CYCLES"]))
        except Exception as error:  # a crash is written out, never a result
            traceback.print_exc()
            outcome = {"error": repr(error)}
        Path(os.environ["ACTIVITY_RESULTS"]).write_text(json.dumps(outcome, indent=1))
except ImportError:
    pass
