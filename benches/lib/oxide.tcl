# ----------------------------------------------------------------------------
# oxide.tcl    gate-oxide stress of an HBM run
# ----------------------------------------------------------------------------

namespace eval oxide {
    variable late_s   10e-9
    variable raw_name hbm.raw
}

# ---------------------------------------------------------------- raw file

# Reads an ngspice raw file, ASCII or binary, into a dict: time, the list of
# sample times, and vectors, a dict from lower-case name to its samples.
# Node voltages are keyed by the bare node name, without v( ). With WANTED,
# only those vectors are kept, and each must be there. An extracted core
# leaves hundreds of device-internal nodes in the file, which would not fit in
# memory as Tcl lists for several runs at once.
proc oxide::read_raw {path {wanted {}}} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    # header, line by line, so that the samples stay one byte array
    set channel [open $path r]
    fconfigure $channel -translation binary
    set header {}
    set binary ""
    while {[gets $channel line] >= 0} {
        if {$line in {Values: Binary:}} {
            set binary [expr {$line eq "Binary:"}]
            break
        }
        lappend header $line
    }
    if {$binary eq ""} {
        close $channel
        error "$path: no Values: or Binary: line"
    }
    set body [read $channel]
    close $channel

    set flags     ""
    set variables ""
    set points    ""
    foreach line $header {
        regexp {^Flags:\s*(.*)$} $line -> flags
        regexp {^No\. Variables:\s*(\S+)} $line -> variables
        regexp {^No\. Points:\s*(\S+)} $line -> points
    }
    set list_start [lsearch -exact $header Variables:]
    if {$list_start < 0} {
        error "$path: no variable list"
    }
    if {![string is integer -strict $variables] || $variables < 2} {
        error "$path: bad variable count '$variables'"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: bad point count '$points'"
    }
    if {[lsearch -exact $flags real] < 0} {
        error "$path: flags '$flags' are not real data"
    }

    # variable names
    set names {}
    for {set number 0} {$number < $variables} {incr number} {
        set fields [lindex $header [expr {$list_start + 1 + $number}]]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $number} {
            error "$path: bad variable line '$fields'"
        }
        set name [string tolower [lindex $fields 1]]
        if {[lindex $fields 2] eq "voltage"} {
            regexp {^v\((.*)\)$} $name -> name
        }
        if {$name in $names} {
            error "$path: vector $name listed twice"
        }
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first vector is [lindex $names 0], not time"
    }

    # columns kept
    if {![llength $wanted]} {
        set wanted $names
    }
    set columns {}
    foreach name [lsort -unique [concat time $wanted]] {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "net $name is not in the raw file"
        }
        lappend columns $column
    }

    # samples
    set expected [expr {$points * $variables}]
    if {$binary} {
        set bytes [expr {8 * $expected}]
        if {[string length $body] < $bytes} {
            error "$path: truncated, [string length $body] of $bytes bytes"
        }
        if {[string length $body] > $bytes} {
            error "$path: [expr {[string length $body] - $bytes}] bytes beyond $points points"
        }
        set vectors [dict create]
        foreach column $columns {
            set samples {}
            for {set offset [expr {8 * $column}]} {$offset < $bytes} {incr offset [expr {8 * $variables}]} {
                binary scan $body @${offset}q value
                lappend samples $value
            }
            if {[regexp -nocase {nan|inf} $samples]} {
                set point [lsearch -regexp $samples {(?i)nan|inf}]
                error "$path: value '[lindex $samples $point]' of [lindex $names $column] at point $point"
            }
            dict set vectors [lindex $names $column] $samples
        }
    } else {
        # each point is its index followed by one value a vector
        set words [regexp -all -inline {\S+} $body]
        set count [expr {$points * ($variables + 1)}]
        if {[llength $words] < $count} {
            error "$path: truncated, [llength $words] of $count values"
        }
        if {[llength $words] > $count} {
            error "$path: [expr {[llength $words] - $count}] values beyond $points points"
        }
        set values {}
        for {set point 0} {$point < $points} {incr point} {
            set first [expr {$point * ($variables + 1)}]
            if {[lindex $words $first] ne $point} {
                error "$path: point $point is numbered '[lindex $words $first]'"
            }
            lappend values {*}[lrange $words $first+1 $first+$variables]
        }
        set position [lsearch -not -regexp $values {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}]
        if {$position >= 0} {
            error "$path: value '[lindex $values $position]' of\
                [lindex $names [expr {$position % $variables}]] at point [expr {$position / $variables}]"
        }
        set vectors [dict create]
        foreach column $columns {
            set samples {}
            for {set position $column} {$position < $expected} {incr position $variables} {
                lappend samples [lindex $values $position]
            }
            dict set vectors [lindex $names $column] $samples
        }
    }

    set times [dict get $vectors time]
    for {set point 1} {$point < $points} {incr point} {
        if {[lindex $times $point] < [lindex $times $point-1]} {
            error "$path: time runs backwards at point $point"
        }
    }
    return [dict create time $times vectors $vectors]
}

# Samples of one node voltage; ground reads as zero.
proc oxide::voltage {raw net} {
    if {$net in {0 gnd}} {
        return [lrepeat [llength [dict get $raw time]] 0.0]
    }
    if {![dict exists $raw vectors $net]} {
        error "net $net is not in the raw file"
    }
    return [dict get $raw vectors $net]
}

# ---------------------------------------------------------------- netlist

# Text of a SPICE file; a deck's first line is its title and is dropped.
proc oxide::read_spice {path {titled 0}} {
    if {![file isfile $path]} {
        error "no SPICE file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$titled} {
        set text [join [lrange [split $text \n] 1 end] \n]
    }
    return $text
}

# Logical lines of a SPICE text, lower case, comments and continuations
# resolved.  Lines inside .control blocks are dropped.
proc oxide::spice_lines {text} {
    set logical {}
    set in_control 0
    foreach line [split [string tolower $text] \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\.control\b} $line]} {
            set in_control 1
            continue
        }
        if {[regexp {^\s*\.endc\b} $line]} {
            set in_control 0
            continue
        }
        if {$in_control || [regexp {^\s*\*} $line]} {
            continue
        }
        regsub {(\s\$|;).*$} $line "" line
        regsub -all {\s*=\s*} $line "=" line
        if {[string index $line 0] eq "+"} {
            if {![llength $logical]} {
                error "continuation line with nothing before it"
            }
            lset logical end "[lindex $logical end] [string range $line 1 end]"
            continue
        }
        if {[string trim $line] ne ""} {
            lappend logical [string trim $line]
        }
    }
    return $logical
}

# Splits an X line into {name nodes model}.
proc oxide::instance {line} {
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend words $word
    }
    if {[llength $words] < 2} {
        error "instance line without a model: $line"
    }
    return [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
}

# Reads subcircuits from FILES into a dict: name -> {ports LIST instances LIST},
# each instance being {name nodes model}. The first line of each file in DECKS
# is a title and is skipped.
proc oxide::read_netlist {files {decks {}}} {
    set cells [dict create]
    foreach file [concat $files $decks] {
        set text [read_spice $file [expr {$file in $decks}]]

        set current ""
        foreach line [spice_lines $text] {
            set words [regexp -all -inline {\S+} $line]
            switch -glob -- [lindex $words 0] {
                .subckt {
                    if {$current ne ""} {
                        error "$file: subcircuit inside $current"
                    }
                    set current [lindex $words 1]
                    if {[dict exists $cells $current]} {
                        error "$file: subcircuit $current defined twice"
                    }
                    set ports {}
                    foreach word [lrange $words 2 end] {
                        if {[string first = $word] >= 0 || $word eq "params:"} {
                            break
                        }
                        lappend ports $word
                    }
                    dict set cells $current [dict create ports $ports instances {}]
                }
                .ends {
                    if {$current eq ""} {
                        error "$file: .ends outside a subcircuit"
                    }
                    set current ""
                }
                x* {
                    if {$current ne ""} {
                        dict with cells $current {
                            lappend instances [instance $line]
                        }
                    }
                }
            }
        }
        if {$current ne ""} {
            error "$file: subcircuit $current has no .ends"
        }
    }
    return $cells
}

# Kit MOS type of a model name, or "" for anything else.
proc oxide::mos_type {model} {
    if {[regexp {^sky130_fd_pr__([np])fet_} $model -> type]} {
        return ${type}fet
    }
    return ""
}

# Port-to-net map of CELL instanced on NETS.
proc oxide::port_map {cells cell nets} {
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nets]} {
        error "$cell has [llength $ports] ports, given [llength $nets] nets"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map $port $net
    }
    return $map
}

# Full name of NODE inside the instance PATH whose ports MAP names.
proc oxide::net_name {map path node} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {$node in {0 gnd}} {
        return 0
    }
    return $path.$node
}

# Every kit transistor below CELL, instanced as PATH on the nets NETS.
# Each is a dict: device, type, drain, gate, source, bulk (full net names)
# and chain (cells from the top down, CELL first).
proc oxide::transistors {cells cell path nets {chain {}}} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell"
    }
    if {[catch {port_map $cells $cell $nets} map]} {
        error "$path: $map"
    }
    lappend chain $cell

    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes model
        set full [lmap node $nodes {net_name $map $path $node}]
        set type [mos_type $model]
        if {$type ne ""} {
            if {[llength $nodes] != 4} {
                error "$path.$name: a transistor needs 4 nodes, has [llength $nodes]"
            }
            lassign $full drain gate source bulk
            lappend found [dict create device $path.$name type $type \
                drain $drain gate $gate source $source bulk $bulk \
                chain $chain]
        } elseif {[dict exists $cells $model]} {
            lappend found {*}[transistors $cells $model $path.$name $full $chain]
        }
    }
    return $found
}

# The one instance of CELL at the top level of a deck: {name nets}.
proc oxide::top_instance {deck cell} {
    set found {}
    set depth 0
    foreach line [spice_lines [read_spice $deck 1]] {
        switch -glob -- $line {
            .subckt* { incr depth }
            .ends*   { incr depth -1 }
            x* {
                if {$depth == 0} {
                    lassign [instance $line] name nodes model
                    if {$model eq $cell} {
                        lappend found [list $name $nodes]
                    }
                }
            }
        }
    }
    if {[llength $found] != 1} {
        error "$deck: [llength $found] instances of $cell at the top level, expected one"
    }
    return [lindex $found 0]
}

# ---------------------------------------------------------------- stress

# Gate pairs of TRANSISTORS, each {gate other label}, against the source,
# drain, bulk and the two rails. A pair of nets that an earlier device already
# gave is left out, because worst keeps the first of equal values anyway.
proc oxide::pairs {transistors vdd vss} {
    set pairs {}
    set seen [dict create]
    foreach device $transistors {
        set gate [dict get $device gate]
        foreach {terminal net} [list source [dict get $device source] \
                drain [dict get $device drain] bulk [dict get $device bulk] \
                vdd $vdd vss $vss] {
            if {$net ne $gate && ![dict exists $seen $gate $net]} {
                dict set seen $gate $net 1
                lappend pairs [list $gate $net "[dict get $device device] gate-$terminal"]
            }
        }
    }
    return $pairs
}

# Largest abs(v(a) - v(b)) over PAIRS, each {a b label}, from time FROM to the
# end.  A FROM between two samples adds the interpolated value there.
# Returns {value time label}.
proc oxide::worst {raw pairs from} {
    if {![llength $pairs]} {
        error "no pairs to compare"
    }
    set times [dict get $raw time]
    set count [llength $times]
    if {$from > [lindex $times end]} {
        error "the run ends at [lindex $times end] s, before $from s"
    }
    set first 0
    while {[lindex $times $first] < $from} {
        incr first
    }

    set best_value -1.0
    set best_time  ""
    set best_label ""
    foreach pair $pairs {
        lassign $pair one two label
        set difference {}
        foreach a [voltage $raw $one] b [voltage $raw $two] {
            lappend difference [expr {$a - $b}]
        }
        if {$first > 0 && [lindex $times $first] > $from} {
            set t0 [lindex $times $first-1]
            set t1 [lindex $times $first]
            set d0 [lindex $difference $first-1]
            set d1 [lindex $difference $first]
            set value [expr {abs($d0 + ($d1 - $d0) * ($from - $t0) / ($t1 - $t0))}]
            if {$value > $best_value} {
                lassign [list $value $from $label] best_value best_time best_label
            }
        }
        for {set point $first} {$point < $count} {incr point} {
            set value [expr {abs([lindex $difference $point])}]
            if {$value > $best_value} {
                lassign [list $value [lindex $times $point] $label] best_value best_time best_label
            }
        }
    }
    return [list $best_value $best_time $best_label]
}

# ---------------------------------------------------------------- report

# Full names of the follower's two inputs, in_int and fb of the one
# input_core below delta_guard, which hold in a flat extracted core too.
proc oxide::core_inputs {netlist top nets} {
    set map [port_map $netlist delta_guard $nets]
    set found {}
    foreach instance [dict get $netlist delta_guard instances] {
        lassign $instance name nodes model
        if {$model eq "input_core"} {
            lappend found [list $name $nodes]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of input_core in delta_guard, expected one"
    }
    lassign [lindex $found 0] name nodes
    if {![dict exists $netlist input_core]} {
        error "no subcircuit input_core"
    }
    set index [lsearch -exact [dict get $netlist input_core ports] fb]
    if {$index < 0} {
        error "input_core has no port fb"
    }
    return [list $top.$name.in_int [net_name $map $top [lindex $nodes $index]]]
}

# Gate pairs of one HBM run in FOLDER, as a dict: pair and path (lists of
# {a b label} for the input pair and for every transistor of the signal path),
# vdd and vss (the rail nets) and inputs (in_int and fb). The cells are read
# from the netlist that the run simulated, its cells.spice and the deck,
# unless CELL_FILES are given.
proc oxide::stress_pairs {folder {cell_files ""}} {
    set deck [file join $folder run.sp]
    if {$cell_files eq ""} {
        set netlist [read_netlist [list [file join $folder cells.spice]] [list $deck]]
    } else {
        set netlist [read_netlist $cell_files]
    }

    lassign [top_instance $deck delta_guard] top nets
    set every [transistors $netlist delta_guard $top $nets]

    set ports [dict get $netlist delta_guard ports]
    foreach rail {vdd vss} {
        set index [lsearch -exact $ports $rail]
        if {$index < 0} {
            error "delta_guard has no port $rail"
        }
        set $rail [lindex $nets $index]
    }

    # input pair and the whole signal path
    # A dummy, with drain, gate and source on one net, carries no signal and
    # is left out, as LVS drops it.
    set inputs [core_inputs $netlist $top $nets]
    set pair {}
    set path {}
    foreach device $every {
        set chain [dict get $device chain]
        set gate [dict get $device gate]
        if {$gate eq [dict get $device drain] && $gate eq [dict get $device source]} {
            continue
        }
        if {"input_core" in $chain || "bias_mirror" in $chain} {
            lappend path $device
        }
        if {"input_core" in $chain && [dict get $device type] eq "pfet" && $gate in $inputs} {
            lappend pair $device
        }
    }
    set gates [lsort -unique [lmap device $pair {dict get $device gate}]]
    if {$gates ne [lsort $inputs]} {
        error "input pair gates on '$gates', expected [join $inputs { and }]"
    }
    if {![dict exists $netlist bias_mirror] || [llength $path] <= 2} {
        error "no transistors of input_core and bias_mirror found below delta_guard"
    }

    return [dict create pair [pairs $pair $vdd $vss] path [pairs $path $vdd $vss] \
        vdd $vdd vss $vss inputs $inputs]
}

# Figures of one HBM run in FOLDER, as {name value time label} records.
proc oxide::figures {folder {cell_files ""}} {
    variable late_s
    variable raw_name
    set stress [stress_pairs $folder $cell_files]
    set pair_pairs [dict get $stress pair]
    set path_pairs [dict get $stress path]
    set vdd [dict get $stress vdd]
    set vss [dict get $stress vss]

    set wanted {}
    foreach pair [concat $pair_pairs $path_pairs [list [list $vdd $vss]]] {
        foreach net [lrange $pair 0 1] {
            if {$net ni {0 gnd}} {
                lappend wanted $net
            }
        }
    }
    set raw [read_raw [file join $folder $raw_name] [lsort -unique $wanted]]
    set figures {}
    lappend figures [list oxide_peak_v {*}[worst $raw $pair_pairs 0.0]]
    lappend figures [list oxide_late_v {*}[worst $raw $pair_pairs $late_s]]
    lappend figures [list rails_late_v {*}[worst $raw [list [list $vdd $vss "$vdd-$vss"]] $late_s]]
    lappend figures [list oxide_all_late_v {*}[worst $raw $path_pairs $late_s]]
    return $figures
}

proc oxide::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [figures $::env(SIGNOFF_DIR)]
    foreach record $figures {
        lassign $record name value time label
        puts [format "%-17s = %.4f" $name $value]
    }
    foreach record $figures {
        lassign $record name value time label
        puts [format "worst %-17s %8.3f V at %10.3f ns, %s" $name $value [expr {$time * 1e9}] $label]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {oxide::main} message]} {
        puts stderr "oxide.tcl: $message"
        exit 1
    }
}
