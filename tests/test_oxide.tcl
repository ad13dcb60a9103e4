# ----------------------------------------------------------------------------
# test_oxide.tcl    tests of the HBM gate-oxide measurement
# ----------------------------------------------------------------------------

source [file join $root tests kit.tcl]
source [file join $root benches lib oxide.tcl]

set oxide_case  [file join $root tests cases oxide]
set oxide_cells [list [file join $oxide_case cells.spice]]

# Copies the case folder under NAME with its files edited by MAP (file -> {from to ...}).
proc oxide_variant {name edits} {
    set folder [file join $::scratch oxide_$name]
    file delete -force $folder
    file mkdir $folder
    foreach file {cells.spice run.sp hbm.raw} {
        set text [read_text [file join $::oxide_case $file]]
        if {[dict exists $edits $file]} {
            set text [string map [dict get $edits $file] $text]
        }
        write_file [file join $folder $file] $text
    }
    return $folder
}

proc oxide_figure {figures name} {
    foreach record $figures {
        if {[lindex $record 0] eq $name} {
            return [lrange $record 1 end]
        }
    }
    error "no figure $name"
}

proc oxide_raw {times vectors} {
    return [dict create time $times vectors $vectors]
}

# ---------------------------------------------------------------- raw reader
check oxide_raw_shape {
    set raw [oxide::read_raw [file join $oxide_case hbm.raw]]
    expr {[dict size [dict get $raw vectors]] == 11
          && [llength [dict get $raw time]] == 6
          && [lindex [dict get $raw vectors xdut.xcore.in_int] 1] == 11.0
          && [lindex [dict get $raw time] 2] == 8e-9}
}

check oxide_raw_written_by_ngspice {
    set folder [run_ngspice oxide_ngspice [file join $root tests cases oxide_raw.sp]]
    set raw [oxide::read_raw [file join $folder hbm.raw]]
    lassign [oxide::worst $raw {{in xdut.n in-n}} 0.0] value time
    expr {[near $value 1.0 1e-9] && [near $time 1e-9 1e-15]}
}

check oxide_raw_binary_equals_ascii {
    set folder [file join $::scratch oxide_ngspice]
    set binary [oxide::read_raw [file join $folder hbm.raw]]
    set ascii  [oxide::read_raw [file join $folder ascii.raw]]
    set worst 0.0
    foreach one [dict get $binary vectors xdut.n] two [dict get $ascii vectors xdut.n] {
        set worst [expr {max($worst, abs($one - $two))}]
    }
    expr {[llength [dict get $binary time]] == [llength [dict get $ascii time]]
          && [llength [dict get $binary time]] > 5 && $worst < 1e-12}
}

check oxide_raw_wanted_only {
    set folder [file join $::scratch oxide_ngspice]
    set binary [oxide::read_raw [file join $folder hbm.raw] {xdut.n}]
    set ascii  [oxide::read_raw [file join $folder ascii.raw]]
    set worst 0.0
    foreach one [dict get $binary vectors xdut.n] two [dict get $ascii vectors xdut.n] {
        set worst [expr {max($worst, abs($one - $two))}]
    }
    expr {[lsort [dict keys [dict get $binary vectors]]] eq {time xdut.n}
          && [llength [dict get $binary vectors xdut.n]] > 5 && $worst < 1e-12}
}

check_error oxide_raw_wanted_missing {
    oxide::read_raw [file join $oxide_case hbm.raw] {pad xdut.nowhere}
}

# ---------------------------------------------------------------- netlist reader
check oxide_netlist_devices {
    set netlist [oxide::read_netlist $oxide_cells]
    set every [oxide::transistors $netlist delta_guard xdut {pad out vdd vss ibias}]
    set names [lmap device $every {dict get $device device}]
    expr {[llength $every] == 8
          && "xdut.xcore.xamp.xm1" in $names && "xdut.xbias.xm3" in $names}
}

check oxide_netlist_nets {
    set netlist [oxide::read_netlist $oxide_cells]
    set every [oxide::transistors $netlist delta_guard xdut {pad out vdd vss ibias}]
    set first  [lindex $every 0]
    set second [lindex $every 1]
    set tail   [lindex $every 4]
    expr {[dict get $first gate] eq "xdut.xcore.in_int"
          && [dict get $first drain] eq "xdut.xcore.xamp.d1"
          && [dict get $first bulk] eq "xdut.xcore.xamp.tail"
          && [dict get $second gate] eq "out"
          && [dict get $tail gate] eq "xdut.vbp"
          && [dict get $tail source] eq "vdd"
          && [dict get $first chain] eq {delta_guard input_core follower}}
}

check oxide_top_instance {
    expr {[oxide::top_instance [file join $oxide_case run.sp] delta_guard]
          eq {xdut {pad out vdd vss ibias}}}
}

# ---------------------------------------------------------------- simulated netlist
# With no cell files, the figures come from the run folder's own cells.spice
# and the deck, whose title line is skipped.
check oxide_reads_run_folder {
    expr {[oxide::figures $oxide_case] eq [oxide::figures $oxide_case $oxide_cells]}
}

# A flat core as Magic extracts it, with a split pair and a dummy. The dummy,
# counted, would give 15 V (out against vbp at 16 ns).
set oxide_flat_core {.subckt input_core pad out fb vbp vdd vss
x0  pad in_int vss  sky130_fd_pr__res_high_po w=0.35 l=40
x1  xamp.d1 in_int xamp.tail xamp.tail  sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
x2  xamp.d1 in_int xamp.tail xamp.tail  sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10
x3  xamp.d2 fb xamp.tail xamp.tail  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10
x4  xamp.d1 xamp.d1 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5
x5  out xamp.d2 vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
x6  xamp.tail vbp vdd vdd  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2
x7  out out out vbp  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1
x8  xamp.d2 out  sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends input_core}

proc oxide_flat_folder {} {
    set text [read_text [file join $::oxide_case cells.spice]]
    if {![regexp {\.subckt input_core.*?\.ends input_core} $text core]} {
        error "no input_core in the case"
    }
    set folder [oxide_variant flat [list cells.spice [list $core $::oxide_flat_core]]]
    return $folder
}

check oxide_flat_core {
    set figures [oxide::figures [oxide_flat_folder]]
    lassign [oxide_figure $figures oxide_peak_v] peak peak_time peak_label
    lassign [oxide_figure $figures oxide_late_v] late late_time late_label
    lassign [oxide_figure $figures oxide_all_late_v] all all_time all_label
    expr {[near $peak 11.0 1e-9] && $peak_label eq "xdut.xcore.x1 gate-vss"
          && [near $late 7.9 1e-9] && $late_label eq "xdut.xcore.x3 gate-vdd"
          && [near $all 9.0 1e-9] && $all_label eq "xdut.xcore.x6 gate-drain"}
}

# Gate on out: out is fb, which delta_guard joins to it, so this is the pair.
check oxide_pair_gate_on_out {
    set folder [oxide_variant gate_on_out {cells.spice {{xm2  d2 inn tail} {xm2  d2 out tail}}}]
    lassign [oxide_figure [oxide::figures $folder] oxide_late_v] value time label
    expr {[near $value 7.9 1e-9] && $label eq "xdut.xcore.xamp.xm2 gate-vdd"}
}

# ---------------------------------------------------------------- worst pair
check oxide_peak {
    lassign [oxide_figure [oxide::figures $oxide_case $oxide_cells] oxide_peak_v] value time label
    expr {[near $value 11.0 1e-9] && [near $time 4e-9 1e-15]
          && $label eq "xdut.xcore.xamp.xm1 gate-vss"}
}

check oxide_late_interpolates_at_10ns {
    lassign [oxide_figure [oxide::figures $oxide_case $oxide_cells] oxide_late_v] value time label
    expr {[near $value 7.9 1e-9] && [near $time 10e-9 1e-15]
          && $label eq "xdut.xcore.xamp.xm2 gate-vdd"}
}

check oxide_rails_late {
    lassign [oxide_figure [oxide::figures $oxide_case $oxide_cells] rails_late_v] value time
    expr {[near $value 5.7 1e-9] && [near $time 20e-9 1e-15]}
}

check oxide_all_late {
    lassign [oxide_figure [oxide::figures $oxide_case $oxide_cells] oxide_all_late_v] value time label
    expr {[near $value 9.0 1e-9] && [near $time 16e-9 1e-15]
          && $label eq "xdut.xcore.xamp.xm5 gate-drain"}
}

check oxide_from_sample {
    set raw [oxide::read_raw [file join $oxide_case hbm.raw]]
    lassign [oxide::worst $raw {{out vdd a} {xdut.xcore.in_int vss b}} 12e-9] value time label
    expr {[near $value 6.7 1e-9] && [near $time 16e-9 1e-15] && $label eq "a"}
}

check oxide_worst_pair_first_or_last {
    set raw [oxide_raw {0 1e-9 2e-9} {a {0 5 1} b {0 -6 0} c {0 1 0}}]
    set pairs {{b c large} {a c small} {a a none}}
    lassign [oxide::worst $raw $pairs 0.0] first_value first_time first_label
    lassign [oxide::worst $raw [lreverse $pairs] 0.0] last_value last_time last_label
    lassign [oxide::worst $raw {{a b both}} 0.0] both_value
    expr {$first_value == 7.0 && $last_value == 7.0 && $first_label eq "large" && $last_label eq "large"
          && $first_time == 1e-9 && $last_time == 1e-9 && $both_value == 11.0}
}

check oxide_worst_before_or_after_boundary {
    set early [oxide_raw {0 5e-9 15e-9 20e-9} {a {0 9 2 1} b {0 0 0 0}}]
    set late  [oxide_raw {0 5e-9 15e-9 20e-9} {a {0 1 2 9} b {0 0 0 0}}]
    lassign [oxide::worst $early {{a b x}} 15e-9] early_late
    lassign [oxide::worst $early {{a b x}} 0.0] early_peak early_time
    lassign [oxide::worst $late {{a b x}} 15e-9] late_late late_time
    lassign [oxide::worst $late {{b a x}} 0.0] late_peak
    expr {$early_late == 2.0 && $early_peak == 9.0 && $early_time == 5e-9
          && $late_late == 9.0 && $late_time == 20e-9 && $late_peak == 9.0}
}

check oxide_sign_kept {
    set raw [oxide_raw {0 1e-9} {a {0 -6} b {0 2}}]
    lassign [oxide::worst $raw {{a b x}} 0.0] value
    expr {$value == 8.0}
}

# ---------------------------------------------------------------- bad input
check_error oxide_no_raw_file {
    oxide::read_raw [file join $::scratch oxide_none hbm.raw]
}

check_error oxide_missing_vector {
    set folder [oxide_variant missing {hbm.raw {v(xdut.xcore.xamp.tail) v(xdut.xcore.xamp.tall)}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_truncated_raw {
    set text [read_text [file join $oxide_case hbm.raw]]
    set folder [oxide_variant truncated {}]
    write_file [file join $folder hbm.raw] [string range $text 0 end-40]
    oxide::read_raw [file join $folder hbm.raw]
}

check_error oxide_point_count_high {
    set folder [oxide_variant points {hbm.raw {{No. Points: 6} {No. Points: 7}}}]
    oxide::read_raw [file join $folder hbm.raw]
}

check_error oxide_garbled_value {
    set folder [oxide_variant garbled {hbm.raw {1.100000000000000e+01 1.1000000x0000000e+01}}]
    oxide::read_raw [file join $folder hbm.raw]
}

check_error oxide_complex_raw {
    set folder [oxide_variant complex {hbm.raw {{Flags: real} {Flags: complex}}}]
    oxide::read_raw [file join $folder hbm.raw]
}

check_error oxide_net_not_in_raw {
    set folder [oxide_variant stray_net {cells.spice {{xm4  out d2 vss vss} {xm4  out d3 vss vss}}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_no_netlist {
    oxide::figures $oxide_case [list [file join $::scratch oxide_none cells.spice]]
}

check_error oxide_pair_not_found {
    set folder [oxide_variant no_pair {cells.spice {{xm2  d2 inn tail} {xm2  d2 d1 tail}}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_two_cores {
    set folder [oxide_variant two_cores {cells.spice {{xbias      ibias vbp vdd vss  bias_mirror}
        {xbias      ibias vbp vdd vss  bias_mirror
xcore2     pad out out vbp vdd vss  input_core}}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_cell_defined_twice {
    oxide::read_netlist [list [file join $oxide_case cells.spice] [file join $oxide_case cells.spice]]
}

check_error oxide_port_count {
    set folder [oxide_variant ports {cells.spice {{xbias      ibias vbp vdd vss} {xbias      ibias vbp vdd}}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_no_top_instance {
    set folder [oxide_variant no_top {run.sp {{ibias  delta_guard} {ibias  other_guard}}}]
    oxide::figures $folder [list [file join $folder cells.spice]]
}

check_error oxide_run_too_short {
    set raw [oxide_raw {0 5e-9} {a {0 1} b {0 0}}]
    oxide::worst $raw {{a b x}} 10e-9
}

proc oxide_binary_copy {name edit} {
    set source [file join $::scratch oxide_ngspice hbm.raw]
    set channel [open $source r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    set folder [file join $::scratch oxide_$name]
    file mkdir $folder
    set channel [open [file join $folder hbm.raw] w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [apply [list data $edit] $data]
    close $channel
    return [file join $folder hbm.raw]
}

check_error oxide_truncated_binary {
    oxide::read_raw [oxide_binary_copy binary_cut {string range $data 0 end-8}]
}

check_error oxide_nan_in_binary {
    oxide::read_raw [oxide_binary_copy binary_nan {
        string replace $data end-7 end [binary format q NaN]
    }]
}

check_error oxide_nan_in_ascii {
    set folder [oxide_variant ascii_nan {hbm.raw {1.100000000000000e+01 nan}}]
    oxide::read_raw [file join $folder hbm.raw]
}
