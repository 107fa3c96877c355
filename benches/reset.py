#!/usr/bin/env python3
# ==============================================================================
# reset.py    Icarus reset test of pll_ctrl with unknown inputs
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))

OUTPUTS = {
    "cfg_rdata":  16,
    "lock":       1,
    "cal_fail":   1,
    "coarse":     6,
    "fine_bin":   4,
    "fine_unary": 15,
    "dco_en":     1,
    "bias_en":    1,
    "div_rst":    1,
    "amp":        6,
    "amp_en":     1,
}

# Every input but rst_n is X, and ref_clk toggles. The outputs are printed
# while reset is held and at every edge for 32 cycles after its release.
TESTBENCH = """
`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
{declarations}

    always #4 ref_clk = ~ref_clk;

    pll_ctrl dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .cfg_sel    (1'bx),
        .cfg_write  (1'bx),
        .cfg_addr   (4'bxxxx),
        .cfg_wdata  (16'hxxxx),
        .early      (1'bx),
        .tap        (1'bx),
        .amp_hi     (1'bx),
        .amp_lo     (1'bx),
{connections}
    );

    task automatic show(input string when);
{displays}
    endtask

    initial begin
        repeat (4) @(posedge ref_clk);
        #1;
        show("held");
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (32) begin
            @(posedge ref_clk);
            #1;
            show("released");
        end
        $display("done");
        $finish(0);
    end

endmodule
"""


class BenchError(RuntimeError):
    pass


def testbench():
    declarations = "\n".join(
        f"    logic [{width - 1}:0] {name};" if width > 1 else f"    logic        {name};"
        for name, width in OUTPUTS.items())
    connections = ",\n".join(f"        .{name:<10} ({name})" for name in OUTPUTS)
    displays = "\n".join(f'        $display("output %s {name} %b", when, {name});' for name in OUTPUTS)
    return TESTBENCH.format(declarations=declarations, connections=connections, displays=displays)


def run(folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")
    if not RTL:
        raise BenchError(f"no RTL in {ROOT / 'rtl'}")

    source = folder / "reset_tb.sv"
    binary = folder / "reset_tb.vvp"
    source.write_text(testbench())
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), *map(str, RTL)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    sim = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                         timeout=120, cwd=folder)
    (folder / "reset_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}:\n{sim.stdout}{sim.stderr}")
    return sim.stdout


def count_unknown(log):
    """Bits of each output that were X or Z at any sample, and the samples seen."""
    pattern = re.compile(r"output (held|released) (\w+) ([01xzXZ]+)")
    unknown = {name: set() for name in OUTPUTS}
    samples = {"held": 0, "released": 0}
    finished = False
    for line in log.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD"):
            continue
        if line == "done":
            finished = True
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise BenchError(f"unparsed simulator line: {line!r}")
        when, name, bits = match.groups()
        if name not in OUTPUTS or len(bits) != OUTPUTS[name]:
            raise BenchError(f"unexpected output line: {line!r}")
        samples[when] += 1
        for position, bit in enumerate(bits):
            if bit in "xzXZ":
                unknown[name].add(position)
    expected = {"held": len(OUTPUTS), "released": 32 * len(OUTPUTS)}
    if not finished or samples != expected:
        raise BenchError(f"the simulation stopped early: {samples} of {expected} samples")
    return unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            unknown = count_unknown(run(folder))
        else:
            with tempfile.TemporaryDirectory(prefix="reset_") as scratch:
                unknown = count_unknown(run(Path(scratch)))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"reset.py: {error}", file=sys.stderr)
        return 1

    for name, bits in unknown.items():
        if bits:
            top = 15 if name == "fine_unary" else OUTPUTS[name] - 1
            listed = ", ".join(str(top - position) for position in sorted(bits))
            print(f"unknown {name} bits {listed}")
    print(f"unknown_outputs = {sum(len(bits) for bits in unknown.values())}")
    print(f"checked_outputs = {sum(OUTPUTS.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
