#!/usr/bin/env bash
# ==============================================================================
# build.sh    Verilate pll_ctrl_cosim into a d_cosim library
# ==============================================================================
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
out="$root/build/cosim"
work="$out/work"
library="$out/pll_ctrl_cosim.so"

# Tools
for tool in ngspice verilator g++; do
    if ! command -v "$tool" > /dev/null; then
        echo "build.sh: $tool is not on PATH" >&2
        exit 1
    fi
done

sources=(
    "$root/benches/cosim/pll_ctrl_cosim.sv"
    "$root/rtl/pll_ctrl.sv"
    "$root/rtl/pll_regs.sv"
    "$root/rtl/pll_sequencer.sv"
    "$root/rtl/amp_control.sv"
    "$root/rtl/band_search.sv"
    "$root/rtl/fb_counter.sv"
    "$root/rtl/loop_filter.sv"
    "$root/rtl/fine_decoder.sv"
    "$root/rtl/lock_detector.sv"
)
for source in "${sources[@]}"; do
    if [ ! -f "$source" ]; then
        echo "build.sh: missing $source" >&2
        exit 1
    fi
done

# Lint first, because vlnggen exits 0 even when Verilator fails
verilator --lint-only -Wall "${sources[@]}"

rm -rf "$work" "$library"
mkdir -p "$work"
cd "$work"

# vlnggen names its output after a .v source and finds none here, so the
# library comes out as ".so" and is renamed below.
ngspice vlnggen "${sources[@]}" > vlnggen.log 2>&1 || true

if [ ! -f "$work/.so" ]; then
    echo "build.sh: vlnggen made no library, see $work/vlnggen.log" >&2
    tail -20 vlnggen.log >&2
    exit 1
fi

mv "$work/.so" "$library"
echo "built $library"
