# ----------------------------------------------------------------------------
# test_snapback.tcl    forced-current sweep figures of the SCR benches
# ----------------------------------------------------------------------------

source [file join $root benches lib snapback.tcl]
set cases [file join $root tests cases]

proc sweep_figures {path} {
    snapback::figures [snapback::settled_points [snapback::read_sweep $path]]
}

# ---------------------------------------------------------------- known answer
# Plateaus at 1 uA, 0.1 mA, 1 mA (11 V), 2 mA (3.2 V), 10 mA, 1 A (4 V) and
# 1.5 A (5 V). Rows on the ramps between them must be skipped.
check snapback_plateaus {
    set points [snapback::settled_points [snapback::read_sweep [file join $cases snapback_sweep.txt]]]
    lassign [lindex $points 0] first_current first_voltage
    lassign [lindex $points 3] snap_current snap_voltage
    expr {[llength $points] == 7
        && [near $first_current 1e-6 1e-15] && [near $first_voltage 8.2 1e-9]
        && [near $snap_current  2e-3 1e-15] && [near $snap_voltage  3.2 1e-9]}
}

check snapback_known_answer {
    set result [sweep_figures [file join $cases snapback_sweep.txt]]
    expr {[near [dict get $result trigger_v]  11.0 1e-9]
        && [near [dict get $result holding_v]  3.2  1e-9]
        && [near [dict get $result holding_ma] 2.0  1e-9]
        && [near [dict get $result on_v]       4.4  1e-9]
        && [near [dict get $result loadline_v] 23.2 1e-9]
        && [near [dict get $result latch_free_kohm] 1.15 1e-9]}
}

# ---------------------------------------------------------------- both orders
set tail {{1.0 4.0} {1.5 5.0}}

check snapback_trigger_first_peak {
    set result [snapback::figures [concat {{1e-6 9.0} {1e-5 10.5} {1e-4 10.2} {2e-3 3.0}} $tail]]
    near [dict get $result trigger_v] 10.5 1e-9
}

check snapback_trigger_last_peak {
    set result [snapback::figures [concat {{1e-6 9.0} {1e-5 10.2} {1e-4 10.5} {2e-3 3.0}} $tail]]
    near [dict get $result trigger_v] 10.5 1e-9
}

check snapback_holding_first {
    set result [snapback::figures [concat {{1e-4 11.0} {2e-3 3.0} {1e-2 3.4}} $tail]]
    expr {[near [dict get $result holding_v]  3.0  1e-9]
        && [near [dict get $result holding_ma] 2.0  1e-9]
        && [near [dict get $result loadline_v] 23.0 1e-9]}
}

check snapback_holding_later {
    set result [snapback::figures [concat {{1e-4 11.0} {2e-3 3.4} {1e-2 3.0}} $tail]]
    expr {[near [dict get $result holding_v]  3.0  1e-9]
        && [near [dict get $result holding_ma] 10.0 1e-9]
        && [near [dict get $result loadline_v] 23.4 1e-9]}
}

# (5.5 V - V) / I at 1 mA and 2 mA: 2.5 and 1.25 kohm, then 0.5 and 1.25 kohm
check snapback_latch_free_first {
    set result [snapback::figures [concat {{1e-4 11.0} {1e-3 3.0} {2e-3 3.0}} $tail]]
    near [dict get $result latch_free_kohm] 2.5 1e-9
}

check snapback_latch_free_later {
    set result [snapback::figures [concat {{1e-4 11.0} {1e-3 5.0} {2e-3 3.0}} $tail]]
    near [dict get $result latch_free_kohm] 1.25 1e-9
}

check snapback_latch_free_above_supply {
    set result [snapback::figures {{1e-4 11.0} {1e-3 6.0} {1.0 6.5} {1.5 7.0}}]
    near [dict get $result latch_free_kohm] 0.0 1e-12
}

# ---------------------------------------------------------------- bad input
check_error snapback_missing_file {
    sweep_figures [file join $cases no_such_sweep.txt]
}

check_error snapback_garbled_value {
    sweep_figures [file join $cases snapback_garbled.txt]
}

check_error snapback_missing_column {
    sweep_figures [file join $cases snapback_no_current.txt]
}

check_error snapback_ragged_line {
    set path [write_file [file join $::scratch snapback_ragged.txt] \
        " time v(pad) i(vsense)\n 0 8.0 1e-6\n 1e-6 8.0\n"]
    sweep_figures $path
}

check_error snapback_empty_file {
    sweep_figures [write_file [file join $::scratch snapback_empty.txt] ""]
}

check_error snapback_without_snapback {
    snapback::figures {{1e-6 9.0} {1e-3 10.0} {1.0 10.5} {1.5 11.0}}
}

check_error snapback_short_of_on_current {
    snapback::figures {{1e-6 9.0} {1e-3 11.0} {2e-3 3.2} {1e-1 3.6}}
}

check_error snapback_falling_currents {
    snapback::settled_points {{0 8 1e-3} {1 8 1e-3} {2 9 1e-4} {3 9 1e-4} {4 3 1e-2} {5 3 1e-2}}
}

check_error snapback_too_few_plateaus {
    snapback::settled_points {{0 8 1e-3} {1 8 1e-3} {2 9 1e-2}}
}
