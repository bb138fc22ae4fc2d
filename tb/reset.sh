#!/usr/bin/env bash
# Reset bench: Icarus run of taprill_top from reset, counting unknown output bits
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

sources=("$root/rtl/taprill_pkg.sv")
for file in "$root"/rtl/*.sv; do
    [ "$file" = "$root/rtl/taprill_pkg.sv" ] || sources+=("$file")
done

if ! iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array \
        -s taprill_reset_tb -o "$work/reset.vvp" "$root/tb/taprill_reset_tb.sv" "${sources[@]}" \
        > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "reset: the compile failed" >&2
    exit 1
fi
if ! vvp -n "$work/reset.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "reset: the run failed" >&2
    exit 1
fi

unknown=$(awk -F' = ' '$1 == "unknown_outputs" { print $2 }' "$work/run.log")
outputs=$(awk -F' = ' '$1 == "outputs" { print $2 }' "$work/run.log")
if ! [[ "$unknown" =~ ^[0-9]+$ && "$outputs" =~ ^[0-9]+$ ]] || [ "$outputs" -eq 0 ]; then
    cat "$work/run.log" >&2
    echo "reset: no figures in the run log" >&2
    exit 1
fi

echo "unknown_outputs = $unknown"
echo "outputs = $outputs"
# CPU seconds of the compile and the run (children of this shell)
times > "$work/times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "reset: %.2f CPU-s\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt" >&2
