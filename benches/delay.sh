#!/usr/bin/env bash
# Delay bench at one corner: every code of both fine lines, the strobe latency and the DQS line in bursts.
set -euo pipefail

: "${SIGNOFF_DIR:?the delay bench runs under signoff}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_CORNER:?}" "${SIGNOFF_VDD:?}"
bench=delay
root=$(pwd)
bin=$root/build/cmake/bin
decks=$root/benches/delay
lane=$root/benches/lane
work=$SIGNOFF_DIR
corner=$SIGNOFF_CORNER
vdd=$SIGNOFF_VDD
vddq=${SIGNOFF_VDDQ:-$vdd}
jobs=${JOBS:-3}
# DELAY_RUNS=latency runs the strobe-latency run alone and prints only its figures, at about a
# tenth of the whole bench's cost; the default runs everything.
runs_wanted=${DELAY_RUNS:-all}
case $runs_wanted in
    all|latency) ;;
    *) echo "$bench: DELAY_RUNS must be all or latency, not $runs_wanted" >&2; exit 1 ;;
esac
source "$root/benches/tools/bench.sh"

require_tools taprill_stimulus taprill_measure
legs=$(dram_legs)

# slices of codes: one ngspice run each
dqs_slices=4
gate_slices=6
# a pulse of one strobe UI through the DQS line, and the open pulse (one clk800 period)
# through the gate line, which swallowed a 625 ps pulse near its full code at tt
spacing_ps=625
gate_spacing_ps=1250

# Each code's pulse follows its move by the settle time, and a code moves guard_ps after the last
# edge of the code before has left the line. The first code of a run moves 400 ps after the
# operating point. The gate code is loaded one clk800 period before the open pulse, as in the
# gate, because at 600 ps the rise at the 255 to 256 carry came 30 ps early at tt.
settle_ps=600
gate_settle_ps=1250
guard_ps=300
# idle before each code of the ends run, longer than either line at any corner
ends_idle_ps=8000

# One maximum step for the whole run. A breakpoint comb that held the step short only around
# the pulses cost five times the points, because ngspice cuts the step after every breakpoint,
# and the truncation error alone (500 ps maximum) moved delays by 30 to 40 ps and reversed a code.
max_step=20p

# slice_codes FIRST LAST COUNT INDEX: the codes of one slice
slice_codes() {
    local first=$1 last=$2 count=$3 index=$4 size
    size=$(( (last - first + count) / count ))
    seq $(( first + index * size )) $(( first + (index + 1) * size - 1 < last ? first + (index + 1) * size - 1 : last )) | tr '\n' ' '
}

# comb FILE START:LENGTH...: breakpoints every 40 ps through each window (ps), so that a run
# with a long maximum step takes short steps there; the windows must not overlap
comb() {
    local file=$1
    shift
    awk -v windows="$*" 'BEGIN {
        n = split(windows, w, " ")
        printf "v_comb comb 0 pwl(0 0"
        for (i = 1; i <= n; i++) {
            split(w[i], part, ":")
            for (x = part[1] - 100; x <= part[1] + part[2]; x += 40)
                printf " %.1fp 0", x
        }
        printf ")\nr_comb comb 0 1meg\n"
    }' > "$file"
}

# deck FOLDER TITLE BODY STEP STOP [MAXSTEP]: a run deck from a body under benches/delay
deck() {
    local folder=$1 title=$2 body=$3 step=$4 stop=$5 most=${6:-$max_step}
    {
        echo "* taprill delay $title at corner $corner"
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        [ "$body" != latency.cir ] || echo ".include \"$root/analog/rx_top.spice\""
        [ "$body" != latency.cir ] || echo ".include \"$root/channel/dram.spice\""
        echo ".include \"$lane/loads.inc\""
        echo ".include \"$folder/sources.spice\""
        [ ! -f "$folder/comb.spice" ] || echo ".include \"$folder/comb.spice\""
        echo ".param dram_legs=$legs"
        echo ".option klu"
        expand_template "$decks/$body" "$step" "$most" "$stop"
        echo ".end"
    } > "$folder/run.sp"
}

# table FOLDER NAME BITS CODES IDLE CODE_AT BODY: a run of a line's codes, each with its own
# idle time and code move (lists, ps)
table() {
    local folder=$1 name=$2 bits=$3 codes=$4 idle=$5 moves=$6 body=$7 stop pulse=$spacing_ps
    [ "$name" != gate ] || pulse=$gate_spacing_ps
    mkdir -p "$folder"
    cat > "$folder/plan.txt" <<END
kind = table
vdd = $vdd
source_ohm = 100
edge_ps = 50
start_ps = 0
idle_ps = $idle
code_at_ps = $moves
guard_ps = $guard_ps
edges = 2
spacing_ps = $pulse
bits = $bits
codes = $codes
END
    "$bin/taprill_stimulus" "$folder/plan.txt" /dev/null "$folder/sources.spice" "$folder/sent.txt"
    stop=$(awk -F' = ' '$1 == "end_ps" { print $2 "p" }' "$folder/sent.txt")
    deck "$folder" "$name $(basename "$folder")" "$body" 10p "$stop"
}

# Ends of both lines: codes 0 and full, resting long enough for any corner. Their delays size
# each code's idle time in the slices.
if [ "$runs_wanted" = all ]; then
table "$work/dqs_ends" dqs 8 "0 255" "$(( settle_ps + 400 )) $ends_idle_ps" "400 $(( ends_idle_ps - settle_ps ))" line.cir
table "$work/gate_ends" gate 9 "0 511" "$(( gate_settle_ps + 400 )) $ends_idle_ps" "400 $(( ends_idle_ps - gate_settle_ps ))" gate_line.cir
simulate dqs_ends gate_ends
for name in dqs gate; do
    measure table $name "$work/${name}_ends/waves.txt" "$work/${name}_ends/plan.txt" > "$work/${name}_ends/table.txt"
done

# slice FOLDER NAME BITS CODES BODY: the codes of one slice, each code's idle time from the
# longer edge of the ends, taken linear in the code, with 5% of the range and 100 ps to spare
slice() {
    local folder=$1 name=$2 bits=$3 codes=$4 body=$5 times pulse=$spacing_ps settle=$settle_ps
    [ "$name" != gate ] || { pulse=$gate_spacing_ps; settle=$gate_settle_ps; }
    times=$(awk -F' = ' -v codes="$codes" -v count=$(( 1 << bits )) -v first=$(( settle + 400 )) -v settle=$settle \
            -v guard=$guard_ps -v pulse=$pulse -v name="$name" '
        $1 == name "_rise_ps" { split($2, rise, " ") }
        $1 == name "_fall_ps" { split($2, fall, " ") }
        END {
            low = rise[1] > fall[1] ? rise[1] : fall[1]
            high = rise[2] > fall[2] ? rise[2] : fall[2]
            n = split(codes, code, " ")
            idle = first; move = first - settle
            for (i = 2; i <= n; i++) {
                longest = low + (high - low) * (code[i - 1] / (count - 1) + 0.05) + 100
                at = longest - pulse + guard
                if (at < 0) at = 0
                idle = idle " " int(at + settle + 0.5); move = move " " int(at + 0.5)
            }
            print idle "|" move
        }' "$work/${name}_ends/table.txt")
    table "$folder" "$name" "$bits" "$codes" "${times%|*}" "${times#*|}" "$body"
}
for (( i = 0; i < dqs_slices; i++ )); do
    slice "$work/dqs_$i" dqs 8 "$(slice_codes 0 255 $dqs_slices "$i")" line.cir
done
for (( i = 0; i < gate_slices; i++ )); do
    slice "$work/gate_$i" gate 9 "$(slice_codes 0 511 $gate_slices "$i")" gate_line.cir
done
fi

# Strobe latency: two reads of rank 0, the first at DQS code 0 and the second at full code,
# with the gate placed as in the lane's gate run (coarse 2, gate code 0).
mkdir -p "$work/latency"
cat > "$work/latency/plan.txt" <<END
tck_ps = 1250
vdd = $vdd
vddq = $vddq
cl_tck = 8
pullup_on = 0
pullup_off = $vddq
pulldown_on = $vddq
pulldown_off = 0
jitter_ps = 0
jitter_seed = 11
start_tck = 16
frame_reset_tck = 10
reads = 2
gap_tck = 12
rank_order = 0
flyby_ps = 0
code_load_tck = 10
END
cat > "$work/latency/codes.txt" <<END
vref_code = 39
trim_rise = 0
trim_fall = 0
rank0_coarse = 2
rank0_gate_code = 0
rank0_first_code = 0
read0_dqs_code = 0
read1_dqs_code = 255
END
"$bin/taprill_stimulus" "$work/latency/plan.txt" "$work/latency/codes.txt" "$work/latency/sources.spice" "$work/latency/sent.txt"
# The stimulus ends 12 tCK after the last burst's edge 0, which at slow and full code is too
# early for its last slicer clock edges, so the run goes on for 4 tCK more.
stop=$(awk -F' = ' '$1 == "end_ps" { print $2 + 5000 "p" }' "$work/latency/sent.txt")
deck "$work/latency" "strobe latency" latency.cir 10p "$stop"

if [ "$runs_wanted" = all ]; then
# Burst run: a burst from the operating point, 1 us of idle, a burst, then single pulses at
# code 127, with the code switched to 128 while the pulse is halfway through the line, and
# at code 128.
mkdir -p "$work/burst"
awk -v vdd="$vdd" -v ui=$spacing_ps '
    function pulse(t) { printf " %.1fp 0 %.1fp %s %.1fp %s %.1fp 0", t, t + 50, vdd, t + ui, vdd, t + ui + 50 }
    BEGIN {
        printf "v_in in_src 0 pwl(0 0"
        for (k = 0; k < 9; k++) pulse(2000 + 2 * k * ui)
        for (k = 0; k < 9; k++) pulse(1002000 + 2 * k * ui)
        for (k = 0; k < 3; k++) pulse(1020000 + 10000 * k)
        printf ")\nr_in in_src in 100\n"
    }' > "$work/burst/sources.spice"
{
    # placed below, halfway through the code-127 delay of the every-code table
    echo ".param switch_at=1030000p"
    for b in 7 6 5 4 3 2 1 0; do
        if [ "$b" = 7 ]; then from=0; to=$vdd; else from=$vdd; to=0; fi
        echo "v_code$b code${b}_src 0 pwl(0 $from {switch_at} $from {switch_at+50p} $to)"
        echo "r_code$b code${b}_src code$b 100"
    done
} >> "$work/burst/sources.spice"
# The line rests for most of this run, so it steps up to 500 ps except around the pulses.
comb "$work/burst/comb.spice" 2000:15000 1002000:15000 1020000:25000
deck "$work/burst" "DQS line in bursts" burst.cir 10p 1052n 500p
fi

# the slices and the latency run, longest first
runs="latency"
if [ "$runs_wanted" = all ]; then
    for (( i = gate_slices - 1; i >= 0; i-- )); do runs="$runs gate_$i"; done
    for (( i = dqs_slices - 1; i >= 0; i-- )); do runs="$runs dqs_$i"; done
fi
simulate $runs

figure() {
    local number
    number=$(required_value "$2" "$3")
    echo "$1 = $number"
}

# Tables and bursts come before the latency, so that a latency run that fails leaves them measured.
if [ "$runs_wanted" = all ]; then
    for name in dqs gate; do
        count=$([ $name = dqs ] && echo 256 || echo 512)
        slices=$([ $name = dqs ] && echo $dqs_slices || echo $gate_slices)
        tables=""
        for (( i = 0; i < slices; i++ )); do
            measure table $name "$work/${name}_$i/waves.txt" "$work/${name}_$i/plan.txt" > "$work/${name}_$i/table.txt"
            tables="$tables $work/${name}_$i/table.txt"
        done
        measure line $name $count $tables > "$work/$name.txt"
        for key in range_ns step_ps reversals code0_ps full_ps; do
            figure "${name}_$key" "${name}_$key" "$work/$name.txt"
        done
    done

    # The code switches while the second single pulse is halfway through the line at code 127.
    half_ps=$(cat "$work"/dqs_*/table.txt | awk -F' = ' '
        $1 == "dqs_code" { n = split($2, c, " ") }
        $1 == "dqs_rise_ps" { split($2, r, " ") }
        $1 == "dqs_fall_ps" { split($2, f, " "); for (i = 1; i <= n; i++) if (c[i] == 127) { printf "%.0f", (r[i] + f[i]) / 4; found = 1 } }
        END { if (!found) exit 1 }')
    sed -i "s|^.param switch_at=.*|.param switch_at=$(( 1030000 + half_ps ))p|" "$work/burst/sources.spice"
    cat > "$work/burst/plan.txt" <<END
vdd = $vdd
spacing_ps = $spacing_ps
burst_ps = 1002000
single_ps = 1020000 1030000 1040000
power_from_ps = $(( 1002000 + 8 * spacing_ps ))
power_to_ps = $(( 1002000 + 20 * spacing_ps ))
END
    simulate burst
    measure burst "$work/burst/waves.txt" "$work/burst/plan.txt" > "$work/burst.txt"

    # the power is the line's own supply at code 127 with the line full of edges
    figure dqs_switch_shift_ps switch_shift_ps "$work/burst.txt"
    figure dqs_first_edge_ps first_edge_ps "$work/burst.txt"
    figure dqs_code127_ps old_code_ps "$work/burst.txt"
    figure dqs_code128_ps new_code_ps "$work/burst.txt"
    figure dqs_power_mw power_mw "$work/burst.txt"

    runs="dqs_ends gate_ends $runs burst"
fi

# CPU seconds and ngspice's own counts of every run
for run in $runs; do
    measure rusage "$run" "$work/$run/run.log"
    echo "cpu_${run}_s = $(cat "$work/$run/cpu_seconds")"
done
total_cpu

measure latency "$work/latency/waves.txt" "$work/latency/sent.txt" > "$work/latency.txt"
figure dqs_latency_code0_ui latency_code0_ui "$work/latency.txt"
figure dqs_latency_full_ui latency_code255_ui "$work/latency.txt"
figure dq_path_ps dq_path_code0_ps "$work/latency.txt"
