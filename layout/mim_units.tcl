# ----------------------------------------------------------------------------
# mim_units.tcl    Magic's plate coupling of lone MIM units
# ----------------------------------------------------------------------------

# Each unit size is generated alone by the kit and extracted through GDS with
# the settings of the sign-off extraction, so the capacitance that Magic puts
# between its plates is exactly what it adds for every such unit of the core,
# fringe terms included. The tech file's overlap terms would need the
# generator's outlines redrawn by hand. Metal joining the units of an array
# lies outside the lone unit and stays in the netlist.

namespace eval mim_units {}

proc mim_units::magic_command {} {
    if {[info exists ::env(MAGICRC)] && $::env(MAGICRC) ne ""} {
        set rcfile $::env(MAGICRC)
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    } else {
        error "PDK_ROOT is not set"
    }
    if {![file isfile $rcfile]} {
        error "no Magic startup file $rcfile"
    }
    set magic magic
    if {[info exists ::env(MAGIC)] && $::env(MAGIC) ne ""} {
        set magic $::env(MAGIC)
    }
    if {[auto_execok $magic] eq ""} {
        error "$magic is not installed"
    }
    return [list $magic -dnull -noconsole -rcfile [file normalize $rcfile]]
}

# Runs SCRIPT in Magic from FOLDER; the script must print DONE at its end.
proc mim_units::run_magic {folder name script} {
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel "crashbackups stop"
    puts $channel "drc off"
    puts $channel "if {\[catch {\n$script\n} problem\]} { puts \"FAILED: \$problem\" } else { puts DONE }"
    puts $channel "quit -noprompt"
    close $channel

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}[magic_command] $name.tcl < /dev/null > $name.log 2>@1} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || ![regexp -line {^DONE$} $text]} {
        regexp -line {^FAILED: .*$} $text message
        error "Magic failed in $log: $message"
    }
}

# Plate coupling of the one MIM unit in a lone extraction, in F.
proc mim_units::plate_coupling {text size} {
    set netlist [extracted::parse [extracted::logical_lines $text]]
    set plates {}
    set total 0.0
    set count 0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "x"} {
            if {[llength $plates]} {
                error "more than one device in the lone unit"
            }
            if {[extracted::mim_lookup [list $size] [extracted::mim_size $element]] != 0} {
                error "the lone unit came out as [dict get $element line]"
            }
            set plates [extracted::pair {*}[dict get $element nets]]
        }
    }
    if {![llength $plates]} {
        error "no device in the lone unit of [join $size { }]"
    }
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "c" && [extracted::pair {*}[dict get $element nets]] eq $plates} {
            set total [expr {$total + [dict get $element value]}]
            incr count
        }
    }
    if {!($total > 0)} {
        error "no capacitance between the plates of the lone unit of [join $size { }]"
    }
    return $total
}

# Returns {model w l farads} for every {model w l} of SIZES.
proc mim_units::measure {sizes folder} {
    if {![llength $sizes]} {
        return {}
    }
    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]

    # generate, flatten and write
    set script {}
    set index 0
    foreach size $sizes {
        lassign $size model w l
        incr index
        append script [join [list \
            "load unit$index" \
            "box 0 0 0 0" \
            "magic::gencell sky130::$model xunit w $w l $l" \
            "select top cell" \
            "flatten flat$index" \
            "load flat$index" \
            "gds write [file join $folder unit$index.gds]"] \n] \n
    }
    run_magic $folder generate $script

    # extract as the sign-off extraction does
    set script {}
    set index 0
    foreach size $sizes {
        incr index
        append script [join [list \
            "gds read [file join $folder unit$index.gds]" \
            "load flat$index" \
            "select top cell" \
            "expand" \
            "extract do local" \
            "ext2spice lvs" \
            "ext2spice hierarchy off" \
            "ext2spice subcircuit top on" \
            "ext2spice cthresh 0" \
            "extract no resistance" \
            "extract do aliases" \
            "extract all" \
            "ext2spice -o unit$index.spice"] \n] \n
    }
    run_magic $folder extract $script

    set units {}
    set index 0
    foreach size $sizes {
        incr index
        set path [file join $folder unit$index.spice]
        if {![file isfile $path]} {
            error "Magic wrote no $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        lappend units [concat $size [plate_coupling $text $size]]
    }
    return $units
}
