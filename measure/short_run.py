# ==============================================================================
# short_run.py    Verdict on the ten transistor cycles from lock
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import lock

T_REF        = 8e-9
FB_DIVIDE    = 32
OFFSET_LIMIT = 0.25      # fine codes between transistor and behavioural drift
LOW_GEAR     = 3

COLUMNS = ("cycle", "ref_ns", "error_ps", "early", "fine", "gear", "fb_edges", "dco_cycles", "model_drift_ps")
# The logic's integrator behind each row's code, from the RTL replay. Traces
# written before the bench kept it lack the column and are judged on codes.
INTEGRATOR = "integrator_code"
SCALARS = ("cycles", "step_ps", "integrator", "fine_step_khz", "code_share", "first_edge_acts")
HEADER = ("# short run from lock, one row a ref edge: cycle, ref_ns, error_ps (fb minus ref), early, fine "
          "(lines before the edge), gear, fb_edges (fb rises in the period), dco_cycles (tank rises since the "
          "last fb rise), model_drift_ps (behavioural DCO's error change a cycle at that fine code), "
          "integrator_code (the logic's integrator behind that code, where kept); scalars on #: lines")


class ShortRunError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Trace file
# ------------------------------------------------------------------------------

def write(path, columns, scalars):
    """Write the trace; columns in SI units (s), scalars as named in SCALARS."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ShortRunError(f"the short-run trace lacks {', '.join(missing)}")
    lines = [HEADER] + [f"#: {name} {float(scalars[name])!r}" for name in SCALARS]
    kept = "integrator" in columns
    lines.append("#  cycle   ref_ns  error_ps  early  fine  gear  fb_edges  dco_cycles  model_drift_ps"
                 + ("  integrator_code" if kept else ""))
    for cycle in range(len(columns["error"])):
        lines.append(f"{cycle:8d} {columns['time'][cycle] * 1e9:9.3f} {columns['error'][cycle] * 1e12:9.3f}"
                     f" {int(columns['early'][cycle]):6d} {int(columns['fine'][cycle]):5d}"
                     f" {int(columns['gear'][cycle]):5d} {int(columns['fb_counts'][cycle]):9d}"
                     f" {int(columns['dco_cycles'][cycle]):11d} {columns['model_drift'][cycle] * 1e12:15.4f}"
                     + (f" {columns['integrator'][cycle]:16.6f}" if kept else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Columns (SI units) and scalars of a trace; a short or garbled file raises ShortRunError."""
    path = Path(path)
    if not path.is_file():
        raise ShortRunError(f"missing short-run trace {path}")
    scalars, rows = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("#:"):
            fields = text[2:].split()
            if len(fields) != 2 or fields[0] not in SCALARS:
                raise ShortRunError(f"{path.name} line {number}: unknown scalar line {text!r}")
            scalars[fields[0]] = _number(fields[1], path, number)
            continue
        if text.startswith("#"):
            continue
        fields = text.split()
        width = len(rows[0]) if rows else len(fields)
        if len(fields) not in (len(COLUMNS), len(COLUMNS) + 1) or len(fields) != width:
            raise ShortRunError(f"{path.name} line {number}: {len(fields)} fields against {len(COLUMNS)}"
                                f" (or {len(COLUMNS) + 1} with {INTEGRATOR}) in every row")
        rows.append([_number(field, path, number) for field in fields])

    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise ShortRunError(f"{path.name} lacks the scalars {', '.join(missing)}")
    expected = int(scalars["cycles"]) + 1
    if len(rows) != expected:
        raise ShortRunError(f"{path.name} holds {len(rows)} rows against {expected} (cycles + 1)")
    table = np.array(rows)
    if not np.array_equal(table[:, 0], np.arange(expected)):
        raise ShortRunError(f"{path.name}: the cycles do not run 0 to {expected - 1} in order")
    integral = table[:, [3, 4, 5, 6, 7]]
    if not np.array_equal(integral, np.round(integral)):
        raise ShortRunError(f"{path.name}: a decision, code, gear or count is not an integer")
    columns = {"time": table[:, 1] * 1e-9, "error": table[:, 2] * 1e-12, "early": table[:, 3].astype(int),
               "fine": table[:, 4].astype(int), "gear": table[:, 5].astype(int),
               "fb_counts": table[:, 6].astype(int), "dco_cycles": table[:, 7].astype(int),
               "model_drift": table[:, 8] * 1e-12}
    if table.shape[1] > len(COLUMNS):
        columns["integrator"] = table[:, 9]
    if not set(np.unique(columns["early"])) <= {0, 1}:
        raise ShortRunError(f"{path.name}: early holds a value other than 0 or 1")
    return columns, scalars


def _number(field, path, number):
    try:
        value = float(field)
    except ValueError:
        raise ShortRunError(f"{path.name} line {number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise ShortRunError(f"{path.name} line {number}: {field!r} is not finite")
    return value


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@dataclass
class ShortVerdict:
    passed: bool
    dco_cycles_min: int
    dco_cycles_max: int
    count_ok: bool
    worst: float
    early_share: float
    low_gear: bool
    first_opposes: bool
    correction: float
    right_sign: bool
    code_offset: float
    moved: str = "codes"

    def reasons(self):
        """What failed, in words."""
        found = []
        if not self.count_ok:
            found.append(f"DCO cycles between fb rises {self.dco_cycles_min} to {self.dco_cycles_max}, "
                         f"or an fb slip")
        if abs(self.worst) > lock.ERROR_LIMIT:
            found.append(f"error {self.worst * 1e12:.2f} ps")
        if not 0 < self.early_share < 1:
            found.append(f"{100 * self.early_share:.0f}% early, one decision only")
        if not self.low_gear:
            found.append("not in low gear throughout")
        if not self.first_opposes:
            found.append("first decision does not oppose the step")
        elif not self.right_sign:
            found.append(f"{self.moved} moved {self.correction:+.3f} code against the held integrator, with the step")
        if not abs(self.code_offset) <= OFFSET_LIMIT:
            found.append(f"drift {self.code_offset:+.3f} code off the behavioural DCO's")
        return found


def judge(columns, cycles, step, integrator, fine_step, code_share, first_acts):
    """Verdict on a short run from lock.

    columns as read(): error (s), early, fine, gear, fb_counts, dco_cycles
    and model_drift (s a cycle) at each ref edge, and where kept integrator
    (the logic's integrator behind each row's code, in codes). step is the phase step
    applied at the start (s, positive when fb lags), integrator the held
    integrator in fine codes, fine_step the measured fine step (Hz a code),
    code_share the part of a period at the code set on its opening edge and
    first_acts whether the logic acted on the decision of the first edge.
    """
    names = ("error", "early", "fine", "gear", "fb_counts", "dco_cycles", "model_drift")
    missing = [name for name in names if name not in columns]
    if missing:
        raise ShortRunError(f"the short-run columns lack {', '.join(missing)}")
    data = {name: np.asarray(columns[name], dtype=float).ravel() for name in names}
    for name, values in data.items():
        if len(values) != cycles + 1:
            raise ShortRunError(f"{name} holds {len(values)} values against {cycles + 1} (cycles + 1)")
        if not np.all(np.isfinite(values)):
            raise ShortRunError(f"NaN or infinite value in {name}")
    if step == 0 or not math.isfinite(step):
        raise ShortRunError(f"a phase step of {step} s has no sign")
    if not fine_step > 0:
        raise ShortRunError(f"a fine step of {fine_step} Hz cannot convert a drift to codes")
    if not 0 <= code_share <= 1:
        raise ShortRunError(f"code share {code_share} is outside 0 .. 1")

    # count
    dco = data["dco_cycles"].astype(int)
    count_ok = bool(np.all(dco == FB_DIVIDE) and np.all(data["fb_counts"] == 1))

    # error, decisions and gear
    error = data["error"]
    worst = float(error[np.argmax(np.abs(error))])
    early = data["early"].astype(bool)
    early_share = float(np.mean(early))
    low_gear = bool(np.all(data["gear"] == LOW_GEAR))

    # The decision on the stepped phase is the first that the logic acts on:
    # edge 0's, or edge 1's after a warm start that discards edge 0's. The
    # decision of edge k acts at edge k + 1, and the code that edge k sets is
    # in row k + 1.
    first = 0 if first_acts else 1
    opposing = step < 0
    acted = early[first:]
    first_opposes = bool(acted[0] == opposing)
    run = int(np.argmax(acted != opposing)) if np.any(acted != opposing) else len(acted)
    # The codes dither about the integrator by up to a code, more than a few
    # decisions move it, so the logic's own integrator is read where kept.
    moved = "integrator" if "integrator" in columns else "codes"
    behind = np.asarray(columns[moved] if moved == "integrator" else data["fine"], dtype=float).ravel()
    if len(behind) != cycles + 1 or not np.all(np.isfinite(behind)):
        raise ShortRunError(f"{moved} holds {len(behind)} values or a NaN against {cycles + 1} (cycles + 1)")
    codes = behind[first + 2:first + run + 2]
    correction = float(np.mean(codes) - integrator) if len(codes) else 0.0
    right_sign = bool(first_opposes and len(codes) and np.sign(correction) == (1 if opposing else -1))

    # Drift against the behavioural DCO at the same codes. Each period runs
    # part at the code before its opening edge and the rest at the one set there.
    drift = np.diff(error)
    model = data["model_drift"]
    expected = (1 - code_share) * model[:-1] + code_share * model[1:]
    per_code = FB_DIVIDE * fine_step / (FB_DIVIDE / T_REF) ** 2
    code_offset = float(np.mean(drift - expected) / per_code)

    passed = (count_ok and abs(worst) <= lock.ERROR_LIMIT and 0 < early_share < 1 and low_gear
              and right_sign and abs(code_offset) <= OFFSET_LIMIT)
    return ShortVerdict(bool(passed), int(dco.min()), int(dco.max()), count_ok, worst, early_share, low_gear,
                        first_opposes, correction, right_sign, code_offset, moved)
