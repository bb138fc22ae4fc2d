#!/usr/bin/env bash
# Logic flow bench: taprill_top through the stock ORFS flow, then OpenSTA at slow and fast.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow_bench}
flow_work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work" "$flow_work"

# routed design
# The flow starts clean every time, so that a run never reports an older layout.
rm -rf "$flow_work"
make_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$flow_work"
           TAPRILL_ROOT="$root" NUM_CORES=2)
if ! make "${make_args[@]}" finish > "$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log" >&2
    echo "flow: ORFS stopped, see $work/orfs.log" >&2
    exit 1
fi

results=$flow_work/results/ihp-sg13g2/taprill/base
logs=$flow_work/logs/ihp-sg13g2/taprill/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# routing violations from the detailed router's last pass
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }

# sign-off timing, one corner a session
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TAPRILL_CORNER=$corner TAPRILL_LIBERTY=$liberty TAPRILL_ODB=$results/6_final.odb \
    TAPRILL_SPEF=$results/6_final.spef TAPRILL_SDC=$root/flow/taprill.sdc TAPRILL_OUT=$work/timing_$corner \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at $corner stopped" >&2
        exit 1
    }
done

# figures
# Every corner's summary must hold each of its four lines, or the bench fails.
setup=
hold=
derate=
for corner in slow fast; do
    summary=$work/timing_$corner/summary.txt
    [ -s "$summary" ] || { echo "flow: $summary is missing" >&2; exit 1; }
    grep -q '^end of check_setup$' "$work/timing_$corner/check_setup.rpt" || { echo "flow: check_setup did not finish at $corner" >&2; exit 1; }
    for key in setup_slack_ns hold_slack_ns derate_pct unconstrained_endpoints; do
        grep -Eq "^$key -?[0-9.]+(e-?[0-9]+)?$" "$summary" || { echo "flow: no $key at $corner" >&2; exit 1; }
    done
    value() { awk -v key="$1" '$1 == key { print $2 }' "$summary"; }
    unconstrained=$(value unconstrained_endpoints)
    [ "$unconstrained" -eq 0 ] || { echo "flow: $unconstrained unconstrained endpoints at $corner" >&2; exit 1; }
    setup=$(awk -v a="$setup" -v b="$(value setup_slack_ns)" 'BEGIN { print (a == "" || b < a) ? b : a }')
    hold=$(awk -v a="$hold" -v b="$(value hold_slack_ns)" 'BEGIN { print (a == "" || b < a) ? b : a }')
    derate=$(awk -v a="$derate" -v b="$(value derate_pct)" 'BEGIN { print (a == "" || b < a) ? b : a }')
    echo "# $corner: setup $(value setup_slack_ns) ns, hold $(value hold_slack_ns) ns"
done

# The builtin runs in this shell, because a subshell would count only its own children.
times > "$work/times.txt"
read -r user system < <(tail -n 1 "$work/times.txt" | sed 's/m/ /g; s/s//g' | awk '{ print $1 * 60 + $2, $3 * 60 + $4 }')
echo "# cpu: $user s user, $system s system (flow and timing)"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"
echo "derate_pct = $derate"
