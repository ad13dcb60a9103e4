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

# ---------------------------------------------------------------- linear system
# Gaussian elimination with partial pivoting; matrix is a list of rows.
proc model_fit::solve {matrix vector} {
    set size [llength $vector]
    if {$size == 0 || [llength $matrix] != $size} {
        error "a system of [llength $matrix] rows and $size right-hand values"
    }
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "matrix row '$row' is not $size long"
        }
        set extended {}
        foreach entry [concat $row [list $value]] {
            lappend extended [expr {double([finite $entry "a matrix entry"])}]
        }
        lappend rows $extended
    }

    # elimination
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set largest 0.0
        for {set index $column} {$index < $size} {incr index} {
            set magnitude [expr {abs([lindex $rows $index $column])}]
            if {$magnitude > $largest} {
                set largest $magnitude
                set pivot $index
            }
        }
        if {$largest == 0.0} {
            error "singular system of $size equations"
        }
        set head [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $head
        for {set index [expr {$column + 1}]} {$index < $size} {incr index} {
            set row [lindex $rows $index]
            set factor [expr {[lindex $row $column] / [lindex $head $column]}]
            set reduced {}
            foreach a $row b $head {
                lappend reduced [expr {$a - $factor * $b}]
            }
            lset rows $index $reduced
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        set row [lindex $rows $index]
        set sum [lindex $row $size]
        for {set column [expr {$index + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $row $column] * [lindex $solution $column]}]
        }
        lset solution $index [expr {$sum / [lindex $row $index]}]
    }
    return $solution
}

# ---------------------------------------------------------------- least squares
proc model_fit::sum_squares {errors} {
    if {[llength $errors] == 0} {
        error "no residuals"
    }
    set sum 0.0
    foreach value $errors {
        finite $value "a residual"
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc model_fit::bounded {parameters lower upper} {
    set result {}
    foreach value $parameters low $lower high $upper {
        lappend result [expr {min(max($value, $low), $high)}]
    }
    return $result
}

# Levenberg-Marquardt on the residuals that {*}$residuals PARAMETERS returns,
# each parameter held within lower and upper (empty lists for none). The
# Jacobian is taken by forward differences, each step 1e-7 of its parameter
# and never below 1e-7.
proc model_fit::least_squares {residuals start {lower {}} {upper {}} {rounds 300}} {
    set count [llength $start]
    if {$count == 0} {
        error "nothing to fit"
    }
    if {$lower eq {}} {
        set lower [lrepeat $count -inf]
    }
    if {$upper eq {}} {
        set upper [lrepeat $count inf]
    }
    if {[llength $lower] != $count || [llength $upper] != $count} {
        error "bounds for [llength $lower] and [llength $upper] of $count parameters"
    }
    foreach value $start {
        finite $value "a start value"
    }
    set parameters [bounded $start $lower $upper]
    set errors [{*}$residuals $parameters]
    set cost [sum_squares $errors]
    set damping 1e-3

    for {set round 0} {$round < $rounds} {incr round} {
        # Jacobian, one column a parameter
        set columns {}
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $parameters $index]
            set step [expr {1e-7 * max(abs($value), 1.0)}]
            if {$value + $step > [lindex $upper $index]} {
                set step [expr {-$step}]
            }
            set moved [lreplace $parameters $index $index [expr {$value + $step}]]
            set column {}
            foreach shifted [{*}$residuals $moved] base $errors {
                lappend column [expr {($shifted - $base) / $step}]
            }
            lappend columns $column
        }

        # normal equations
        set normal {}
        set gradient {}
        set largest 0.0
        foreach first $columns {
            set row {}
            foreach second $columns {
                set sum 0.0
                foreach a $first b $second {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            set sum 0.0
            foreach a $first value $errors {
                set sum [expr {$sum + $a * $value}]
            }
            lappend normal $row
            lappend gradient [expr {-$sum}]
        }
        for {set index 0} {$index < $count} {incr index} {
            set largest [expr {max($largest, [lindex $normal $index $index])}]
        }
        if {$largest == 0.0} {
            break
        }

        # damped steps until the cost falls
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set index 0} {$index < $count} {incr index} {
                set diagonal [lindex $normal $index $index]
                lset damped $index $index [expr {$diagonal
                    + $damping * max($diagonal, 1e-12 * $largest)}]
            }
            set step [solve $damped $gradient]
            set trial {}
            foreach value $parameters change $step {
                lappend trial [expr {$value + $change}]
            }
            set trial [bounded $trial $lower $upper]
            if {[catch {sum_squares [set trial_errors [{*}$residuals $trial]]} trial_cost]} {
                set trial_cost inf
            }
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set damping [expr {4.0 * $damping}]
        }
        if {!$improved} {
            break
        }
        set gain [expr {$cost - $trial_cost}]
        set parameters $trial
        set errors $trial_errors
        set cost $trial_cost
        set damping [expr {max($damping / 3.0, 1e-12)}]
        if {$gain <= 1e-14 * $cost || $cost == 0.0} {
            break
        }
    }
    return $parameters
}

# ---------------------------------------------------------------- transfer
# rows are {pad in_int out} with the pad swept from more than beyond below
# VSS to more than beyond above the supply. Gain, offset and curvature come
# from a parabola of out against IN_INT over low to high, taken about
# offset_at. The soft floor of transfer_out is then fitted over the rows up
# to high where IN_INT is within follow of the pad.
#
# Above the input range the DC level of the output is the supply. A ramp
# bends over well below it, because the output only climbs as fast as the
# falling tail current slews it, which rise_limit fits separately.
proc model_fit::softplus {x} {
    expr {max($x, 0.0) + log(1.0 + exp(-abs($x)))}
}

proc model_fit::transfer_out {in parameters supply} {
    foreach name {offset_at_v offset_v gain curvature out_low_v knee_low_v} {
        set $name [dict get $parameters $name]
    }
    set from [expr {$in - $offset_at_v}]
    set line [expr {$in + $offset_v + ($gain - 1.0) * $from + $curvature * $from * $from}]
    set bottom [expr {$out_low_v
        + $knee_low_v * [softplus [expr {($line - $out_low_v) / $knee_low_v}]]}]
    expr {min($bottom, $supply)}
}

proc model_fit::transfer_errors {rows fixed supply values} {
    lassign $values out_low log_knee_low
    set parameters [dict merge $fixed [dict create out_low_v $out_low \
        knee_low_v [expr {exp($log_knee_low)}]]]
    set errors {}
    foreach row $rows {
        lassign $row pad in out
        lappend errors [expr {[transfer_out $in $parameters $supply] - $out}]
    }
    return $errors
}

# the rows where IN_INT is within follow of the pad
proc model_fit::following {rows {follow 1e-3}} {
    set result {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "transfer row '$row' is not pad, IN_INT, out"
        }
        lassign $row pad in out
        finite $pad "pad voltage"
        finite $in "IN_INT voltage"
        finite $out "output"
        if {abs($pad - $in) <= $follow} {
            lappend result $row
        }
    }
    return $result
}

proc model_fit::transfer {rows supply {low 0.3} {high 2.7} {offset_at 1.5} {beyond 0.95}
        {follow 1e-3}} {
    set following [following $rows $follow]
    set inside {}
    foreach row $rows {
        lassign $row pad in out
        if {$in >= $low - 1e-9 && $in <= $high + 1e-9} {
            lappend inside [list [expr {$in - $offset_at}] $out]
        }
    }
    if {[llength $inside] < 10} {
        error "the sweep holds [llength $inside] points inside $low to $high V"
    }
    set first [lindex $rows 0 0]
    set last  [lindex $rows end 0]
    if {$first > -$beyond || $last < $supply + $beyond} {
        error "the sweep runs from $first to $last V, not $beyond V past each rail"
    }
    set reach -inf
    foreach row $following {
        set reach [expr {max($reach, [lindex $row 1])}]
    }
    if {$reach < $supply} {
        error "IN_INT follows the pad only up to $reach V, not past the supply"
    }

    # parabola about offset_at
    set moments [lrepeat 5 0.0]
    set products [lrepeat 3 0.0]
    foreach point $inside {
        lassign $point x y
        for {set power 0} {$power <= 4} {incr power} {
            lset moments $power [expr {[lindex $moments $power] + $x ** $power}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset products $power [expr {[lindex $products $power] + $y * $x ** $power}]
        }
    }
    set normal {}
    for {set row 0} {$row <= 2} {incr row} {
        lappend normal [lrange $moments $row [expr {$row + 2}]]
    }
    lassign [solve $normal $products] at_offset gain curvature
    set fixed [dict create offset_at_v $offset_at gain $gain curvature $curvature \
        offset_v [expr {$at_offset - $offset_at}]]

    # soft floor
    set lower_rows {}
    set out_min inf
    foreach row $following {
        if {[lindex $row 1] <= $high + 1e-9} {
            lappend lower_rows $row
            set out_min [expr {min($out_min, [lindex $row 2])}]
        }
    }
    set values [least_squares [list model_fit::transfer_errors $lower_rows $fixed $supply] \
        [list $out_min [expr {log(0.02)}]] [list -1.0 [expr {log(1e-4)}]] [list $supply 0.0]]
    lassign $values out_low log_knee_low
    dict merge $fixed [dict create out_low_v $out_low knee_low_v [expr {exp($log_knee_low)}]]
}

# Largest |model - out| over the rows, and the IN_INT voltage where it is.
proc model_fit::transfer_residual {rows parameters supply} {
    set largest -1.0
    set where {}
    foreach row $rows {
        lassign $row pad in out
        finite $in "IN_INT voltage"
        finite $out "output"
        set error [expr {abs([transfer_out $in $parameters $supply] - $out)}]
        if {$error > $largest} {
            set largest $error
            set where $in
        }
    }
    if {$where eq {}} {
        error "no transfer rows"
    }
    list $largest $where
}

# ---------------------------------------------------------------- rise limit
# Past the knee of a slow upward ramp the tail PMOS leaves saturation, and
# out rises at most at
#     (wall e^(-(out - at) / wall_v) + tail e^(-(out - at) / tail_v)) tanh(drive / drive_v)
# with drive = transfer - out, a rate of out alone once the drive is large.
proc model_fit::rise_rate {out drive parameters} {
    if {$drive <= 0.0} {
        return 0.0
    }
    set from [expr {$out - [dict get $parameters rise_limit_at_v]}]
    set wall [expr {-$from / [dict get $parameters rise_wall_v]}]
    set tail [expr {-$from / [dict get $parameters rise_tail_v]}]
    expr {([dict get $parameters rise_wall_rate] * exp(min($wall, 700.0))
        + [dict get $parameters rise_tail_rate] * exp(min($tail, 700.0)))
        * tanh($drive / [dict get $parameters rise_drive_v])}
}

# rows are {time pad in_int out} of the transfer bench, in rising time.
# Returns the rows past the knee as {time in_int out rate drive} and the
# pad's ramp rate. The knee is the first row above half the supply where
# out rises slower than share of the ramp.
proc model_fit::rise_rows {rows supply transfer {share 0.99}} {
    if {[llength $rows] < 10} {
        error "a rise limit needs ten rows, got [llength $rows]"
    }
    set last -inf
    set ramp_points {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "rise row '$row' is not time, pad, IN_INT, out"
        }
        foreach value $row what {time pad IN_INT out} {
            finite $value "$what"
        }
        if {[lindex $row 0] <= $last} {
            error "rise rows do not go forward in time at [lindex $row 0] s"
        }
        set last [lindex $row 0]
        lappend ramp_points [lrange $row 0 1]
    }
    set ramp [lindex [line $ramp_points] 1]
    if {$ramp <= 0.0} {
        error "the pad does not ramp up"
    }

    set result {}
    for {set index 1} {$index < [llength $rows] - 1} {incr index} {
        lassign [lindex $rows [expr {$index - 1}]] t0 - - o0
        lassign [lindex $rows $index] time pad in out
        lassign [lindex $rows [expr {$index + 1}]] t1 - - o1
        set rate [expr {($o1 - $o0) / ($t1 - $t0)}]
        if {$result eq {} && !($out > 0.5 * $supply && $rate < $share * $ramp)} {
            continue
        }
        lappend result [list $time $in $out $rate \
            [expr {[transfer_out $in $transfer $supply] - $out}]]
    }
    if {[llength $result] < 10} {
        error "the output never falls behind the ramp past half the supply"
    }
    list $result $ramp
}

proc model_fit::rise_errors {rows floor values} {
    lassign $values log_wall wall_slope log_tail tail_slope log_drive
    set parameters [dict create rise_limit_at_v [lindex $rows 0 2] \
        rise_wall_rate [expr {exp($log_wall)}] rise_wall_v [expr {1.0 / $wall_slope}] \
        rise_tail_rate [expr {exp($log_tail)}] rise_tail_v [expr {1.0 / $tail_slope}] \
        rise_drive_v [expr {exp($log_drive)}]]
    set errors {}
    foreach row $rows {
        lassign $row time in out rate drive
        lappend errors [expr {log(([rise_rate $out $drive $parameters] + $floor)
            / ($rate + $floor))}]
    }
    return $errors
}

# The rates past the knee, IN_INT clamped or not, are fitted on a log scale
# that stops at floor times the ramp, so that the last rows, where out
# nearly stands, do not steer the fit. At most 200 rows are used, evenly
# spread, and the best of four starts wins.
proc model_fit::rise_limit {rows supply transfer {floor 0.02}} {
    lassign [rise_rows $rows $supply $transfer] past ramp
    set fitted {}
    foreach row $past {
        lassign $row time in out rate drive
        if {$rate > 0.0 && $drive > 0.0} {
            lappend fitted $row
        }
    }
    if {[llength $fitted] < 10} {
        error "[llength $fitted] rows past the knee rise with a positive drive"
    }
    set stride [expr {([llength $fitted] + 199) / 200}]
    set sample {}
    for {set index 0} {$index < [llength $fitted]} {incr index $stride} {
        lappend sample [lindex $fitted $index]
    }

    set errors [list model_fit::rise_errors $sample [expr {$floor * $ramp}]]
    set lower [list -50.0 10.0 -50.0 0.1 [expr {log(1e-4)}]]
    set upper [list 50.0 1000.0 50.0 200.0 [expr {log(0.5)}]]
    set best {}
    foreach wall_slope {30.0 300.0} {
        foreach drive {0.003 0.03} {
            set start [list [expr {log(2.0 * $ramp)}] $wall_slope [expr {log($ramp)}] 10.0 \
                [expr {log($drive)}]]
            set values [least_squares $errors $start $lower $upper]
            set cost [sum_squares [{*}$errors $values]]
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $values]
            }
        }
    }
    lassign [lindex $best 1] log_wall wall_slope log_tail tail_slope log_drive
    dict create rise_limit_at_v [lindex $fitted 0 2] \
        rise_wall_rate [expr {exp($log_wall)}] rise_wall_v [expr {1.0 / $wall_slope}] \
        rise_tail_rate [expr {exp($log_tail)}] rise_tail_v [expr {1.0 / $tail_slope}] \
        rise_drive_v [expr {exp($log_drive)}]
}

# The law replayed on the transfer bench from its knee, with IN_INT as the
# bench had it and a follower that is otherwise instant: each row's out
# solves out = previous + h rate(out) by bisection, and falls to the
# transfer at once. Returns the largest |replay - out| and the time there.
proc model_fit::rise_replay {rows supply transfer parameters} {
    lassign [rise_rows $rows $supply $transfer] past ramp
    lassign [lindex $past 0] time in replay
    set largest 0.0
    set where $time
    foreach row [lrange $past 1 end] {
        lassign $row next in out
        set h [expr {$next - $time}]
        set target [transfer_out $in $transfer $supply]
        if {$target <= $replay} {
            set replay $target
        } else {
            set low $replay
            set high $target
            for {set step 0} {$step < 60} {incr step} {
                set middle [expr {0.5 * ($low + $high)}]
                if {$middle - $replay - $h * [rise_rate $middle [expr {$target - $middle}] \
                        $parameters] > 0.0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set replay [expr {0.5 * ($low + $high)}]
        }
        if {abs($replay - $out) > $largest} {
            set largest [expr {abs($replay - $out)}]
            set where $next
        }
        set time $next
    }
    list $largest $where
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
# A path is a junction behind a resistance, v = n vt ln(1 + i / is) + i r.
# A clamp diode is one path (is_a n rs_ohm). An SCR diode is three in
# parallel: its bare junction, and two paths behind the well and substrate
# resistors for the well junction and the trigger transistor in weak
# inversion (well_* and trigger_*, the lower n first).
namespace eval model_fit {
    variable path_keys {
        {is_a n rs_ohm}
        {well_is_a well_n well_ohm}
        {trigger_is_a trigger_n trigger_ohm}
    }
}

proc model_fit::thermal_voltage {temperature} {
    variable boltzmann_ev
    variable kelvin
    expr {$boltzmann_ev * ($temperature + $kelvin)}
}

# Current and slope of one path at forward voltage v. With y = i + is and
# w = r y / (n vt), w + ln w = L. Newton in t = ln w starts at the top of the
# bracket, ln L or L, and since e^t + t is convex it falls onto the root
# without passing it. A reverse current drops nothing across r.
proc model_fit::path_current {voltage is n r thermal} {
    if {$is <= 0.0} {
        return {0.0 0.0}
    }
    set nvt [expr {$n * $thermal}]
    if {$r <= 0.0 || $voltage <= 0.0} {
        set e [expr {exp(min($voltage / $nvt, 700.0))}]
        return [list [expr {$is * ($e - 1.0)}] [expr {$is * $e / $nvt}]]
    }
    set level [expr {($voltage + $is * $r) / $nvt + log($is * $r / $nvt)}]
    set t [expr {$level > 1.0 ? log($level) : $level}]
    for {set k 0} {$k < 100} {incr k} {
        set e [expr {exp($t)}]
        set step [expr {($e + $t - $level) / ($e + 1.0)}]
        set t [expr {$t - $step}]
        if {$step < 1e-13} {
            break
        }
    }
    set y [expr {$nvt * exp($t) / $r}]
    list [expr {$y - $is}] [expr {1.0 / ($r + $nvt / $y)}]
}

# {is n r} of each path that the parameters hold; the first must be there.
proc model_fit::diode_paths {parameters} {
    variable path_keys
    set paths {}
    foreach keys $path_keys {
        if {![dict exists $parameters [lindex $keys 0]] && $paths ne {}} {
            continue
        }
        set path {}
        foreach key $keys {
            if {![dict exists $parameters $key]} {
                error "diode parameters lack $key"
            }
            lappend path [finite [dict get $parameters $key] $key]
        }
        lappend paths $path
    }
    return $paths
}

proc model_fit::paths_current {voltage paths thermal} {
    set current 0.0
    set slope 0.0
    foreach path $paths {
        lassign [path_current $voltage {*}$path $thermal] i g
        set current [expr {$current + $i}]
        set slope [expr {$slope + $g}]
    }
    list $current $slope
}

proc model_fit::diode_current {voltage parameters temperature} {
    paths_current $voltage [diode_paths $parameters] [thermal_voltage $temperature]
}

# Forward voltage that carries the current. Each path alone would need more,
# so the least of those bounds the root from above, and the current being
# convex in v, Newton from there falls onto it without passing it.
proc model_fit::paths_voltage {current paths thermal} {
    if {!($current > 0.0)} {
        error "a diode current of $current A is not forward"
    }
    set voltage inf
    foreach path $paths {
        lassign $path is n r
        if {$is > 0.0} {
            set voltage [expr {min($voltage,
                $n * $thermal * log(1.0 + $current / $is) + $current * $r)}]
        }
    }
    if {$voltage == inf} {
        error "a diode without saturation current"
    }
    for {set k 0} {$k < 200} {incr k} {
        lassign [paths_current $voltage $paths $thermal] i g
        set step [expr {($i - $current) / $g}]
        set voltage [expr {$voltage - $step}]
        if {$step < 1e-13} {
            break
        }
    }
    return $voltage
}

proc model_fit::diode_voltage {current parameters temperature} {
    paths_voltage $current [diode_paths $parameters] [thermal_voltage $temperature]
}

# points are {current voltage} pairs in rising current and voltage, at least
# six, all forward.
proc model_fit::check_diode_points {points} {
    if {[llength $points] < 6} {
        error "a diode needs six points or more, got [llength $points]"
    }
    set last_current 0.0
    set last_voltage 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "diode point '$point' is not current, voltage"
        }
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
}

# ---------------------------------------------------------------- one path
# For a fixed is the voltage is linear in n and r, so a grid over is, 4 steps
# a decade, with those two by least squares (r never negative) starts the fit.
proc model_fit::path_linear {points thermal is least_n} {
    set best [list inf 0.0 0.0]
    foreach use_r {1 0} {
        set sxx 0.0
        set sxi 0.0
        set sii 0.0
        set sxv 0.0
        set siv 0.0
        foreach point $points {
            lassign $point current voltage
            set x [expr {$thermal * log(1.0 + $current / $is)}]
            set sxx [expr {$sxx + $x * $x}]
            set sxi [expr {$sxi + $x * $current}]
            set sii [expr {$sii + $current * $current}]
            set sxv [expr {$sxv + $x * $voltage}]
            set siv [expr {$siv + $current * $voltage}]
        }
        if {$use_r} {
            set determinant [expr {$sxx * $sii - $sxi * $sxi}]
            if {$determinant <= 0.0} {
                continue
            }
            set n [expr {($sxv * $sii - $sxi * $siv) / $determinant}]
            set r [expr {($sxx * $siv - $sxi * $sxv) / $determinant}]
        } else {
            set n [expr {$sxv / $sxx}]
            set r 0.0
        }
        if {$n < $least_n || $r < 0.0} {
            continue
        }
        set cost 0.0
        foreach point $points {
            lassign $point current voltage
            set error [expr {$n * $thermal * log(1.0 + $current / $is) + $current * $r - $voltage}]
            set cost [expr {$cost + $error * $error}]
        }
        if {$cost < [lindex $best 0]} {
            set best [list $cost $n $r]
        }
    }
    return $best
}

proc model_fit::path_errors {points thermal values} {
    lassign $values log_is n r
    set is [expr {exp($log_is)}]
    set errors {}
    foreach point $points {
        lassign $point current voltage
        lappend errors [expr {$n * $thermal * log(1.0 + $current / $is) + $current * $r - $voltage}]
    }
    return $errors
}

# {is n r} of one path through the points
proc model_fit::path_fit {points thermal least_n most_n} {
    set low  [lindex $points 0 0]
    set best [list inf]
    for {set log_is [expr {log(1e-30)}]} {$log_is <= log($low)} \
            {set log_is [expr {$log_is + 0.25 * log(10.0)}]} {
        lassign [path_linear $points $thermal [expr {exp($log_is)}] $least_n] cost n r
        if {$cost < [lindex $best 0]} {
            set best [list $cost $log_is [expr {min($n, $most_n)}] $r]
        }
    }
    if {[lindex $best 0] == inf} {
        error "no exponential fits the diode points"
    }
    lassign [least_squares [list model_fit::path_errors $points $thermal] \
        [lrange $best 1 end] [list -inf $least_n 0.0] [list [expr {log($low)}] $most_n inf]] \
        log_is n r
    list [expr {exp($log_is)}] $n $r
}

# A clamp diode, one path. The emission coefficient is held within least_n
# to most_n.
proc model_fit::diode {points temperature {least_n 1.0} {most_n 4.0}} {
    check_diode_points $points
    finite $temperature "temperature"
    lassign [path_fit $points [thermal_voltage $temperature] $least_n $most_n] is n r
    dict create is_a $is n $n rs_ohm $r
}

# ---------------------------------------------------------------- three paths
# In the fit each path is held by the voltage it drops at the reference
# current, its n and its r, which keeps the saturation current apart from n.
# The error at a point is the voltage step that would bring the model's
# current at the point's voltage to the point's current.
proc model_fit::scr_diode_errors {points thermal reference values} {
    set paths [scr_diode_paths $values $thermal $reference]
    set errors {}
    foreach point $points {
        lassign $point current voltage
        lassign [paths_current $voltage $paths $thermal] model slope
        if {$slope <= 0.0} {
            lappend errors 1.0
            continue
        }
        lappend errors [expr {log(max($model, 1e-300) / $current) * $model / $slope}]
    }
    return $errors
}

proc model_fit::scr_diode_paths {values thermal reference} {
    set paths {}
    foreach {drop n r} $values {
        lappend paths [list [expr {$reference * exp(-$drop / ($n * $thermal))}] $n $r]
    }
    return $paths
}

proc model_fit::scr_diode_values {paths thermal reference} {
    set values {}
    foreach path $paths {
        lassign $path is n r
        lappend values [expr {$n * $thermal * log($reference / $is)}] $n $r
    }
    return $values
}

proc model_fit::scr_diode_cost {points thermal reference values} {
    sum_squares [scr_diode_errors $points $thermal $reference $values]
}

# An SCR diode, three paths, 1 uA to 100 mA. The bare junction is fitted
# alone over the top decade, where it carries nearly all, and the well path
# over the points where the rest is more than half. Both are then fitted
# together, and a third path is added from two starts, of which the closer
# fit is kept.
proc model_fit::scr_diode {points temperature {least_n 1.0} {most_n 4.0}} {
    check_diode_points $points
    finite $temperature "temperature"
    set thermal [thermal_voltage $temperature]
    set first [lindex $points 0 0]
    set top_current [lindex $points end 0]
    set reference [expr {sqrt($first * $top_current)}]

    # bare junction
    set top {}
    foreach point $points {
        if {[lindex $point 0] >= 0.1 * $top_current} {
            lappend top $point
        }
    }
    if {[llength $top] < 3} {
        error "the top decade holds [llength $top] diode points"
    }
    set bare [path_fit $top $thermal $least_n $most_n]

    # well path
    set rest {}
    foreach point $points {
        lassign $point current voltage
        set left [expr {$current - [lindex [path_current $voltage {*}$bare $thermal] 0]}]
        if {$left >= 0.5 * $current} {
            lappend rest [list $left $voltage]
        }
    }
    if {[llength $rest] < 3} {
        error "only [llength $rest] diode points lie below the bare junction"
    }
    set well [path_fit $rest $thermal $least_n $most_n]

    # both, then the third path
    set lower [lrepeat 3 0.0 $least_n 0.0]
    set upper [lrepeat 3 inf $most_n inf]
    set errors [list model_fit::scr_diode_errors $points $thermal $reference]
    set values [least_squares $errors [scr_diode_values [list $bare $well] $thermal $reference] \
        [lrange $lower 0 5] [lrange $upper 0 5] 200]
    set well_ohm [expr {max([lindex $values 5], 1.0)}]
    set best {}
    set best_cost inf
    foreach {n factor} {2.0 3.0 1.5 0.3} {
        set is [expr {0.1 * $first / (exp([lindex $points 0 1] / ($n * $thermal)) - 1.0)}]
        set start [concat $values [scr_diode_values [list [list $is $n [expr {$factor * $well_ohm}]]] \
            $thermal $reference]]
        set trial [least_squares $errors $start $lower $upper 200]
        set cost [scr_diode_cost $points $thermal $reference $trial]
        if {$cost < $best_cost} {
            set best $trial
            set best_cost $cost
        }
    }
    lassign [scr_diode_paths $best $thermal $reference] bare well trigger
    if {[lindex $well 1] > [lindex $trigger 1]} {
        lassign [list $trigger $well] well trigger
    }
    set result {}
    foreach path [list $bare $well $trigger] keys {{is_a n rs_ohm} {well_is_a well_n well_ohm}
            {trigger_is_a trigger_n trigger_ohm}} {
        foreach key $keys value $path {
            dict set result $key $value
        }
    }
    return $result
}

# Largest |model - v| over the points, and the current where it is.
proc model_fit::diode_residual {points parameters temperature} {
    set paths [diode_paths $parameters]
    set thermal [thermal_voltage $temperature]
    set largest -1.0
    set where {}
    foreach point $points {
        lassign $point current voltage
        finite $current "a diode current"
        finite $voltage "a diode voltage"
        set error [expr {abs([paths_voltage $current $paths $thermal] - $voltage)}]
        if {$error > $largest} {
            set largest $error
            set where $current
        }
    }
    if {$where eq {}} {
        error "no diode points"
    }
    list $largest $where
}

# ---------------------------------------------------------------- SCR
# From the snapback figures: the on-state line through the holding point and
# the on-voltage at on_current. A trigger_ramp_v figure, where the bench
# gives one, is passed on as ramp_trigger_v.
proc model_fit::scr {figures {on_current 1.2}} {
    foreach name {trigger_v holding_v holding_ma on_v} {
        if {![dict exists $figures $name]} {
            error "snapback figures lack $name"
        }
        finite [dict get $figures $name] $name
    }
    set holding_a [expr {1e-3 * [dict get $figures holding_ma]}]
    set on_ohm [expr {([dict get $figures on_v] - [dict get $figures holding_v])
        / ($on_current - $holding_a)}]
    if {$on_ohm <= 0} {
        error "on-state resistance $on_ohm ohm is not positive"
    }
    set result [dict create trigger_v [dict get $figures trigger_v] \
        holding_v [dict get $figures holding_v] holding_a $holding_a on_ohm $on_ohm]
    if {[dict exists $figures trigger_ramp_v]} {
        set ramp [finite [dict get $figures trigger_ramp_v] trigger_ramp_v]
        if {$ramp <= 0} {
            error "ramp trigger $ramp V is not positive"
        }
        dict set result ramp_trigger_v $ramp
    }
    return $result
}

# ---------------------------------------------------------------- waveforms
# rows are {time value} in rising time.
proc model_fit::check_waveform {rows} {
    if {[llength $rows] < 2} {
        error "a waveform needs two rows, got [llength $rows]"
    }
    set last -inf
    foreach row $rows {
        if {[llength $row] != 2} {
            error "waveform row '$row' is not time, value"
        }
        lassign $row time value
        finite $time "a time"
        finite $value "a value"
        if {$time < $last} {
            error "the waveform goes back in time at $time s"
        }
        set last $time
    }
}

# value at time, linear between rows
proc model_fit::value_at {rows time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error "$time s is outside the waveform, [lindex $rows 0 0] to [lindex $rows end 0] s"
    }
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 y0
        lassign $row t1 y1
        if {$t1 >= $time} {
            if {$t1 == $t0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $rows end 1]
}

# first time from `from` on where the rows pass level, either way
proc model_fit::crossing {rows level from} {
    foreach previous [lrange $rows 0 end-1] row [lrange $rows 1 end] {
        lassign $previous t0 y0
        lassign $row t1 y1
        if {$t1 < $from || $y0 == $y1} {
            continue
        }
        if {($y0 - $level) * ($y1 - $level) <= 0.0} {
            set time [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
            if {$time >= $from} {
                return $time
            }
        }
    }
    error "the waveform never passes $level after $from s"
}

# ---------------------------------------------------------------- slew
# out of the model's follower on one edge, at each of the given times. The
# pad rows {time pad} drive IN_INT through tau_int from rest at `from`,
# where out is out0. The integrator slews at rate either way and then takes
# share of the move of IN_INT, as model/delta_guard.sv does; the transfer is
# taken as unity gain, with its offset at `from`. loop is {unity pole zero}
# in Hz.
proc model_fit::slew_response {pad from times out0 rate share tau_int loop} {
    variable pi
    lassign $loop unity pole zero
    foreach value [list $from $out0 $rate $share $tau_int $unity $pole $zero] {
        finite $value "a slew term"
    }
    if {$rate <= 0 || $tau_int <= 0 || $unity <= 0 || $pole <= 0 || $zero <= 0} {
        error "slew rate, tau_int and loop frequencies must be positive"
    }
    set wu [expr {2.0 * $pi * $unity}]
    set wp [expr {2.0 * $pi * $pole}]
    set wz [expr {2.0 * $pi * $zero}]
    set fastest [expr {max($wu, $wp, $wz, 1.0 / $tau_int)}]
    set step [expr {min(5e-11, 0.1 / $fastest)}]

    # pad read forward with a cursor
    set last [expr {[llength $pad] - 1}]
    set index 0
    while {$index < $last && [lindex $pad [expr {$index + 1}] 0] <= $from} {
        incr index
    }
    set vi [value_at $pad $from]
    set offset [expr {$out0 - $vi}]
    set v1 $out0
    set out $out0
    set time $from
    set result {}
    foreach until $times {
        if {$until < $time || $until > [lindex $pad end 0]} {
            error "slew response asked at $until s, outside $time to [lindex $pad end 0] s"
        }
        while {$time < $until} {
            set h [expr {min($step, $until - $time)}]
            set derivatives {}
            foreach at [list $time [expr {$time + $h}]] stage {0 1} {
                while {$index < $last - 1 && [lindex $pad [expr {$index + 1}] 0] <= $at} {
                    incr index
                }
                lassign [lindex $pad $index] t0 e0
                lassign [lindex $pad [expr {$index + 1}]] t1 e1
                set e [expr {$t1 > $t0 ? $e0 + ($e1 - $e0) * ($at - $t0) / ($t1 - $t0) : $e1}]
                if {$stage == 0} {
                    lassign [list $vi $v1 $out] x y z
                } else {
                    lassign [list [expr {$vi + $h * $dvi}] [expr {$v1 + $h * $dv1}] \
                        [expr {$out + $h * $dout}]] x y z
                }
                set dvi [expr {($e - $x) / $tau_int}]
                set drive [expr {$wu * ($x + $offset - $z)}]
                if {$drive > $rate} {
                    set dv1 [expr {$rate + $share * $dvi}]
                } elseif {$drive < -$rate} {
                    set dv1 [expr {-$rate + $share * $dvi}]
                } else {
                    set dv1 $drive
                }
                set dout [expr {$wp * ($y - $z) + $wp / $wz * $dv1}]
                lappend derivatives $dvi $dv1 $dout
            }
            lassign $derivatives a1 b1 c1 a2 b2 c2
            set vi   [expr {$vi + 0.5 * $h * ($a1 + $a2)}]
            set v1   [expr {$v1 + 0.5 * $h * ($b1 + $b2)}]
            set out  [expr {$out + 0.5 * $h * ($c1 + $c2)}]
            set time [expr {$time + $h}]
        }
        lappend result $out
    }
    return $result
}

# rows are {time pad out} with the pad stepped up at rise_at and back at
# fall_at by a stiff source, so that IN_INT follows it through tau_int.
# The output's own levels at those times and at the last row bound the two
# edges. Each edge gives its rate and the share of the move of IN_INT that
# the slewing integrator takes, chosen so that the model's follower passes
# 25 % and 75 % of the edge when the output does.
proc model_fit::slew {rows rise_at fall_at tau_int loop {least_step 0.1}} {
    set pad {}
    set out {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "slew row '$row' is not time, pad, out"
        }
        lassign $row time pad_v out_v
        lappend pad [list $time $pad_v]
        lappend out [list $time $out_v]
    }
    check_waveform $pad
    check_waveform $out
    if {!($rise_at < $fall_at)} {
        error "the rise at $rise_at s must come before the fall at $fall_at s"
    }
    set low  [value_at $out $rise_at]
    set high [value_at $out $fall_at]
    set end  [lindex $out end 1]
    set result {}
    foreach {name at from to} [list rise $rise_at $low $high fall $fall_at $high $end] {
        set step [expr {$to - $from}]
        if {$name eq "rise" && $step < $least_step
                || $name eq "fall" && $step > -$least_step} {
            error "slew_$name: the output moves [format %.4g $step] V, not a step of $least_step V"
        }
        set levels [list [expr {$from + 0.25 * $step}] [expr {$from + 0.75 * $step}]]
        set first  [crossing $out [lindex $levels 0] $at]
        set second [crossing $out [lindex $levels 1] $first]
        if {$second <= $first} {
            error "slew_$name: the output passes 25 % and 75 % of its step at once"
        }
        set times [list $first $second]

        # Newton on rate and share, from the rate between the crossings
        set rate [expr {0.5 * abs($step) / ($second - $first)}]
        set share 0.0
        set converged 0
        for {set iteration 0} {$iteration < 20 && !$converged} {incr iteration} {
            set base [slew_response $pad $at $times $from $rate $share $tau_int $loop]
            set errors {}
            foreach value $base level $levels {
                lappend errors [expr {$value - $level}]
            }
            set rate_step [expr {1e-3 * $rate}]
            set by_rate [slew_response $pad $at $times $from [expr {$rate + $rate_step}] \
                $share $tau_int $loop]
            set by_share [slew_response $pad $at $times $from $rate \
                [expr {$share + 1e-3}] $tau_int $loop]
            set matrix {}
            foreach value $base rated $by_rate shared $by_share {
                lappend matrix [list [expr {($rated - $value) / $rate_step}] \
                    [expr {($shared - $value) / 1e-3}]]
            }
            lassign [solve $matrix [list [expr {-[lindex $errors 0]}] \
                [expr {-[lindex $errors 1]}]]] rate_change share_change
            set rate  [expr {$rate + $rate_change}]
            set share [expr {$share + $share_change}]
            if {$rate <= 0} {
                error "slew_$name: the fitted rate is not positive"
            }
            set converged [expr {max(abs([lindex $errors 0]), abs([lindex $errors 1]))
                < 1e-6 * abs($step) && abs($share_change) < 1e-6}]
        }
        if {!$converged} {
            error "slew_$name: rate and share do not converge"
        }
        if {abs($share) >= 1.0} {
            error "slew_$name: share [format %.4g $share] of the input is not below 1"
        }
        dict set result slew_$name $rate
        dict set result slew_${name}_coupling $share
    }
    return $result
}

# ---------------------------------------------------------------- loop
# T(jw) = wu (1 + jw / wz) / (jw (1 + jw / wp)) as {re im}, frequencies in Hz
proc model_fit::loop_gain {frequency unity pole zero} {
    set x [expr {$frequency / $pole}]
    set y [expr {$frequency / $zero}]
    set scale [expr {$unity / $frequency / (1.0 + $x * $x)}]
    list [expr {-$scale * ($x - $y)}] [expr {-$scale * (1.0 + $x * $y)}]
}

proc model_fit::loop_errors {rows values} {
    lassign $values log_unity log_pole log_zero
    set unity [expr {exp($log_unity)}]
    set pole  [expr {exp($log_pole)}]
    set zero  [expr {exp($log_zero)}]
    set errors {}
    foreach row $rows {
        lassign $row frequency real imaginary
        lassign [loop_gain $frequency $unity $pole $zero] model_re model_im
        lappend errors [expr {$model_re - $real}] [expr {$model_im - $imaginary}]
    }
    return $errors
}

# gain rows are {frequency re im} of the measured loop gain, crossing its
# unity-gain frequency. The complex error is fitted from a decade below the
# crossing to three times it, unweighted, so the points below the crossing
# set the integrator and with it the closed-loop delay. The pole and zero may
# go as far as zero_limit times the crossing, where they no longer show in
# that window.
proc model_fit::loop {gain crossing {zero_limit 1e4}} {
    finite $crossing "crossing"
    if {$crossing <= 0} {
        error "crossing $crossing Hz is not positive"
    }
    set rows {}
    foreach row $gain {
        if {[llength $row] != 3} {
            error "loop-gain row '$row' is not frequency, re, im"
        }
        lassign $row frequency real imaginary
        foreach value $row {
            finite $value "a loop-gain term"
        }
        if {$frequency >= 0.1 * $crossing && $frequency <= 3.0 * $crossing} {
            lappend rows $row
        }
    }
    if {[llength $rows] < 6} {
        error "[llength $rows] loop-gain points from 0.1 to 3 times $crossing Hz"
    }

    # Each start puts the pole and zero at a few places, and the best fit wins.
    set log_crossing [expr {log($crossing)}]
    set lower [list [expr {$log_crossing - log(10.0)}] [expr {$log_crossing - log(100.0)}] \
        [expr {$log_crossing - log(100.0)}]]
    set upper [list [expr {$log_crossing + log(10.0)}] [expr {$log_crossing + log($zero_limit)}] \
        [expr {$log_crossing + log($zero_limit)}]]
    set best {}
    foreach {pole zero} {3.0 30.0 1.0 3.0 10.0 1000.0} {
        set start [list $log_crossing [expr {$log_crossing + log($pole)}] \
            [expr {$log_crossing + log($zero)}]]
        set values [least_squares [list model_fit::loop_errors $rows] $start $lower $upper]
        set cost [sum_squares [loop_errors $rows $values]]
        if {$best eq {} || $cost < [lindex $best 0]} {
            set best [list $cost $values]
        }
    }
    lassign [lindex $best 1] log_unity log_pole log_zero
    dict create loop_unity_hz [expr {exp($log_unity)}] loop_pole_hz [expr {exp($log_pole)}] \
        loop_zero_hz [expr {exp($log_zero)}]
}

# Group delay of T / (1 + T) at frequency, from the phase at the three gain
# rows nearest it, differentiated through the parabola they span.
proc model_fit::closed_loop_delay {gain frequency} {
    variable pi
    finite $frequency "frequency"
    if {[llength $gain] < 3} {
        error "a group delay needs three loop-gain rows, got [llength $gain]"
    }
    set nearest 0
    set index 0
    foreach row $gain {
        if {[llength $row] != 3} {
            error "loop-gain row '$row' is not frequency, re, im"
        }
        foreach value $row {
            finite $value "a loop-gain term"
        }
        if {abs([lindex $row 0] - $frequency) < abs([lindex $gain $nearest 0] - $frequency)} {
            set nearest $index
        }
        incr index
    }
    set first [expr {min(max($nearest - 1, 0), [llength $gain] - 3)}]
    set points {}
    foreach row [lrange $gain $first [expr {$first + 2}]] {
        lassign $row row_frequency real imaginary
        set closed [expr {hypot(1.0 + $real, $imaginary)}]
        if {$closed == 0.0} {
            error "1 + T is zero at $row_frequency Hz"
        }
        # arg(T / (1 + T)) = arg T - arg(1 + T)
        set phase [expr {atan2($imaginary, $real) - atan2($imaginary, 1.0 + $real)}]
        lappend points [list [expr {2.0 * $pi * $row_frequency}] $phase]
    }
    lassign $points first_point second_point third_point
    lassign $first_point w0 p0
    lassign $second_point w1 p1
    lassign $third_point w2 p2
    if {$w0 >= $w1 || $w1 >= $w2} {
        error "loop-gain frequencies do not rise near $frequency Hz"
    }
    if {$frequency < [lindex $gain $first 0] || $frequency > [lindex $gain [expr {$first + 2}] 0]} {
        error "$frequency Hz is outside the loop-gain rows"
    }
    set w [expr {2.0 * $pi * $frequency}]
    set slope [expr {$p0 * (2.0 * $w - $w1 - $w2) / (($w0 - $w1) * ($w0 - $w2))
        + $p1 * (2.0 * $w - $w0 - $w2) / (($w1 - $w0) * ($w1 - $w2))
        + $p2 * (2.0 * $w - $w0 - $w1) / (($w2 - $w0) * ($w2 - $w1))}]
    expr {-$slope}
}

# the same delay from the fitted loop gain
proc model_fit::loop_delay {parameters frequency} {
    set rows {}
    foreach factor {0.999 1.0 1.001} {
        set at [expr {$factor * $frequency}]
        lappend rows [concat $at [loop_gain $at [dict get $parameters loop_unity_hz] \
            [dict get $parameters loop_pole_hz] [dict get $parameters loop_zero_hz]]]
    }
    closed_loop_delay $rows $frequency
}

# ---------------------------------------------------------------- supply sense
# rows are {time settled} after the lag's supply steps from 0 at step_at.
# The time constant is the time to 1 - 1/e of the last row's level, which
# must lie five time constants or more after the step.
proc model_fit::lag_time_constant {rows step_at} {
    check_waveform $rows
    set start [value_at $rows $step_at]
    set final [lindex $rows end 1]
    if {$final - $start <= 0.0} {
        error "the lag does not rise after $step_at s"
    }
    set tau [expr {[crossing $rows [expr {$start + (1.0 - exp(-1.0)) * ($final - $start)}] $step_at]
        - $step_at}]
    if {$tau <= 0.0 || [lindex $rows end 0] - $step_at < 5.0 * $tau} {
        error "the run ends [format %.3g [expr {[lindex $rows end 0] - $step_at}]] s after the step, not five time constants of [format %.3g $tau] s"
    }
    return $tau
}

# rows are {settled settled_b} of a rising DC sweep of settled. The late
# inverse switches where settled_b falls through half the supply; returns
# settled over the supply there.
proc model_fit::switch_fraction {rows supply} {
    finite $supply "supply"
    if {$supply <= 0.0} {
        error "supply $supply V is not positive"
    }
    set points {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "sweep row '$row' is not settled, settled_b"
        }
        lassign $row settled inverse
        finite $settled "settled"
        finite $inverse "settled_b"
        lappend points $row
    }
    if {[llength $points] < 2} {
        error "the sweep holds [llength $points] points"
    }
    if {[lindex $points 0 1] < 0.5 * $supply} {
        error "settled_b starts low at [lindex $points 0 0] V"
    }
    set at [crossing $points [expr {0.5 * $supply}] [lindex $points 0 0]]
    expr {$at / $supply}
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
