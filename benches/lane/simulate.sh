#!/usr/bin/env bash
# One ngspice run in its own folder, failing on any error in its log.
set -euo pipefail
folder=$1
cd "$folder"
# the control scripts print their results on stdout (run.log); ngspice's notes go to
# stderr (run.err), so that a note can never split a result line
if ! ngspice -b run.sp > run.log 2> run.err; then
    echo "lane: ngspice stopped in $folder, see run.log and run.err" >&2
    exit 1
fi
if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|Unable to open|is not a valid|^Undefined parameter' run.log run.err; then
    echo "lane: ngspice reported a fault in $folder/run.log or run.err" >&2
    exit 1
fi
if grep -q wrdata run.sp; then
    [ -s waves.txt ] || { echo "lane: $folder wrote no waves" >&2; exit 1; }
fi

# CPU seconds of this run (the shell's children), for the bench's log
times > times.txt
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "%.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' times.txt > cpu_seconds
