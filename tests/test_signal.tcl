# ----------------------------------------------------------------------------
# test_signal.tcl    loop, THD and pad capacitance measurements
# ----------------------------------------------------------------------------

source [file join $root tests kit.tcl]
source [file join $root benches lib loop.tcl]
source [file join $root benches lib thd.tcl]
source [file join $root benches lib pad_cap.tcl]

set pi [expr {acos(-1)}]

# ---------------------------------------------------------------- known loops
# Two-pole loop gain A0 / ((1 + s/p1) (1 + s/p2)) as rows of frequency, re, im.
proc two_pole_gain {dc_gain pole1 pole2 {sign 1}} {
    set rows {}
    for {set step 0} {$step <= 240} {incr step} {
        set frequency [expr {1e3 * pow(10.0, $step / 40.0)}]
        set s [list 0.0 [expr {2 * $::pi * $frequency}]]
        set first  [complex_add {1.0 0.0} [complex_div $s [list [expr {2 * $::pi * $pole1}] 0.0]]]
        set second [complex_add {1.0 0.0} [complex_div $s [list [expr {2 * $::pi * $pole2}] 0.0]]]
        set gain [complex_div [list [expr {$sign * $dc_gain}] 0.0] [complex_mul $first $second]]
        lappend rows [concat $frequency $gain]
    }
    return $rows
}

# Exact crossing and margin of the two-pole loop, from the quadratic in omega^2.
proc two_pole_answer {dc_gain pole1 pole2} {
    set w1 [expr {2 * $::pi * $pole1}]
    set w2 [expr {2 * $::pi * $pole2}]
    set a [expr {1.0 / ($w1 * $w1 * $w2 * $w2)}]
    set b [expr {1.0 / ($w1 * $w1) + 1.0 / ($w2 * $w2)}]
    set c [expr {1.0 - $dc_gain * $dc_gain}]
    set omega [expr {sqrt((-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180.0 - (atan($omega / $w1) + atan($omega / $w2)) * 180.0 / $::pi}]
    list [expr {$omega / (2 * $::pi)}] $margin
}

check loop_two_pole_crossing {
    lassign [two_pole_answer 1e4 1e3 20e6] crossing margin
    lassign [unity_crossing [two_pole_gain 1e4 1e3 20e6]] found found_margin
    expr {[near $found $crossing [expr {0.005 * $crossing}]] && [near $found_margin $margin 0.3]}
}

check loop_two_pole_low_margin {
    lassign [two_pole_answer 1e4 1e3 4e6] crossing margin
    lassign [unity_crossing [two_pole_gain 1e4 1e3 4e6]] found found_margin
    expr {$margin < 50 && [near $found $crossing [expr {0.005 * $crossing}]] && [near $found_margin $margin 0.3]}
}

check loop_double_gain_moves_crossing {
    lassign [unity_crossing [two_pole_gain 1e3 1e3 500e6]] single
    lassign [unity_crossing [two_pole_gain 2e3 1e3 500e6]] double
    expr {$double > 1.95 * $single && $double < 2.05 * $single}
}

check_error loop_positive_feedback_refused {
    unity_crossing [two_pole_gain 1e4 1e3 20e6 -1]
}

check_error loop_gain_below_one_refused {
    unity_crossing [two_pole_gain 0.5 1e3 20e6]
}

check_error loop_single_point_refused {
    unity_crossing [lrange [two_pole_gain 1e4 1e3 20e6] 0 0]
}

# ---------------------------------------------------------------- Tian probe
# A driver of open-circuit gain -A(s) and output resistance z1, a capacitive load y
# at out and a resistive load z2 at fb. Its loop gain is A z2 / (y z1 z2 + z1 + z2).
proc probe_runs {frequency} {
    set s [list 0.0 [expr {2 * $::pi * $frequency}]]
    set amplifier [complex_div {3000.0 0.0} [complex_add {1.0 0.0} [complex_div $s [list [expr {2 * $::pi * 3e3}] 0.0]]]]
    set k  [list [expr {-[lindex $amplifier 0]}] [expr {-[lindex $amplifier 1]}]]
    set z1 {200.0 0.0}
    set z2 {1e5 0.0}
    set y  [complex_mul $s {10e-12 0.0}]

    set kz2 [complex_mul $k $z2]
    set yz1z2 [complex_mul $y [complex_mul $z1 $z2]]
    set denominator [complex_add $kz2 [list [expr {-[lindex $yz1z2 0] - [lindex $z1 0] - [lindex $z2 0]}] [expr {-[lindex $yz1z2 1] - [lindex $z1 1] - [lindex $z2 1]}]]]
    set negative [list [expr {-[lindex $denominator 0]}] [expr {-[lindex $denominator 1]}]]
    set one_y_z1 [complex_add {1.0 0.0} [complex_mul $y $z1]]

    # run 1: 1 V between out and fb; run 2: 1 A into out
    set out1 [complex_div [complex_add $kz2 [list [expr {-[lindex $z1 0]}] [expr {-[lindex $z1 1]}]]] $negative]
    set fb1  [complex_div [complex_mul $z2 $one_y_z1] $negative]
    set i1   [complex_div $one_y_z1 $negative]
    set out2 [complex_div [complex_mul $z1 $z2] $negative]
    set i2   [complex_div $z1 $negative]

    # i1 and i2 flow from out to fb, the negative of what ngspice reports for vprobe
    set voltage_row [concat $frequency $out1 $fb1 [expr {-[lindex $i1 0]}] [expr {-[lindex $i1 1]}]]
    set current_row [concat $frequency $out2 $out2 [expr {-[lindex $i2 0]}] [expr {-[lindex $i2 1]}]]
    set expected [complex_div [complex_mul $amplifier $z2] [complex_add $yz1z2 [complex_add $z1 $z2]]]
    list $voltage_row $current_row $expected
}

check tian_matches_known_loop {
    set worst 0.0
    foreach frequency {1e3 1e5 1e6 1e7 1e8} {
        lassign [probe_runs $frequency] voltage_row current_row expected
        set found [lrange [lindex [tian_loop_gain [list $voltage_row] [list $current_row]] 0] 1 2]
        set error [expr {hypot([lindex $found 0] - [lindex $expected 0], [lindex $found 1] - [lindex $expected 1])
                         / hypot([lindex $expected 0], [lindex $expected 1])}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
}

check_error tian_refuses_unequal_runs {
    lassign [probe_runs 1e6] voltage_row current_row
    tian_loop_gain [list $voltage_row $voltage_row] [list $current_row]
}

check_error tian_refuses_other_frequency {
    lassign [probe_runs 1e6] voltage_row
    lassign [probe_runs 2e6] {} current_row
    tian_loop_gain [list $voltage_row] [list $current_row]
}

# ---------------------------------------------------------------- wrdata tables
set table_text " frequency         v(out)            v(out)           \n 1.0e+03  1.0  0.5\n 2.0e+03  0.9  0.4\n"

check wrdata_reads_rows {
    set rows [read_ac_table [write_file [file join $::scratch table.txt] $table_text] 1]
    expr {[llength $rows] == 2 && [lindex $rows 1 2] == 0.4}
}

check_error wrdata_missing_file {
    read_ac_table [file join $::scratch no_such_table.txt] 1
}

check_error wrdata_short_row {
    read_ac_table [write_file [file join $::scratch table.txt] " frequency a a\n 1e3 1.0\n"] 1
}

check_error wrdata_garbled_number {
    read_ac_table [write_file [file join $::scratch table.txt] " frequency a a\n 1e3 1.0 x7\n"] 1
}

check_error wrdata_nan {
    read_ac_table [write_file [file join $::scratch table.txt] " frequency a a\n 1e3 1.0 nan\n"] 1
}

check_error wrdata_wrong_header {
    read_ac_table [write_file [file join $::scratch table.txt] " time a a\n 1e3 1.0 0.5\n"] 1
}

check_error wrdata_empty {
    read_ac_table [write_file [file join $::scratch table.txt] " frequency a a\n"] 1
}

# ---------------------------------------------------------------- pad capacitance
# 1 pF at 1 MHz draws -j 6.283 uA from a 1 V source
check pad_cap_known_value {
    near [pad_capacitance {{1e6 0.0 -6.283185307e-6}}] 1e-12 1e-16
}

check pad_cap_frequency_scales {
    near [pad_capacitance {{2e6 0.0 -6.283185307e-6}}] 0.5e-12 1e-16
}

check_error pad_cap_wrong_sign_refused {
    pad_capacitance {{1e6 0.0 6.283185307e-6}}
}

check_error pad_cap_zero_refused {
    pad_capacitance {{1e6 1e-9 0.0}}
}

check_error pad_cap_two_rows_refused {
    pad_capacitance {{1e6 0.0 -1e-6} {2e6 0.0 -2e-6}}
}

check pad_cap_mim_deck {
    set folder [run_ngspice pad_cap_mim [file join $root tests cases pad_cap_mim.spice]]
    set capacitance [pad_capacitance [read_ac_table [file join $folder pad_cap.txt] 1]]
    near $capacitance 1.00e-12 0.02e-12
}

# ---------------------------------------------------------------- THD
# Synthetic listing: fundamental 1.0, second harmonic 1e-3, third 1e-4.
proc fourier_listing {second third {reported {}}} {
    set squares [expr {$second * $second + $third * $third}]
    if {$reported eq {}} {
        set reported [format %.6g [expr {100.0 * sqrt($squares)}]]
    }
    set text "Fourier analysis for v(out):\n  No. Harmonics: 11, THD: $reported %, Gridsize: 200, Interpolation Degree: 1\n\n"
    append text "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase\n"
    append text "-------- ---------   ---------   -----       ---------   -----------\n"
    set magnitudes [list 1.5 1.0 $second $third 0 0 0 0 0 0 0]
    for {set index 0} {$index < 11} {incr index} {
        set magnitude [lindex $magnitudes $index]
        append text [format " %-7d %-11g %-11g %-11g %-11g %-11g\n" $index [expr {$index * 1e4}] $magnitude 0 $magnitude 0]
    }
    return $text
}

check thd_known_value {
    near [thd_db [fourier_listing 1e-3 1e-4]] [expr {20 * log10(sqrt(1e-6 + 1e-8))}] 1e-3
}

check thd_order_of_harmonics_irrelevant {
    near [thd_db [fourier_listing 1e-4 1e-3]] [thd_db [fourier_listing 1e-3 1e-4]] 1e-6
}

check thd_doubled_harmonic_adds_6db {
    set single [thd_db [fourier_listing 1e-3 0]]
    set double [thd_db [fourier_listing 2e-3 0]]
    near [expr {$double - $single}] 6.0206 0.01
}

check_error thd_header_disagrees {
    thd_db [fourier_listing 1e-3 1e-4 0.2]
}

check_error thd_missing_header {
    thd_db [join [lrange [split [fourier_listing 1e-3 1e-4] \n] 2 end] \n]
}

check_error thd_missing_harmonic {
    thd_db [join [lrange [split [fourier_listing 1e-3 1e-4] \n] 0 end-2] \n]
}

check_error thd_garbled_magnitude {
    thd_db [string map {" 0.001 " " 0.0x1 "} [fourier_listing 1e-3 1e-4]]
}

check_error thd_zero_distortion {
    thd_db [fourier_listing 0 0]
}

check thd_rc_deck {
    set folder [run_ngspice thd_rc [file join $root tests cases thd_rc.spice]]
    expr {[thd_db [read_text [file join $folder fourier.txt]]] <= -100}
}
