# ----------------------------------------------------------------------------
# pad_cap.tcl    pad capacitance from the pad source current
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wrdata.tcl]

# Rows hold frequency and i(vpad) for an AC magnitude of 1 V. ngspice counts the
# current into the source's + node, so the pad draws the negative of it.
proc pad_capacitance {rows} {
    if {[llength $rows] != 1} {
        error "expected one frequency, got [llength $rows]"
    }
    lassign [lindex $rows 0] frequency real imaginary
    if {$frequency <= 0} {
        error "frequency $frequency is not positive"
    }
    set capacitance [expr {-$imaginary / (2.0 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        error "capacitance $capacitance F is not positive"
    }
    return $capacitance
}

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set rows [read_ac_table [file join $::env(SIGNOFF_DIR) pad_cap.txt] 1]
    puts [format "cap_pf = %.5f" [expr {[pad_capacitance $rows] * 1e12}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "pad_cap: $message"
        exit 1
    }
}
