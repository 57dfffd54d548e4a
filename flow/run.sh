#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then its slack with each corner's Liberty alone
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
config=$root/flow/config.mk
results=$work/results/sky130hd/artrise_fsm/base
logs=$work/logs/sky130hd/artrise_fsm/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no stock flow at FLOW_HOME='${FLOW_HOME:-}'"

# Flow, from synthesis to the final report. Yosys's abc hangs where TERM is
# unset and TMPDIR is long, as it can be in CI, so its temporary files go to /tmp.
export TMPDIR=/tmp
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
flow_make() {
    (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@")
}

start=$(date +%s)
if ! flow_make > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the stock flow stopped (see $work/flow.log)"
fi
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

for file in 6_final.v 6_final.spef 6_final.odb; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Route violations: detailed-route DRC from the flow's metrics, antennas from its log
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
      "$logs/5_2_route.json") || fail "no DRC count in 5_2_route.json"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna count in 5_2_route.log"
echo "route_violations = $(( drc + antenna ))"

# Slack at each corner, from the routed netlist and the flow's extraction
slack() {
    local corner=$1 liberty=$2
    local script=$work/sta_$corner.tcl log=$work/sta_$corner.log

    cat > "$script" <<EOF
read_liberty $liberty
read_verilog $results/6_final.v
link_design artrise_fsm
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
EOF
    sta -no_init -no_splash -exit "$script" > "$log" 2>&1 || { cat "$log" >&2; fail "OpenSTA failed at $corner"; }

    grep -q -E '^(Error|\[ERROR)' "$log" && { cat "$log" >&2; fail "OpenSTA reported errors at $corner"; }
    grep -q -E '^Warning: There (is|are) ' "$log" && { cat "$log" >&2; fail "check_setup complained at $corner"; }
    # The tree's dummy loads and the tie cells' unused outputs drive no net, so only they may lack parasitics
    local bare
    bare=$(awk '/unannotated drivers/ { listing = !/partially/; next } listing' "$log" | \
           grep -v -E '^ *clkload[0-9]+/[A-Z]+$|/(LO|HI)$' || true)
    grep -q 'Found 0 partially unannotated drivers' "$log" && [ -z "$bare" ] || \
        { cat "$log" >&2; fail "nets without parasitics at $corner"; }

    local setup hold number='-?[0-9]+\.[0-9]+'
    setup=$(sed -n -E "s/^worst slack max ($number)$/\1/p" "$log")
    hold=$(sed -n -E "s/^worst slack min ($number)$/\1/p" "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || { cat "$log" >&2; fail "no slack read at $corner"; }
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
}

liberty_of() {
    flow_make "print-$1" 2>/dev/null | sed -n "s/^$1: //p"
}

slow_liberty=$(liberty_of SLOW_LIB_FILES)
fast_liberty=$(liberty_of FAST_LIB_FILES)
[ -f "$slow_liberty" ] && [ -f "$fast_liberty" ] || fail "slow or fast Liberty not found"

slack slow "$slow_liberty"
slack fast "$fast_liberty"
