#!/usr/bin/env bash
# The sleep controller's testbench and reset test in Icarus, run in $SIGNOFF_DIR or build/ctl
set -euo pipefail

out=${SIGNOFF_DIR:-build/ctl}
mkdir -p "$out"

# a bench that fails to build or run, or leaves out one of its figures, fails the command
run_bench() {
    local bench=$1 figure
    shift
    iverilog -g2012 -o "$out/$bench.vvp" "rtl/tb/$bench.sv" rtl/rx_ctl.sv
    vvp -N "$out/$bench.vvp" | tee "$out/$bench.log"
    for figure in "$@"; do
        if ! grep -Eq "^$figure = [0-9]+$" "$out/$bench.log"; then
            echo "ctl_bench: $bench printed no '$figure = N' line" >&2
            exit 1
        fi
    done
}

run_bench rx_ctl_tb failures compared
run_bench rx_ctl_reset_tb unknown
