#!/usr/bin/env bash
# Model and lane benches at one corner: block characterisation, the link model, then the transistor lane.
set -euo pipefail

mode=${1:-}
case $mode in
    model | lane) ;;
    *) echo "usage: benches/lane.sh model|lane" >&2; exit 2 ;;
esac
: "${SIGNOFF_DIR:?the lane runs under signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}"
bench=lane
root=$(pwd)
bin=$root/build/cmake/bin
lane=$root/benches/lane
work=$SIGNOFF_DIR
corner=$SIGNOFF_CORNER
vdd=$SIGNOFF_VDD
vddq=$SIGNOFF_VDDQ
jobs=${LANE_JOBS:-3}
source "$root/benches/tools/bench.sh"

require_tools taprill_stimulus taprill_codes taprill_measure taprill_link taprill_agreement
legs=$(dram_legs)

# bench timing
tck_ps=1250
cl_tck=8
flyby_ps="0 480"     # command fly-by to rank 0 and rank 1; with the board this puts the ranks 0.9 ns apart
gate_n0=2            # open_early latency of the gate in tCK, checked by the gate run

# The lane starts from the operating point, not from a supply ramp. frame_rst is held from
# the start for 22 tCK, which clears the gate's run counter, latch and demux framing, and the
# first read follows 1.5 tCK later. A power-up pulse against the logic's own frame reset
# (32 tCK) is the gate_flush bench's case.
frame_reset_tck=0.5
frame_reset_width_tck=22

plan_head() {
    cat <<END
tck_ps = $tck_ps
vdd = $vdd
vddq = $vddq
cl_tck = $cl_tck
pullup_on = 0
pullup_off = $vddq
pulldown_on = $vddq
pulldown_off = 0
jitter_ps = 3
jitter_seed = 11
END
}

# prepare NAME TEMPLATE STEP MAXSTEP PLAN CODES [TAIL_PS]: stimulus and deck in a run folder of
# its own, running TAIL_PS past the stimulus's end
prepare() {
    local name=$1 template=$2 step=$3 maxstep=$4 plan=$5 codes=$6 tail=${7:-0}
    local folder=$work/$name stop
    mkdir -p "$folder"
    cp "$plan" "$folder/plan.txt"
    "$bin/taprill_stimulus" "$folder/plan.txt" "$codes" "$folder/sources.spice" "$folder/sent.txt"
    stop=$(awk -F' = ' -v tail="$tail" '$1 == "end_ps" { printf "%.3fp\n", $2 + tail }' "$folder/sent.txt")
    {
        echo "* taprill $name at corner $corner"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/analog/rx_top.spice\""
        echo ".include \"$root/channel/board.spice\""
        echo ".include \"$root/channel/dram.spice\""
        echo ".include \"$lane/loads.inc\""
        echo ".include \"$folder/sources.spice\""
        echo ".param dram_legs=$legs"
        echo ".option klu"
        expand_template "$lane/$template" "$step" "$maxstep" "$stop"
        echo ".end"
    } > "$folder/run.sp"
}

# Front end: rank 1 alone after an idle bus, then alternating reads from rank 0 at the
# smallest gap the rank rule allows; the run is repeated if the codes ask for a wider gap.
front_plan() {
    plan_head
    cat <<END
start_tck = 12
reads = 7
lead_gap_tck = 20
gap_tck = $1
rank_order = 1 0
flyby_ps = $flyby_ps
controller_buses = 0
END
}
front_plan 10 > "$work/front.plan"
echo "vref_code = 39" > "$work/front.codes"

# one DIMM in slot 0 with slot 1 empty, its odt_one leg on as the logic sets it in 1D1R
plan_head > "$work/front_one.plan"
cat >> "$work/front_one.plan" <<END
start_tck = 12
reads = 7
gap_tck = 10
rank_order = 0
flyby_ps = 0
odt_one = 1
controller_buses = 0
END

# the gate alone: open_early latency, its strobe path and the first-edge trim at codes 0, 8 and 15.
# The preamble comes 3 tCK after open_early: the gate delay line at code 0 and the enable
# take about 2 tCK at slow (at 2 tCK the enable rose 33 ps after edge -2).
gate_cl=$(( 1 + gate_n0 + 2 + 3 ))
plan_head | sed "s/^cl_tck = .*/cl_tck = $gate_cl/" > "$work/gate.plan"
cat >> "$work/gate.plan" <<END
start_tck = 24
frame_reset_tck = $frame_reset_tck
frame_reset_width_tck = $frame_reset_width_tck
reads = 3
gap_tck = 12
rank_order = 0
flyby_ps = 0
strobe_source = 1
code_load_tck = $(( gate_cl + 2 ))
END
cat > "$work/gate.codes" <<END
vref_code = 0
trim_rise = 0
trim_fall = 0
rank0_coarse = 2
rank0_gate_code = 0
rank0_dqs_code = 0
read0_first_code = 0
read1_first_code = 8
read2_first_code = 15
END

# delay-line tables at every 16th code
codes_of() { seq 0 16 "$1" | tr '\n' ' '; echo "$1"; }
# At slow the full code takes about 5.4 ns, so the code waits longer there for the last edge
# to leave the line before it moves.
case $corner in
    slow) line_idle_ps=6250 ;;
    *) line_idle_ps=3750 ;;
esac
cat > "$work/line.plan" <<END
kind = table
vdd = $vdd
source_ohm = 100
edge_ps = 50
start_ps = 2000
idle_ps = $line_idle_ps
code_at_ps = $(( line_idle_ps - 750 ))
guard_ps = 100
edges = 6
spacing_ps = 625
bits = 8
codes = $(codes_of 255)
END
cat > "$work/fine.plan" <<END
kind = table
vdd = $vdd
source_ohm = 100
edge_ps = 50
start_ps = 2000
idle_ps = 9000
code_at_ps = 8000
edges = 2
spacing_ps = 1250
bits = 9
codes = $(codes_of 511)
END

# slicer trip points by binary search, at every 8th magnitude of each sign
# The inputs sit at the CTLE's output common mode, 0.15 V under the supply at every corner.
cat > "$work/slicer.plan" <<END
kind = slicer
tck_ps = $tck_ps
vdd = $vdd
common_v = $(awk -v vdd="$vdd" 'BEGIN { print vdd - 0.15 }')
range_mv = 100
steps = 9
edge_ps = 50
source_ohm = 100
codes = 0 8 16 24 31 32 40 48 56 63
END
cat > "$work/vref.plan" <<END
kind = vref
vdd = $vdd
vddq = $vddq
source_ohm = 100
END

# Maximum steps, each checked at tt against the same deck at its old step. The truncation-error
# control seldom limits the step in these decks, so a delay line's timing follows the maximum step
# (15 ps moved the DQS line by 4 ps at code 0, 20 ps the lane's sampling by 7 ps), and those runs stay as they were.
# Against 10 ps, the front-end runs' 20 ps moved no fitted pulse tap by more than 1.8 mV (0.3% of
# its peak) and the CTLE gain by 0.0002 at tt.
prepare front front.cir 10p 20p "$work/front.plan" "$work/front.codes"
prepare front_one front_one.cir 10p 20p "$work/front_one.plan" "$work/front.codes"
prepare gate gate.cir 10p 15p "$work/gate.plan" "$work/gate.codes"
prepare line line.cir 10p 10p "$work/line.plan" "$work/front.codes"
prepare fine fine.cir 20p 20p "$work/fine.plan" "$work/front.codes"
prepare slicer slicer.cir 10p 10p "$work/slicer.plan" "$work/front.codes"
prepare vref vref.cir 10p 10p "$work/vref.plan" "$work/front.codes"
simulate gate line fine front front_one slicer vref

{
    echo "tck_ps = $tck_ps"
    echo "vddq = $vddq"
    measure gate "$work/gate/waves.txt" "$work/gate/sent.txt"
    measure table line "$work/line/waves.txt" "$work/line/plan.txt"
    measure table fine "$work/fine/waves.txt" "$work/fine/plan.txt"
    measure slicer "$work/slicer/run.log"
    measure vref "$work/vref/run.log"
} > "$work/parts.txt"
if [ "$(optional_value gate_n0 "$work/parts.txt")" != "$gate_n0" ]; then
    echo "lane: the gate opens $(optional_value gate_n0 "$work/parts.txt") tCK after capture, the runs assumed $gate_n0" >&2
    exit 1
fi
measure combine "$work/parts.txt" > "$work/blocks.txt"

characterise() {
    measure front "$work/$1/waves.txt" "$work/$1/sent.txt" > "$work/$1.txt"
    { cat "$work/blocks.txt" "$work/$1.txt"; echo "ranks = 2"; } > "$work/characterisation.txt"
    "$bin/taprill_codes" "$work/characterisation.txt" > "$work/codes.txt"
}
characterise front
gap=$(optional_value gap_tck "$work/codes.txt")
fronts="front"
if [ "$gap" != 10 ]; then
    front_plan "$gap" > "$work/front_gap.plan"
    prepare front_gap front.cir 10p 20p "$work/front_gap.plan" "$work/front.codes"
    simulate front_gap
    characterise front_gap
    fronts="front front_gap"
    if [ "$(optional_value gap_tck "$work/codes.txt")" != "$gap" ]; then
        echo "lane: the gap moved between the two front-end runs" >&2
        exit 1
    fi
fi

# pulse responses of both channels, fitted at the CTLE output
measure pulse two_dimm "$work/front/waves.txt" "$work/front/sent.txt" > "$work/pulse_two_dimm.txt"
measure pulse one_dimm "$work/front_one/waves.txt" "$work/front_one/sent.txt" > "$work/pulse_one_dimm.txt"
characterisation=$work/characterisation_$corner.txt
{
    echo "# Characterisation at $corner, written by benches/lane.sh $mode from its block runs (schematic)"
    echo "# run of $(date -u '+%Y-%m-%d %H:%M') UTC at commit $(git -C "$root" rev-parse --short HEAD 2> /dev/null || echo unknown)"
    cat "$work/characterisation.txt" "$work/pulse_two_dimm.txt" "$work/pulse_one_dimm.txt"
} > "$characterisation"

# the Verilated logic trained on the model in every mode case
"$bin/taprill_link" "$characterisation" bits=1000000 logic=rtl > "$work/model.txt" 2> "$work/model.log" || {
    cat "$work/model.log" >&2
    exit 1
}
# The lane prints the model's figures under model_, apart from its own errors and gap.
if [ "$mode" = model ]; then
    sed 's/^cpu_s = /cpu_model_s = /' "$work/model.txt"
else
    sed 's/^/model_/' "$work/model.txt"
fi

runs="$fronts front_one gate line fine slicer vref"
cpu_report() {
    local blocks=0 cpu run
    for run in $runs; do
        cpu=$(cat "$work/$run/cpu_seconds")
        echo "cpu_${run}_s = $cpu"
        measure rusage "$run" "$work/$run/run.log"
        [ "${run#lane_}" != "$run" ] || blocks=$(awk -v a="$blocks" -v b="$cpu" 'BEGIN { print a + b }')
    done
    echo "cpu_blocks_s = $blocks"
    total_cpu
}
# codes of a codes file under a prefix; a file without codes (the logic did not train) prints none
reference_codes() {
    awk -v prefix="$2" '$1 ~ /^(vref_code|trim_rise|trim_fall|gap_tck|guard_raised|delta_tck|cpt|rank[0-9]_(coarse|gate_code|dqs_code|first_code|gate_margin_ps|bit0_idle_ps|bit0_alt_ps))$/ && $2 == "=" { print prefix $0 }' "$1"
}
if [ "$mode" = model ]; then
    reference_codes "$work/codes.txt" reference_code_
    cpu_report
    exit 0
fi

# The mode table puts the ranks 0.9 ns apart, the board a little less or more, so the logic's
# codes come from a 2D1R1R case at the spread of the front-end run. The transistor lane still
# runs with the reference routine's codes: on the characterisation measured at tt and slow the logic's DQS
# sweep finds no left edge of the bit+2 eye (design review, finding 20).
spread=$(awk -F' = ' '$1 ~ /^rank[01]_edge_ps$/ { split($2, edges, " "); first[$1] = edges[1] }
    END { print first["rank1_edge_ps"] - first["rank0_edge_ps"] }' "$characterisation")
"$bin/taprill_link" "$characterisation" bits=1000000 logic=rtl cases=2D1R1R spread_ps="$spread" codes="$work/logic_codes.txt" \
    > "$work/lane_case.txt" 2> "$work/lane_case.log" || {
    cat "$work/lane_case.log" >&2
    exit 1
}
echo "model_lane_spread_ps = $spread"
echo "logic_trained_lane_case = $(optional_value case_2D1R1R_trained "$work/lane_case.txt")"

# The transistor lane with the reference routine's codes, as two runs side by side of four
# reads each, each from its own idle lead-in. The second continues the PRBS7 sequence where the
# first stopped, so the eight bursts carry 128 consecutive bits, and its jitter has its own seed.
# The first run opens with rank 0 and the second with rank 1, so that each rank is read once
# after an idle bus and three times after the other rank.
lane_plan() {
    plan_head | sed "s/^jitter_seed = .*/jitter_seed = $1/"
    cat <<END
start_tck = 24
frame_reset_tck = $frame_reset_tck
frame_reset_width_tck = $frame_reset_width_tck
reads = 4
gap_tck = $gap
rank_order = $2
flyby_ps = $flyby_ps
END
}
# The last word's wclk is up to 2.1 ns wide at slow and must fall inside the run, which the
# stimulus's own end does not leave room for.
lane_tail_ps=3000
lane_plan 11 "0 1" > "$work/lane_first.plan"
prepare lane_first lane.cir 10p 10p "$work/lane_first.plan" "$work/codes.txt" $lane_tail_ps
{
    lane_plan 12 "1 0"
    echo "prbs_state = $(required_value prbs_state_end "$work/lane_first/sent.txt")"
} > "$work/lane_second.plan"
prepare lane_second lane.cir 10p 10p "$work/lane_second.plan" "$work/codes.txt" $lane_tail_ps
simulate lane_first lane_second
measure lane "$work/lane_first/waves.txt" "$work/lane_first/sent.txt" "$work/codes.txt" "$work/characterisation.txt" \
    "$work/lane_second/waves.txt" "$work/lane_second/sent.txt" > "$work/figures.txt"
"$bin/taprill_agreement" "$characterisation" "$work/lane_first/sent.txt" "$work/figures.txt" "$work/lane_second/sent.txt" \
    > "$work/agreement.txt"

# figures, the codes used beside the logic's, and the CPU time of every run
cat "$work/figures.txt" "$work/agreement.txt"
reference_codes "$work/codes.txt" code_
reference_codes "$work/logic_codes.txt" logic_code_
runs="$runs lane_first lane_second"
cpu_report
# UI simulated, the tail included
lane_cpu=$(awk '{ sum += $1 } END { print sum }' "$work/lane_first/cpu_seconds" "$work/lane_second/cpu_seconds")
awk -F' = ' -v cpu="$lane_cpu" -v tail=$lane_tail_ps '$1 == "end_ps" { ui += ($2 + tail) / 625 }
    END { printf "lane_ui = %.0f\nlane_cpu_s_per_ui = %.2f\n", ui, cpu / ui }' "$work/lane_first/sent.txt" "$work/lane_second/sent.txt"
