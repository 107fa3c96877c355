# ==============================================================================
# segments.py    Loop runs judged in segments, stopped once locked
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np

from . import lock

LOW_GEAR       = 3
LOCK_MARGIN    = 24      # cycles past the model's shift plus one window
SEGMENT_CYCLES = 4
STEP_COUNTS    = "rusage accept rejected traniter tranpoints trantime time"
PROMPT         = re.compile(r"^ngspice \d+ -> ")
MARK           = "@@segment"


class SegmentError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

def run_bound(shift_cycle, margin=LOCK_MARGIN, window=lock.WINDOW):
    """Reference cycles of a run whose start the model shifts to low gear at shift_cycle."""
    if shift_cycle < 0:
        raise SegmentError("the model predicts no shift to low gear, so the run has no bound")
    return int(shift_cycle) + window + int(margin)


def earliest_end(columns, window=lock.WINDOW):
    """Last cycle of the first window that lies wholly in the present stretch of low gear, or None."""
    low = np.asarray(columns["gear"]) == LOW_GEAR
    if len(low) == 0 or not low[-1]:
        return None
    high = np.flatnonzero(~low)
    start = int(high[-1]) + 1 if len(high) else 0
    return start + window - 1


def next_stop(columns, first_stop, bound, window=lock.WINDOW, step=SEGMENT_CYCLES):
    """Last cycle of the next segment: the first that could close a locked window, at most bound - 1."""
    count = len(columns["error"]) if columns else 0
    if count == 0:
        stop = first_stop
    else:
        earliest = earliest_end(columns, window)
        stop = max(count, earliest) if earliest is not None else count - 1 + step
    return int(min(max(stop, window - 1), bound - 1))


def first_lock(columns, first_end, window=lock.WINDOW):
    """The first window ending at first_end or later that passes the lock test.

    Returns (end, verdict) with end the window's last cycle, or (None,
    verdict of the last window) when none passes.
    """
    count = len(columns["error"])
    if count < window:
        raise SegmentError(f"{count} reference cycles, fewer than the {window} judged")
    verdict = None
    for end in range(max(first_end, window - 1), count):
        verdict = judge_until(columns, end, window)
        if verdict.locked:
            return end, verdict
    if verdict is None:
        verdict = judge_until(columns, count - 1, window)
    return None, verdict


def judge_until(columns, end, window=lock.WINDOW):
    cut = slice(0, end + 1)
    return lock.judge(columns["error"][cut], columns["early"][cut], columns["fine"][cut],
                      np.asarray(columns["gear"][cut]) == LOW_GEAR, columns["fb_counts"][cut], window)


def clip(columns, end):
    """The columns up to and including cycle end."""
    return {name: value[:end + 1] for name, value in columns.items()}


# ------------------------------------------------------------------------------
# ngspice in pipe mode
# ------------------------------------------------------------------------------

def failure(line):
    """Whether an ngspice output line reports a failed run."""
    text = PROMPT.sub("", line).strip()
    lower = text.lower()
    if text == "doAnalyses: pause requested":
        return False
    return lower.startswith(("error", "fatal", "undefined parameter", "unable to open input file",
                             "too few parameters", "too many parameters")) or any(
        phrase in lower for phrase in ("simulation(s) aborted", "interrupted due to error", "timestep too small",
                                       "doanalyses", "no such command", "no simulations run", "line, ignored"))


class Session:
    """One transient of a deck, paused at breakpoints and resumed from Python.

    The deck's own .control block holds only settings and save lines. Every
    command is followed by an echoed mark, and the output up to the mark is
    read and checked, so a crash or a failed step raises SegmentError.
    """

    def __init__(self, deck, log):
        self.deck = Path(deck)
        self.log = Path(log)
        self.count = 0
        self.started = False
        self.transcript = []
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, commands):
        self.count += 1
        mark = f"{MARK} {self.count}"
        try:
            for command in commands + [f"echo {mark}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.abort(f"ngspice closed its input before {commands[0]!r}")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript += lines
                self.abort(f"ngspice ended before {mark} (exit code {self.process.poll()})")
            line = line.rstrip("\n")
            text = PROMPT.sub("", line).strip()
            if text == mark:
                break
            if text != f"echo {mark}":
                lines.append(line)
        self.transcript += lines
        self.write_log()
        # In the loop decks the first breakpoint ends the step with this message
        # in place of "pause requested". It is taken as a pause only right after
        # the breakpoint's own line, because runs resumed from it matched one
        # transient (doc/notes/loop-runtime.rst).
        text = [PROMPT.sub("", line).strip() for line in lines if line.strip()]
        paused = {index + 1 for index, line in enumerate(text[:-1]) if "condition met: stop" in line
                  and text[index + 1] == "doAnalyses: Too many iterations without convergence"}
        bad = [line for index, line in enumerate(text) if index not in paused and failure(line)]
        if bad:
            self.abort("; ".join(bad[:3]))
        return lines

    def advance(self, until, end, max_step, raw_path, vectors):
        """Run to just past time until (or to end), then write every saved point to raw_path."""
        pause = ["delete all"] if self.started else []
        if until < end:
            pause.append(f"stop when time > {until:.6e}")
        run = "resume" if self.started else f"tran 1p {end:.6e} 0 {max_step:.3e}"
        self.started = True
        return self.send(pause + [run, f"write {raw_path} {' '.join(vectors)}"])

    def close(self):
        """Print the step counts, quit and check the exit code."""
        self.send([STEP_COUNTS])
        try:
            tail, _ = self.process.communicate("quit\n")
        except (BrokenPipeError, OSError):
            tail = ""
        if self.process.returncode != 0:
            self.transcript += tail.splitlines()
        self.write_log()
        if self.process.returncode != 0:
            raise SegmentError(f"ngspice exited with code {self.process.returncode} (see {self.log})")

    def kill(self):
        """End a session that a failed judgement leaves open."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
            self.write_log()

    def abort(self, reason):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.write_log()
        raise SegmentError(f"ngspice failed in {self.deck.stem}: {reason} (see {self.log})")

    def write_log(self):
        self.log.write_text("\n".join(self.transcript) + "\n")
