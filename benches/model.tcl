# ----------------------------------------------------------------------------
# model.tcl    real-number model against the transistors
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here lib wrdata.tcl]
source [file join $here lib ngspice.tcl]
source [file join $here lib loop.tcl]
source [file join $here lib snapback.tcl]
source [file join $here lib model_fit.tcl]
source [file join $here lib model_compare.tcl]

namespace eval model {
    variable root [file dirname $::here]
    variable timing {}
    variable fit_report {}

    # every parameter that model::parameters returns
    variable names {
        temp_c extract_temp_c
        offset_at_v offset_v gain curvature out_low_v knee_low_v
        rise_limit_at_v rise_wall_rate rise_wall_v rise_tail_rate rise_tail_v rise_drive_v
        slew_rise slew_fall slew_rise_coupling slew_fall_coupling
        loop_unity_hz loop_pole_hz loop_zero_hz
        r_series_ohm c_pad_f c_int_f
        leak_floor_a leak_floor_s leak_hot_a leak_hot_s leak_activation_ev
        vss_diode_is_a vss_diode_n vss_diode_rs_ohm
        vss_diode_well_is_a vss_diode_well_n vss_diode_well_ohm
        vss_diode_trigger_is_a vss_diode_trigger_n vss_diode_trigger_ohm
        vdd_diode_is_a vdd_diode_n vdd_diode_rs_ohm
        vdd_diode_well_is_a vdd_diode_well_n vdd_diode_well_ohm
        vdd_diode_trigger_is_a vdd_diode_trigger_n vdd_diode_trigger_ohm
        clamp_up_is_a clamp_up_n clamp_up_rs_ohm
        clamp_down_is_a clamp_down_n clamp_down_rs_ohm
        scr_down_trigger_v scr_down_holding_v scr_down_holding_a scr_down_on_ohm
        scr_up_trigger_v scr_up_holding_v scr_up_holding_a scr_up_on_ohm scr_up_ramp_trigger_v
        sense_tau_s sense_on_fraction
    }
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
    write_text [file join $folder run.sp] \
        [ngspice::deck_text $root $deck [setting HEADER] [setting NETLIST]]
    dict set timing $name [ngspice::run $folder [file join $root build osdi scr.osdi] $name]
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
proc model::report {name value} {
    variable fit_report
    dict set fit_report $name $value
}

proc model::transfer {} {
    set folder [simulate benches/model/transfer.spice transfer]
    set timed [columns [file join $folder transfer.txt] {time v(pad) v(xcore.in_int) v(out)}]
    set rows {}
    foreach row $timed {
        lappend rows [lrange $row 1 end]
    }
    set supply [setting VDD]
    set result [model_fit::transfer $rows $supply]
    set limit [model_fit::rise_limit $timed $supply $result]

    # the transfer up to the knee, where the rise limit takes over
    set below {}
    foreach row [model_fit::following $rows] {
        if {[lindex $row 2] < [dict get $limit rise_limit_at_v]} {
            lappend below $row
        }
    }
    lassign [model_fit::transfer_residual $below $result $supply] largest where
    report transfer_fit_mv [expr {1e3 * $largest}]
    report transfer_fit_at_v $where

    lassign [model_fit::rise_replay $timed $supply $result $limit] largest where
    report rise_replay_mv [expr {1e3 * $largest}]
    report rise_replay_at_ms [expr {1e3 * $where}]
    return [dict merge $result $limit]
}

# IN_INT follows the stiff pad source through R_ser and C_int alone.
proc model::slew {r_series c_int loop} {
    set folder [simulate benches/model/slew.spice slew]
    set tau_int [expr {$r_series * $c_int}]
    set frequencies {}
    foreach name {loop_unity_hz loop_pole_hz loop_zero_hz} {
        lappend frequencies [dict get $loop $name]
    }
    model_fit::slew [columns [file join $folder slew.txt] {time v(pad) v(out)}] 1e-6 6e-6 \
        $tau_int $frequencies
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
    set curves [dict create clamp_up {} clamp_down {} vss_diode {} vdd_diode {}]
    set drops {}
    foreach line [split [read_text [file join $folder clamp_points.txt]] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^clamp_above (\S+) (\S+) (\S+)$} $line -> current voltage drop]} {
            dict lappend curves clamp_up [list $current $voltage]
            lappend drops [list $current $drop]
        } elseif {[regexp {^clamp_below (\S+) (\S+)$} $line -> current voltage]} {
            dict lappend curves clamp_down [list $current $voltage]
        } elseif {[regexp {^scr_point (\S+) (\S+) (\S+)$} $line -> current vss_v vdd_v]} {
            dict lappend curves vss_diode [list $current $vss_v]
            dict lappend curves vdd_diode [list $current $vdd_v]
        } else {
            error "clamp_points.txt: unread line '$line'"
        }
    }
    dict for {name points} $curves {
        if {[llength $points] < 10} {
            error "clamp_points.txt holds [llength $points] points of $name"
        }
    }

    # R_ser is the slope of its drop against the clamp current.
    set result [dict create r_series_ohm [lindex [model_fit::line $drops] 1]]
    dict for {name points} $curves {
        if {$name in {vss_diode vdd_diode}} {
            set fit [model_fit::scr_diode $points [setting TEMP]]
        } else {
            set fit [model_fit::diode $points [setting TEMP]]
        }
        dict for {key value} $fit {
            dict set result ${name}_$key $value
        }
        lassign [model_fit::diode_residual $points $fit [setting TEMP]] largest where
        report ${name}_fit_mv [expr {1e3 * $largest}]
        report ${name}_fit_at_a $where
    }
    return $result
}

proc model::loop {} {
    set folder [simulate benches/loop.spice loop]
    set voltage_rows [read_ac_table [file join $folder loop_voltage.txt] 3]
    set current_rows [read_ac_table [file join $folder loop_current.txt] 3]
    set gain [tian_loop_gain $voltage_rows $current_rows]
    lassign [unity_crossing $gain] crossing margin
    set result [model_fit::loop $gain $crossing]

    # closed-loop delay at 10 kHz, measured and fitted
    report loop_delay_ns [expr {1e9 * [model_fit::closed_loop_delay $gain 1e4]}]
    report loop_fit_delay_ns [expr {1e9 * [model_fit::loop_delay $result 1e4]}]
    report loop_crossing_hz $crossing
    report loop_crossing_margin_deg $margin
    return $result
}

proc model::sense {} {
    set folder [simulate benches/model/sense.spice sense]
    dict create \
        sense_tau_s [model_fit::lag_time_constant \
            [columns [file join $folder sense_lag.txt] {time v(settled_lag)}] 1e-6] \
        sense_on_fraction [model_fit::switch_fraction \
            [columns [file join $folder sense_switch.txt] {v-sweep v(settled_b)}] [setting VDD]]
}

# The ramp trigger is read from the bench's meas line when ramp is set.
proc model::scr {name {ramp 0}} {
    set folder [simulate benches/${name}_iv.spice ${name}_iv]
    set points [snapback::settled_points [snapback::read_sweep [file join $folder ${name}_iv.txt]]]
    set figures [snapback::figures $points]
    if {$ramp} {
        set log [read_text [file join $folder run.log]]
        if {![regexp -line {^\s*trigger_ramp_v\s*=\s*(\S+)} $log -> value]} {
            error "${name}_iv: no trigger_ramp_v in $folder/run.log"
        }
        dict set figures trigger_ramp_v $value
    }
    set result {}
    dict for {key value} [model_fit::scr $figures] {
        dict set result ${name}_$key $value
    }
    return $result
}

# ---------------------------------------------------------------- parameters
proc model::parameters {} {
    variable names
    set parameters [dict create temp_c [setting TEMP] extract_temp_c [setting TEMP]]
    set clamp [clamp]
    set transfer [transfer]
    set network [network [dict get $clamp r_series_ohm]]
    set leakage [leakage]
    set loop [loop]
    set slew [slew [dict get $clamp r_series_ohm] [dict get $network c_int_f] $loop]
    foreach part [list $transfer $slew $clamp $network $leakage $loop \
            [sense] [scr scr_down] [scr scr_up 1]] {
        set parameters [dict merge $parameters $part]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            lappend missing $name
        }
    }
    set extra {}
    foreach name [dict keys $parameters] {
        if {[lsearch -exact $names $name] < 0} {
            lappend extra $name
        }
    }
    if {$missing ne {} || $extra ne {}} {
        error "model parameters lack {$missing} and have extra {$extra}"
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

# One bench of benches/model_compare.sv, in a folder of its own; returns the
# path of the model's table.
proc model::run_compare {bench args} {
    variable root
    variable timing
    set folder [file join [setting DIR] model_$bench]
    file delete -force $folder
    file mkdir $folder
    file copy [file join [setting DIR] model_params.svh] $folder
    if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model_compare.vvp] \
            [file join $root model delta_guard.sv] \
            [file join $root benches model_compare.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    set plusargs [concat [list +bench=$bench +vdd=[setting VDD]] $args]
    set start [clock microseconds]
    set status [catch {exec sh -c "cd '$folder' && vvp -n model_compare.vvp $plusargs > run.log 2>&1"} message]
    dict set timing model_$bench [expr {1e-6 * ([clock microseconds] - $start)}]
    set log [read_text [file join $folder run.log]]
    if {$status || ![regexp -line "^model_$bench: done" $log]} {
        error "the model run of $bench failed, see $folder/run.log"
    }
    return [file join $folder model_$bench.txt]
}

# The model and the transistors on the sine, step and beyond benches.
proc model::compare {} {
    set tables {}
    foreach {bench plusargs} {sine {+periods=2} step {} beyond {}} {
        set model_table [run_compare $bench {*}$plusargs]
        set folder [simulate benches/model_$bench.spice $bench]
        dict set tables $bench [list $model_table [file join $folder model_$bench.txt]]
    }
    set figures {}
    foreach {figure bench} {
        sine_error_mv            sine
        step_slew_error_mv       step
        step_settled_error_mv    step
        above_out_error_mv       beyond
        below_out_error_mv       beyond
        above_current_error_pct  beyond
        below_current_error_pct  beyond
    } {
        dict set figures $figure [model_compare::$figure {*}[dict get $tables $bench]]
    }
    return $figures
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
    print_fits

    set model_rows [run_model]
    set transistor_rows [run_transistors]

    # The ramp bench skips its first 20 us, where the output settles.
    set error_v [model_fit::largest_difference $model_rows $transistor_rows 20e-6 1.1e-3]
    set compared [compare]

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
    dict for {figure value} $compared {
        puts [format "%s = %.4f" $figure $value]
    }
}

proc model::print_fits {} {
    variable fit_report
    dict for {name value} $fit_report {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
