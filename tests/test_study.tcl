# ----------------------------------------------------------------------------
# test_study.tcl    readers and margins of the recorded studies
# ----------------------------------------------------------------------------

source [file join $root scripts study.tcl]

set sim_output {hbm_ps ff_cold: oxide_peak_v=4.93, oxide_late_v=4.9, rails_late_v=4.1
row hbm_ps_peak, met on the schematic: 4.93 V (at most 12) at ff_cold
row scr_up_holding, missed on the schematic: 3.6 V (at least 3, at most 3.5) at ff_cold temp=125 vdd=5.5
Not a sign-off.}

# ---------------------------------------------------------------- known answer
check study_parse_figures {
    set figures [dict get [study::parse_sim hbm_ps $sim_output] figures]
    expr {[dict size $figures] == 3 && [dict get $figures oxide_late_v] == 4.9
        && [dict get $figures rails_late_v] == 4.1}
}

check study_parse_long_list {
    set figures [dict get [study::parse_sim model "model tt: a_mv=1.5, b_mv=2, c_pct=6.2 and 2 more\n"] figures]
    expr {[dict size $figures] == 3 && [dict get $figures c_pct] == 6.2}
}

check_error study_parse_garbled_count {
    study::parse_sim model "model tt: a_mv=1.5, b_mv=2 and some more\n"
}

check study_parse_rows {
    set rows [dict get [study::parse_sim hbm_ps $sim_output] rows]
    lassign [lindex $rows 1] name status value unit bounds where
    expr {[llength $rows] == 2 && $name eq "scr_up_holding" && $status eq "missed"
        && $value == 3.6 && $unit eq "V" && $bounds eq {3 3.5}
        && $where eq "ff_cold temp=125 vdd=5.5"}
}

check study_margin_high {
    near [study::margin 4.93 {{} 12}] 0.589166667 1e-9
}

check study_margin_low_signed {
    expr {[near [study::margin 10.0 {8.0 {}}] 0.25 1e-12]
        && [near [study::margin 6.0 {8.0 {}}] -0.25 1e-12]}
}

check study_margin_negative_limit {
    near [study::margin -97.0 {{} -70}] 0.385714286 1e-9
}

# ---------------------------------------------------------------- both orders
check study_margin_near_low {
    near [study::margin 3.1 {3.0 3.5}] [expr {0.1 / 3.0}] 1e-12
}

check study_margin_near_high {
    near [study::margin 3.45 {3.0 3.5}] [expr {0.05 / 3.5}] 1e-12
}

# ---------------------------------------------------------------- bad input
check_error study_no_figures {
    study::parse_sim hbm_ps "row hbm_ps_peak, met: 4.93 V (at most 12) at tt"
}

check_error study_garbled_figure {
    study::parse_sim hbm_ps "hbm_ps tt: oxide_peak_v=4.9.3"
}

check_error study_garbled_row {
    study::parse_sim hbm_ps "hbm_ps tt: oxide_peak_v=4.93\nrow hbm_ps_peak, met: lots (at most 12) at tt"
}

check_error study_garbled_bound {
    study::parse_bounds "at most twelve"
}

check_error study_margin_without_bound {
    study::margin 1.0 {{} {}}
}

# ---------------------------------------------------------------- own runs
set study_copy [file join $::scratch study_copy]
file delete -force $study_copy
file mkdir [file join $study_copy benches]
write_file [file join $study_copy benches sine.spice] [join {
    "sine of a test"
    ".include ip/top.spice"
    ".include /abs/lib.spice"
    ".param sine_periods = 2"
    "vsrc src 0 sin(0 1 10k)"
    ".end"
} \n]

check study_deck_text {
    set lines [split [ngspice::deck_text $study_copy benches/sine.spice /h/header.spice \
        /h/cells.spice {".param sine_periods = 2" ".param sine_periods = 100"}] \n]
    expr {[lindex $lines 0] eq "sine of a test"
        && [lindex $lines 1] eq ".include /h/header.spice"
        && [lindex $lines 2] eq ".include /h/cells.spice"
        && [lindex $lines 3] eq ".include [file join $study_copy ip top.spice]"
        && [lindex $lines 4] eq ".include /abs/lib.spice"
        && [lindex $lines 5] eq ".param sine_periods = 100"}
}

check_error study_deck_line_missing {
    ngspice::deck_text $study_copy benches/sine.spice /h/header.spice /h/cells.spice \
        {".param sine_periods = 3" ".param sine_periods = 100"}
}

check_error study_deck_line_twice {
    write_file [file join $study_copy benches twice.spice] \
        "title\n.param sine_periods = 2\n.param sine_periods = 2\n.end\n"
    ngspice::deck_text $study_copy benches/twice.spice /h/header.spice /h/cells.spice \
        {".param sine_periods = 2" ".param sine_periods = 100"}
}

check study_clean_log {
    ngspice::check_log "Circuit: test\nNo. of Data Rows : 361\n" test
    expr 1
}
check_error study_log_error {
    ngspice::check_log "Circuit: test\nError: unknown subckt: xdut\n" test
}
check_error study_log_timestep {
    ngspice::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n" test
}
check_error study_log_operating_point {
    ngspice::check_log "Note: xdut draws 3 mA at the operating point\n" test
}

check study_end_reached {
    study::check_end [write_file [file join $::scratch study_end.txt] \
        "time out\n0 1\n1e-3 1\n2e-3 1\n"] 2e-3
    expr 1
}
check_error study_end_early {
    study::check_end [write_file [file join $::scratch study_early.txt] \
        "time out\n0 1\n1e-3 1\n"] 2e-3
}
check_error study_end_no_time {
    study::check_end [write_file [file join $::scratch study_no_time.txt] \
        "t out\n0 1\n2e-3 1\n"] 2e-3
}
check_error study_end_missing {
    study::check_end [file join $::scratch study_none.txt] 2e-3
}

# ---------------------------------------------------------------- timed runs
check ngspice_run {
    set folder [file join $::scratch study_ngspice]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] \
        "rc\nv1 a 0 pwl(0 0 1u 1)\nr1 a b 1k\nc1 b 0 1n\n.control\ntran 10n 2u\nwrdata rc.txt v(b)\n.endc\n.end\n"
    expr {[ngspice::run $folder [file join $::root build osdi scr.osdi] rc] > 0}
}
check_error ngspice_run_error {
    set folder [file join $::scratch study_ngspice_error]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder run.sp] \
        "rc\nv1 a 0 1\nxr1 a b nothing\n.control\ntran 10n 2u\n.endc\n.end\n"
    ngspice::run $folder [file join $::root build osdi scr.osdi] rc
}

set study_vvp [file join $::scratch study_vvp]
file delete -force $study_vvp
file mkdir $study_vvp
write_file [file join $study_vvp done.sv] \
    "module done; initial begin \$display(\"speed_case: done\"); \$finish; end endmodule\n"
exec iverilog -g2012 -o [file join $study_vvp done.vvp] [file join $study_vvp done.sv]

check study_timed_model {
    expr {[study::timed_model $study_vvp "vvp -n done.vvp" +case=1 "speed_case: done"] > 0}
}
check_error study_timed_model_not_done {
    study::timed_model $study_vvp "vvp -n done.vvp" +case=1 "other_case: done"
}
