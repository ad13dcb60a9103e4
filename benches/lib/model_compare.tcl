# ----------------------------------------------------------------------------
# model_compare.tcl    model against transistors on shared stimuli
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

# ---------------------------------------------------------------- bench timing
# Seconds, as in benches/model_{sine,step,beyond}.spice and benches/model_compare.sv.
namespace eval model_compare {
    variable sine_window     {50e-6 250e-6}
    variable step_edges      {50e-6 60.001e-6}
    variable step_end        70.002e-6
    variable slew_time       1e-6
    variable above_window    {50e-6 10.05e-3}
    variable below_window    {10.2e-3 20.2e-3}
    variable current_floor_a 1e-6
}

# ---------------------------------------------------------------- waveforms
# {time value} points of one column of a table with a time column, in rising
# time. Equal times are kept, as the two sides of a jump.
proc model_compare::curve {path column} {
    lassign [read_wrdata $path] header rows
    set time_index [lsearch -exact $header time]
    set index [lsearch -exact $header $column]
    if {$time_index < 0 || $index < 0} {
        error "$path has no columns time and $column (it has $header)"
    }
    set points {}
    set last -inf
    foreach row $rows {
        set time [lindex $row $time_index]
        if {$time < $last} {
            error "$path goes back in time at $time s"
        }
        set last $time
        lappend points [list $time [lindex $row $index]]
    }
    if {[llength $points] < 2} {
        error "$path holds [llength $points] point"
    }
    return $points
}

proc model_compare::covers {points from to what} {
    if {!($from < $to)} {
        error "empty window $from to $to s"
    }
    if {[lindex $points 0 0] > $from || [lindex $points end 0] < $to} {
        error "$what: points from [lindex $points 0 0] to [lindex $points end 0] s do not cover $from to $to s"
    }
}

# Values of a curve at each of the sorted times, each a list: the point read
# linearly between its neighbours, or every point at exactly that time.
proc model_compare::sample {points times} {
    set result {}
    set last [expr {[llength $points] - 1}]
    set before -1
    foreach time $times {
        while {$before < $last && [lindex $points [expr {$before + 1}] 0] < $time} {
            incr before
        }
        set values {}
        for {set next [expr {$before + 1}]} {$next <= $last && [lindex $points $next 0] == $time} {incr next} {
            lappend values [lindex $points $next 1]
        }
        if {$values eq {}} {
            lassign [lindex $points $before] t0 y0
            lassign [lindex $points [expr {$before + 1}]] t1 y1
            lappend values [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend result $values
    }
    return $result
}

# Both curves are straight between their points, so their difference is too,
# and its extremes lie at the points of one or the other. Every such time in
# the window is visited, with the window's ends.
proc model_compare::times {model transistors from to} {
    covers $model $from $to "the model"
    covers $transistors $from $to "the transistors"
    set times [list $from $to]
    foreach points [list $model $transistors] {
        foreach point $points {
            set time [lindex $point 0]
            if {$time > $from && $time < $to} {
                lappend times $time
            }
        }
    }
    return [lsort -real -unique $times]
}

# ---------------------------------------------------------------- differences
# Largest |model - transistors| over from..to.
proc model_compare::largest_difference {model transistors from to} {
    set times [times $model $transistors $from $to]
    set largest -1.0
    foreach model_values [sample $model $times] transistor_values [sample $transistors $times] {
        foreach a $model_values {
            foreach b $transistor_values {
                set largest [expr {max($largest, abs($a - $b))}]
            }
        }
    }
    return $largest
}

# Largest |model - transistors| / |transistors| over from..to, where the
# transistors' value exceeds floor in size. Fewer than two such times is an
# error, since nothing was then compared.
proc model_compare::largest_relative {model transistors from to floor} {
    if {!($floor > 0)} {
        error "floor $floor is not above zero"
    }
    set times [times $model $transistors $from $to]
    set largest -1.0
    set count 0
    foreach model_values [sample $model $times] transistor_values [sample $transistors $times] {
        set counted 0
        foreach b $transistor_values {
            if {abs($b) <= $floor} {
                continue
            }
            set counted 1
            foreach a $model_values {
                set largest [expr {max($largest, abs($a - $b) / abs($b))}]
            }
        }
        incr count $counted
    }
    if {$count < 2} {
        error "the transistors exceed $floor at $count times in $from to $to s"
    }
    return $largest
}

# ---------------------------------------------------------------- figures
# The model's table has columns time, out and pad_i; the transistors' wrdata
# table has v(out), and pad_i on the slow ramps.
proc model_compare::sine_error_mv {model_path transistor_path} {
    variable sine_window
    expr {1e3 * [largest_difference [curve $model_path out] \
        [curve $transistor_path v(out)] {*}$sine_window]}
}

# Windows of the step bench: the first slew_time after each edge while
# slewing, then to the next edge or the end of the run once settled.
proc model_compare::step_windows {part} {
    variable step_edges
    variable step_end
    variable slew_time
    set windows {}
    foreach edge $step_edges next [concat [lrange $step_edges 1 end] $step_end] {
        if {$part eq "slew"} {
            lappend windows [list $edge [expr {$edge + $slew_time}]]
        } else {
            lappend windows [list [expr {$edge + $slew_time}] $next]
        }
    }
    return $windows
}

proc model_compare::step_error_mv {model_path transistor_path part} {
    set model [curve $model_path out]
    set transistors [curve $transistor_path v(out)]
    set largest -1.0
    foreach window [step_windows $part] {
        set largest [expr {max($largest, [largest_difference $model $transistors {*}$window])}]
    }
    expr {1e3 * $largest}
}

proc model_compare::step_slew_error_mv {model_path transistor_path} {
    step_error_mv $model_path $transistor_path slew
}

proc model_compare::step_settled_error_mv {model_path transistor_path} {
    step_error_mv $model_path $transistor_path settled
}

proc model_compare::above_out_error_mv {model_path transistor_path} {
    variable above_window
    expr {1e3 * [largest_difference [curve $model_path out] \
        [curve $transistor_path v(out)] {*}$above_window]}
}

proc model_compare::below_out_error_mv {model_path transistor_path} {
    variable below_window
    expr {1e3 * [largest_difference [curve $model_path out] \
        [curve $transistor_path v(out)] {*}$below_window]}
}

proc model_compare::above_current_error_pct {model_path transistor_path} {
    variable above_window
    variable current_floor_a
    expr {100.0 * [largest_relative [curve $model_path pad_i] \
        [curve $transistor_path pad_i] {*}$above_window $current_floor_a]}
}

proc model_compare::below_current_error_pct {model_path transistor_path} {
    variable below_window
    variable current_floor_a
    expr {100.0 * [largest_relative [curve $model_path pad_i] \
        [curve $transistor_path pad_i] {*}$below_window $current_floor_a]}
}
