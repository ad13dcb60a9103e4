# ----------------------------------------------------------------------------
# extracted.tcl    simulated netlist from the extracted input core
# ----------------------------------------------------------------------------
# usage: tclsh layout/extracted.tcl MAGIC_NETLIST OUTPUT

# Magic gives the 11 V clamp diodes the kit's default series resistance, which
# ngspice divides by the area in um2 to about 1e-11 ohm. That draws microamps
# out of in_int at DC and stalls the HBM transients, so rs_int=0 is set as in
# the schematic. The n+/p-well diode also gets perim=0 as in the schematic,
# because its sidewall charge stops a transient 0.145 V into forward bias.
# The 18 um of sidewall so dropped is 1.4 fF at 1.5 V and 5.8 pA at 125 C (tt).

namespace eval extracted {
    variable strip_model  sky130_fd_pr__res_high_po_1p41
    variable mim_models   {sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__cap_mim_m3_2}
    variable scale        {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# ---------------------------------------------------------------- reading

# Joins continuation lines and drops inline comments ($ after a blank).
proc extracted::logical_lines {text} {
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        regsub {\s\$.*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "the netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A SPICE value in base units, with an optional scale letter.
proc extracted::number {text} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    if {![dict exists $scale $suffix]} {
        error "unknown scale in $text"
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# Splits a flat netlist into its header, the .subckt line, the elements and
# the tail. Each element is a dict: kind (x or c), name, nets, model, params,
# value, and line (its text, rewritten only when something changes).
proc extracted::parse {lines} {
    set header {}
    set subckt ""
    set elements {}
    set tail {}
    set state before
    foreach line $lines {
        set trimmed [string trim $line]
        set first [string tolower [string index $trimmed 0]]
        if {$trimmed eq "" || $first eq "*"} {
            if {$state eq "before"} {
                lappend header $line
            } elseif {$state eq "after"} {
                lappend tail $line
            }
            continue
        }
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $trimmed "="]]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$state ne "before"} {
                error "more than one .subckt: $line"
            }
            if {[llength $words] < 2} {
                error "no name on $line"
            }
            set subckt $line
            set state inside
            continue
        }
        if {$card eq ".ends"} {
            if {$state ne "inside"} {
                error ".ends without .subckt: $line"
            }
            set state after
            lappend tail $line
            continue
        }
        if {$state ne "inside"} {
            if {$first ne "."} {
                error "element outside the subcircuit: $line"
            }
            if {$state eq "before"} {
                lappend header $line
            } else {
                lappend tail $line
            }
            continue
        }
        switch -- $first {
            x {
                set nets {}
                set params {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        lassign [split $word =] key value
                        if {$key eq "" || $value eq ""} {
                            error "garbled parameter $word: $line"
                        }
                        dict set params [string tolower $key] $value
                    } elseif {[dict size $params]} {
                        error "node after a parameter: $line"
                    } else {
                        lappend nets $word
                    }
                }
                if {[llength $nets] < 2} {
                    error "no model on $line"
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                lappend elements [dict create kind x name [lindex $words 0] nets $nets \
                    model $model params $params line $line]
            }
            c {
                if {[llength $words] != 4} {
                    error "capacitor is not NAME NET NET VALUE: $line"
                }
                lassign $words name one two value
                lappend elements [dict create kind c name $name nets [list $one $two] \
                    value [number $value] line $line]
            }
            default {
                error "unparsed line: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "no complete .subckt ... .ends"
    }
    return [dict create header $header subckt $subckt elements $elements tail $tail]
}

proc extracted::ports {netlist} {
    return [lrange [regexp -all -inline {\S+} [dict get $netlist subckt]] 2 end]
}

proc extracted::write_lines {netlist} {
    set lines [dict get $netlist header]
    lappend lines [dict get $netlist subckt]
    foreach element [dict get $netlist elements] {
        lappend lines [dict get $element line]
    }
    return [concat $lines [dict get $netlist tail]]
}

# Rewrites an element's line from its fields.
proc extracted::render {element} {
    set words [list [dict get $element name] {*}[dict get $element nets]]
    if {[dict get $element kind] eq "c"} {
        lappend words [format %.6g [dict get $element value]]
    } else {
        lappend words [dict get $element model]
        dict for {key value} [dict get $element params] {
            lappend words $key=$value
        }
    }
    return [join $words " "]
}

# ---------------------------------------------------------------- clamp diodes
proc extracted::clamp_diodes {lines} {
    set count [dict create pd2nw_11v0 0 pw2nd_11v0 0]
    set output {}
    foreach line $lines {
        if {[regexp {^[xX]\S*\s.*\ssky130_fd_pr__diode_(pd2nw_11v0|pw2nd_11v0)\s} "$line " -> family]} {
            if {[regexp {\mrs_int\s*=} $line]} {
                error "series resistance already set: $line"
            }
            if {$family eq "pw2nd_11v0"
                    && [regsub {\mperim\s*=\s*\S+} $line "perim=0" line] != 1} {
                error "no perimeter on $line"
            }
            append line " rs_int=0"
            dict incr count $family
        }
        lappend output $line
    }
    dict for {family found} $count {
        if {$found < 1} {
            error "no $family diode"
        }
    }
    return $output
}

# ---------------------------------------------------------------- MIM plates

# The sizes of MIM units in the netlist, as {model w l}, each once.
proc extracted::mim_sizes {netlist} {
    variable mim_models
    set sizes {}
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "x" && [dict get $element model] in $mim_models} {
            set size [mim_size $element]
            if {[mim_lookup $sizes $size] < 0} {
                lappend sizes $size
            }
        }
    }
    return $sizes
}

proc extracted::mim_size {element} {
    set size [list [dict get $element model]]
    foreach key {w l} {
        if {![dict exists $element params $key]} {
            error "no $key on [dict get $element line]"
        }
        lappend size [number [dict get $element params $key]]
    }
    if {[llength [dict get $element nets]] != 2} {
        error "a MIM takes two nets: [dict get $element line]"
    }
    return $size
}

# Index of SIZE among the first three fields of RECORDS, or -1.
proc extracted::mim_lookup {records size} {
    lassign $size model w l
    set index 0
    foreach record $records {
        lassign $record other_model other_w other_l
        if {$other_model eq $model && abs($other_w - $w) < 1e-6 && abs($other_l - $l) < 1e-6} {
            return $index
        }
        incr index
    }
    return -1
}

proc extracted::pair {one two} {
    return [lsort [list $one $two]]
}

# Magic reports the metal3-to-metal4 overlap inside each MIM unit as wiring
# capacitance between the plates, which the top plate shields on silicon and
# the kit's model already holds. UNITS gives that part for each size as
# {model w l farads}, and it is taken off the capacitor between each unit's
# two nets.
proc extracted::mim_correct {netlist units} {
    variable mim_models
    set excess [dict create]
    set owners [dict create]
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] ne "x" || [dict get $element model] ni $mim_models} {
            continue
        }
        set size [mim_size $element]
        set index [mim_lookup $units $size]
        if {$index < 0} {
            error "no plate coupling known for [join $size { }] ([dict get $element name])"
        }
        lassign [dict get $element nets] top bottom
        if {$top eq $bottom} {
            error "MIM with both plates on $top: [dict get $element line]"
        }
        set key [pair $top $bottom]
        if {![dict exists $excess $key]} {
            dict set excess $key 0.0
        }
        dict set excess $key [expr {[dict get $excess $key] + [lindex $units $index 3]}]
        dict lappend owners $key [dict get $element name]
    }

    set elements [dict get $netlist elements]
    dict for {key amount} $excess {
        set found {}
        set index 0
        foreach element $elements {
            if {[dict get $element kind] eq "c" && [pair {*}[dict get $element nets]] eq $key} {
                lappend found $index
            }
            incr index
        }
        set devices [join [dict get $owners $key] ", "]
        if {![llength $found]} {
            error "no wiring capacitance between [join $key { and }] to correct for $devices"
        }
        if {[llength $found] > 1} {
            error "several capacitors between [join $key { and }]"
        }
        set element [lindex $elements $found]
        set value [expr {[dict get $element value] - $amount}]
        if {$value < 0} {
            error [format "%s holds %.4g fF between %s, less than the %.4g fF of %s" \
                [dict get $element name] [expr {[dict get $element value] * 1e15}] \
                [join $key { and }] [expr {$amount * 1e15}] $devices]
        }
        dict set element value $value
        dict set element line [render $element]
        lset elements $found $element
    }
    dict set netlist elements $elements
    return $netlist
}

proc extracted::wiring {netlist} {
    set total 0.0
    foreach element [dict get $netlist elements] {
        if {[dict get $element kind] eq "c"} {
            set total [expr {$total + [dict get $element value]}]
        }
    }
    return $total
}

# ---------------------------------------------------------------- schematic names

# The one index in FOUND; with none, NONE is the error, and with several,
# MANY followed by their names.
proc extracted::only {elements found none many} {
    if {![llength $found]} {
        error $none
    }
    if {[llength $found] > 1} {
        set names [lmap index $found {dict get [lindex $elements $index] name}]
        error "$many [join $names {, }]"
    }
    return [lindex $found 0]
}

# Index of the one device of MODEL on NETS (in that order, or either order
# with BOTH), named FOR in errors.
proc extracted::find_one {elements model nets for {both 0}} {
    set found {}
    set index 0
    foreach element $elements {
        if {[dict get $element kind] eq "x" && [dict get $element model] eq $model} {
            set on [lrange [dict get $element nets] 0 1]
            if {$on eq $nets || ($both && $on eq [lreverse $nets])} {
                lappend found $index
            }
        }
        incr index
    }
    return [only $elements $found "no $model on [join $nets { and }] for $for" \
        "$for could be any of"]
}

# The res_high_po strips from pad to in_int, in order, whether each is drawn
# from in_int's side, and the nets between them.
proc extracted::series_chain {elements ports} {
    variable strip_model
    set chain {}
    set flipped {}
    set joints {}
    set net pad
    while {$net ne "in_int"} {
        set found {}
        set index 0
        foreach element $elements {
            if {[dict get $element kind] eq "x" && [dict get $element model] eq $strip_model
                    && $index ni $chain && $net in [lrange [dict get $element nets] 0 1]} {
                lappend found $index
            }
            incr index
        }
        set index [only $elements $found "the series resistor stops at $net" \
            "the series resistor forks at $net into"]
        lassign [dict get [lindex $elements $index] nets] one two
        set next [expr {$one eq $net ? $two : $one}]
        if {$next eq $net} {
            error "strip [dict get [lindex $elements $index] name] has both ends on $net"
        }
        lappend chain $index
        lappend flipped [expr {$two eq $net}]
        if {$next ne "in_int"} {
            if {$next in $ports} {
                error "the series resistor runs into port $next"
            }
            lappend joints $next
        }
        set net $next
    }
    return [list $chain $flipped $joints]
}

proc extracted::rename {netlist} {
    variable strip_model
    set elements [dict get $netlist elements]
    set ports [ports $netlist]
    foreach port {pad in_int vdd vss} {
        set nets [concat {*}[lmap element $elements {dict get $element nets}]]
        if {$port ni $nets} {
            error "no net $port"
        }
    }

    # Strips are turned to run from pad to in_int as in the schematic, so that
    # a probe of their current reads with the same sign in both views.
    lassign [series_chain $elements $ports] chain flipped joints
    set devices [dict create]
    set position 0
    foreach index $chain turn $flipped {
        dict set devices $index xrser[incr position]
        if {$turn} {
            set element [lindex $elements $index]
            set nets [dict get $element nets]
            dict set element nets [list [lindex $nets 1] [lindex $nets 0] {*}[lrange $nets 2 end]]
            dict set element line [render $element]
            lset elements $index $element
        }
    }
    dict set devices [find_one $elements sky130_fd_pr__diode_pd2nw_11v0 {in_int vdd} xd_up] xd_up
    dict set devices [find_one $elements sky130_fd_pr__diode_pw2nd_11v0 {vss in_int} xd_dn] xd_dn
    dict set devices [find_one $elements sky130_fd_pr__cap_mim_m3_1 {in_int vss} xc_f 1] xc_f

    set nets [dict create]
    set position 0
    foreach joint $joints {
        dict set nets $joint rser[incr position]
    }

    # no new name may be taken already
    set taken_devices {}
    set taken_nets [lmap port $ports {string tolower $port}]
    set index 0
    foreach element $elements {
        if {![dict exists $devices $index]} {
            lappend taken_devices [string tolower [dict get $element name]]
        }
        foreach net [dict get $element nets] {
            if {![dict exists $nets $net]} {
                lappend taken_nets [string tolower $net]
            }
        }
        incr index
    }
    foreach name [dict values $devices] {
        if {$name in $taken_devices} {
            error "device name $name is taken"
        }
    }
    foreach name [dict values $nets] {
        if {$name in $taken_nets} {
            error "net name $name is taken"
        }
    }

    set index 0
    foreach element $elements {
        set changed 0
        if {[dict exists $devices $index]} {
            dict set element name [dict get $devices $index]
            set changed 1
        }
        set renamed [lmap net [dict get $element nets] {
            if {[dict exists $nets $net]} {
                set changed 1
                dict get $nets $net
            } else {
                set net
            }
        }]
        if {$changed} {
            dict set element nets $renamed
            dict set element line [render $element]
        }
        lset elements $index $element
        incr index
    }
    dict set netlist elements $elements
    return $netlist
}

# ---------------------------------------------------------------- whole flow

# The simulated netlist from Magic's, as lines, with UNITS as in mim_correct.
proc extracted::transform {lines units} {
    set netlist [parse [clamp_diodes $lines]]
    set netlist [mim_correct $netlist $units]
    set netlist [rename $netlist]
    return [write_lines $netlist]
}

proc extracted::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: tclsh layout/extracted.tcl MAGIC_NETLIST OUTPUT"
    }
    lassign $argv source target
    if {![file isfile $source]} {
        error "no netlist $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel

    set lines [logical_lines $text]
    set netlist [parse $lines]
    set folder [file join [file dirname $target] mim_units]
    set units [mim_units::measure [mim_sizes $netlist] $folder]
    set output [transform $lines $units]

    foreach unit $units {
        lassign $unit model w l farads
        puts [format "extracted.tcl: %s %g x %g um, %.3f fF of plate overlap taken off" \
            $model $w $l [expr {$farads * 1e15}]]
    }
    puts [format "extracted.tcl: wiring capacitance %.2f fF, %.2f fF after" \
        [expr {[wiring $netlist] * 1e15}] [expr {[wiring [parse $output]] * 1e15}]]

    set banner "* Generated from $source by layout/extracted.tcl; do not edit."
    set channel [open $target w]
    puts $channel [join [concat [list $banner] $output] \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] mim_units.tcl]
    if {[catch {extracted::main $argv} message]} {
        puts stderr "extracted.tcl: $message"
        exit 1
    }
}
