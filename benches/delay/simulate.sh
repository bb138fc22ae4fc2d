#!/usr/bin/env bash
# One ngspice run in its own folder, failing on any error in its log.
set -euo pipefail
folder=$1
cd "$folder"
if ! ngspice -b run.sp > run.log 2> run.err; then
    echo "delay: ngspice stopped in $folder, see run.log and run.err" >&2
    exit 1
fi
if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|is not a valid|^Undefined parameter' run.log run.err; then
    echo "delay: ngspice reported a fault in $folder/run.log or run.err" >&2
    exit 1
fi
[ -s waves.txt ] || { echo "delay: $folder wrote no waves" >&2; exit 1; }
times > times.txt
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt > cpu_seconds
