#!/usr/bin/env bash
# ==============================================================================
# crossings.sh    Block benches at the crossing corners
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

config=benches/crossings.toml
out=build/crossings
crossings="${*:-slow_cold fast_hot tt_wcs tt_bcs ss_bcs ff_wcs}"
status=0

# ------------------------------------------------------------------------------
# One bench at one crossing
# ------------------------------------------------------------------------------
run() {
    local bench=$1 corner=$2
    shift 2
    echo "== signoff sim $config $bench --corner $corner $* --samples 0 -j 1"
    signoff sim "$config" "$bench" --corner "$corner" "$@" --samples 0 -j 1 \
        --out "$out/$bench-$corner" || status=1
}

# ------------------------------------------------------------------------------
# Figure printed by the dco bench at a crossing
# ------------------------------------------------------------------------------
dco_figure() {
    local corner=$1 name=$2
    sed -n "s/^$name = \([-0-9.e+]*\)$/\1/p" "$out/dco-$corner/spec/dco/$corner/command.log" 2>/dev/null
}

# ------------------------------------------------------------------------------
# Every crossing
# ------------------------------------------------------------------------------

# The duty bench is driven at the tank amplitudes that the dco bench gives at
# the same crossing, so it runs after it. Without them it cannot run, and that
# counts as a failure.
for corner in $crossings; do
    run dco "$corner"
    low=$(dco_figure "$corner" amplitude_low_end_v)
    mid=$(dco_figure "$corner" amplitude_v)
    high=$(dco_figure "$corner" amplitude_high_end_v)
    if [ -n "$low" ] && [ -n "$mid" ] && [ -n "$high" ]; then
        run duty "$corner" --at "alow=$low" --at "amid=$mid" --at "ahigh=$high"
    else
        echo "== duty at $corner not run: the dco bench gave no tank amplitude"
        status=1
    fi
    run bias "$corner"
    run amp_det "$corner"
    run tail_dac "$corner"
    run spe "$corner"
    run hysteresis "$corner"
done

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------
for corner in $crossings; do
    for table in "$out"/*-"$corner"/spec/table.md; do
        echo "== $table"
        cat "$table"
    done
done
exit $status
