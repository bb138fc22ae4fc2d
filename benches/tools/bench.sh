# Helpers of the lane and delay benches, sourced once bench, root, bin, work, corner and jobs are set.

# require_tools TOOL...: every tool built
require_tools() {
    local tool
    for tool in "$@"; do
        [ -x "$bin/$tool" ] || { echo "$bench: $bin/$tool is missing, run make build first" >&2; exit 1; }
    done
}

# DRAM legs per corner, as its own impedance calibration would set them (34 ohm +-10%)
dram_legs() {
    case $corner in
        tt) echo 7 ;;
        slow) echo 8 ;;
        fast) echo 6 ;;
        *) echo "$bench: no DRAM leg count for corner $corner" >&2; return 1 ;;
    esac
}

# expand_template FILE STEP MAXSTEP STOP: a deck body with the receiver, its supplies and loads put in
expand_template() {
    awk -v step="$2" -v maxstep="$3" -v stop="$4" -v ports="$root/benches/lane/rx_ports.inc" \
        -v supplies="$root/benches/lane/supplies.inc" -v load="$root/benches/lane/ctle_load.inc" '
        $0 == "@RX_TOP@" { print "xrx dq_pad dqs_t_pad dqs_c_pad"; while ((getline line < ports) > 0) print line; next }
        $0 == "@SUPPLIES@" { while ((getline line < supplies) > 0) print line; next }
        $0 == "@CTLE_LOAD@" { while ((getline line < load) > 0) print line; next }
        { gsub("@STEP@", step); gsub("@MAXSTEP@", maxstep); gsub("@TSTOP@", stop); print }' "$1"
}

# simulate RUN...: each run folder under work through ngspice, jobs at a time
simulate() {
    printf '%s\n' "$@" | sed "s|^|$work/|" | xargs -P "$jobs" -n 1 "$root/benches/lane/simulate.sh"
}

measure() {
    "$bin/taprill_measure" "$@"
}

# optional_value KEY FILE: the value, or nothing when the file has no such key
optional_value() {
    awk -F' = ' -v key="$1" '$1 == key { print $2 }' "$2"
}

# required_value KEY FILE: the value, failing when the file has no such key
required_value() {
    awk -F' = ' -v key="$1" '$1 == key { print $2; found = 1 } END { if (!found) exit 1 }' "$2"
}

# total_cpu: CPU seconds of the script's children so far, as the figure cpu_s
total_cpu() {
    times > "$work/times.txt"
    awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
}
