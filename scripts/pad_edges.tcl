# ----------------------------------------------------------------------------
# pad_edges.tcl    pad source edges against both SCRs, chip powered
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] study.tcl]

set record  [file join $study::root runs pad_edges.txt]
set bench   pad_edge
set deck    benches/pad_edge.spice
set corners {ff_hot tt}
set workers 4

# ---------------------------------------------------------------- grid
# Positive levels up to 16 V and negative ones down to -12 V are those a
# miswired or disturbed input may meet; 30 and 50 V (and -30 and -50 V) find
# where a fast edge fires an SCR. The supply clamps the pad through the rail
# diodes, so slow edges never reach a trigger, and 100 ns and 1 us edges run
# through 50 ohm only, which drives the pad hardest.
set amplitudes {7 16 30 50 -1 -12 -30 -50}
set fast_rises {1n 10n}
set slow_rises {100n 1u}
set fast_ohms  {50 1k 10k}
set slow_ohms  {50}

# Rail edges: the pad driven from VDD to 0 V and back (fall) and from 0 V to
# VDD and back (rise), as a powered pad is driven in use, with 1 ns and 10 ns
# edges through 50 ohm to 10 kohm and 0.1 ns edges through 50 ohm and 1 kohm.
# A 0.1 ns edge holds the step to 10 ps for the whole run, about ten times the
# time of a 1 ns edge, so it runs on the rail edges only.
set rail_rises      {1n 10n}
set rail_ohms       {50 1k 10k}
set rail_fast_rises {0.1n}
set rail_fast_ohms  {50 1k}

# A case is {amplitude rise ohm corner rail}; rail 1 is a fall from VDD and
# rail 2 a rise from 0 V, whose amplitude is not used.
set cases {}
foreach corner $corners {
    foreach amplitude $amplitudes {
        foreach rise $fast_rises {
            foreach ohm $fast_ohms {
                lappend cases [list $amplitude $rise $ohm $corner 0]
            }
        }
        foreach rise $slow_rises {
            foreach ohm $slow_ohms {
                lappend cases [list $amplitude $rise $ohm $corner 0]
            }
        }
    }
    foreach rail {1 2} {
        foreach rise $rail_rises {
            foreach ohm $rail_ohms {
                lappend cases [list 0 $rise $ohm $corner $rail]
            }
        }
        foreach rise $rail_fast_rises {
            foreach ohm $rail_fast_ohms {
                lappend cases [list 0 $rise $ohm $corner $rail]
            }
        }
    }
}

# ---------------------------------------------------------------- copy
set copy [study::copy_project pad_edges]

# One configuration for each worker, because `signoff sim` empties the run
# folder of its configuration and bench before it starts.
for {set worker 0} {$worker < $workers} {incr worker} {
    study::write_text [file join $copy signoff pad_edges_$worker.toml] [join [list \
        "include = \"signoff/delta_guard.toml\"" \
        "" \
        "\[\[bench\]\]" \
        "name    = \"$bench\"" \
        "deck    = \"$deck\"" \
        "minutes = 5" \
        ""] \n]
}

# ---------------------------------------------------------------- runs
# A case runs `signoff sim` in the copy with the edge set through --at. Each
# worker takes the next case when its simulation ends.
set figure_names {
    scr_down_before_ua scr_up_before_ua scr_down_peak_ma scr_up_peak_ma
    scr_down_above_1ma_ns scr_up_above_1ma_ns scr_down_snapped_ns scr_up_snapped_ns
    scr_down_fired scr_up_fired
    scr_down_after_ua scr_up_after_ua pad_max_v pad_min_v source_back_v
}
set results [dict create]
set next 0
set running 0

proc start_case {worker} {
    global cases next running copy bench
    if {$next >= [llength $cases]} {
        return
    }
    set index $next
    incr next
    lassign [lindex $cases $index] amplitude rise ohm corner rail
    set command [list signoff sim signoff/pad_edges_$worker.toml $bench --corner $corner --samples 0 \
        --at amplitude=$amplitude --at rise=$rise --at rsource=$ohm --at rail=$rail]
    set here [pwd]
    cd $copy
    set channel [open |[concat $command [list 2>@1]] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list read_case $worker $index $channel ""]
    incr running
}

proc read_case {worker index channel text} {
    global running
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list read_case $worker $index $channel $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    judge_case $index $status $text
    incr running -1
    start_case $worker
    set ::wake 1
}

# A case is read only when every figure is there and readable and both SCRs
# were blocking before the edge; anything else is recorded as a failure.
proc judge_case {index status text} {
    global results bench figure_names cases
    lassign [lindex $cases $index] amplitude rise ohm corner rail
    if {$status && ![regexp -line "^$bench $corner" $text]} {
        set first [lindex [split [string trim $text] \n] 0]
        dict set results $index [list failed "signoff sim did not run ($first)"]
        return
    }
    if {[catch {study::parse_sim $bench $text} parsed]} {
        set first [lindex [split [string trim $text] \n] 0]
        dict set results $index [list failed "no figures ($parsed; $first)"]
        return
    }
    set figures [dict get $parsed figures]
    foreach name $figure_names {
        if {![dict exists $figures $name]} {
            dict set results $index [list failed "no $name (measurement failed)"]
            return
        }
    }
    foreach scr {scr_down scr_up} {
        if {[dict get $figures ${scr}_before_ua] >= 1.0} {
            dict set results $index [list failed "$scr on before the edge"]
            return
        }
    }
    dict set results $index [list ok $figures]
}

set started [clock seconds]
for {set worker 0} {$worker < $workers} {incr worker} {
    start_case $worker
}
while {$running > 0} {
    vwait ::wake
    puts -nonewline stderr "\rpad_edges: [dict size $results] of [llength $cases] cases"
}
puts stderr ""
set minutes [expr {([clock seconds] - $started) / 60.0}]

# ---------------------------------------------------------------- record
# yes: fired; bkdn: above 1 mA for 20 ns or more at its trigger voltage, in
# breakdown without snapping back; no: neither.
proc fired_word {figures scr} {
    if {[dict get $figures ${scr}_fired] >= 0.5} {
        return yes
    }
    if {[dict get $figures ${scr}_above_1ma_ns] >= 20} {
        return bkdn
    }
    return no
}

set columns [format "%-7s  %4s  %6s  %5s  %6s  %-5s  %-5s  %10s  %10s  %8s  %8s  %8s  %8s  %7s  %10s  %10s  %s" \
    corner from amp_v rise r_ohm down up down_pk_ma up_pk_ma down_ns up_ns down_on up_on pad_v down_ua up_ua off]
set lines [list [string trimright $columns]]
set failures 0
set fired {}
set breakdown {}
set held {}
foreach index [lsort -integer [dict keys $results]] {
    lassign [lindex $cases $index] amplitude rise ohm corner rail
    lassign [dict get $results $index] verdict detail
    # from: the source's level before the edge; amp_v: the level it goes to
    switch $rail {
        0 {set from 1.5; set to $amplitude; set rising [expr {$amplitude > 1.5}]}
        1 {set from VDD; set to 0; set rising 0}
        2 {set from 0; set to VDD; set rising 1}
    }
    set head [format "%-7s  %4s  %6s  %5s  %6s" $corner $from $to $rise $ohm]
    if {$verdict ne "ok"} {
        incr failures
        lappend lines "$head  FAILED: $detail"
        continue
    }
    set figures $detail
    # the pad's extreme in the direction of the edge
    set pad_v [expr {$rising ? [dict get $figures pad_max_v] : [dict get $figures pad_min_v]}]
    set down_after [dict get $figures scr_down_after_ua]
    set up_after [dict get $figures scr_up_after_ua]
    set off [expr {$down_after < 1.0 && $up_after < 1.0 ? "yes" : "no"}]
    lappend lines [format "%s  %-5s  %-5s  %10.4g  %10.4g  %8.1f  %8.1f  %8.1f  %8.1f  %7.2f  %10.3g  %10.3g  %s" \
        $head [fired_word $figures scr_down] [fired_word $figures scr_up] \
        [dict get $figures scr_down_peak_ma] [dict get $figures scr_up_peak_ma] \
        [dict get $figures scr_down_above_1ma_ns] [dict get $figures scr_up_above_1ma_ns] \
        [dict get $figures scr_down_snapped_ns] [dict get $figures scr_up_snapped_ns] \
        $pad_v $down_after $up_after $off]
    foreach scr {scr_down scr_up} {
        set case "$scr: [regsub -all {\s+} [string trim $head] { }]"
        switch [fired_word $figures $scr] {
            yes  {lappend fired $case}
            bkdn {lappend breakdown $case}
        }
    }
    if {$off eq "no"} {
        lappend held [regsub -all {\s+} [string trim $head] { }]
    }
}

set summary [list "" "Cases where an SCR fired:"]
if {$fired eq {}} {
    lappend summary "  none"
}
foreach line $fired {
    lappend summary "  $line"
}
lappend summary "" "Cases where an SCR stayed in breakdown above 1 mA without snapping back:"
if {$breakdown eq {}} {
    lappend summary "  none"
}
foreach line $breakdown {
    lappend summary "  $line"
}
lappend summary "" "Cases where an SCR still conducts 1 uA or more 10 us after the return:"
if {$held eq {}} {
    lappend summary "  none"
}
foreach line $held {
    lappend summary "  $line"
}
lappend summary "" "Simulation failures: $failures of [llength $cases]."

set header [list \
    "Generated by 'make pad-edges' (scripts/pad_edges.tcl); do not edit." \
    "Pad source edges into delta_guard of commit [study::commit $copy] ([study::view $copy]), chip powered, deck $deck." \
    "The source sits at 'from', makes one edge to amp_v in the rise time through r_ohm, holds 2 us, returns in the same time" \
    "(from 1.5 V: to 2.7 V after a positive edge or 0.3 V after a negative one; from a rail: to that rail), and the run goes on" \
    "11 us; 10 uA reference, 10 pF MIM on out. Edges of 0.1 ns run from the rails only, through 50 ohm and 1 kohm." \
    "down and up: yes if the SCR fired, its anode current above 1 mA with its voltage below 7 V for 20 ns or more in all; bkdn if it" \
    "stayed above 1 mA at its trigger voltage without snapping back; no otherwise (the deck's comment gives why a 1 mA peak alone is" \
    "not taken). down_pk_ma, up_pk_ma: signed peak anode current. down_ns, up_ns: time above 1 mA. down_on, up_on: time above 1 mA" \
    "below 7 V, ns. pad_v: the pad's extreme in the edge's direction. down_ua, up_ua: anode current 10 us after the return." \
    "off: both below 1 uA then (yes where nothing fired says that both SCRs block again)." \
    "[llength $cases] simulations, [format %.1f $minutes] minutes with $workers workers." \
    ""]
study::write_text $record "[join [concat $header $lines $summary] \n]\n"
puts [study::read_text $record]
if {$failures > 0} {
    puts stderr "pad_edges: $failures simulations failed"
    exit 1
}
