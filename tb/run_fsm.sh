#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, printing their figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

run_bench() {
    local bench=$1 figure=$2
    local log=$work/$bench.log

    iverilog -g2012 -o "$work/$bench.vvp" "$root/rtl/artrise_fsm.sv" "$root/tb/$bench.sv"
    if ! vvp -n "$work/$bench.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$bench: simulation failed" >&2
        return 1
    fi

    # Every line but the figure goes to stderr, and the figure must appear once
    grep -v -E "^$figure = " "$log" >&2 || true
    local lines
    lines=$(grep -c -E "^$figure = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "$bench: expected one line '$figure = N', found $lines" >&2
        return 1
    fi
    grep -E "^$figure = [0-9]+$" "$log"
}

run_bench artrise_fsm_tb failures
run_bench reset_tb unknown_outputs
