# Routed taprill_top timed at one corner with the flow's parasitics
set corner $::env(TAPRILL_CORNER)
set out $::env(TAPRILL_OUT)
file mkdir $out

read_liberty $::env(TAPRILL_LIBERTY)
read_db $::env(TAPRILL_ODB)
read_spef $::env(TAPRILL_SPEF)

# The SDC measures the clock's mean arrival when it is read, so the parasitics come first.
set ::clock_tree_built 1
read_sdc $::env(TAPRILL_SDC)

# The derates are read back from the session, so the figure is the one the slacks were timed with.
write_sdc $out/session.sdc
set derates {}
set file [open $out/session.sdc]
foreach line [split [read $file] "\n"] {
  if {[regexp {^set_timing_derate\s.*-(early|late)\s.*?([0-9.]+)\s*$} $line -> side factor]} {
    lappend derates [expr {$side eq "late" ? ($factor - 1.0) * 100.0 : (1.0 - $factor) * 100.0}]
  }
}
close $file
if {[llength $derates] == 0} { error "no set_timing_derate in the session" }

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
# check_setup prints nothing when clean, so the end marker shows that it ran.
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $out/check_setup.rpt
set file [open $out/check_setup.rpt a]
puts $file "end of check_setup"
close $file
set unconstrained 0
regexp {There (?:are|is) ([0-9]+) unconstrained endpoint} [exec cat $out/check_setup.rpt] -> unconstrained

set summary [open $out/summary.txt w]
puts $summary "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $summary "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $summary "derate_pct [format %.2f [tcl::mathfunc::min {*}$derates]]"
puts $summary "unconstrained_endpoints $unconstrained"
close $summary
