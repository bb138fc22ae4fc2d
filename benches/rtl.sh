#!/usr/bin/env bash
# Logic bench: the Verilated taprill_top trained and run around the link model.
set -euo pipefail

root=$(pwd)
bench=$root/build/cmake/bin/taprill_link_bench
[ -x "$bench" ] || { echo "rtl: $bench is missing, run make build first" >&2; exit 1; }
work=${SIGNOFF_DIR:-$root/build/rtl_bench}
mkdir -p "$work"

# The bench refuses to run without the Verilated logic, so a build without rtl/ fails here.
"$bench" cases="$root/tests/cases" logic=rtl > "$work/figures.txt" 2> "$work/cases.log" || {
    cat "$work/cases.log" >&2
    exit 1
}
cat "$work/figures.txt"
grep -E '^(pass|FAIL) ' "$work/cases.log" | sed 's/^/# /'
