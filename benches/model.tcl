# ----------------------------------------------------------------------------
# model.tcl    real-number model against the transistors
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib wrdata.tcl]
source [file join $here lib loop.tcl]
source [file join $here lib snapback.tcl]
source [file join $here lib model_fit.tcl]

namespace eval model {
    variable root [file dirname $::here]
    variable timing {}
}

# ---------------------------------------------------------------- environment
proc model::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set"
    }
    return $::env($key)
}

proc model::read_text {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- ngspice
# A deck of benches/ in a folder of its own under the run folder, with the
# corner's header and the cells in front of its body.
proc model::simulate {deck name} {
    variable root
    variable timing
    set folder [file join [setting DIR] $name]
    file delete -force $folder
    file mkdir $folder

    set lines [split [read_text [file join $root $deck]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    write_text [file join $folder run.sp] [join [concat [list [lindex $lines 0] \
        ".include [setting HEADER]" ".include [setting NETLIST]"] $body] \n]

    # The osdi and the ngspice settings that sign-off decks run with.
    write_text [file join $folder .spiceinit] [join [list \
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa" \
        "osdi '[file join $root build osdi scr.osdi]'"] \n]\n

    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    dict set timing $name [expr {1e-6 * ([clock microseconds] - $start)}]
    set log [read_text [file join $folder run.log]]
    if {$status} {
        error "$name: ngspice failed ($message), see $folder/run.log"
    }
    foreach pattern {{(?i)^\s*(pp)?error\s*:}
                     {(?i)simulation\(s\) aborted}
                     {(?i)timestep too small}
                     {(?i)no such vector}
                     {(?i)measurement failed}
                     {(?i)draws .* at the operating point}} {
        if {[regexp -line -- $pattern $log line]} {
            error "$name: ngspice says '[string trim $line]', see $folder/run.log"
        }
    }
    return $folder
}

# rows of the named columns of a wrdata table
proc model::columns {path names} {
    lassign [read_wrdata $path] header rows
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "no column $name in $path (it has $header)"
        }
        lappend indices $index
    }
    set result {}
    foreach row $rows {
        set picked {}
        foreach index $indices {
            lappend picked [lindex $row $index]
        }
        lappend result $picked
    }
    return $result
}

# ---------------------------------------------------------------- block benches
proc model::transfer {} {
    set folder [simulate benches/model/transfer.spice transfer]
    model_fit::transfer [columns [file join $folder transfer.txt] {v-sweep v(out)}] [setting VDD]
}

proc model::network {r_series} {
    set folder [simulate benches/model/network.spice network]
    lassign [read_wrdata [file join $folder network.txt]] header rows
    if {[llength $rows] != 1 || [llength $header] != 5} {
        error "network.txt holds [llength $rows] rows of [llength $header] columns"
    }
    model_fit::network {*}[lindex $rows 0] $r_series
}

proc model::leakage {} {
    set folder [simulate benches/model/leakage_law.spice leakage]
    set curves {}
    foreach {temperature name} {-40 m40 85 85 125 125} {
        dict set curves $temperature [columns [file join $folder leakage_$name.txt] {v(pad) i(vpad)}]
    }

    # ngspice counts the source current into its + node, so the pad draws the negative
    set pad_curves {}
    dict for {temperature rows} $curves {
        set flipped {}
        foreach row $rows {
            lappend flipped [list [lindex $row 0] [expr {-[lindex $row 1]}]]
        }
        dict set pad_curves $temperature $flipped
    }
    model_fit::leakage $pad_curves [setting VDD]
}

proc model::clamp {} {
    set folder [simulate benches/model/clamp.spice clamp]
    set up {}
    set down {}
    set vss_diode {}
    set vdd_diode {}
    foreach line [split [read_text [file join $folder clamp_points.txt]] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^clamp_above (\S+) (\S+) (\S+)$} $line -> current voltage drop]} {
            lappend up [list $current $voltage]
            set r_series [expr {$drop / $current}]
        } elseif {[regexp {^clamp_below (\S+) (\S+)$} $line -> current voltage]} {
            lappend down [list $current $voltage]
        } elseif {[regexp {^scr_point (\S+) (\S+) (\S+)$} $line -> current vss_v vdd_v]} {
            lappend vss_diode [list $current $vss_v]
            lappend vdd_diode [list $current $vdd_v]
        } else {
            error "clamp_points.txt: unread line '$line'"
        }
    }
    if {[llength $up] != 2 || [llength $down] != 2 || [llength $vss_diode] != 3} {
        error "clamp_points.txt holds [llength $up] + [llength $down] clamp and [llength $vss_diode] SCR points"
    }

    # The secondary clamp sits behind R_ser and never carries enough to show
    # a series resistance, so it is fitted on two points.
    set result [dict create r_series_ohm $r_series]
    foreach {name points} [list vss_diode $vss_diode vdd_diode $vdd_diode \
            clamp_up $up clamp_down $down] {
        dict for {key value} [model_fit::diode $points [setting TEMP]] {
            dict set result ${name}_$key $value
        }
    }
    return $result
}

proc model::loop {} {
    set folder [simulate benches/loop.spice loop]
    set voltage_rows [read_ac_table [file join $folder loop_voltage.txt] 3]
    set current_rows [read_ac_table [file join $folder loop_current.txt] 3]
    lassign [unity_crossing [tian_loop_gain $voltage_rows $current_rows]] crossing margin
    return [dict create loop_unity_hz $crossing loop_margin_deg $margin]
}

proc model::scr {name} {
    set folder [simulate benches/${name}_iv.spice ${name}_iv]
    set points [snapback::settled_points [snapback::read_sweep [file join $folder ${name}_iv.txt]]]
    set result {}
    dict for {key value} [model_fit::scr [snapback::figures $points]] {
        dict set result ${name}_$key $value
    }
    return $result
}

# ---------------------------------------------------------------- parameters
proc model::parameters {} {
    set parameters [dict create temp_c [setting TEMP] extract_temp_c [setting TEMP] \
        time_step 100e-9]
    set clamp [clamp]
    foreach part [list [transfer] $clamp [network [dict get $clamp r_series_ohm]] \
            [leakage] [loop] [scr scr_down] [scr scr_up]] {
        set parameters [dict merge $parameters $part]
    }
    return $parameters
}

proc model::write_parameters {parameters} {
    set lines [list "// model parameters at corner [setting CORNER], written by benches/model.tcl"]
    dict for {name value} $parameters {
        model_fit::finite $value $name
        lappend lines [format "defparam dut.%-20s = %.10g;" $name $value]
    }
    write_text [file join [setting DIR] model_params.svh] [join $lines \n]\n
}

# ---------------------------------------------------------------- model run
proc model::run_model {} {
    variable root
    variable timing
    set folder [file join [setting DIR] model_ramp]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [setting DIR] model_params.svh] $folder
    set binary [file join $folder model_ramp.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $binary \
            [file join $root model delta_guard.sv] \
            [file join $root benches model_ramp.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$folder' && vvp -n model_ramp.vvp +vdd=[setting VDD] > run.log 2>&1"} message]
    dict set timing model [expr {1e-6 * ([clock microseconds] - $start)}]
    set log [read_text [file join $folder run.log]]
    if {$status || ![regexp -line {^model_ramp: done} $log]} {
        error "the model run failed, see $folder/run.log"
    }
    columns [file join $folder model_ramp.txt] {time out}
}

proc model::run_transistors {} {
    set folder [simulate benches/ramp.spice ramp]
    columns [file join $folder ramp.txt] {time v(out)}
}

# ---------------------------------------------------------------- bench
proc model::main {} {
    variable timing
    set parameters [parameters]
    write_parameters $parameters

    set model_rows [run_model]
    set transistor_rows [run_transistors]

    # The ramp bench skips its first 20 us, where the output settles.
    set error_v [model_fit::largest_difference $model_rows $transistor_rows 20e-6 1.1e-3]

    write_text [file join [setting DIR] timing.txt] [format \
        "model_s = %.3f\ntransistors_s = %.3f\n" [dict get $timing model] [dict get $timing ramp]]

    puts [format "error_mv = %.4f" [expr {1e3 * $error_v}]]
    puts [format "offset_mv = %.4f" [expr {1e3 * [dict get $parameters offset_v]}]]
    puts [format "gain = %.6f" [dict get $parameters gain]]
    puts [format "tau_int_ns = %.3f" [expr {1e9 * [dict get $parameters r_series_ohm]
        * [dict get $parameters c_int_f]}]]
    puts [format "c_pad_pf = %.4f" [expr {1e12 * [dict get $parameters c_pad_f]}]]
    puts [format "c_int_pf = %.4f" [expr {1e12 * [dict get $parameters c_int_f]}]]
    puts [format "r_series_kohm = %.3f" [expr {1e-3 * [dict get $parameters r_series_ohm]}]]
    puts [format "leak_activation_ev = %.3f" [dict get $parameters leak_activation_ev]]
}

if {[catch model::main message]} {
    puts stderr "model: $message"
    exit 1
}
