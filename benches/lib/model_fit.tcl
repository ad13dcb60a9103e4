# ----------------------------------------------------------------------------
# model_fit.tcl    model parameters from the block benches
# ----------------------------------------------------------------------------

namespace eval model_fit {
    variable boltzmann_ev 8.617333e-5
    variable kelvin       273.15
    variable pi           [expr {acos(-1)}]
}

proc model_fit::finite {value what} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]
            || abs($value) > 1e300} {
        error "$what is '$value', not a finite number"
    }
    return $value
}

# ---------------------------------------------------------------- straight line
# Least-squares line through {x y} points; returns {intercept slope}.
proc model_fit::line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "a line needs two points, got $count"
    }
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        finite $x "x"
        finite $y "y"
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "a line needs two distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# ---------------------------------------------------------------- transfer
# rows are {pad out} from 0 V to the supply. The offset is taken at
# offset_at on the line fitted over the input range. The top of the common-mode
# range is the first pad voltage above it where the output leaves that line by
# more than departure.
proc model_fit::transfer {rows supply {low 0.3} {high 2.7} {offset_at 1.5} {departure 0.01}} {
    set inside {}
    set out_min inf
    foreach row $rows {
        lassign $row pad out
        finite $pad "pad voltage"
        finite $out "output"
        if {$pad >= $low - 1e-9 && $pad <= $high + 1e-9} {
            lappend inside [list $pad $out]
        }
        set out_min [expr {min($out_min, $out)}]
    }
    if {[llength $inside] < 10} {
        error "the sweep holds [llength $inside] points inside $low to $high V"
    }
    set first [lindex $rows 0 0]
    set last  [lindex $rows end 0]
    if {$first > 0.05 || $last < $supply - 0.05} {
        error "the sweep runs from $first to $last V, not over the supply"
    }
    lassign [line $inside] intercept gain

    set top $last
    foreach row $rows {
        lassign $row pad out
        if {$pad > $high && abs($out - $intercept - $gain * $pad) > $departure} {
            set top $pad
            break
        }
    }
    set at_out [expr {$intercept + $gain * $offset_at}]
    return [dict create offset_v [expr {$at_out - $offset_at}] gain $gain \
        out_low_v $out_min common_mode_drop_v [expr {$supply - $top}]]
}

# ---------------------------------------------------------------- input network
# One AC point: the source current (ngspice counts it into the source's +
# node, so the pad draws its negative) and v(in_int), for 1 V at the pad, with
# R_ser from DC. 1 / H - 1 = jw R_ser c_int gives c_int, and the rest of the
# pad's capacitance, Re(Y / jw) - c_int Re(H), is c_pad.
proc model_fit::network {frequency current_re current_im int_re int_im r_series} {
    variable pi
    foreach value [list $frequency $current_re $current_im $int_re $int_im $r_series] {
        finite $value "a network term"
    }
    if {$frequency <= 0 || $r_series <= 0} {
        error "frequency $frequency Hz and R_ser $r_series ohm must be positive"
    }
    set w [expr {2.0 * $pi * $frequency}]
    set norm [expr {$int_re * $int_re + $int_im * $int_im}]
    if {$norm == 0.0} {
        error "IN_INT carries no signal"
    }
    set c_int [expr {-$int_im / $norm / ($w * $r_series)}]
    set c_pad [expr {-$current_im / $w - $c_int * $int_re}]
    if {$c_int <= 0 || $c_pad <= 0} {
        error "network gives c_pad $c_pad F and c_int $c_int F"
    }
    return [dict create c_pad_f $c_pad c_int_f $c_int]
}

# ---------------------------------------------------------------- leakage
# curves is a dict of temperature (C) to {pad current} rows, with -40, 85 and
# 125 present. Each is fitted with a line over the supply less 0.2 V at each
# end, where the junction terms of the clamps take over. The -40 C line is the
# floor, the 125 C line less the floor is the hot part, and the activation
# energy comes from the hot part at 85 C against 125 C.
proc model_fit::leakage {curves supply} {
    variable boltzmann_ev
    variable kelvin
    foreach temperature {-40 85 125} {
        if {![dict exists $curves $temperature]} {
            error "no leakage curve at $temperature C"
        }
        set inside {}
        foreach row [dict get $curves $temperature] {
            lassign $row pad current
            finite $current "leakage current"
            if {$pad >= 0.2 && $pad <= $supply - 0.2} {
                lappend inside [list $pad $current]
            }
        }
        if {[llength $inside] < 10} {
            error "the $temperature C curve holds [llength $inside] points inside the supply"
        }
        set fit($temperature) [line $inside]
    }
    lassign $fit(-40) floor_a floor_s
    lassign $fit(125) hot_a hot_s
    set hot_a [expr {$hot_a - $floor_a}]
    set hot_s [expr {$hot_s - $floor_s}]
    lassign $fit(85) warm_a warm_s
    set warm_a [expr {$warm_a - $floor_a}]
    set warm_s [expr {$warm_s - $floor_s}]

    # the warm part against the hot one over the supply, by least squares
    set product 0.0
    set square  0.0
    for {set step 0} {$step <= 10} {incr step} {
        set pad [expr {$supply * $step / 10.0}]
        set hot  [expr {$hot_a + $hot_s * $pad}]
        set warm [expr {$warm_a + $warm_s * $pad}]
        set product [expr {$product + $hot * $warm}]
        set square  [expr {$square + $hot * $hot}]
    }
    if {$square == 0.0} {
        error "no thermally activated leakage at 125 C"
    }
    set ratio [expr {$product / $square}]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "leakage at 85 C is [format %.3g $ratio] of that at 125 C"
    }
    set activation [expr {-$boltzmann_ev * log($ratio)
        / (1.0 / (85.0 + $kelvin) - 1.0 / (125.0 + $kelvin))}]
    return [dict create leak_floor_a $floor_a leak_floor_s $floor_s \
        leak_hot_a $hot_a leak_hot_s $hot_s leak_activation_ev $activation]
}

# ---------------------------------------------------------------- diode
# points are {current voltage} pairs in rising current: two low ones on the
# exponential, and a third high one that shows the series resistance, which
# is zero without it.
proc model_fit::diode {points temperature} {
    variable boltzmann_ev
    variable kelvin
    if {[llength $points] != 2 && [llength $points] != 3} {
        error "a diode needs two or three points, got [llength $points]"
    }
    set last_current 0.0
    set last_voltage -inf
    foreach point $points {
        lassign $point current voltage
        finite $current "a diode current"
        finite $voltage "a diode voltage"
        if {$current <= $last_current} {
            error "diode currents do not rise at $current A"
        }
        if {$voltage <= $last_voltage} {
            error "diode voltage does not rise at $voltage V"
        }
        set last_current $current
        set last_voltage $voltage
    }
    lassign [lindex $points 0] i1 v1
    lassign [lindex $points 1] i2 v2
    set thermal [expr {$boltzmann_ev * ($temperature + $kelvin)}]

    # The low points are corrected for the drop across rs, which the high
    # point gives; five rounds settle it to far below a microvolt.
    set rs 0.0
    for {set round 0} {$round < 5} {incr round} {
        set n [expr {(($v2 - $i2 * $rs) - ($v1 - $i1 * $rs)) / ($thermal * log($i2 / $i1))}]
        if {$n < 0.5 || $n > 4.0} {
            error "emission coefficient $n is outside 0.5 to 4"
        }
        set is [expr {$i1 / (exp(($v1 - $i1 * $rs) / ($n * $thermal)) - 1.0)}]
        if {[llength $points] == 2} {
            break
        }
        lassign [lindex $points 2] i3 v3
        set rs [expr {max(0.0, ($v3 - $n * $thermal * log($i3 / $is + 1.0)) / $i3)}]
    }
    return [dict create is_a $is n $n rs_ohm $rs]
}

# ---------------------------------------------------------------- SCR
# From the snapback figures: the on-state line through the holding point and
# the on-voltage at on_current.
proc model_fit::scr {figures {on_current 1.2}} {
    foreach name {trigger_v holding_v holding_ma on_v} {
        if {![dict exists $figures $name]} {
            error "snapback figures lack $name"
        }
    }
    set holding_a [expr {1e-3 * [dict get $figures holding_ma]}]
    set on_ohm [expr {([dict get $figures on_v] - [dict get $figures holding_v])
        / ($on_current - $holding_a)}]
    if {$on_ohm <= 0} {
        error "on-state resistance $on_ohm ohm is not positive"
    }
    return [dict create trigger_v [dict get $figures trigger_v] \
        holding_v [dict get $figures holding_v] holding_a $holding_a on_ohm $on_ohm]
}

# ---------------------------------------------------------------- agreement
# Largest |a - b| over from..to, with b read linearly between its own times at
# every time of a. Both are {time value} rows in rising time, and b must cover
# the window.
proc model_fit::largest_difference {a b from to} {
    if {[llength $b] < 2} {
        error "the second waveform has [llength $b] points"
    }
    set last -inf
    foreach row $b {
        lassign $row time value
        finite $time "a time"
        finite $value "a value"
        if {$time < $last} {
            error "the second waveform goes back in time at $time s"
        }
        set last $time
    }
    if {[lindex $b 0 0] > $from || [lindex $b end 0] < $to} {
        error "the second waveform runs from [lindex $b 0 0] to [lindex $b end 0] s, not over $from to $to s"
    }

    set largest -1.0
    set index 0
    set count 0
    set last -inf
    foreach row $a {
        lassign $row time value
        finite $time "a time"
        finite $value "a value"
        if {$time < $last} {
            error "the first waveform goes back in time at $time s"
        }
        set last $time
        if {$time < $from || $time > $to} {
            continue
        }
        while {[lindex $b [expr {$index + 1}] 0] < $time} {
            incr index
        }
        lassign [lindex $b $index] t0 y0
        lassign [lindex $b [expr {$index + 1}]] t1 y1
        if {$t1 > $t0} {
            set y [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
        } else {
            set y $y1
        }
        set largest [expr {max($largest, abs($value - $y))}]
        incr count
    }
    if {$count < 2} {
        error "the first waveform has $count points in $from to $to s"
    }
    return $largest
}
