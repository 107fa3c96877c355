# ==============================================================================
# test_rtl.py    Icarus run of the loop filter and gear-shift testbench
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "loop_filter.sv",
    ROOT / "rtl" / "pll_ctrl.sv",
    ROOT / "tests" / "rtl" / "rtl_tb.sv",
]
MINIMUM_CASES = 35


def test_rtl_testbench(tmp_path):
    # A missing simulator is a failure, not a skip
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    binary = tmp_path / "rtl_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        ["vvp", "-n", str(binary)],
        capture_output=True, text=True, timeout=120, cwd=tmp_path,
    )
    lines = run.stdout.strip().splitlines()
    assert lines, "testbench printed nothing\n" + run.stderr

    summary = re.fullmatch(r"(\d+) passed, (\d+) failed", lines[-1].strip())
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    passed, failed = int(summary.group(1)), int(summary.group(2))

    assert failed == 0, run.stdout
    assert passed >= MINIMUM_CASES, run.stdout
    assert run.returncode == 0, run.stdout + run.stderr
