# CORNERS
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}

read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(TRIM_LATCH_SDC)
set_propagated_clock [all_clocks]

# The flow extracts one SPEF with the platform's rules, so both corners read it.
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS)/6_final.spef
}

# SLACK
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts [format "setup_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
    puts [format "hold_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
report_checks -path_delay min_max -format full_clock_expanded -fields {slew capacitance} \
    > $::env(WORK)/paths.rpt

# ELECTRICAL
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
# OpenSTA's own fanout count crashes on this database, so the sinks are counted here.
set fanout_limit 8
set fanout_violations 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "SIGNAL"} continue
    set sinks 0
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} { incr sinks }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT"} { incr sinks }
    }
    if {$sinks > $fanout_limit} { incr fanout_violations }
}
puts "max_fanout_violations $fanout_violations"

# An unclocked or unconstrained endpoint would not show in the slack.
check_setup -verbose > $::env(WORK)/check_setup.rpt
set stream [open $::env(WORK)/check_setup.rpt]
set lines [llength [lsearch -all -inline -not -exact [split [read $stream] "\n"] ""]]
close $stream
puts "check_setup_lines $lines"
