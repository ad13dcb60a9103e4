# ----------------------------------------------------------------------------
# study.tcl    helpers of the recorded studies outside CI
# ----------------------------------------------------------------------------

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

source [file join $study::root benches lib wrdata.tcl]
source [file join $study::root benches lib ngspice.tcl]

proc study::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc study::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- project copy
# Copies the committed sources of REVISION into build/NAME and returns the
# folder. Work in progress in the tree never reaches a study, and its record
# names the commit.
proc study::copy_project {name {revision HEAD}} {
    variable root
    set copy [file join $root build $name]
    file delete -force $copy
    file mkdir $copy
    set commit [exec git -C $root rev-parse --short $revision]
    set items {}
    foreach item {ip va model benches signoff layout Makefile} {
        if {[exec git -C $root ls-tree --name-only $commit $item] ne ""} {
            lappend items $item
        }
    }
    exec git -C $root archive $commit {*}$items | tar -x -C $copy
    write_text [file join $copy COMMIT] $commit
    exec make -s -C $copy all >@stdout 2>@stderr
    return $copy
}

# "input_core extracted" or "schematic", as the copy's sign-off configuration
# simulates the core.
proc study::view {copy} {
    set text [read_text [file join $copy signoff delta_guard.toml]]
    if {[regexp -line {^\s*(layout|extracted)\s*=} $text]} {
        return "input_core extracted"
    }
    return "schematic"
}

# the commit that the copy was taken from
proc study::commit {copy} {
    return [read_text [file join $copy COMMIT]]
}

# Replaces the value of every line "NAME NODE NODE VALUE" of a cell in the
# copy, and fails unless exactly count lines changed.
proc study::set_element {copy cell element value count} {
    set path [file join $copy ip $cell.spice]
    set text [read_text $path]
    set changed [regsub -all -line "^($element)(\\s+\\S+\\s+\\S+\\s+)\[0-9.eE+-\]+\\S*" \
        $text "\\1\\2$value" text]
    if {$changed != $count} {
        error "$cell: $count lines of $element expected, $changed found"
    }
    write_text $path $text
}

# ---------------------------------------------------------------- sim output
# Reads what `signoff sim` printed for one bench and returns a dict with
# figures (name to value, from the first figure line) and rows (a list of
# {name status value unit bounds where}).
proc study::parse_sim {bench text} {
    set figures {}
    set rows {}
    foreach line [split $text \n] {
        if {$figures eq {} && [regexp "^$bench \[^:\]*: (.+)$" $line -> list]} {
            # signoff ends a long list with "and N more", which are then not
            # in the dict and fail where they are asked for
            regexp {^(.*) and \d+ more$} $list -> list
            set figures [dict create]
            foreach pair [split $list ,] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                    || ![string is double -strict $value]} {
                    error "$bench: unreadable figure '$pair'"
                }
                dict set figures $name $value
            }
        } elseif {[string match "row *" $line]} {
            if {![regexp {^row (\w+), (met|missed|measured)(?: on the schematic)?: (\S+) ?(\S*) \(([^)]*)\) at (.+)$} \
                    $line -> name status value unit bounds where]
                || ![string is double -strict $value]} {
                error "$bench: unreadable row line '$line'"
            }
            lappend rows [list $name $status $value $unit [parse_bounds $bounds] $where]
        }
    }
    if {$figures eq {}} {
        error "$bench printed no figures"
    }
    return [dict create figures $figures rows $rows]
}

# "at least 3, at most 3.5" becomes {3 3.5}; a missing side is {}.
proc study::parse_bounds {text} {
    set low {}
    set high {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [string is double -strict $value]} {
            set low $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [string is double -strict $value]} {
            set high $value
        } else {
            error "unreadable bound '$part'"
        }
    }
    return [list $low $high]
}

# Least distance from value to a bound, as a fraction of that bound; negative
# when the bound is missed.
proc study::margin {value bounds} {
    lassign $bounds low high
    set margins {}
    if {$low ne {}} {
        lappend margins [expr {($value - $low) / max(abs($low), 1e-30)}]
    }
    if {$high ne {}} {
        lappend margins [expr {($high - $value) / max(abs($high), 1e-30)}]
    }
    if {$margins eq {}} {
        error "no bound to measure a margin against"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The four figures of an HBM bench, peak, late, rails and all late, in columns.
proc study::oxide_columns {figures} {
    set columns {}
    foreach name {oxide_peak_v oxide_late_v rails_late_v oxide_all_late_v} {
        lappend columns [format %9.3f [dict get $figures $name]]
    }
    return [join $columns "  "]
}

# ---------------------------------------------------------------- simulation
# The folder where `signoff sim` of CONFIG left BENCH in the copy, at CORNER
# when one is given.
proc study::run_folder {copy config bench {corner ""}} {
    set folder [file join $copy build signoff \
        [file rootname [file tail $config]].sim.$bench spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    return $folder
}

# Runs one bench at one corner of a configuration, from folder, and returns
# what parse_sim makes of it. A missed row still returns its figures.
proc study::simulate {folder config bench corner args} {
    set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$args]
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr {*}$command 2>@1} output]
    cd $here
    if {$status && ![regexp -line "^$bench $corner" $output]} {
        error "$bench at $corner did not run: [lindex [split $output \n] 0]"
    }
    return [parse_sim $bench $output]
}

# ---------------------------------------------------------------- own runs
# Runs a model's testbench in folder, as command with plusargs, and returns
# its wall-clock seconds. Its log must hold the line done.
proc study::timed_model {folder command plusargs done} {
    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$folder' && $command $plusargs > run.log 2>&1"} message]
    set seconds [expr {1e-6 * ([clock microseconds] - $start)}]
    if {$status || ![regexp -line "^[string map {. \\.} $done]\$" [read_text [file join $folder run.log]]]} {
        error "the model failed in $folder, see its run.log"
    }
    return $seconds
}

# Fails unless the time column of a table reaches stop, so that a run that
# ended early is never timed.
proc study::check_end {path stop} {
    lassign [read_wrdata $path] header rows
    set index [lsearch -exact $header time]
    if {$index < 0} {
        error "$path has no time column"
    }
    set end [lindex $rows end $index]
    if {$end < $stop * (1.0 - 1e-9)} {
        error "$path ends at $end s, before $stop s"
    }
}
