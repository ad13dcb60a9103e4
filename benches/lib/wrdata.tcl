# ----------------------------------------------------------------------------
# wrdata.tcl    reader for ngspice wrdata tables
# ----------------------------------------------------------------------------

# Reads a wrdata file written with wr_vecnames and returns {header rows}. Every
# row must be as long as the header and hold only finite numbers.
proc read_wrdata {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "no data in $path"
    }

    set header [lindex $lines 0]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "line $number of $path has [llength $line] fields, not [llength $header]"
        }
        foreach value $line {
            # string is double takes nan and inf, so any n is refused
            if {![string is double -strict $value] || [string match -nocase *n* $value]
                    || abs($value) > 1e300} {
                error "line $number of $path holds '$value', not a finite number"
            }
        }
        lappend rows $line
    }
    return [list $header $rows]
}

# Reads a wrdata file of complex vectors: frequency, then re and im of each vector.
proc read_ac_table {path vectors} {
    lassign [read_wrdata $path] header rows
    if {[lindex $header 0] ne "frequency" || [llength $header] != 1 + 2 * $vectors} {
        error "unexpected header in $path: $header"
    }
    return $rows
}
