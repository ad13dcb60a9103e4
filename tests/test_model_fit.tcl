# ----------------------------------------------------------------------------
# test_model_fit.tcl    model parameters from block bench data
# ----------------------------------------------------------------------------

source [file join $root benches lib model_fit.tcl]

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------- line
check model_line_known_answer {
    lassign [model_fit::line {{0 2} {1 -1} {2 -4} {3 -7}}] intercept slope
    expr {[near $intercept 2.0 1e-12] && [near $slope -3.0 1e-12]}
}
check_error model_line_one_point   { model_fit::line {{1 2}} }
check_error model_line_same_x      { model_fit::line {{1 2} {1 3}} }
check_error model_line_garbled     { model_fit::line {{0 2} {1 nan} {2 3}} }

# ---------------------------------------------------------------- transfer
# out = in + 2 mV - 2 mV/V (in - 1.5) up to 4.2 V, then VDD; 30 mV floor
proc transfer_rows {supply top} {
    set rows {}
    for {set step 0} {$step <= 100 * $supply} {incr step} {
        set pad [expr {$step / 100.0}]
        set out [expr {$pad + 2e-3 - 2e-3 * ($pad - 1.5)}]
        if {$pad > $top} {
            set out $supply
        }
        lappend rows [list $pad [expr {max($out, 0.03)}]]
    }
    return $rows
}

check model_transfer_known_answer {
    set result [model_fit::transfer [transfer_rows 5.0 4.2] 5.0]
    expr {[near [dict get $result offset_v] 2e-3 1e-9]
        && [near [dict get $result gain] 0.998 1e-9]
        && [near [dict get $result out_low_v] 0.03 1e-12]
        && [near [dict get $result common_mode_drop_v] 0.79 1e-9]}
}

check model_transfer_negative_offset {
    set rows {}
    foreach row [transfer_rows 5.0 4.2] {
        lassign $row pad out
        lappend rows [list $pad [expr {$out - 4e-3}]]
    }
    near [dict get [model_fit::transfer $rows 5.0] offset_v] -2e-3 1e-6
}

check_error model_transfer_short_sweep {
    model_fit::transfer [lrange [transfer_rows 5.0 4.2] 0 300] 5.0
}
check_error model_transfer_garbled {
    model_fit::transfer [lreplace [transfer_rows 5.0 4.2] 150 150 {1.5 x}] 5.0
}

# ---------------------------------------------------------------- network
# C_pad 0.22 pF, C_int 0.34 pF behind 42 kohm, at 1 MHz
proc network_point {c_pad c_int r_series frequency} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set x [expr {$w * $r_series * $c_int}]
    set h_re [expr {1.0 / (1.0 + $x * $x)}]
    set h_im [expr {-$x / (1.0 + $x * $x)}]
    # Y = jw (c_pad + c_int H), and the source current is -Y
    set y_re [expr {-$w * $c_int * $h_im}]
    set y_im [expr {$w * ($c_pad + $c_int * $h_re)}]
    list $frequency [expr {-$y_re}] [expr {-$y_im}] $h_re $h_im
}

check model_network_known_answer {
    set result [model_fit::network {*}[network_point 0.22e-12 0.34e-12 42e3 1e6] 42e3]
    expr {[relative [dict get $result c_pad_f] 0.22e-12 1e-9]
        && [relative [dict get $result c_int_f] 0.34e-12 1e-9]}
}

check model_network_small_int {
    set result [model_fit::network {*}[network_point 0.40e-12 0.10e-12 42e3 1e6] 42e3]
    expr {[relative [dict get $result c_pad_f] 0.40e-12 1e-9]
        && [relative [dict get $result c_int_f] 0.10e-12 1e-9]}
}

check_error model_network_zero_frequency {
    model_fit::network 0 1e-7 -3e-6 0.99 -0.09 42e3
}
check_error model_network_garbled {
    model_fit::network 1e6 1e-7 nan 0.99 -0.09 42e3
}
check_error model_network_gain_not_lag {
    model_fit::network {*}[network_point 0.22e-12 0.34e-12 42e3 1e6] -42e3
}

# ---------------------------------------------------------------- leakage
# floor 30 pA + 40 pA/V; hot part at 125 C -0.7 nA + 60 pA/V; 0.6 eV
proc leakage_curves {activation} {
    set curves {}
    foreach temperature {-40 85 125} {
        set scale [expr {exp(-$activation / 8.617333e-5
            * (1.0 / ($temperature + 273.15) - 1.0 / 398.15))}]
        set rows {}
        for {set step 0} {$step <= 50} {incr step} {
            set pad [expr {$step / 10.0}]
            lappend rows [list $pad [expr {30e-12 + 40e-12 * $pad
                + $scale * (-0.7e-9 + 60e-12 * $pad)}]]
        }
        dict set curves $temperature $rows
    }
    return $curves
}

check model_leakage_known_answer {
    set result [model_fit::leakage [leakage_curves 0.6] 5.0]
    expr {[relative [dict get $result leak_floor_a] 30e-12 1e-3]
        && [relative [dict get $result leak_floor_s] 40e-12 1e-3]
        && [relative [dict get $result leak_hot_a] -0.7e-9 1e-3]
        && [relative [dict get $result leak_hot_s] 60e-12 1e-3]
        && [relative [dict get $result leak_activation_ev] 0.6 1e-3]}
}

check model_leakage_steeper {
    relative [dict get [model_fit::leakage [leakage_curves 1.1] 5.0] leak_activation_ev] 1.1 1e-3
}

check_error model_leakage_missing_temperature {
    model_fit::leakage [dict remove [leakage_curves 0.6] 85] 5.0
}
check_error model_leakage_warm_above_hot {
    set curves [leakage_curves 0.6]
    dict set curves 85 [dict get $curves 125]
    dict set curves 125 [dict get [leakage_curves 0.6] 85]
    model_fit::leakage $curves 5.0
}
check_error model_leakage_garbled {
    set curves [leakage_curves 0.6]
    dict set curves 125 [lreplace [dict get $curves 125] 20 20 {2.0 -}]
    model_fit::leakage $curves 5.0
}

# ---------------------------------------------------------------- diode
# 1e-15 A, n = 1.2, 2 ohm unless told, at 27 C
proc diode_point {current {rs 2.0}} {
    set thermal [expr {8.617333e-5 * 300.15}]
    list $current [expr {1.2 * $thermal * log($current / 1e-15 + 1.0) + $rs * $current}]
}

check model_diode_known_answer {
    set result [model_fit::diode [list [diode_point 1e-6] [diode_point 1e-5] [diode_point 0.1]] 27]
    expr {[relative [dict get $result is_a] 1e-15 1e-4]
        && [near [dict get $result n] 1.2 1e-5]
        && [near [dict get $result rs_ohm] 2.0 1e-4]}
}

check model_diode_two_points {
    set result [model_fit::diode [list [diode_point 1e-6 0] [diode_point 1e-5 0]] 27]
    expr {[near [dict get $result n] 1.2 1e-6] && [relative [dict get $result is_a] 1e-15 1e-6]
        && [dict get $result rs_ohm] == 0.0}
}

check_error model_diode_falling {
    model_fit::diode [list [diode_point 1e-5] [diode_point 1e-6] [diode_point 0.1]] 27
}
check_error model_diode_garbled {
    model_fit::diode {{1e-6 0.6} {1e-5 abc}} 27
}

# ---------------------------------------------------------------- SCR
check model_scr_known_answer {
    set result [model_fit::scr {trigger_v 10.9 holding_v 3.2 holding_ma 1.0 on_v 4.6 loadline_v 13.2}]
    expr {[near [dict get $result holding_a] 1e-3 1e-12]
        && [near [dict get $result on_ohm] [expr {1.4 / 1.199}] 1e-9]
        && [near [dict get $result trigger_v] 10.9 1e-12]}
}
check_error model_scr_missing {
    model_fit::scr {trigger_v 10.9 holding_v 3.2 holding_ma 1.0}
}

# ---------------------------------------------------------------- agreement
# a on a 1 us grid, b on a coarser, uneven grid, both on the line 2t + 1
# (in ms), with one bump in a
proc agreement_rows {bump_at bump} {
    set a {}
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step * 1e-6}]
        set value [expr {1.0 + 2e3 * $time}]
        if {$step == $bump_at} {
            set value [expr {$value + $bump}]
        }
        lappend a [list $time $value]
    }
    set b {}
    foreach time {0 7e-6 20e-6 33e-6 60e-6 61e-6 100e-6} {
        lappend b [list $time [expr {1.0 + 2e3 * $time}]]
    }
    list $a $b
}

check model_agreement_known_answer {
    lassign [agreement_rows 40 -3e-4] a b
    near [model_fit::largest_difference $a $b 0 100e-6] 3e-4 1e-12
}

check model_agreement_worst_early_and_late {
    lassign [agreement_rows 10 5e-4] a b
    set early [model_fit::largest_difference $a $b 0 100e-6]
    lassign [agreement_rows 90 5e-4] a b
    set late [model_fit::largest_difference $a $b 0 100e-6]
    expr {[near $early 5e-4 1e-12] && [near $late 5e-4 1e-12]}
}

check model_agreement_window {
    lassign [agreement_rows 5 1e-3] a b
    near [model_fit::largest_difference $a $b 20e-6 100e-6] 0.0 1e-12
}

check_error model_agreement_short_reference {
    lassign [agreement_rows 40 1e-4] a b
    model_fit::largest_difference $a [lrange $b 0 end-1] 0 100e-6
}
check_error model_agreement_garbled {
    lassign [agreement_rows 40 1e-4] a b
    model_fit::largest_difference [lreplace $a 50 50 {50e-6 nan}] $b 0 100e-6
}
check_error model_agreement_time_back {
    lassign [agreement_rows 40 1e-4] a b
    model_fit::largest_difference $a [lreplace $b 3 3 {1e-6 1.0}] 0 100e-6
}
