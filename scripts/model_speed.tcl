# ----------------------------------------------------------------------------
# model_speed.tcl    model against transistors, run time
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] study.tcl]
source [file join $study::root benches lib model_compare.tcl]

set record  [file join $study::root runs model_speed.txt]
set corners {tt ss_cold ss_hot ff_cold ff_hot}
set config  signoff/delta_guard.toml
set periods 100

# ---------------------------------------------------------------- copy
set copy [study::copy_project model_speed]

# ---------------------------------------------------------------- runs
# The transistors on a deck of the copy, with the corner's header and cells.
proc transistors {copy corner_folder name deck output stop {replacements {}}} {
    set folder [file join $corner_folder speed_$name]
    file delete -force $folder
    file mkdir $folder
    study::write_text [file join $folder run.sp] [ngspice::deck_text $copy $deck \
        [file join $corner_folder header.spice] [file join $corner_folder cells.spice] \
        $replacements]
    set seconds [ngspice::run $folder [file join $copy build osdi scr.osdi] $name]
    study::check_end [file join $folder $output] $stop
    return [list $seconds [file join $folder $output]]
}

# benches/model_compare.sv with the corner's parameters, built by Icarus and
# by Verilator; returns the seconds of the Verilator build
proc build_models {copy corner_folder} {
    set folder [file join $corner_folder speed_build]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $corner_folder model_params.svh] $folder
    set sources [list [file join $copy model delta_guard.sv] [file join $copy benches model_compare.sv]]
    if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model_compare.vvp] \
            {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set start [clock microseconds]
    if {[catch {exec verilator --binary --timing -j 1 -I$folder --Mdir [file join $folder verilator] \
            --top-module model_compare -o model_compare {*}$sources >& [file join $folder verilator.log]}]} {
        error "verilator failed, see $folder/verilator.log"
    }
    return [expr {1e-6 * ([clock microseconds] - $start)}]
}

# One bench of the model, one process, built as simulator names; returns
# {seconds table}.
proc model {corner_folder simulator bench vdd stop {plusargs {}}} {
    set build [file join $corner_folder speed_build]
    set folder [file join $corner_folder speed_${simulator}_$bench]
    file delete -force $folder
    file mkdir $folder
    if {$simulator eq "icarus"} {
        set command "vvp -n [file join $build model_compare.vvp]"
    } else {
        set command [file join $build verilator model_compare]
    }
    set seconds [study::timed_model $folder $command \
        [concat +bench=$bench +vdd=$vdd $plusargs] "model_$bench: done"]
    set table [file join $folder model_$bench.txt]
    study::check_end $table $stop
    return [list $seconds $table]
}

proc rows {path} {
    llength [lindex [read_wrdata $path] 1]
}

# The model bench fits each corner's parameters and leaves them in its run
# folder with the corner's header and cells. The timed runs go one at a time.
set sine_stop   [expr {50e-6 + $periods * 100e-6}]
set beyond_stop 20.2e-3
set columns {corner build_s
    sine_transistors_s sine_icarus_s sine_verilator_s sine_ratio sine_points sine_error_mv
    beyond_transistors_s beyond_icarus_s beyond_verilator_s beyond_ratio beyond_points}
set lines [list [join $columns "  "]]
foreach corner $corners {
    study::simulate $copy $config model $corner
    set folder [study::run_folder $copy $config model $corner]
    if {![regexp -line {^\.param vdd=(\S+)$} [study::read_text [file join $folder header.spice]] \
            -> vdd] || ![string is double -strict $vdd]} {
        error "$corner: no supply in header.spice"
    }
    set build [build_models $copy $folder]

    lassign [transistors $copy $folder sine benches/model_sine.spice model_sine.txt $sine_stop \
        [list ".param sine_periods = 2" ".param sine_periods = $periods"]] sine_transistors sine_reference
    lassign [model $folder icarus sine $vdd $sine_stop +periods=$periods] sine_icarus
    lassign [model $folder verilator sine $vdd $sine_stop +periods=$periods] sine_verilator sine_table
    set sine_error [model_compare::largest_difference \
        [model_compare::curve $sine_table out] [model_compare::curve $sine_reference v(out)] \
        50e-6 $sine_stop]

    lassign [transistors $copy $folder beyond benches/model_beyond.spice model_beyond.txt \
        $beyond_stop] beyond_transistors
    lassign [model $folder icarus beyond $vdd $beyond_stop] beyond_icarus
    lassign [model $folder verilator beyond $vdd $beyond_stop] beyond_verilator beyond_table

    lappend lines [format "%-7s  %7.1f  %18.3f  %13.3f  %16.3f  %10.0f  %11d  %13.4f  %20.3f  %15.3f  %18.3f  %12.1f  %13d" \
        $corner $build $sine_transistors $sine_icarus $sine_verilator \
        [expr {$sine_transistors / $sine_verilator}] [rows $sine_table] [expr {1e3 * $sine_error}] \
        $beyond_transistors $beyond_icarus $beyond_verilator \
        [expr {$beyond_transistors / $beyond_verilator}] [rows $beyond_table]]
}

set header [list \
    "Generated by 'make model-speed' (scripts/model_speed.tcl); do not edit." \
    "Decks and model of commit [study::commit $copy] ([study::view $copy]), parameters of each corner" \
    "from its model bench. Wall-clock seconds of one process on one thread, start-up included:" \
    "ngspice on the transistors, and the model at its defaults in benches/model_compare.sv, run by" \
    "vvp (Icarus) and as a Verilator binary, whose build (build_s, one make job) is not in its run" \
    "time. ratio is transistors over Verilator; points are the rows that the model's run wrote, one" \
    "at each change of its outputs. sine: 50 us at 2.7 V, then 10 ms of the 10 kHz sine from 0.3 to" \
    "2.7 V through 10 kohm into 10 pF (benches/model_sine.spice with $periods periods, 40 ns step; the" \
    "model's source in 0.125 us chords); sine_error_mv is the largest difference of the Verilator run" \
    "from the transistors over the 10 ms. beyond: benches/model_beyond.spice, 10 ms ramps to VDD + 1 V" \
    "and to -1 V through 10 kohm, with the clamps conducting." \
    ""]
study::write_text $record "[join [concat $header $lines] \n]\n"
puts [study::read_text $record]
