#!/usr/bin/env bash
# Behavioural lane bench of the logic: every mode, the offset and missing-strobe cases, and the
# ranks' arrival swept over one tCK at four gate fine steps
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/lane_tb}
mkdir -p "$work"

sources=("$root/rtl/taprill_pkg.sv")
for file in "$root"/rtl/*.sv; do
    [ "$file" = "$root/rtl/taprill_pkg.sv" ] || sources+=("$file")
done
if ! iverilog -g2012 -Wno-timescale -s taprill_lane_tb -o "$work/lane.vvp" \
        "$root/tb/taprill_lane_tb.sv" "${sources[@]}" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "lane_tb: the compile failed" >&2
    exit 1
fi

# cases run two at a time, each judged by its own log at the end
names=()
running=0
run() {
    local name=$1
    shift
    names+=("$name")
    echo "$*" > "$work/$name.args"
    vvp -n "$work/lane.vvp" "$@" > "$work/$name.log" 2>&1 &
    running=$((running + 1))
    if [ "$running" -ge 2 ]; then
        wait -n
        running=$((running - 1))
    fi
}

# modes
for mode in 0 1 2 3 4 5; do
    run "mode$mode" +mode=$mode +reads=2000
done
run every_rank +mode=5 +every=1 +reads=2000
run gap9 +mode=2 +gap=9 +reads=500
run gap11 +mode=2 +gap=11 +reads=500
run bits_1e6 +mode=2 +reads=62500

# offsets inside and beyond the trim range, a lost strobe in mission traffic
for offset in -70 -11 -0.5 0.5 9 61 62; do
    run "offset$offset" +offset=$offset +reads=100
done
run missing +mode=2 +drop=100 +reads=500

# a slow latch close narrows the far-to-near window, so verify raises the guard once
run guard_raise +mode=2 +close=700 +expect_gap=11 +reads=500

# arrival over one tCK in 64 steps, at fine steps from 5 to 19.5 ps
for step in 5 8 12 19.5; do
    for k in $(seq 0 63); do
        run "arrival_${step}_$k" +mode=2 +reads=100 +gatestep=$step +shift=$(awk -v k=$k 'BEGIN { print k * 1250 / 64 }')
    done
done

wait
failures=0
for name in "${names[@]}"; do
    if ! grep -q '^failures = 0$' "$work/$name.log"; then
        failures=$((failures + 1))
        echo "lane_tb: case $name failed ($(cat "$work/$name.args"))" >&2
    fi
done
echo "failures = $failures"
echo "cases = ${#names[@]}"
times > "$work/times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "lane_tb: %.1f CPU-s\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt" >&2
[ "$failures" -eq 0 ]
