# ----------------------------------------------------------------------------
# run.tcl    unit tests of the project's own measurements
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set ::passed 0
set ::failed 0
set ::failures {}

# test helpers
proc check {name body} {
    if {[catch {uplevel #0 $body} result]} {
        set result "error: $result"
        set ok 0
    } else {
        set ok [expr {$result eq "1"}]
    }
    if {$ok} {
        incr ::passed
        puts "pass  $name"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name ($result)"
    }
}

proc check_error {name body} {
    if {[catch {uplevel #0 $body} result]} {
        incr ::passed
        puts "pass  $name (refused: [lindex [split $result \n] 0])"
    } else {
        incr ::failed
        lappend ::failures $name
        puts "FAIL  $name (accepted, gave $result)"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set ::scratch [file join $root build tests]
file mkdir $::scratch

# all test files
foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        incr ::failed
        lappend ::failures [file tail $file]
        puts "FAIL  [file tail $file] did not run: $message"
    }
}

puts ""
puts "unit: $::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
