#!/usr/bin/env bash
# Unit benches of the logic under Verilator: PRBS checker, read FIFO, offset calibration's trim rule
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/unit}
mkdir -p "$work"

failures=0
benches=0
bench() {
    local top=$1
    shift
    local sources=("$root/rtl/taprill_pkg.sv")
    for module in "$@"; do sources+=("$root/rtl/$module.sv"); done
    benches=$((benches + 1))
    if ! verilator --binary --timing --timescale 1ns/1ps -j 2 --top-module "$top" -Mdir "$work/$top" \
            "${sources[@]}" "$root/tb/$top.sv" > "$work/$top.build.log" 2>&1; then
        echo "unit: $top does not build, see $work/$top.build.log" >&2
        failures=$((failures + 1))
        return
    fi
    "$work/$top/V$top" > "$work/$top.log" 2>&1
    if ! grep -q '^failures = 0$' "$work/$top.log"; then
        grep FAIL "$work/$top.log" >&2
        echo "unit: $top failed" >&2
        failures=$((failures + 1))
    fi
}

bench taprill_prbs_tb taprill_prbs
bench taprill_rdfifo_tb taprill_word_fifo taprill_rdfifo
bench taprill_offset_cal_tb taprill_offset_cal

echo "failures = $failures"
echo "benches = $benches"
times > "$work/times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "unit: %.1f CPU-s\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt" >&2
[ "$failures" -eq 0 ]
