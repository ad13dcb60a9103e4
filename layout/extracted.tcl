# ----------------------------------------------------------------------------
# extracted.tcl    simulated netlist from the extracted input core
# ----------------------------------------------------------------------------
# usage: tclsh layout/extracted.tcl MAGIC_NETLIST OUTPUT

# Magic gives the 11 V clamp diodes the kit's default series resistance, which
# ngspice divides by the area in um2 to about 1e-11 ohm. That draws microamps
# out of in_int at DC and stalls the HBM transients, so rs_int=0 is set as in
# the schematic. The n+/p-well diode also gets perim=0 as in the schematic,
# because its sidewall charge stops a transient 0.145 V into forward bias;
# under the kit's scale that term is below 1e-20 F.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/extracted.tcl MAGIC_NETLIST OUTPUT"
    exit 2
}
lassign $argv source target

set channel [open $source r]
set text [read $channel]
close $channel

# ---------------------------------------------------------------- logical lines
set lines {}
foreach line [split [string trimright $text \n] \n] {
    if {[string index $line 0] eq "+"} {
        if {![llength $lines]} {
            puts stderr "extracted.tcl: $source starts with a continuation line"
            exit 1
        }
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# ---------------------------------------------------------------- clamp diodes
set count [dict create pd2nw_11v0 0 pw2nd_11v0 0]
set output {}
foreach line $lines {
    if {[regexp {^[xX]\S*\s.*\ssky130_fd_pr__diode_(pd2nw_11v0|pw2nd_11v0)\s} "$line " -> family]} {
        if {[regexp {\mrs_int\s*=} $line]} {
            puts stderr "extracted.tcl: series resistance already set: $line"
            exit 1
        }
        if {$family eq "pw2nd_11v0"
                && [regsub {\mperim\s*=\s*\S+} $line "perim=0" line] != 1} {
            puts stderr "extracted.tcl: no perimeter on $line"
            exit 1
        }
        append line " rs_int=0"
        dict incr count $family
    }
    lappend output $line
}
dict for {family found} $count {
    if {$found < 1} {
        puts stderr "extracted.tcl: no $family diode in $source"
        exit 1
    }
}

set banner "* Generated from $source by layout/extracted.tcl; do not edit."
set channel [open $target w]
puts $channel [join [concat [list $banner] $output] \n]
close $channel
