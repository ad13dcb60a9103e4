# ----------------------------------------------------------------------------
# plots.tcl    datasheet plots from the benches of a copy
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] study.tcl]
source [file join $study::root benches lib wrdata.tcl]
source [file join $study::root benches lib loop.tcl]
source [file join $study::root benches lib snapback.tcl]
source [file join $study::root benches lib oxide.tcl]

namespace eval plots {
    variable config     signoff/delta_guard.toml
    variable corner     tt
    variable size       {640 400}
    variable hbm_size   {800 520}

    # window of the ramp bench: the source rises from 50 us to 1.05 ms, and
    # error_mv is taken from 20 us on
    variable ramp_start   50e-6
    variable ramp_end     1.05e-3
    variable ramp_settled 20e-6

    variable scr_temps  {-40 125}
    variable hbm_benches {
        hbm_ps  "PS, +2 kV, pad to grounded VSS"
        hbm_ns  "NS, -2 kV, pad to grounded VSS"
        hbm_pd  "PD, +2 kV, pad to grounded VDD"
        hbm_nd  "ND, -2 kV, pad to grounded VDD"
    }
}

# ---------------------------------------------------------------- ramp data
# Reads the table that `wrdata ramp.txt v(src) v(out)` writes with
# wr_singlescale and wr_vecnames, and returns {time source out} rows.
proc plots::read_ramp {path} {
    lassign [read_wrdata $path] header rows
    if {[join $header " "] ne {time v(src) v(out)}} {
        error "unexpected header in $path: $header"
    }
    set previous -inf
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $previous} {
            error "time runs backwards at $time s in $path"
        }
        set previous $time
    }
    if {[llength $rows] < 2} {
        error "no ramp in $path"
    }
    return $rows
}

# Rows {source error_mv} with error_mv = 1000 (out - source), from time FROM
# to TO.
proc plots::ramp_error {rows from to} {
    set points {}
    foreach row $rows {
        lassign $row time source out
        if {$time >= $from && $time <= $to} {
            lappend points [list $source [expr {1e3 * ($out - $source)}]]
        }
    }
    if {![llength $points]} {
        error "no ramp point from $from s to $to s"
    }
    return $points
}

# ---------------------------------------------------------------- loop data
# Rows {frequency magnitude_db phase_deg} of the loop gain rows {frequency re
# im} that tian_loop_gain returns, unwrapped as unity_crossing reads them, so
# the phase margin is 180 deg plus the phase.
proc plots::bode {gain} {
    set rows {}
    foreach row [loop_polar $gain] {
        lassign $row frequency magnitude phase
        lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
    }
    return $rows
}

# ---------------------------------------------------------------- HBM data
# Largest abs(v(a) - v(b)) over PAIRS, each {a b label}, at every sample.
proc plots::oxide_envelope {raw pairs} {
    if {![llength $pairs]} {
        error "no pairs to compare"
    }
    set envelope [lrepeat [llength [dict get $raw time]] 0.0]
    foreach pair $pairs {
        lassign $pair one two
        set point 0
        foreach a [oxide::voltage $raw $one] b [oxide::voltage $raw $two] {
            set value [expr {abs($a - $b)}]
            if {$value > [lindex $envelope $point]} {
                lset envelope $point $value
            }
            incr point
        }
    }
    return $envelope
}

# ---------------------------------------------------------------- checks
# Fails unless VALUE, computed here, agrees with what the bench printed.
proc plots::agree {what value printed {tolerance 1e-3}} {
    if {abs($value - $printed) > $tolerance * max(abs($printed), 1e-3)} {
        error "$what is $value from the data, but the bench printed $printed"
    }
}

# ---------------------------------------------------------------- output
proc plots::write_columns {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.10g $value}] " "]
    }
    study::write_text $path "[join $lines \n]\n"
    return $path
}

# pngcairo where the gnuplot build has it, png otherwise
proc plots::terminal {} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on PATH; the plots need it"
    }
    if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1}]} {
        return png
    }
    return pngcairo
}

# Runs SCRIPT through gnuplot into PNG. Any warning on stderr fails, because
# gnuplot only warns about an empty or unreadable data file.
proc plots::draw {folder name script png size} {
    variable terminal
    set path [file join $folder $name.gp]
    lassign $size width height
    set head [list \
        "set terminal $terminal noenhanced size $width,$height font 'Sans,10'" \
        "set output '$png'" \
        "set grid" \
        "set key box opaque"]
    study::write_text $path "[join $head \n]\n$script\nunset output\n"
    file delete $png
    if {[catch {exec gnuplot $path} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {![file isfile $png] || [file size $png] < 2000} {
        error "gnuplot wrote no plot to $png"
    }
}

# ---------------------------------------------------------------- run folders
proc plots::run_folder {copy bench corner} {
    variable config
    study::run_folder $copy $config $bench $corner
}

# The folder of one temperature of an --at sweep, which signoff names
# CORNER_temp_VALUE.
proc plots::temp_folder {copy bench corner temp} {
    variable config
    set base [study::run_folder $copy $config $bench]
    set found {}
    foreach folder [glob -nocomplain -directory $base -type d ${corner}_temp_*] {
        set value [string range [file tail $folder] [string length ${corner}_temp_] end]
        if {[string is double -strict $value] && $value == $temp} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] run folders of $bench at $temp C under $base"
    }
    return [lindex $found 0]
}

# ---------------------------------------------------------------- plots
proc plots::ramp {copy data caption} {
    variable config
    variable corner
    variable size
    variable ramp_start
    variable ramp_end
    variable ramp_settled
    set figures [dict get [study::simulate $copy $config ramp $corner] figures]
    set folder [run_folder $copy ramp $corner]
    set rows [read_ramp [file join $folder ramp.txt]]

    set largest 0.0
    foreach point [ramp_error $rows $ramp_settled inf] {
        set largest [expr {max($largest, abs([lindex $point 1]))}]
    }
    agree "ramp error" $largest [dict get $figures error_mv]

    # The first point, at the start of the ramp, is the output at rest.
    set points [ramp_error $rows $ramp_start $ramp_end]
    set rest  [write_columns [file join $data ramp_rest.dat] [lrange $points 0 0]]
    set table [write_columns [file join $data ramp.dat] [lrange $points 1 end]]
    set png [file join $study::root doc plot_ramp_error.png]
    draw $data ramp [string map [list @TABLE@ $table @REST@ $rest @CAPTION@ $caption \
        @ERROR@ [format %.3f $largest]] {
set title "Output error on the 0.3 to 2.7 V ramp through 10 kohm, 10 pF load\n@CAPTION@"
set xlabel "Source voltage (V)"
set ylabel "Output minus source (mV)"
set xrange [0.25:2.75]
set key top right
set offsets 0, 0, graph 0.3, graph 0.05
plot '@TABLE@' using 1:2 with lines linewidth 2 linecolor rgb '#0060ad' \
     title "rising at 2.4 V/ms, largest error @ERROR@ mV (limit 5 mV)", \
     '@REST@' using 1:2 with points pointtype 7 pointsize 1.2 linecolor rgb '#dd181f' \
     title "at rest, before the ramp"
}] $png $size
    return [list $png ramp $corner $folder $figures]
}

proc plots::loop {copy data caption} {
    variable config
    variable corner
    variable size
    set figures [dict get [study::simulate $copy $config loop $corner] figures]
    set folder [run_folder $copy loop $corner]
    set gain [tian_loop_gain \
        [read_ac_table [file join $folder loop_voltage.txt] 3] \
        [read_ac_table [file join $folder loop_current.txt] 3]]
    lassign [unity_crossing $gain] crossing margin
    agree "unity-gain bandwidth" [expr {$crossing / 1e6}] [dict get $figures ugb_mhz]
    agree "phase margin" $margin [dict get $figures pm_deg]

    set table [write_columns [file join $data loop.dat] [bode $gain]]
    set png [file join $study::root doc plot_loop.png]
    draw $data loop [string map [list @TABLE@ $table @CAPTION@ $caption \
        @CROSSING@ $crossing @PHASE@ [expr {$margin - 180.0}] \
        @UGB@ [format %.2f [expr {$crossing / 1e6}]] @PM@ [format %.1f $margin]] {
set multiplot layout 2,1 title "Follower loop gain into 10 pF (Tian probe)\n@CAPTION@"
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e9]
set arrow 1 from @CROSSING@, graph 0 to @CROSSING@, graph 1 nohead dashtype 2 linecolor rgb '#808080'
set lmargin 10
set rmargin 3

set ylabel "Magnitude (dB)"
set format y "%g"
set ytics 40
unset xlabel
set key top right
plot '@TABLE@' using 1:2 with lines linewidth 2 linecolor rgb '#0060ad' title "|T|", \
     0 with lines dashtype 2 linecolor rgb '#000000' notitle

set xlabel "Frequency (Hz)"
set ylabel "Phase (deg)"
set yrange [-360:30]
set ytics 90
set key bottom left
set label 1 "unity gain at @UGB@ MHz\nphase margin @PM@ deg" \
    at @CROSSING@, -250 offset -1,0 right front
plot '@TABLE@' using 1:3 with lines linewidth 2 linecolor rgb '#dd181f' title "phase of T", \
     -180 with lines dashtype 2 linecolor rgb '#000000' notitle, \
     '+' using (@CROSSING@):(@PHASE@) every ::0::0 with points pointtype 7 pointsize 1.2 \
     linecolor rgb '#000000' notitle
unset multiplot
}] $png $size
    return [list $png loop $corner $folder $figures]
}

proc plots::scr_iv {copy data caption} {
    variable config
    variable corner
    variable size
    variable scr_temps
    set records {}
    set panels {}
    foreach cell {scr_down scr_up} {
        set bench ${cell}_iv
        study::simulate $copy $config $bench $corner --at temp=[join $scr_temps ,]
        set curves {}
        foreach temp $scr_temps color {'#0060ad' '#dd181f'} {
            set folder [temp_folder $copy $bench $corner $temp]
            set points [snapback::settled_points \
                [snapback::read_sweep [file join $folder $bench.txt]]]
            set figures [snapback::figures $points]
            set table [write_columns [file join $data ${bench}_$temp.dat] \
                [lmap point $points {lreverse $point}]]
            set holding [write_columns [file join $data ${bench}_${temp}_holding.dat] \
                [list [list [dict get $figures holding_v] [expr {1e-3 * [dict get $figures holding_ma]}]]]]
            lappend curves "'$table' using 1:2 with linespoints linewidth 2 pointtype 7\
                pointsize 0.35 linecolor rgb $color title '$temp C'"
            lappend curves "'$holding' using 1:2 with points pointtype 6 pointsize 1.8\
                linecolor rgb $color notitle"
            lappend records [list {} $bench "$corner temp=$temp" $folder $figures]
        }
        lappend curves "NaN with points pointtype 6 pointsize 1.8 linecolor rgb '#000000'\
            title 'holding point'"
        lappend panels "set title '$cell'\nplot [join $curves ", \\\n     "]"
    }

    set png [file join $study::root doc plot_scr_iv.png]
    draw $data scr_iv [string map [list @CAPTION@ $caption @PANELS@ [join $panels \n]] {
set multiplot layout 1,2 title "SCR I-V on forced currents, with the holding point of each curve\n@CAPTION@"
set logscale y
set format y "%.0s%c"
set yrange [1e-9:3]
set xrange [0:12]
set xtics 2
set xlabel "SCR voltage (V)"
set ylabel "Forced current (A)"
set key at graph 0.03, graph 0.56 left top font ',9' samplen 2
@PANELS@
unset multiplot
}] $png $size
    lset records 0 0 $png
    return $records
}

proc plots::hbm {copy data caption} {
    variable config
    variable corner
    variable hbm_size
    variable hbm_benches
    set records {}
    set panels {}
    dict for {bench label} $hbm_benches {
        set figures [dict get [study::simulate $copy $config $bench $corner] figures]
        set folder [run_folder $copy $bench $corner]
        set stress [oxide::stress_pairs $folder]
        set pairs [dict get $stress pair]
        set in_int [lindex [dict get $stress inputs] 0]
        set wanted [list pad $in_int]
        foreach pair $pairs {
            foreach net [lrange $pair 0 1] {
                if {$net ni {0 gnd}} {
                    lappend wanted $net
                }
            }
        }
        set raw [oxide::read_raw [file join $folder $oxide::raw_name] [lsort -unique $wanted]]
        set envelope [oxide_envelope $raw $pairs]
        agree "$bench oxide peak" [tcl::mathfunc::max {*}$envelope] [dict get $figures oxide_peak_v]

        # log time axis, so the first sample, at zero, is left out
        set rows {}
        foreach time [dict get $raw time] pad [oxide::voltage $raw pad] \
                input [oxide::voltage $raw $in_int] oxide $envelope {
            if {$time > 0} {
                lappend rows [list [expr {1e9 * $time}] $pad $input $oxide]
            }
        }
        unset raw
        set table [write_columns [file join $data $bench.dat] $rows]
        lappend panels [string map [list @TABLE@ $table @LABEL@ $label \
            @PEAK@ [format %.2f [dict get $figures oxide_peak_v]] \
            @LATE@ [format %.2f [dict get $figures oxide_late_v]]] {
set title "@LABEL@\noxide @PEAK@ V peak, @LATE@ V after 10 ns"
plot '@TABLE@' using 1:2 with lines linewidth 1.5 linecolor rgb '#0060ad' title "pad", \
     '' using 1:3 with lines linewidth 1.5 dashtype 3 linecolor rgb '#00a000' title "IN_INT", \
     '' using 1:4 with lines linewidth 2 linecolor rgb '#dd181f' title "input pair oxide", \
     '+' using 1:(12) with lines dashtype 2 linecolor rgb '#808080' title "oxide limits", \
     [10:5000] '+' using 1:(7) with lines dashtype 2 linecolor rgb '#808080' notitle
}]
        lappend records [list {} $bench $corner $folder $figures]
    }

    set png [file join $study::root doc plot_hbm.png]
    draw $data hbm [string map [list @CAPTION@ $caption @PANELS@ [join $panels \n]] {
set multiplot layout 2,2 title "2 kV HBM, voltages against the grounded pin (oxide is the largest gate voltage of the input pair)\n@CAPTION@"
set logscale x
set format x "%.0s%c"
set xrange [0.1:5000]
set xtics ("0.1" 0.1, "1" 1, "10" 10, "100" 100, "1000" 1000, "5000" 5000)
set yrange [-14:14]
set ytics 4
set samples 200
set xlabel "Time (ns)"
set ylabel "Voltage (V)"
set key bottom right maxrows 2 font ',8' samplen 2 width -2
@PANELS@
unset multiplot
}] $png $hbm_size
    lset records 0 0 $png
    return $records
}

# ---------------------------------------------------------------- record
proc plots::record {path copy records} {
    set lines [list \
        "Generated by 'make plots' (scripts/plots.tcl), as are the PNGs it lists; do not edit." \
        "Benches of commit [study::commit $copy] ([study::view $copy]), run with 'signoff sim' in a copy of that commit." \
        "Run folders are under [file join [file tail [file dirname $copy]] [file tail $copy]] in the project." \
        "" \
        [format "%-24s  %-12s  %-16s  %s" png bench corner "run folder"]]
    foreach record $records {
        lassign $record png bench corner folder
        if {$png ne ""} {
            set png [file join doc [file tail $png]]
        }
        set relative [string range $folder [string length $copy/] end]
        lappend lines [format "%-24s  %-12s  %-16s  %s" $png $bench $corner $relative]
    }

    lappend lines "" "Figures of each run, as the bench printed them, and for the SCR sweeps as" \
        "benches/lib/snapback.tcl takes them from the plotted points:"
    foreach record $records {
        lassign $record png bench corner folder figures
        set pairs {}
        dict for {name value} $figures {
            lappend pairs "$name=[format %.6g $value]"
        }
        lappend lines [format "%-12s  %-16s  %s" $bench $corner [join $pairs ", "]]
    }
    study::write_text $path "[join $lines \n]\n"
}

proc plots::main {revision} {
    variable corner
    variable terminal [terminal]
    set started [clock seconds]
    set copy [study::copy_project plots $revision]
    set data [file join $copy plot_data]
    file mkdir $data [file join $study::root doc]
    set caption "commit [study::commit $copy], [study::view $copy], corner $corner"

    set records {}
    lappend records [ramp $copy $data $caption]
    lappend records [loop $copy $data $caption]
    lappend records {*}[scr_iv $copy $data "$caption at -40 C and 125 C"]
    lappend records {*}[hbm $copy $data $caption]

    set path [file join $study::root runs plots.txt]
    record $path $copy $records
    puts [study::read_text $path]
    puts "plots: [expr {[clock seconds] - $started}] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh scripts/plots.tcl ?REVISION?"
        exit 2
    }
    if {[catch {plots::main [lindex [concat $::argv HEAD] 0]} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
