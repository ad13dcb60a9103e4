# ----------------------------------------------------------------------------
# test_study.tcl    readers and margins of the recorded studies
# ----------------------------------------------------------------------------

source [file join $root scripts study.tcl]

set sim_output {hbm_ps ff_cold: oxide_peak_v=4.93, oxide_late_v=4.9, rails_late_v=4.1
row hbm_ps_peak, met on the schematic: 4.93 V (at most 12) at ff_cold
row scr_up_holding, missed on the schematic: 3.6 V (at least 3, at most 3.5) at ff_cold temp=125 vdd=5.5
Not a sign-off.}

# ---------------------------------------------------------------- known answer
check study_parse_figures {
    set figures [dict get [study::parse_sim hbm_ps $sim_output] figures]
    expr {[dict size $figures] == 3 && [dict get $figures oxide_late_v] == 4.9
        && [dict get $figures rails_late_v] == 4.1}
}

check study_parse_rows {
    set rows [dict get [study::parse_sim hbm_ps $sim_output] rows]
    lassign [lindex $rows 1] name status value unit bounds where
    expr {[llength $rows] == 2 && $name eq "scr_up_holding" && $status eq "missed"
        && $value == 3.6 && $unit eq "V" && $bounds eq {3 3.5}
        && $where eq "ff_cold temp=125 vdd=5.5"}
}

check study_margin_high {
    near [study::margin 4.93 {{} 12}] 0.589166667 1e-9
}

check study_margin_low_signed {
    expr {[near [study::margin 10.0 {8.0 {}}] 0.25 1e-12]
        && [near [study::margin 6.0 {8.0 {}}] -0.25 1e-12]}
}

check study_margin_negative_limit {
    near [study::margin -97.0 {{} -70}] 0.385714286 1e-9
}

# ---------------------------------------------------------------- both orders
check study_margin_near_low {
    near [study::margin 3.1 {3.0 3.5}] [expr {0.1 / 3.0}] 1e-12
}

check study_margin_near_high {
    near [study::margin 3.45 {3.0 3.5}] [expr {0.05 / 3.5}] 1e-12
}

# ---------------------------------------------------------------- bad input
check_error study_no_figures {
    study::parse_sim hbm_ps "row hbm_ps_peak, met: 4.93 V (at most 12) at tt"
}

check_error study_garbled_figure {
    study::parse_sim hbm_ps "hbm_ps tt: oxide_peak_v=4.9.3"
}

check_error study_garbled_row {
    study::parse_sim hbm_ps "hbm_ps tt: oxide_peak_v=4.93\nrow hbm_ps_peak, met: lots (at most 12) at tt"
}

check_error study_garbled_bound {
    study::parse_bounds "at most twelve"
}

check_error study_margin_without_bound {
    study::margin 1.0 {{} {}}
}
