# ----------------------------------------------------------------------------
# test_model_compare.tcl    model against transistors on shared stimuli
# ----------------------------------------------------------------------------

source [file join $root benches lib model_compare.tcl]

proc compare_table {name header rows} {
    set lines [list $header]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    write_file [file join $::scratch compare_$name.txt] "[join $lines \n]\n"
}

# ---------------------------------------------------------------- largest difference
# The worst point is a corner of the one curve and not of the other, each way.
check compare_corner_of_model {
    near [model_compare::largest_difference {{0 0} {1 1} {2 0}} {{0 0} {2 0}} 0 2] 1.0 1e-12
}
check compare_corner_of_transistors {
    near [model_compare::largest_difference {{0 0} {2 0}} {{0 0} {1 -3} {2 0}} 0 2] 3.0 1e-12
}
check compare_read_between_points {
    near [model_compare::largest_difference {{0 0} {4 4}} {{0 0} {1 1} {3 1} {4 4}} 0 4] 2.0 1e-12
}
check compare_jump {
    near [model_compare::largest_difference {{0 0} {1 0} {1 5} {2 5}} {{0 0} {2 0}} 0 2] 5.0 1e-12
}
check compare_window {
    near [model_compare::largest_difference {{0 9} {1 0} {2 0.5} {3 0} {4 -9}} {{0 0} {4 0}} 1 3] 0.5 1e-12
}
check compare_window_between_points {
    near [model_compare::largest_difference {{0 0} {4 4}} {{0 0} {4 0}} 1 3] 3.0 1e-12
}
check_error compare_model_short {
    model_compare::largest_difference {{0 0} {2 0}} {{0 0} {4 0}} 1 3
}
check_error compare_transistors_late {
    model_compare::largest_difference {{0 0} {4 0}} {{1.5 0} {4 0}} 1 3
}
check_error compare_empty_window {
    model_compare::largest_difference {{0 0} {4 0}} {{0 0} {4 0}} 3 3
}

# ---------------------------------------------------------------- relative
check compare_relative_known_answer {
    near [model_compare::largest_relative {{0 2.04} {2 4.08}} {{0 2} {2 4}} 0 2 1] 0.02 1e-12
}
check compare_relative_sign {
    near [model_compare::largest_relative {{0 -2} {2 -4}} {{0 2} {2 4}} 0 2 1] 2.0 1e-12
}
check compare_relative_floor {
    near [model_compare::largest_relative {{0 0.1} {1 0.1} {2 3.3} {3 4.4}} \
        {{0 0.01} {1 0.01} {2 3} {3 4}} 0 3 1] 0.1 1e-12
}
check compare_relative_below_floor {
    near [model_compare::largest_relative {{0 -0.1} {1 -0.1} {2 -3.03} {3 -4.04}} \
        {{0 -0.01} {1 -0.01} {2 -3} {3 -4}} 0 3 1] 0.01 1e-12
}
check_error compare_relative_nothing_above_floor {
    model_compare::largest_relative {{0 0.1} {2 0.1}} {{0 0.01} {2 0.01}} 0 2 1
}
check_error compare_relative_no_floor {
    model_compare::largest_relative {{0 2} {2 4}} {{0 2} {2 4}} 0 2 0
}

# ---------------------------------------------------------------- tables
check_error compare_missing_file {
    model_compare::curve [file join $::scratch compare_none.txt] out
}
check_error compare_missing_column {
    model_compare::curve [compare_table no_column "time v(src)" {{0 1} {1 1}}] v(out)
}
check_error compare_garbled {
    model_compare::curve [compare_table garbled "time out" {{0 1} {1 x} {2 1}}] out
}
check_error compare_ragged {
    model_compare::curve [compare_table ragged "time out" {{0 1} {1} {2 1}}] out
}
check_error compare_one_row {
    model_compare::curve [compare_table one_row "time out" {{0 1}}] out
}
check_error compare_back_in_time {
    model_compare::curve [compare_table back "time out" {{0 1} {2 1} {1 1}}] out
}

# ---------------------------------------------------------------- sine
# out of the transistors is the source; the model is 0.05 mV off at 120 us
# and 5 mV off before the periods start.
proc sine_tables {stop bump} {
    set transistors {}
    set model {}
    for {set step 0} {$step / 1e6 <= $stop} {incr step} {
        set time [expr {$step / 1e6}]
        set value [expr {1.5 + 1.2 * cos(2 * acos(-1) * 1e4 * $time)}]
        lappend transistors [list $time $value $value]
        set offset [expr {$time < 40e-6 ? 5e-3 : ($step == 120 ? $bump : 0.0)}]
        lappend model [list $time [expr {$value + $offset}] 0]
    }
    list [compare_table sine_model "time out pad_i" $model] \
        [compare_table sine_transistors "time v(src) v(out)" $transistors]
}

check compare_sine_known_answer {
    near [model_compare::sine_error_mv {*}[sine_tables 250e-6 0.05e-3]] 0.05 1e-9
}
check compare_sine_negative {
    near [model_compare::sine_error_mv {*}[sine_tables 250e-6 -0.08e-3]] 0.08 1e-9
}
check_error compare_sine_short {
    model_compare::sine_error_mv {*}[sine_tables 200e-6 0.05e-3]
}
check_error compare_sine_swapped {
    lassign [sine_tables 250e-6 0.05e-3] model transistors
    model_compare::sine_error_mv $transistors $model
}

# ---------------------------------------------------------------- step
# Errors of the model at the middle of each window: rise slewing and
# settled, then fall slewing and settled, in volts.
proc step_tables {errors} {
    lassign $errors rise rise_settled fall fall_settled
    set times  {0 50e-6 50.5e-6 51e-6 55e-6 60.001e-6 60.5e-6 61.001e-6 65e-6 70.002e-6}
    set values [list 0 0 $rise 0 $rise_settled 0 $fall 0 $fall_settled 0]
    set model {}
    set transistors {}
    foreach time $times value $values {
        lappend model [list $time [expr {1.0 + $value}] 0]
        lappend transistors [list $time 1.0 1.0]
    }
    list [compare_table step_model "time out pad_i" $model] \
        [compare_table step_transistors "time v(src) v(out)" $transistors]
}

check compare_step_slew_fall_worst {
    near [model_compare::step_slew_error_mv {*}[step_tables {3e-3 0.2e-3 -7e-3 0.6e-3}]] 7.0 1e-9
}
check compare_step_slew_rise_worst {
    near [model_compare::step_slew_error_mv {*}[step_tables {7e-3 0.2e-3 3e-3 -0.6e-3}]] 7.0 1e-9
}
check compare_step_settled_fall_worst {
    near [model_compare::step_settled_error_mv {*}[step_tables {3e-3 0.2e-3 7e-3 -0.6e-3}]] 0.6 1e-9
}
check compare_step_settled_rise_worst {
    near [model_compare::step_settled_error_mv {*}[step_tables {3e-3 -0.6e-3 7e-3 0.2e-3}]] 0.6 1e-9
}
check_error compare_step_ends_early {
    lassign [step_tables {3e-3 0.2e-3 7e-3 0.6e-3}] model transistors
    set rows [lrange [lindex [read_wrdata $transistors] 1] 0 end-1]
    model_compare::step_settled_error_mv $model \
        [compare_table step_early "time v(src) v(out)" $rows]
}

# ---------------------------------------------------------------- beyond the rails
# Out is 4 mV off above VDD, 9 mV off below VSS and 50 mV off between the
# ramps. The pad current is off by the given factors above and below, and
# by 3 times where it stays under the 1 uA floor.
proc beyond_tables {above_factor below_factor} {
    set points {
        {0        1e-12   0      0}
        {5e-3     1e-12   4e-3   0}
        {7.5e-3   20e-6   0      0}
        {10.05e-3 40e-6   0      0}
        {10.1e-3  1e-12   50e-3  0}
        {10.2e-3  -1e-12  0      0}
        {15e-3    -1e-12  9e-3   1}
        {17e-3    -20e-6  0      1}
        {20.2e-3  -40e-6  0      1}
    }
    set model {}
    set transistors {}
    foreach point $points {
        lassign $point time current out_error below
        set factor [expr {$below ? $below_factor : $above_factor}]
        if {abs($current) < 1e-6} {
            set factor 3.0
        }
        lappend model [list $time [expr {1.0 + $out_error}] [expr {$factor * $current}]]
        lappend transistors [list $time 1.0 1.0 $current]
    }
    list [compare_table beyond_model "time out pad_i" $model] \
        [compare_table beyond_transistors "time v(src) v(out) pad_i" $transistors]
}

check compare_above_out {
    near [model_compare::above_out_error_mv {*}[beyond_tables 1.01 1.03]] 4.0 1e-9
}
check compare_below_out {
    near [model_compare::below_out_error_mv {*}[beyond_tables 1.01 1.03]] 9.0 1e-9
}
check compare_above_current {
    near [model_compare::above_current_error_pct {*}[beyond_tables 1.01 1.03]] 1.0 1e-9
}
check compare_below_current {
    near [model_compare::below_current_error_pct {*}[beyond_tables 1.01 1.03]] 3.0 1e-9
}
check compare_above_current_low {
    near [model_compare::above_current_error_pct {*}[beyond_tables 0.95 1.03]] 5.0 1e-9
}
check compare_current_sign {
    near [model_compare::below_current_error_pct {*}[beyond_tables 1.01 -1.0]] 200.0 1e-9
}
check_error compare_current_missing_column {
    lassign [beyond_tables 1.01 1.03] model transistors
    model_compare::above_current_error_pct $model \
        [compare_table beyond_no_current "time v(src) v(out)" \
            [lmap row [lindex [read_wrdata $transistors] 1] {lrange $row 0 2}]]
}
check_error compare_below_model_short {
    lassign [beyond_tables 1.01 1.03] model transistors
    set rows [lrange [lindex [read_wrdata $model] 1] 0 end-1]
    model_compare::below_current_error_pct \
        [compare_table beyond_short "time out pad_i" $rows] $transistors
}
