# ----------------------------------------------------------------------------
# snapback.tcl    trigger, holding and on-voltage of a forced-current sweep
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval snapback {
    variable drop_fraction 0.2
    variable on_current    1.2
    variable load_ohm      1e4
    variable supply_v      5.5
}

# ---------------------------------------------------------------- input
# Reads a wrdata table with a header (time, v(...), i(...)) and returns
# {time voltage current} rows.
proc snapback::read_sweep {path} {
    lassign [read_wrdata $path] header lines
    set header [string tolower $header]
    set time_column    [lsearch -exact $header time]
    set voltage_column [lsearch -glob $header v(*)]
    set current_column [lsearch -glob $header i(*)]
    if {$time_column < 0 || $voltage_column < 0 || $current_column < 0} {
        error "sweep file $path lacks a time, v() or i() column: $header"
    }

    set rows {}
    foreach line $lines {
        set row {}
        foreach column [list $time_column $voltage_column $current_column] {
            lappend row [expr {double([lindex $line $column])}]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------- plateaus
# The last row of every run of equal currents is a settled point. Rows on the
# ramps between plateaus stand alone and are skipped.
proc snapback::settled_points {rows} {
    set points {}
    set count [llength $rows]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $rows $index] time voltage current
        set level $current
        set last $index
        while {$last + 1 < $count} {
            set next [lindex $rows [expr {$last + 1}] 2]
            if {abs($next - $level) > 1e-6 * abs($level)} {
                break
            }
            incr last
        }
        if {$last > $index} {
            lappend points [list $level [lindex $rows $last 1]]
        }
        set index $last
    }

    if {[llength $points] < 3} {
        error "only [llength $points] settled points in the sweep"
    }
    set previous -inf
    foreach point $points {
        if {[lindex $point 0] <= $previous} {
            error "plateau currents do not rise: [lindex $point 0] A after $previous A"
        }
        set previous [lindex $point 0]
    }
    return $points
}

# ---------------------------------------------------------------- figures
# points are {current voltage} pairs in rising current.
proc snapback::figures {points} {
    variable drop_fraction
    variable on_current
    variable load_ohm
    variable supply_v

    # snapback is the first fall of more than drop_fraction below the peak so far
    set peak -inf
    set snap -1
    set index 0
    foreach point $points {
        set voltage [lindex $point 1]
        if {$index > 0 && $voltage < (1.0 - $drop_fraction) * $peak} {
            set snap $index
            break
        }
        if {$voltage > $peak} {
            set peak $voltage
        }
        incr index
    }
    if {$snap < 0} {
        error "no snapback in the sweep (peak $peak V)"
    }

    # least on-voltage and load line past the trigger
    set on_points [lrange $points $snap end]
    set holding_v inf
    set loadline_v inf
    set latch_free_ohm 0.0
    foreach point $on_points {
        lassign $point current voltage
        if {$voltage < $holding_v} {
            set holding_v  $voltage
            set holding_ma [expr {1e3 * $current}]
        }
        set line [expr {$voltage + $load_ohm * $current}]
        if {$line < $loadline_v} {
            set loadline_v $line
        }

        # A source of supply_v behind less than this holds the on-state point.
        set ohm [expr {($supply_v - $voltage) / $current}]
        if {$ohm > $latch_free_ohm} {
            set latch_free_ohm $ohm
        }
    }

    # on-voltage at on_current, linear between neighbours
    set on_v {}
    foreach low [lrange $on_points 0 end-1] high [lrange $on_points 1 end] {
        lassign $low  current_low  voltage_low
        lassign $high current_high voltage_high
        if {$current_low <= $on_current && $on_current <= $current_high} {
            set on_v [expr {$voltage_low + ($voltage_high - $voltage_low)
                * ($on_current - $current_low) / ($current_high - $current_low)}]
            break
        }
    }
    if {$on_v eq {}} {
        error "the on-state sweep does not reach $on_current A"
    }

    return [dict create trigger_v $peak holding_v $holding_v \
        holding_ma $holding_ma on_v $on_v loadline_v $loadline_v \
        latch_free_kohm [expr {1e-3 * $latch_free_ohm}]]
}

# ---------------------------------------------------------------- script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh snapback.tcl SWEEP_FILE"
        exit 2
    }
    set path [lindex $::argv 0]
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    if {[catch {
        set result [snapback::figures [snapback::settled_points [snapback::read_sweep $path]]]
    } message]} {
        puts stderr "snapback: $message"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.4f" $name $value]
    }
}
