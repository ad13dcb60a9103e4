# ----------------------------------------------------------------------------
# thd.tcl    THD in dB from an ngspice fourier listing
# ----------------------------------------------------------------------------

# Returns the harmonic magnitudes 0 to 10 of a fourier listing, checked against
# the THD that ngspice reports on its header line.
proc fourier_magnitudes {text} {
    if {![regexp {No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%} $text -> count reported]} {
        error "no fourier header"
    }
    if {$count < 11} {
        error "fourier gave $count harmonics, 11 are needed"
    }
    if {![string is double -strict $reported]} {
        error "THD on the header is not a number: $reported"
    }

    set magnitudes {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> index frequency magnitude]} {
            if {$index != [llength $magnitudes]} {
                error "harmonic $index out of order"
            }
            foreach value [list $frequency $magnitude] {
                if {![string is double -strict $value] || !($value == $value)} {
                    error "not a number in harmonic $index: $value"
                }
            }
            lappend magnitudes $magnitude
        }
    }
    if {[llength $magnitudes] != $count} {
        error "fourier listed [llength $magnitudes] of $count harmonics"
    }
    return [list $magnitudes $reported]
}

# Harmonics 2 to 10 against the fundamental, as a ratio.
proc harmonic_distortion {magnitudes} {
    set fundamental [lindex $magnitudes 1]
    if {$fundamental <= 0} {
        error "fundamental magnitude $fundamental is not positive"
    }
    set sum 0.0
    foreach magnitude [lrange $magnitudes 2 10] {
        set sum [expr {$sum + $magnitude * $magnitude}]
    }
    set distortion [expr {sqrt($sum) / $fundamental}]
    if {$distortion <= 0} {
        error "THD is zero"
    }
    return $distortion
}

# The header's percentage and the table must agree to the 6 digits that ngspice prints.
proc thd_db {text} {
    lassign [fourier_magnitudes $text] magnitudes reported
    set distortion [harmonic_distortion [lrange $magnitudes 0 10]]
    if {[llength $magnitudes] == 11} {
        set expected [expr {$reported / 100.0}]
        if {abs($distortion - $expected) > 1e-4 * $expected} {
            error "THD from the table ($distortion) disagrees with the header ($expected)"
        }
    }
    return [expr {20.0 * log10($distortion)}]
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) fourier.txt]
    if {![file exists $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    puts [format "thd_db = %.3f" [thd_db $text]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
