# ----------------------------------------------------------------------------
# kit.tcl    kit models and ngspice runs for the known-answer decks
# ----------------------------------------------------------------------------

proc kit_header {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    if {![file isdirectory $base]} {
        error "no sky130A models under $base"
    }
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param mismatch_factor=1"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include [file join $base $file]"
    }
    return [join $lines \n]
}

# Runs DECK with the kit models in a folder of its own and returns that folder.
proc run_ngspice {name deck} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set text [string map [list @KIT@ [kit_header]] [read_text $deck]]
    write_file [file join $folder run.sp] $text
    write_file [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    return $folder
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
