# ----------------------------------------------------------------------------
# wrdata.tcl    reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

# Reads a wrdata file of complex vectors: frequency, then re and im of each vector.
proc read_ac_table {path vectors} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {[lindex $header 0] ne "frequency" || [llength $header] != 1 + 2 * $vectors} {
        error "unexpected header in $path: $header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 1 + 2 * $vectors} {
            error "short row in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value] || !($value == $value) || abs($value) > 1e300} {
                error "not a finite number in $path: $value"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "no data in $path"
    }
    return $rows
}
