# ----------------------------------------------------------------------------
# test_plots.tcl    data readers of the datasheet plots
# ----------------------------------------------------------------------------

source [file join $root tests kit.tcl]
source [file join $root scripts plots.tcl]

proc plots_case {name text} {
    return [write_file [file join $::scratch plots_$name.txt] $text]
}

# Loop gain A / (1 + j f / pole)^3 as rows of frequency, re, im.
proc three_pole_gain {dc_gain pole frequencies} {
    set rows {}
    foreach frequency $frequencies {
        set factor [list 1.0 [expr {$frequency / $pole}]]
        set cube [complex_mul $factor [complex_mul $factor $factor]]
        lappend rows [concat $frequency [complex_div [list $dc_gain 0.0] $cube]]
    }
    return $rows
}

# ---------------------------------------------------------------- ramp
check plots_ramp_error_sign {
    set path [plots_case ramp "time v(src) v(out)\n 0 1.0 1.0005\n 1e-6 2.0 1.999\n 2e-6 2.5 2.5\n"]
    set points [plots::ramp_error [plots::read_ramp $path] 0 1.5e-6]
    lassign [lindex $points 0] source_first error_first
    lassign [lindex $points 1] source_second error_second
    expr {[llength $points] == 2 && $source_first == 1.0 && $source_second == 2.0
        && [near $error_first 0.5 1e-9] && [near $error_second -1.0 1e-9]}
}

# The RC lag of the deck settles to -slope x RC, -100 mV.
check plots_ramp_written_by_ngspice {
    set folder [run_ngspice plots_ramp [file join $root tests cases ramp_wrdata.sp]]
    set rows [plots::read_ramp [file join $folder ramp.txt]]
    lassign [lindex [plots::ramp_error $rows 0.999e-3 1e-3] end] source error
    expr {[llength $rows] > 100 && [near $source 1.0 1e-6] && [near $error -100.0 0.1]}
}

check_error plots_ramp_missing {
    plots::read_ramp [file join $::scratch plots_none.txt]
}

check_error plots_ramp_two_columns {
    plots::read_ramp [plots_case two "time v(out)\n0 1.0\n1e-6 2.0\n"]
}

check_error plots_ramp_time_back {
    plots::read_ramp [plots_case back "time v(src) v(out)\n0 1.0 1.0\n2e-6 2.0 2.0\n1e-6 2.0 2.0\n"]
}

check_error plots_ramp_not_a_number {
    plots::read_ramp [plots_case nan "time v(src) v(out)\n0 1.0 1.0\n1e-6 2.0 nan\n"]
}

check_error plots_ramp_window_empty {
    plots::ramp_error {{0 1.0 1.0} {1e-6 2.0 2.0}} 2e-6 3e-6
}

# ---------------------------------------------------------------- loop
# At the pole |T| is A / 2^1.5 and the phase -135 deg; a decade above, the
# phase is -3 atan(10), past -180 deg, where atan2 alone would wrap.
check plots_bode_three_poles {
    set rows [plots::bode [three_pole_gain 1000.0 1e4 {1e2 1e3 1e4 3e4 1e5}]]
    lassign [lindex $rows 2] frequency magnitude phase
    lassign [lindex $rows 4] high_frequency high_magnitude high_phase
    expr {$frequency == 1e4 && [near $magnitude [expr {60.0 - 30.0 * log10(2.0)}] 1e-9]
        && [near $phase -135.0 1e-9]
        && [near $high_magnitude [expr {60.0 - 30.0 * log10(101.0)}] 1e-9]
        && [near $high_phase [expr {-3.0 * atan(10.0) * 180.0 / acos(-1)}] 1e-9]}
}

check plots_bode_matches_crossing {
    set gain [three_pole_gain 1000.0 1e4 [lmap step {0 1 2 3 4 5 6 7 8 9 10} {expr {1e3 * pow(10.0, $step / 4.0)}}]]
    lassign [unity_crossing $gain] crossing margin
    set below {}
    foreach row [plots::bode $gain] {
        if {[lindex $row 0] > $crossing} {
            set below $row
            break
        }
    }
    expr {[lindex $below 1] < 0 && abs([lindex $below 2] + 180.0 - $margin) < 2.0}
}

check_error plots_bode_zero_frequency {
    plots::bode {{0 1.0 0.0} {1e3 0.5 -0.5}}
}

check_error plots_bode_zero_gain {
    plots::bode {{1e3 1.0 0.0} {1e4 0.0 0.0}}
}

check_error plots_bode_short_row {
    plots::bode {{1e3 1.0 0.0} {1e4 0.5}}
}

# ---------------------------------------------------------------- HBM
check plots_envelope_known {
    set raw [dict create time {0 1e-9 2e-9} vectors {a {0 5 1} b {0 -6 0} c {0 1 0}}]
    set envelope [plots::oxide_envelope $raw {{b c large} {a c small}}]
    set signed [plots::oxide_envelope $raw {{a b both}}]
    lassign $envelope first second third
    expr {[llength $envelope] == 3 && $first == 0.0 && $second == 7.0 && $third == 1.0
        && [lindex $signed 1] == 11.0}
}

check plots_envelope_ground {
    set raw [dict create time {0 1e-9} vectors {a {0 -3}}]
    expr {[lindex [plots::oxide_envelope $raw {{a 0 to_ground}}] 1] == 3.0}
}

check_error plots_envelope_missing_net {
    set raw [dict create time {0 1e-9} vectors {a {0 5}}]
    plots::oxide_envelope $raw {{a nowhere x}}
}

check_error plots_envelope_no_pairs {
    plots::oxide_envelope [dict create time {0} vectors {a {0}}] {}
}

# ---------------------------------------------------------------- agreement
check plots_agree_within {
    expr {[plots::agree x 4.7012 4.7012] eq "" && [plots::agree x 0.08164 0.081638] eq ""}
}

check_error plots_agree_double {
    plots::agree x 9.4024 4.7012
}

check_error plots_agree_sign {
    plots::agree x -0.081638 0.081638
}
