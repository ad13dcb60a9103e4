# ----------------------------------------------------------------------------
# test_extracted.tcl    tests of the simulated netlist of the drawn core
# ----------------------------------------------------------------------------

source [file join $root tests kit.tcl]
source [file join $root layout extracted.tcl]
source [file join $root layout mim_units.tcl]

set extracted_case [read_text [file join $root tests cases extracted core.spice]]
set extracted_lone [read_text [file join $root tests cases extracted lone_unit.spice]]
set extracted_units {
    {sky130_fd_pr__cap_mim_m3_1 30   26.68 70e-15}
    {sky130_fd_pr__cap_mim_m3_1 10.5 10.5  10e-15}
}

# The case's netlist with EDITS (from to ...) applied, as simulated.
proc extracted_run {{edits {}} {units {}}} {
    if {$units eq ""} {
        set units $::extracted_units
    }
    set text [string map $edits $::extracted_case]
    return [extracted::transform [extracted::logical_lines $text] $units]
}

# The line of element NAME in LINES, words joined by one blank.
proc extracted_line {lines name} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} {
            return [join $words " "]
        }
    }
    error "no $name"
}

# True when BODY fails with a message that holds PATTERN.
proc extracted_refuses {pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        return 0
    }
    return [string match *$pattern* $message]
}

proc extracted_value {lines name} {
    return [extracted::number [lindex [extracted_line $lines $name] end]]
}

# ---------------------------------------------------------------- values
check extracted_number_scales {
    expr {[near [extracted::number 70.3119f] 70.3119e-15 1e-24]
          && [near [extracted::number 0.21173p] 211.73e-15 1e-24]
          && [near [extracted::number 2.1189e-13] 211.89e-15 1e-24]
          && [near [extracted::number 3A] 3e-18 1e-27]}
}

check extracted_number_garbled {
    extracted_refuses {not a number} {
        extracted::number 1.2.3f
    }
}

check extracted_number_unknown_scale {
    extracted_refuses {unknown scale} {
        extracted::number 5x
    }
}

# ---------------------------------------------------------------- MIM plates
# Two 30 x 26.68 units on n1-nz (one written each way round) take 140 fF off
# 150 fF, and C_f takes 10 fF off 27 fF.
check extracted_mim_known_answer {
    set lines [extracted_run]
    expr {[near [extracted_value $lines Cw3] 10e-15 1e-21]
          && [near [extracted_value $lines Cw2] 17e-15 1e-21]
          && [near [extracted_value $lines Cw0] 1e-15 1e-21]
          && [near [extracted::wiring [extracted::parse $lines]] 28.54e-15 1e-20]}
}

check extracted_mim_either_order {
    set forward [extracted_run]
    set turned  [extracted_run {{Cw3 n1 nz} {Cw3 nz n1} {Cw2 in_int vss} {Cw2 vss in_int}}]
    set units   [extracted_run {} [lreverse $::extracted_units]]
    expr {[extracted_value $turned Cw3] == [extracted_value $forward Cw3]
          && [extracted_value $turned Cw2] == [extracted_value $forward Cw2]
          && [extracted_value $units Cw3] == [extracted_value $forward Cw3]
          && [extracted_value $units Cw2] == [extracted_value $forward Cw2]}
}

check extracted_mim_sizes {
    set netlist [extracted::parse [extracted::logical_lines $::extracted_case]]
    expr {[extracted::mim_sizes $netlist] eq {{sky130_fd_pr__cap_mim_m3_1 30.0 26.68} {sky130_fd_pr__cap_mim_m3_1 10.5 10.5}}}
}

check extracted_mim_no_wiring {
    extracted_refuses {no wiring capacitance between n1 and nz} {
        extracted_run {{Cw3 n1 nz 1.5e-13} {}}
    }
}

check extracted_mim_below_zero {
    extracted_refuses {less than the 140 fF} {
        extracted_run {{Cw3 n1 nz 1.5e-13} {Cw3 n1 nz 1.3e-13}}
    }
}

check extracted_mim_unknown_size {
    extracted_refuses {no plate coupling known for sky130_fd_pr__cap_mim_m3_1 10.5 10.5} {
        extracted_run {} [lrange $::extracted_units 0 0]
    }
}

check extracted_mim_two_capacitors {
    extracted_refuses {several capacitors between n1 and nz} {
        extracted_run {{Cw5 nz out} {Cw5 nz n1}}
    }
}

# ---------------------------------------------------------------- lone unit
check extracted_lone_unit {
    set size {sky130_fd_pr__cap_mim_m3_1 30 26.68}
    near [mim_units::plate_coupling $::extracted_lone $size] 70.3119e-15 1e-21
}

check extracted_lone_unit_both_orders {
    set size {sky130_fd_pr__cap_mim_m3_1 30 26.68}
    set text [string map {{.ends} "C3 c1_40_40# m3_0_0# 1f\n.ends"} $::extracted_lone]
    near [mim_units::plate_coupling $text $size] 71.3119e-15 1e-21
}

check extracted_lone_unit_other_size {
    extracted_refuses {the lone unit came out as} {
        mim_units::plate_coupling $::extracted_lone {sky130_fd_pr__cap_mim_m3_1 10.5 10.5}
    }
}

check extracted_lone_unit_no_coupling {
    extracted_refuses {no capacitance between the plates} {
        set text [string map {{C0 m3_0_0# c1_40_40# 70.3119f} {}} $::extracted_lone]
        mim_units::plate_coupling $text {sky130_fd_pr__cap_mim_m3_1 30 26.68}
    }
}

# Magic on lone units of both sizes, against the tech file's metal4-to-metal3
# area term (84.03 aF/um2), which makes up most of it.
check extracted_lone_units_by_magic {
    set sizes {{sky130_fd_pr__cap_mim_m3_1 30 26.68} {sky130_fd_pr__cap_mim_m3_1 10.5 10.5}}
    set units [mim_units::measure $sizes [file join $::scratch extracted_units]]
    set ok [expr {[llength $units] == 2}]
    foreach unit $units {
        lassign $unit model w l farads
        set ratio [expr {$farads / ($w * $l * 84.03e-18)}]
        set ok [expr {$ok && $ratio > 1.0 && $ratio < 1.25}]
    }
    set ok
}

# ---------------------------------------------------------------- schematic names
check extracted_series_chain {
    set lines [extracted_run]
    expr {[extracted_line $lines xrser1] eq "xrser1 pad rser1 vss sky130_fd_pr__res_high_po_1p41 l=21.5"
          && [extracted_line $lines xrser2] eq "xrser2 rser1 rser2 vss sky130_fd_pr__res_high_po_1p41 l=21.5"
          && [extracted_line $lines xrser3] eq "xrser3 rser2 in_int vss sky130_fd_pr__res_high_po_1p41 l=21.5"
          && [extracted_line $lines Cw1] eq "Cw1 in_int rser1 2e-16"
          && [extracted_line $lines Cw4] eq "Cw4 rser1 rser2 3e-16"
          && [extracted_line $lines X8] eq "X8 out nz vss sky130_fd_pr__res_high_po_1p41 l=7"}
}

check extracted_clamps_and_cap {
    set lines [extracted_run]
    expr {[extracted_line $lines xd_up] eq "xd_up in_int vdd sky130_fd_pr__diode_pd2nw_11v0 perim=28 area=48 rs_int=0"
          && [extracted_line $lines xd_dn] eq "xd_dn vss in_int sky130_fd_pr__diode_pw2nd_11v0 perim=0 area=20 rs_int=0"
          && [extracted_line $lines xc_f] eq "xc_f in_int vss sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5"
          && [llength [lsearch -all -regexp $lines {^X[0-9]}]] == 4}
}

check extracted_cap_either_order {
    set lines [extracted_run {{X2 in_int vss} {X2 vss in_int}}]
    expr {[extracted_line $lines xc_f] eq "xc_f vss in_int sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5"}
}

check extracted_chain_broken {
    extracted_refuses {stops at net_a} {
        extracted_run {{X1 net_b net_a} {X1 net_b net_c}}
    }
}

check extracted_chain_forks {
    extracted_refuses {forks at pad} {
        extracted_run {{X8 out nz} {X8 pad nz}}
    }
}

check extracted_no_up_diode {
    extracted_refuses {for xd_up} {
        extracted_run {{X4 in_int vdd} {X4 vdd in_int}}
    }
}

check extracted_two_up_diodes {
    extracted_refuses {xd_up could be any of X4, X10} {
        extracted_run {{X6 vss in_int} "X10 in_int vdd sky130_fd_pr__diode_pd2nw_11v0 perim=28 area=48\nX6 vss in_int"}
    }
}

check extracted_no_cap {
    extracted_refuses {for xc_f} {
        extracted_run {{X2 in_int vss} {X2 in_int vdd} {Cw2 in_int vss} {Cw2 in_int vdd}}
    }
}

check extracted_name_taken {
    extracted_refuses {net name rser1 is taken} {
        extracted_run {{Cw5 nz out} {Cw5 nz rser1}}
    }
}

# ---------------------------------------------------------------- bad input
check extracted_garbled_capacitor {
    extracted_refuses {capacitor is not NAME NET NET VALUE} {
        extracted_run {{Cw4 net_a net_b 3e-16} {Cw4 net_a net_b}}
    }
}

check extracted_garbled_value {
    extracted_refuses {unknown scale in 3e-16x} {
        extracted_run {{Cw4 net_a net_b 3e-16} {Cw4 net_a net_b 3e-16x}}
    }
}

check extracted_unknown_element {
    extracted_refuses {unparsed line} {
        extracted_run {{Cw5 nz out 4e-17} {Lw5 nz out 4e-17}}
    }
}

check extracted_no_ends {
    extracted_refuses {no complete .subckt} {
        extracted_run {{.ends input_core} {}}
    }
}

check extracted_continuation_first {
    extracted_refuses {continuation line} {
        extracted::logical_lines "+ w=1\n.subckt a"
    }
}

check extracted_mim_without_width {
    extracted_refuses {no w on X2} {
        extracted_run {{X2 in_int vss sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5} {X2 in_int vss sky130_fd_pr__cap_mim_m3_1 l=10.5}}
    }
}

# ---------------------------------------------------------------- whole script
proc extracted_script {args} {
    set script [file join $::root layout extracted.tcl]
    return [catch {exec [info nameofexecutable] $script {*}$args 2>@1} message]
}

check extracted_script_writes {
    set source [file join $::root tests cases extracted core.spice]
    set target [file join $::scratch extracted_script core_sim.spice]
    file delete -force [file dirname $target]
    file mkdir [file dirname $target]
    set status [extracted_script $source $target]
    set lines [split [read_text $target] \n]
    set corrected [extracted_value $lines Cw3]
    expr {$status == 0 && [string match "* Generated from *" [lindex $lines 0]]
          && $corrected > 8e-15 && $corrected < 11e-15
          && [extracted_line $lines xrser3] eq "xrser3 rser2 in_int vss sky130_fd_pr__res_high_po_1p41 l=21.5"}
}

check extracted_script_no_input {
    expr {[extracted_script [file join $::scratch none.spice] [file join $::scratch none_sim.spice]] == 1}
}
