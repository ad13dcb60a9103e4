# ----------------------------------------------------------------------------
# loop.tcl    loop gain, crossing and phase margin from a Tian probe
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

# ---------------------------------------------------------------- complex numbers
proc complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# ---------------------------------------------------------------- loop gain
# Rows hold frequency, v(out), v(fb), i(vprobe) with vprobe from fb to out and the
# current injected into out. Returns rows of frequency, re T, im T.
proc tian_loop_gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "the two probe runs differ in length"
    }
    set gain {}
    foreach first $voltage_rows second $current_rows {
        set frequency [lindex $first 0]
        if {abs($frequency - [lindex $second 0]) > 1e-6 * $frequency} {
            error "the two probe runs differ in frequency at $frequency"
        }
        set out_voltage [lrange $first 1 2]
        set fb_voltage  [lrange $first 3 4]
        set probe       [lrange $second 5 6]

        # ngspice counts the probe current from fb to out, so the current into fb is its negative
        set into_fb [list [expr {-[lindex $probe 0]}] [expr {-[lindex $probe 1]}]]

        set voltage_gain [complex_div [list [expr {-[lindex $out_voltage 0]}] [expr {-[lindex $out_voltage 1]}]] $fb_voltage]
        set current_gain [complex_div [complex_add {1.0 0.0} [list [expr {-[lindex $into_fb 0]}] [expr {-[lindex $into_fb 1]}]]] $into_fb]

        # T = (Tv Ti - 1) / (Tv + Ti + 2), which holds for any impedances at the break
        set product [complex_add [complex_mul $voltage_gain $current_gain] {-1.0 0.0}]
        set sum     [complex_add [complex_add $voltage_gain $current_gain] {2.0 0.0}]
        lappend gain [concat $frequency [complex_div $product $sum]]
    }
    return $gain
}

# ---------------------------------------------------------------- polar form
# Rows {frequency magnitude phase_deg} of loop-gain rows {frequency re im},
# with the phase unwrapped from the first point.
proc loop_polar {gain} {
    if {[llength $gain] < 2} {
        error "fewer than two loop-gain points"
    }
    set rows {}
    set last_phase {}
    foreach row $gain {
        if {[llength $row] != 3} {
            error "loop-gain row '$row' is not frequency, re, im"
        }
        lassign $row frequency real imaginary
        if {$frequency <= 0} {
            error "frequency $frequency is not positive"
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} {
            error "zero loop gain at $frequency Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
        if {$last_phase ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $last_phase) / 360.0)}]
        }
        set last_phase $phase
        lappend rows [list $frequency $magnitude $phase]
    }
    return $rows
}

# ---------------------------------------------------------------- crossing
# Returns the first frequency where |T| falls through 1 and the phase margin there.
# The first point must show negative feedback.
proc unity_crossing {gain} {
    set polar [loop_polar $gain]
    lassign [lindex $polar 0] frequency magnitude phase
    if {$magnitude <= 1.0} {
        error "loop gain is below 1 at the first point"
    }
    if {abs($phase) >= 90.0} {
        error "loop gain at the first point has phase $phase, not negative feedback"
    }
    foreach previous [lrange $polar 0 end-1] row [lrange $polar 1 end] {
        lassign $previous last_frequency last_magnitude last_phase
        lassign $row frequency magnitude phase
        if {$magnitude < 1.0} {
            set share [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
            set log_frequency [expr {log($last_frequency) + $share * (log($frequency) - log($last_frequency))}]
            set crossing [expr {exp($log_frequency)}]
            set margin [expr {180.0 + $last_phase + $share * ($phase - $last_phase)}]
            return [list $crossing $margin]
        }
    }
    error "loop gain never falls below 1"
}

# ---------------------------------------------------------------- bench
proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    set voltage_rows [read_ac_table [file join $folder loop_voltage.txt] 3]
    set current_rows [read_ac_table [file join $folder loop_current.txt] 3]
    lassign [unity_crossing [tian_loop_gain $voltage_rows $current_rows]] crossing margin
    puts [format "ugb_mhz = %.4f" [expr {$crossing / 1e6}]]
    puts [format "pm_deg = %.3f" $margin]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
