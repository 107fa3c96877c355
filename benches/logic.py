#!/usr/bin/env python3
# ==============================================================================
# logic.py    Self-checking logic bench, pll_ctrl around the model
# ==============================================================================

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "benches" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "logic_tt.json"
RTL = sorted((ROOT / "rtl").glob("*.sv"))

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASE_FOLDER))


class BenchError(RuntimeError):
    pass


def simulate(folder, names):
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog or vvp is not on PATH")
    if not RTL:
        raise BenchError(f"no RTL in {ROOT / 'rtl'}")
    if not PARAMETERS.is_file():
        raise BenchError(f"missing {PARAMETERS}")

    results = folder / "results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    path = os.pathsep.join([str(ROOT), str(CASE_FOLDER), os.environ.get("PYTHONPATH", "")])
    try:
        runner.build(sources=RTL, hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="cases", hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                    test_dir=folder, log_file=folder / "sim.log",
                    extra_env={"LOGIC_PARAMETERS": str(PARAMETERS), "LOGIC_RESULTS": str(results),
                               "LOGIC_CASES": ",".join(names), "PYTHONPATH": path})
    except Exception as error:
        raise BenchError(f"the Icarus run failed: {error} (see {folder})") from None
    if not results.is_file():
        raise BenchError(f"the run wrote no results, see {folder / 'sim.log'}")
    return json.loads(results.read_text())


def main(argv=None):
    from cases import CASES

    known = [name for name, _ in CASES]
    parser = argparse.ArgumentParser(description="Run the logic bench cases.")
    parser.add_argument("cases", nargs="*", help=f"cases to run, default all: {' '.join(known)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cases if name not in known]
    if unknown:
        print(f"logic.py: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 1
    names = [name for name in known if not args.cases or name in args.cases]

    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            results = simulate(folder, names)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                results = simulate(Path(scratch), names)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1

    ran = [result["case"] for result in results]
    if ran != names:
        missing = [name for name in names if name not in ran]
        print(f"logic.py: the run stopped before {', '.join(missing)}", file=sys.stderr)
        return 1

    for result in results:
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"case {result['case']:<22} {verdict}  {result['detail']}")
    print(f"cases = {len(results)}")
    print(f"failures = {sum(1 for result in results if not result['passed'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
