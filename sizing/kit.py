# ==============================================================================
# kit.py    IHP kit lookup and ngspice batch runs
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path


def fail(message):
    print(f"{Path(sys.argv[0]).name}: error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths(*required):
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    ngspice_dir = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for name in required:
        path = ngspice_dir / name
        if not path.is_file():
            fail(f"kit file not found: {path}")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    return ngspice_dir / "models", ngspice_dir / "osdi"


def write_spiceinit(folder, osdi_files=(), digits=None):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if digits:
        lines.append(f"set numdgt={digits}")
    lines += [f"osdi {path}" for path in osdi_files]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    log_path = folder / (deck_name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        fail(f"ngspice failed on {deck_name}, see log below\n{text[-3000:]}")
