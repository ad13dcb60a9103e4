# ----------------------------------------------------------------------------
# ngspice.tcl    bench decks run outside signoff
# ----------------------------------------------------------------------------

namespace eval ngspice {
    # lines of a log that void its run
    variable failures {
        {(?i)^\s*(pp)?error\s*:}
        {(?i)simulation\(s\) aborted}
        {(?i)timestep too small}
        {(?i)no such vector}
        {(?i)measurement failed}
        {(?i)draws .* at the operating point}
    }
}

# A deck as a run of its own: its title, the corner's header and netlist,
# then its body with relative includes taken from root. Each {old new} pair
# replaces one whole line, which must appear exactly once.
proc ngspice::deck_text {root deck header netlist {replacements {}}} {
    set path [file join $root $deck]
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+(\S+)} $line -> include] && [file pathtype $include] eq "relative"} {
            set line ".include [file join $root $include]"
        }
        lappend body $line
    }
    foreach {old new} $replacements {
        set found [lsearch -all -exact $body $old]
        if {[llength $found] != 1} {
            error "$deck holds [llength $found] lines '$old', not 1"
        }
        lset body [lindex $found 0] $new
    }
    join [concat [list [lindex $lines 0] ".include $header" ".include $netlist"] $body] \n
}

proc ngspice::check_log {text what} {
    variable failures
    foreach pattern $failures {
        if {[regexp -line -- $pattern $text line]} {
            error "$what: ngspice says '[string trim $line]'"
        }
    }
}

# Runs ngspice on run.sp in folder with the settings of the sign-off decks
# and the SCR model at osdi, and returns its wall-clock seconds.
proc ngspice::run {folder osdi what} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
        "set ngbehavior=hsa" "osdi '$osdi'"] \n]
    close $channel

    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set seconds [expr {1e-6 * ([clock microseconds] - $start)}]
    if {$status} {
        error "$what: ngspice failed ($message), see $folder/run.log"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    check_log $log "$what ($folder/run.log)"
    return $seconds
}
