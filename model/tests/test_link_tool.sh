#!/usr/bin/env bash
# taprill_link on the measured files: an untrained case is a result, a bad input an error.
set -uo pipefail

link=$1
cases=$2
source "$(dirname "$0")/../../measure/tests/check.sh"
run() {
    "$link" "$@" > "$work/out.txt" 2> "$work/err.txt"
}

# untrained at tt: exit 0, trained = 0 with the dqs_eye flag, no training time, and the
# stale codes file replaced by one without codes
echo "vref_code = 1" > "$work/codes.txt"
run "$cases/measured_tt.txt" bits=1000 cases=2D1R1R spread_ps=924.386 codes="$work/codes.txt"
check untrained_exit [ $? = 0 ]
check untrained_flag [ "$(figure case_2D1R1R_trained "$work/out.txt")/$(figure case_2D1R1R_flags "$work/out.txt")" = 0/32 ]
check untrained_count [ "$(figure untrained_cases "$work/out.txt")" = 1 ]
check untrained_no_train_us [ -z "$(figure case_2D1R1R_train_us "$work/out.txt")$(figure train_us "$work/out.txt")" ]
check untrained_no_gap [ -z "$(figure gap_over_base_tck "$work/out.txt")$(figure case_2D1R1R_gap_tck "$work/out.txt")" ]
check untrained_errors [ "$(figure errors "$work/out.txt")" = 1000 ]
check untrained_codes grep -q '^# no codes: .*dqs_eye' "$work/codes.txt"
check untrained_no_stale_code [ -z "$(figure vref_code "$work/codes.txt")" ]

# trained at fast: every figure, and the codes
run "$cases/measured_fast.txt" bits=1000 cases=2D1R1R spread_ps=914.342 codes="$work/codes.txt"
check trained_exit [ $? = 0 ]
check trained_flag [ "$(figure case_2D1R1R_trained "$work/out.txt")/$(figure case_2D1R1R_flags "$work/out.txt")" = 1/0 ]
check trained_train_us [ -n "$(figure train_us "$work/out.txt")" ]
check trained_gap [ "$(figure case_2D1R1R_gap_tck "$work/out.txt")" = 10 ]
check trained_codes [ -n "$(figure vref_code "$work/codes.txt")" ]

# errors: no file, a cut file, bad arguments
run "$work/none.txt" bits=1000 cases=1D1R
check missing_file [ $? != 0 ]
head -n 20 "$cases/measured_tt.txt" > "$work/cut.txt"
run "$work/cut.txt" bits=1000 cases=1D1R
check cut_file [ $? != 0 ]
run "$cases/measured_tt.txt" bits=1e3x cases=1D1R
check garbled_bits [ $? != 0 ]
run "$cases/measured_tt.txt" bits=1000 cases=3D1R
check unknown_case [ $? != 0 ]
run "$cases/measured_tt.txt" bits=1000 cases=1D1R codes="$work/codes.txt"
check codes_without_pair [ $? != 0 ]
run "$cases/measured_tt.txt" colour=red
check unknown_key [ $? = 2 ]

exit $(( failures > 0 ))
