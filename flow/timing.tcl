proc worst_slack {side} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} { error "no constrained $side path" }
    return [format %.4f $slack]
}

if {[catch {
    # DESIGN AND PARASITICS
    read_db $::env(TIMING_ODB)
    read_liberty $::env(TIMING_LIB)
    read_spef $::env(TIMING_SPEF)

    # CONSTRAINTS
    set ::clock_tree_built 1
    read_sdc $::env(TIMING_SDC)
    set_propagated_clock [all_clocks]
    # The SDC holds the same derates, set again so that the figures never hang on it.
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    # REPORTS
    report_checks -path_delay max -format full_clock_expanded -digits 4
    report_checks -path_delay min -format full_clock_expanded -digits 4
    report_check_types -violators -max_slew -max_capacitance -max_fanout
    check_setup -verbose
    set setup [worst_slack max]
    set hold [worst_slack min]

    set out [open $::env(TIMING_OUT) w]
    puts $out "setup_slack_ns = $setup"
    puts $out "hold_slack_ns = $hold"
    close $out
} message]} {
    puts stderr "timing at $::env(TIMING_CORNER): $message"
    exit 1
}
exit 0
