#!/usr/bin/env bash
# taprill_measure lane and taprill_agreement over one run and over two, and their bad inputs.
set -uo pipefail

measure=$1
agreement=$2
runs=$3
cases=$4
source "$(dirname "$0")/check.sh"
lane() {
    "$measure" lane "$@" > "$work/out.txt" 2> "$work/err.txt"
}

"$runs" "$work" || { echo "FAIL the lane runs were not written"; exit 1; }
fixed=("$work/codes.txt" "$work/characterisation.txt")

# one run of eight reads, then two of four: the far eye takes its worst 1 and worst 0 from different runs
lane "$work/whole_waves.txt" "$work/whole_sent.txt" "${fixed[@]}"
check whole_exit [ $? = 0 ]
check whole_eye [ "$(figure far_eye_mv "$work/out.txt")" = 160 ]
check whole_idle [ "$(figure idle_bit0_phase_ui "$work/out.txt")" = 0.1 ]
cp "$work/out.txt" "$work/whole.txt"
lane "$work/first_waves.txt" "$work/first_sent.txt" "${fixed[@]}" "$work/second_waves.txt" "$work/second_sent.txt"
check pieces_exit [ $? = 0 ]
check pieces_eye [ "$(figure far_eye_mv "$work/out.txt")" = 160 ]
check pieces_errors [ "$(figure errors "$work/out.txt")/$(figure bits "$work/out.txt")" = 9/128 ]
check pieces_idle [ "$(figure idle_bit0_phase_ui "$work/out.txt")" = 0.1 ]
check pieces_rest [ "$(grep -v -e '^idle_bit0' -e '^rank0_bit0' -e '^energy' "$work/out.txt")" = "$(grep -v -e '^idle_bit0' -e '^rank0_bit0' -e '^energy' "$work/whole.txt")" ]
cp "$work/out.txt" "$work/figures.txt"

# a name left over, a run missing, a run cut short
lane "$work/first_waves.txt" "$work/first_sent.txt" "${fixed[@]}" "$work/second_waves.txt"
check odd_exit [ $? = 1 ]
check odd_message grep -q 'odd number' "$work/err.txt"
lane "$work/first_waves.txt" "$work/first_sent.txt" "${fixed[@]}" "$work/none_waves.txt" "$work/second_sent.txt"
check missing_exit [ $? = 1 ]
check missing_message grep -q 'none_waves.txt: cannot open' "$work/err.txt"
head -c 20000 "$work/second_waves.txt" > "$work/cut_waves.txt"
lane "$work/first_waves.txt" "$work/first_sent.txt" "${fixed[@]}" "$work/cut_waves.txt" "$work/second_sent.txt"
check cut_exit [ $? = 1 ]
check cut_output [ ! -s "$work/out.txt" ]

# the model eye over the bursts of both runs, and a sent record missing
"$agreement" "$cases/measured_tt.txt" "$work/first_sent.txt" "$work/figures.txt" "$work/second_sent.txt" > "$work/out.txt" 2> "$work/err.txt"
check agreement_exit [ $? = 0 ]
check agreement_rank0 [ -n "$(figure model_rank0_eye_mv "$work/out.txt")" ]
check agreement_rank1 [ -n "$(figure model_rank1_eye_mv "$work/out.txt")" ]
"$agreement" "$cases/measured_tt.txt" "$work/first_sent.txt" "$work/figures.txt" "$work/none_sent.txt" > "$work/out.txt" 2> "$work/err.txt"
check agreement_missing_exit [ $? = 1 ]
check agreement_missing_message grep -q 'none_sent.txt: cannot open' "$work/err.txt"

[ "$failures" = 0 ]
