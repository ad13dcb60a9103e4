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

# ---------------------------------------------------------------- linear system
check model_solve_known_answer {
    lassign [model_fit::solve {{0 2 1} {1 1 0} {3 0 2}} {4 3 10}] x y z
    expr {[near $x 2.0 1e-12] && [near $y 1.0 1e-12] && [near $z 2.0 1e-12]}
}
check_error model_solve_singular { model_fit::solve {{1 2} {2 4}} {1 2} }
check_error model_solve_short_row { model_fit::solve {{1 2} {3}} {1 2} }

# ---------------------------------------------------------------- least squares
# y = 3 exp(-0.5 x) on 20 points
proc decay_errors {values} {
    lassign $values amplitude rate
    set errors {}
    for {set x 0} {$x < 20} {incr x} {
        lappend errors [expr {$amplitude * exp(-$rate * $x) - 3.0 * exp(-0.5 * $x)}]
    }
    return $errors
}

check model_least_squares_known_answer {
    lassign [model_fit::least_squares decay_errors {1.0 0.1}] amplitude rate
    expr {[near $amplitude 3.0 1e-6] && [near $rate 0.5 1e-7]}
}

check model_least_squares_bound {
    lassign [model_fit::least_squares decay_errors {1.0 0.1} {-inf -inf} {inf 0.4}] amplitude rate
    near $rate 0.4 1e-12
}

check_error model_least_squares_garbled_start {
    model_fit::least_squares decay_errors {1.0 nan}
}
check_error model_least_squares_bad_bounds {
    model_fit::least_squares decay_errors {1.0 0.1} {0} {inf inf}
}

# ---------------------------------------------------------------- transfer
# out from transfer_out over a pad sweep 1 V past each rail; IN_INT follows
# the pad, held by the clamps 0.6 V past each rail
set transfer_known [dict create offset_at_v 1.5 offset_v 2e-3 gain 0.998 curvature 4e-5 \
    out_low_v 0.03 knee_low_v 0.015]

proc transfer_rows {parameters supply {bump_at {}} {bump 0.0}} {
    set rows {}
    for {set step -100} {$step <= 100 * $supply + 100} {incr step} {
        set pad [expr {$step / 100.0}]
        set in [expr {min(max($pad, -0.6), $supply + 0.6)}]
        set out [model_fit::transfer_out $in $parameters $supply]
        if {$step eq $bump_at} {
            set out [expr {$out + $bump}]
        }
        lappend rows [list $pad $in $out]
    }
    return $rows
}

proc transfer_recovered {result known} {
    expr {[near [dict get $result offset_v] [dict get $known offset_v] 1e-6]
        && [near [dict get $result gain] [dict get $known gain] 1e-6]
        && [near [dict get $result curvature] [dict get $known curvature] 1e-7]
        && [near [dict get $result out_low_v] [dict get $known out_low_v] 1e-5]
        && [relative [dict get $result knee_low_v] [dict get $known knee_low_v] 1e-3]}
}

check model_transfer_known_answer {
    transfer_recovered [model_fit::transfer [transfer_rows $transfer_known 5.0] 5.0] $transfer_known
}

check model_transfer_other_corner {
    set known [dict merge $transfer_known {offset_v -3e-3 curvature -2e-5 out_low_v 0.05
        knee_low_v 0.02}]
    transfer_recovered [model_fit::transfer [transfer_rows $known 4.5] 4.5] $known
}

# The output climbs 60 mV while the clamp holds IN_INT, and the fit is unmoved.
check model_transfer_clamped_rows_left_out {
    set rows {}
    foreach row [transfer_rows $transfer_known 5.0] {
        lassign $row pad in out
        if {$pad > 5.6} {
            set out [expr {$out + 0.1 * ($pad - 5.6)}]
        }
        lappend rows [list $pad $in $out]
    }
    transfer_recovered [model_fit::transfer $rows 5.0] $transfer_known
}

check model_transfer_floor_and_ceiling {
    set low  [model_fit::transfer_out -0.6 $transfer_known 5.0]
    set high [model_fit::transfer_out 5.6 $transfer_known 5.0]
    set middle [model_fit::transfer_out 1.5 $transfer_known 5.0]
    set bent [model_fit::transfer_out 0.5 $transfer_known 5.0]
    set top [model_fit::transfer_out 4.9 $transfer_known 5.0]

    # the line up to the supply, which caps it
    expr {[near $low 0.03 1e-9] && [near $high 5.0 1e-12] && [near $middle 1.502 1e-9]
        && [near $bent [expr {0.5 + 2e-3 + 2e-3 + 4e-5}] 1e-9]
        && [near $top [expr {4.9 + 2e-3 - 2e-3 * 3.4 + 4e-5 * 3.4 * 3.4}] 1e-9]}
}

check model_transfer_following {
    set rows {{-1.0 -0.6 0.03} {0.5 0.5 0.5} {2.0 1.9995 2.0} {5.0 4.998 4.5} {6.0 5.6 4.6}}
    expr {[model_fit::following $rows] eq {{0.5 0.5 0.5} {2.0 1.9995 2.0}}}
}

check_error model_transfer_inside_rails {
    set rows {}
    foreach row [transfer_rows $transfer_known 5.0] {
        if {[lindex $row 0] >= 0.0 && [lindex $row 0] <= 5.0} {
            lappend rows $row
        }
    }
    model_fit::transfer $rows 5.0
}
check_error model_transfer_clamped_below_supply {
    set rows {}
    foreach row [transfer_rows $transfer_known 5.0] {
        lassign $row pad in out
        lappend rows [list $pad [expr {min($in, 4.9)}] $out]
    }
    model_fit::transfer $rows 5.0
}
check_error model_transfer_garbled {
    model_fit::transfer [lreplace [transfer_rows $transfer_known 5.0] 250 250 {1.5 1.5 x}] 5.0
}
check_error model_transfer_garbled_beyond {
    model_fit::transfer [lreplace [transfer_rows $transfer_known 5.0] 650 650 {5.5 5.6 nan}] 5.0
}
check_error model_transfer_two_columns {
    set rows {}
    foreach row [transfer_rows $transfer_known 5.0] {
        lappend rows [lrange $row 0 1]
    }
    model_fit::transfer $rows 5.0
}

# largest residual, with a 7 mV bump near each end and 3 mV in the middle
check model_transfer_residual_worst_early_and_late {
    set early [transfer_rows $transfer_known 5.0 -80 7e-3]
    set early [lreplace $early 300 300 [list 2.0 2.0 [expr {[lindex $early 300 2] - 3e-3}]]]
    set late [transfer_rows $transfer_known 5.0 580 -7e-3]
    set late [lreplace $late 300 300 [list 2.0 2.0 [expr {[lindex $late 300 2] + 3e-3}]]]
    lassign [model_fit::transfer_residual $early $transfer_known 5.0] early_v early_at
    lassign [model_fit::transfer_residual $late $transfer_known 5.0] late_v late_at
    expr {[near $early_v 7e-3 1e-12] && [near $early_at -0.6 1e-12]
        && [near $late_v 7e-3 1e-12] && [near $late_at 5.6 1e-12]}
}
check_error model_transfer_residual_garbled {
    model_fit::transfer_residual {{0 0 0.1} {1 1 nan}} $transfer_known 5.0
}

# ---------------------------------------------------------------- rise limit
# The transfer bench at 350 V/s with a known rise limit: out follows the
# transfer until it passes 3.9 V, and from there climbs by the law, each
# 10 us row in ten backward-Euler steps.
set rise_known [dict create rise_limit_at_v 4.2 rise_wall_rate 1e5 rise_wall_v 0.01 \
    rise_tail_rate 5e3 rise_tail_v 0.05 rise_drive_v 0.03]

proc rise_bench {law supply} {
    set rows {}
    set out {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {1e-5 * $index}]
        set pad [expr {-1.0 + 350.0 * $time}]
        set in [expr {min(max($pad, -0.6), $supply + 0.6)}]
        set target [model_fit::transfer_out $in $::transfer_known $supply]
        if {$out eq {} || $target < 3.9} {
            set out $target
        } else {
            for {set step 0} {$step < 10} {incr step} {
                set low $out
                set high [expr {max($out, $target)}]
                for {set cut 0} {$cut < 50} {incr cut} {
                    set middle [expr {0.5 * ($low + $high)}]
                    if {$middle - $out - 1e-6 * [model_fit::rise_rate $middle \
                            [expr {$target - $middle}] $law] > 0.0} {
                        set high $middle
                    } else {
                        set low $middle
                    }
                }
                set out [expr {0.5 * ($low + $high)}]
            }
        }
        lappend rows [list $time $pad $in $out]
    }
    return $rows
}

set rise_rows [rise_bench $rise_known 5.0]

# The fitted law against the known one on every row past the knee with a
# drive of 0.1 V or more, where the rate is out's alone. Nearer the knee the
# rows are too coarse for more than the scale of the drive.
proc rise_recovered {rows result known} {
    lassign [model_fit::rise_rows $rows 5.0 $::transfer_known] past
    set count 0
    foreach row $past {
        lassign $row time in out rate drive
        if {$drive < 0.1} {
            continue
        }
        incr count
        if {![relative [model_fit::rise_rate $out $drive $result] \
                [model_fit::rise_rate $out $drive $known] 0.03]} {
            return 0
        }
    }
    expr {$count > 100
        && [relative [dict get $result rise_drive_v] [dict get $known rise_drive_v] 0.35]}
}

check model_rise_rate_known_answer {
    set rate [model_fit::rise_rate 4.21 0.06 $rise_known]
    set expected [expr {(1e5 * exp(-1.0) + 5e3 * exp(-0.2)) * tanh(2.0)}]
    expr {[relative $rate $expected 1e-12] && [model_fit::rise_rate 4.21 -0.01 $rise_known] == 0.0}
}

check model_rise_limit_known_answer {
    rise_recovered $rise_rows [model_fit::rise_limit $rise_rows 5.0 $transfer_known] $rise_known
}

# the wall slower than the tail, and a softer drive
check model_rise_limit_other_corner {
    set known [dict merge $rise_known {rise_wall_rate 2e4 rise_wall_v 0.03
        rise_tail_rate 2e3 rise_tail_v 0.02 rise_drive_v 0.01}]
    set rows [rise_bench $known 5.0]
    rise_recovered $rows [model_fit::rise_limit $rows 5.0 $transfer_known] $known
}

check_error model_rise_limit_garbled {
    model_fit::rise_limit [lreplace $rise_rows 1600 1600 {0.016 4.6 4.6 nan}] 5.0 $transfer_known
}
check_error model_rise_limit_three_columns {
    set rows {}
    foreach row $rise_rows {
        lappend rows [lrange $row 1 end]
    }
    model_fit::rise_limit $rows 5.0 $transfer_known
}
check_error model_rise_limit_backwards {
    model_fit::rise_limit [lreplace $rise_rows 700 700 [lreplace [lindex $rise_rows 700] 0 0 0.0]] \
        5.0 $transfer_known
}

# an output that never falls behind the ramp has no knee
check_error model_rise_limit_no_knee {
    set rows {}
    foreach row $rise_rows {
        lassign $row time pad in
        lappend rows [list $time $pad $in [model_fit::transfer_out $in $transfer_known 5.0]]
    }
    model_fit::rise_limit $rows 5.0 $transfer_known
}

# replayed on its own bench, one step a row, the law stays within 2 mV; a
# 20 mV bump just past the knee or near the end is the largest, where it is
check model_rise_replay_worst_early_and_late {
    lassign [model_fit::rise_replay $rise_rows 5.0 $transfer_known $rise_known] clean
    set results {}
    foreach index {1550 1950} {
        set row [lindex $rise_rows $index]
        set bumped [lreplace $rise_rows $index $index \
            [lreplace $row 3 3 [expr {[lindex $row 3] + 20e-3}]]]
        lappend results {*}[model_fit::rise_replay $bumped 5.0 $transfer_known $rise_known] \
            [lindex $row 0]
    }
    lassign $results early early_at early_time late late_at late_time
    expr {$clean < 2e-3 && [near $early 20e-3 2e-3] && [near $early_at $early_time 1e-12]
        && [near $late 20e-3 2e-3] && [near $late_at $late_time 1e-12]}
}
check_error model_rise_replay_garbled {
    model_fit::rise_replay [lreplace $rise_rows 1600 1600 {0.016 4.6 x 4.6}] 5.0 \
        $transfer_known $rise_known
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
# one path of 1e-15 A, n = 1.3 and 2 ohm at 27 C, 5 points a decade from 1 uA
# to 100 mA
set diode_known [dict create is_a 1e-15 n 1.3 rs_ohm 2.0]

# an SCR diode: bare junction, well junction behind 900 ohm, and a softer
# path behind 3 kohm
set scr_known [dict create is_a 1e-15 n 1.36 rs_ohm 2.0 \
    well_is_a 2e-13 well_n 1.1 well_ohm 900.0 trigger_is_a 1e-11 trigger_n 1.8 trigger_ohm 3000.0]

proc diode_points {parameters temperature {from -6} {to -1}} {
    set points {}
    for {set step [expr {5 * $from}]} {$step <= 5 * $to} {incr step} {
        set current [expr {pow(10.0, $step / 5.0)}]
        lappend points [list $current [model_fit::diode_voltage $current $parameters $temperature]]
    }
    return $points
}

# 1 mA through 1e-15 A, n = 1 and 1 kohm at 27 C needs vt ln(1 + 1e12) + 1 V
check model_path_known_answer {
    set thermal [model_fit::thermal_voltage 27]
    set voltage [expr {$thermal * log(1.0 + 1e12) + 1.0}]
    lassign [model_fit::path_current $voltage 1e-15 1.0 1e3 $thermal] current slope
    expr {[relative $current 1e-3 1e-9]
        && [relative $slope [expr {1.0 / (1e3 + $thermal / (1e-3 + 1e-15))}] 1e-9]}
}

check model_path_without_resistance {
    set thermal [model_fit::thermal_voltage 27]
    lassign [model_fit::path_current 0.6 1e-15 1.2 0.0 $thermal] current
    relative $current [expr {1e-15 * (exp(0.6 / (1.2 * $thermal)) - 1.0)}] 1e-12
}

check model_path_reverse {
    lassign [model_fit::path_current -0.05 1e-12 1.0 100.0 0.025] current slope
    expr {[relative $current [expr {1e-12 * (exp(-2.0) - 1.0)}] 1e-12]
        && [relative $slope [expr {1e-12 * exp(-2.0) / 0.025}] 1e-12]}
}

# three equal paths carry three times the current of one
check model_diode_paths_add {
    set one [dict create is_a 1e-14 n 1.1 rs_ohm 500.0]
    set three [dict merge $one [dict create well_is_a 1e-14 well_n 1.1 well_ohm 500.0 \
        trigger_is_a 1e-14 trigger_n 1.1 trigger_ohm 500.0]]
    set voltage [model_fit::diode_voltage 1e-4 $one 27]
    lassign [model_fit::diode_current $voltage $three 27] current
    expr {[relative $current 3e-4 1e-9]
        && [relative [model_fit::diode_voltage 3e-4 $three 27] $voltage 1e-9]}
}

check_error model_diode_paths_half_given {
    model_fit::diode_current 0.6 [dict create is_a 1e-15 n 1.3 rs_ohm 2.0 well_is_a 1e-13] 27
}
check_error model_diode_voltage_reverse {
    model_fit::diode_voltage -1e-6 $diode_known 27
}

check model_diode_known_answer {
    set result [model_fit::diode [diode_points $diode_known 27] 27]
    expr {[relative [dict get $result is_a] 1e-15 1e-3]
        && [near [dict get $result n] 1.3 1e-4]
        && [near [dict get $result rs_ohm] 2.0 1e-3]}
}

# a clamp diode without resistance, 0.1 uA to 100 uA at 125 C
check model_diode_bare {
    set known [dict create is_a 5e-15 n 1.08 rs_ohm 0.0]
    set points [diode_points $known 125 -7 -4]
    set result [model_fit::diode $points 125]
    lassign [model_fit::diode_residual $points $result 125] largest
    expr {[relative [dict get $result is_a] 5e-15 1e-2] && [near [dict get $result n] 1.08 1e-4]
        && $largest < 1e-6}
}

# the thermal voltage enters: points made at 125 C, read at 125 C and at 27 C
check model_diode_temperature {
    set hot  [model_fit::diode [diode_points $diode_known 125] 125]
    set cold [model_fit::diode [diode_points $diode_known 125] 27]
    expr {[near [dict get $hot n] 1.3 1e-4]
        && [relative [dict get $cold n] [expr {1.3 * 398.15 / 300.15}] 1e-4]}
}

check model_diode_least_n {
    set known [dict merge $diode_known {n 0.8}]
    near [dict get [model_fit::diode [diode_points $known 27] 27] n] 1.0 1e-12
}

check_error model_diode_falling {
    set points [diode_points $diode_known 27]
    model_fit::diode [concat [lrange $points 1 end] [lrange $points 0 0]] 27
}
check_error model_diode_few_points {
    model_fit::diode [lrange [diode_points $diode_known 27] 0 4] 27
}
check_error model_diode_garbled {
    model_fit::diode [lreplace [diode_points $diode_known 27] 3 3 {4e-6 abc}] 27
}

# The bare junction is found again, the three paths follow the points within
# 20 uV, and the well path is the one of lower n.
check model_scr_diode_known_answer {
    set points [diode_points $scr_known 27]
    set result [model_fit::scr_diode $points 27]
    lassign [model_fit::diode_residual $points $result 27] largest
    expr {[relative [dict get $result is_a] 1e-15 0.05]
        && [near [dict get $result n] 1.36 2e-3]
        && [near [dict get $result rs_ohm] 2.0 0.1]
        && [dict get $result well_n] <= [dict get $result trigger_n]
        && $largest < 20e-6}
}

# a lone junction leaves nothing for the well paths
check_error model_scr_diode_single_junction {
    model_fit::scr_diode [diode_points $diode_known 27] 27
}
check_error model_scr_diode_garbled {
    model_fit::scr_diode [lreplace [diode_points $scr_known 27] 7 7 {2.5e-5 nan}] 27
}
check_error model_scr_diode_few_points {
    model_fit::scr_diode [lrange [diode_points $scr_known 27] 0 4] 27
}

# largest residual, with a 4 mV bump at 1 uA or at 100 mA and 2 mV at 1 mA
check model_diode_residual_worst_low_and_high {
    set points [diode_points $scr_known 27]
    set middle [lindex $points 15]
    set middle [list [lindex $middle 0] [expr {[lindex $middle 1] + 2e-3}]]
    set low [lreplace $points 15 15 $middle]
    set low [lreplace $low 0 0 [list 1e-6 [expr {[lindex $low 0 1] - 4e-3}]]]
    set high [lreplace $points 15 15 $middle]
    set high [lreplace $high end end [list 0.1 [expr {[lindex $high end 1] + 4e-3}]]]
    lassign [model_fit::diode_residual $low $scr_known 27] low_v low_at
    lassign [model_fit::diode_residual $high $scr_known 27] high_v high_at
    expr {[near $low_v 4e-3 1e-12] && [near $low_at 1e-6 1e-18]
        && [near $high_v 4e-3 1e-12] && [near $high_at 0.1 1e-15]}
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

check model_scr_ramp_trigger {
    set result [model_fit::scr {trigger_v 10.9 holding_v 3.2 holding_ma 1.0 on_v 4.6
        trigger_ramp_v 5.885}]
    expr {[near [dict get $result ramp_trigger_v] 5.885 1e-12]
        && ![dict exists [model_fit::scr {trigger_v 10.9 holding_v 3.2 holding_ma 1.0
            on_v 4.6}] ramp_trigger_v]}
}
check_error model_scr_ramp_garbled {
    model_fit::scr {trigger_v 10.9 holding_v 3.2 holding_ma 1.0 on_v 4.6 trigger_ramp_v n/a}
}

# ---------------------------------------------------------------- slew
# IN_INT at time x after the start of a 1 ns ramp of the pad from v0 to v1,
# through tau
proc ramp_answer {v0 v1 tau x} {
    set slope [expr {($v1 - $v0) / 1e-9}]
    if {$x <= 1e-9} {
        return [expr {$v0 + $slope * ($x - $tau * (1.0 - exp(-$x / $tau)))}]
    }
    set corner [expr {$v0 + $slope * (1e-9 - $tau * (1.0 - exp(-1e-9 / $tau)))}]
    expr {$v1 + ($corner - $v1) * exp(-($x - 1e-9) / $tau)}
}

# Pad 0.5 V to 2.5 V at 1 us and back at 6 us, IN_INT through 10 ns. Out
# slews from each edge at its rate and takes its share of the move of
# IN_INT, then holds at the far level. A loop of 200 MHz with its pole on
# its zero follows within a few mV from the start.
set slew_tau  10e-9
set slew_loop {200e6 1e9 1e9}

proc slew_rows {rise fall rise_share fall_share} {
    set rows {}
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 1e-6} {
            lappend rows [list $time 0.5 0.5]
            continue
        }
        if {$time < 6e-6} {
            set pad [expr {$time < 1.001e-6 ? 0.5 + 2.0 * ($time - 1e-6) / 1e-9 : 2.5}]
            set in [ramp_answer 0.5 2.5 $::slew_tau [expr {$time - 1e-6}]]
            set out [expr {min(2.5, 0.5 + $rise * ($time - 1e-6) + $rise_share * ($in - 0.5))}]
        } else {
            set pad [expr {$time < 6.001e-6 ? 2.5 - 2.0 * ($time - 6e-6) / 1e-9 : 0.5}]
            set in [ramp_answer 2.5 0.5 $::slew_tau [expr {$time - 6e-6}]]
            set out [expr {max(0.5, 2.5 - $fall * ($time - 6e-6) + $fall_share * ($in - 2.5))}]
        }
        lappend rows [list $time $pad $out]
    }
    return $rows
}

proc slew_fit {rows} {
    model_fit::slew $rows 1e-6 6e-6 $::slew_tau $::slew_loop
}

check model_slew_known_answer {
    set result [slew_fit [slew_rows 8e6 14e6 0.03 0.07]]
    expr {[relative [dict get $result slew_rise] 8e6 0.01]
        && [relative [dict get $result slew_fall] 14e6 0.01]
        && [relative [dict get $result slew_rise_coupling] 0.03 0.05]
        && [relative [dict get $result slew_fall_coupling] 0.07 0.05]}
}

check model_slew_fall_faster_or_slower {
    set result [slew_fit [slew_rows 14e6 8e6 0.07 0.03]]
    expr {[relative [dict get $result slew_rise] 14e6 0.01]
        && [relative [dict get $result slew_fall] 8e6 0.01]
        && [relative [dict get $result slew_rise_coupling] 0.07 0.05]
        && [relative [dict get $result slew_fall_coupling] 0.03 0.05]}
}

# Below its slew rate the follower is the integrator wu / s on IN_INT, which
# steps by 1 V through 0.1 ns: 1.5 - out = A exp(-wu t) + B exp(-t / tau).
check model_slew_response_linear {
    set wu [expr {2.0 * acos(-1) * 10e6}]
    set tau 0.1e-9
    set b [expr {$wu * $tau / ($wu * $tau - 1.0)}]
    set pad {{0 0.5} {1e-15 1.5} {1e-6 1.5}}
    set ok 1
    foreach time {5e-9 20e-9 50e-9} value [model_fit::slew_response $pad 0 \
            {5e-9 20e-9 50e-9} 0.5 1e12 0.0 $tau {10e6 1e9 1e9}] {
        set expected [expr {1.5 - (1.0 - $b) * exp(-$wu * $time) - $b * exp(-$time / $tau)}]
        set ok [expr {$ok && [near $value $expected 1e-3]}]
    }
    set ok
}

check_error model_slew_no_step {
    set rows {}
    foreach row [slew_rows 8e6 14e6 0.03 0.07] {
        lappend rows [list [lindex $row 0] [lindex $row 1] 0.5]
    }
    slew_fit $rows
}
check_error model_slew_inverted {
    set rows {}
    foreach row [slew_rows 8e6 14e6 0.03 0.07] {
        lassign $row time pad out
        lappend rows [list $time $pad [expr {3.0 - $out}]]
    }
    slew_fit $rows
}
check_error model_slew_garbled {
    slew_fit [lreplace [slew_rows 8e6 14e6 0.03 0.07] 1100 1100 {1.1e-6 2.5 nan}]
}
check_error model_slew_no_pad {
    set rows {}
    foreach row [slew_rows 8e6 14e6 0.03 0.07] {
        lappend rows [list [lindex $row 0] [lindex $row 2]]
    }
    slew_fit $rows
}
check_error model_slew_short_run {
    slew_fit [lrange [slew_rows 8e6 14e6 0.03 0.07] 0 5000]
}
check_error model_slew_bad_tau {
    model_fit::slew [slew_rows 8e6 14e6 0.03 0.07] 1e-6 6e-6 0.0 $::slew_loop
}
check_error model_slew_garbled_loop {
    model_fit::slew [slew_rows 8e6 14e6 0.03 0.07] 1e-6 6e-6 $::slew_tau {200e6 n/a 1e9}
}

# ---------------------------------------------------------------- loop
# 10.7 MHz integrator, pole 8 MHz, zero 11.3 MHz, 40 points a decade from 1 kHz
proc loop_rows {unity pole zero} {
    set rows {}
    for {set step 0} {$step <= 240} {incr step} {
        set frequency [expr {1e3 * pow(10.0, $step / 40.0)}]
        lappend rows [concat $frequency [model_fit::loop_gain $frequency $unity $pole $zero]]
    }
    return $rows
}

check model_loop_gain_integrator {
    lassign [model_fit::loop_gain 1e6 1e7 1e20 1e20] real imaginary
    expr {[near $real 0.0 1e-9] && [near $imaginary -10.0 1e-9]}
}

check model_loop_known_answer {
    set result [model_fit::loop [loop_rows 10.7e6 8e6 11.3e6] 9.5e6]
    expr {[relative [dict get $result loop_unity_hz] 10.7e6 1e-5]
        && [relative [dict get $result loop_pole_hz] 8e6 1e-4]
        && [relative [dict get $result loop_zero_hz] 11.3e6 1e-4]}
}

check model_loop_pole_above_zero {
    set result [model_fit::loop [loop_rows 9e6 40e6 20e6] 9.5e6]
    expr {[relative [dict get $result loop_unity_hz] 9e6 1e-5]
        && [relative [dict get $result loop_pole_hz] 40e6 1e-4]
        && [relative [dict get $result loop_zero_hz] 20e6 1e-4]}
}

check_error model_loop_no_window {
    model_fit::loop [lrange [loop_rows 10.7e6 8e6 11.3e6] 0 100] 9.5e6
}
check_error model_loop_garbled {
    model_fit::loop [lreplace [loop_rows 10.7e6 8e6 11.3e6] 200 200 {5e6 nan 1}] 9.5e6
}
check_error model_loop_negative_crossing {
    model_fit::loop [loop_rows 10.7e6 8e6 11.3e6] -9.5e6
}

# T = wu / s closes to a pole at wu, whose delay is wu / (wu^2 + w^2)
check model_loop_delay_known_answer {
    set w [expr {2.0 * acos(-1) * 1e4}]
    set unity [expr {2.0 * acos(-1) * 10e6}]
    set expected [expr {$unity / ($unity * $unity + $w * $w)}]
    expr {[relative [model_fit::closed_loop_delay [loop_rows 10e6 1e20 1e20] 1e4] $expected 1e-5]
        && [relative [model_fit::loop_delay {loop_unity_hz 10e6 loop_pole_hz 1e20
            loop_zero_hz 1e20} 1e4] $expected 1e-5]}
}

check model_loop_delay_between_rows {
    set rows [loop_rows 20e6 30e6 1e9]
    relative [model_fit::closed_loop_delay $rows 1.2e4]         [model_fit::loop_delay {loop_unity_hz 20e6 loop_pole_hz 30e6 loop_zero_hz 1e9} 1.2e4] 1e-4
}

check_error model_loop_delay_outside {
    model_fit::closed_loop_delay [loop_rows 10e6 1e20 1e20] 10.0
}
check_error model_loop_delay_garbled {
    model_fit::closed_loop_delay {{9e3 1 -1000} {1e4 {} -900} {1.1e4 1 -800}} 1e4
}

# ---------------------------------------------------------------- supply sense
# the lag from 0 to 5 V after 1 us, 5.5 us, on a 20 ns grid
proc lag_rows {tau length} {
    set rows {}
    for {set step 0} {$step <= $length / 20e-9} {incr step} {
        set time [expr {$step * 20e-9}]
        set value [expr {$time < 1e-6 ? 0.0 : 5.0 * (1.0 - exp(-($time - 1e-6) / $tau))}]
        lappend rows [list $time $value]
    }
    return $rows
}

check model_lag_known_answer {
    relative [model_fit::lag_time_constant [lag_rows 5.5e-6 60e-6] 1e-6] 5.5e-6 2e-3
}
check model_lag_slower {
    relative [model_fit::lag_time_constant [lag_rows 11e-6 120e-6] 1e-6] 11e-6 2e-3
}
check_error model_lag_short_run {
    model_fit::lag_time_constant [lag_rows 5.5e-6 20e-6] 1e-6
}
check_error model_lag_garbled {
    model_fit::lag_time_constant [lreplace [lag_rows 5.5e-6 60e-6] 100 100 {2e-6 -}] 1e-6
}

# an inverse that falls through half the supply at 0.7 of it
proc switch_rows {supply fraction} {
    set rows {}
    for {set step 0} {$step <= 1000} {incr step} {
        set settled [expr {$supply * $step / 1000.0}]
        set inverse [expr {0.5 * $supply * (1.0 - tanh(($settled - $fraction * $supply) / 0.05))}]
        lappend rows [list $settled $inverse]
    }
    return $rows
}

check model_switch_known_answer {
    expr {[near [model_fit::switch_fraction [switch_rows 5.0 0.7] 5.0] 0.7 1e-6]
        && [near [model_fit::switch_fraction [switch_rows 4.5 0.75] 4.5] 0.75 1e-6]}
}
check_error model_switch_never {
    model_fit::switch_fraction [switch_rows 5.0 1.5] 5.0
}
check_error model_switch_starts_low {
    set rows {}
    foreach row [switch_rows 5.0 0.7] {
        lappend rows [list [lindex $row 0] [expr {5.0 - [lindex $row 1]}]]
    }
    model_fit::switch_fraction $rows 5.0
}
check_error model_switch_garbled {
    model_fit::switch_fraction [lreplace [switch_rows 5.0 0.7] 10 10 {0.05}] 5.0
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
