read_liberty $env(TIMING_LIBERTY)
read_db $env(TIMING_RESULTS)/6_final.odb
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $env(TIMING_RESULTS)/6_final.spef

# CONSTRAINTS
if {![check_setup -verbose]} {
    error "the constraints leave paths untimed or clocks missing"
}

# SLACK
proc worst_slack {min_max} {
    if {[llength [find_timing_paths -path_delay $min_max]] == 0} {
        error "no $min_max path was timed"
    }
    return [sta::time_sta_ui [sta::worst_slack_cmd $min_max]]
}

set setup_slack [worst_slack max]
set hold_slack [worst_slack min]

# DERATE
# The derate is read back from the timer. The worst path from a register is found with the
# SDC's derates, and the same path (start, end and edge) is timed again without them. It holds
# only cell and wire delays, so the ratio of its two arrivals is the derate in force. A path
# end lasts only until the next search, so each is read at once.
proc register_path {min_max args} {
    set ends [find_timing_paths -path_delay $min_max {*}$args]
    if {[llength $ends] == 0} {
        error "no $min_max path starts at a register"
    }
    set end [lindex $ends 0]
    set register [[get_property $end startpoint] instance]
    set edge [expr {[$end end_transition] eq "^" ? "-rise_to" : "-fall_to"}]
    set path [list -from $register $edge [get_property $end endpoint]]
    return [list [$end data_arrival_time] $path]
}

lassign [register_path max -from [all_registers -clock_pins]] late late_path
lassign [register_path min -from [all_registers -clock_pins]] early early_path

unset_timing_derate
set late_underated [lindex [register_path max {*}$late_path] 0]
set early_underated [lindex [register_path min {*}$early_path] 0]

set figures [open $env(TIMING_FIGURES) w]
puts $figures "setup_slack_ns = $setup_slack"
puts $figures "hold_slack_ns = $hold_slack"
puts $figures "late_derate_pct = [expr {($late / $late_underated - 1.0) * 100.0}]"
puts $figures "early_derate_pct = [expr {(1.0 - $early / $early_underated) * 100.0}]"
close $figures
