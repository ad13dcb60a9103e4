# ----------------------------------------------------------------------------
# input_core.tcl    Magic layout of the drawn input core
# ----------------------------------------------------------------------------
# Distances are in um. Run from the project root.

set output build/gds/input_core.gds

# The box must exist before the first generator call in batch mode.
load input_core
box 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# square of half-size h around x y
proc pad {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# horizontal and vertical wires of width w
proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# cut size, spacing and border in Magic's GDS output
array set cut {
    via1 {0.15 0.17 0.055}
    via2 {0.2  0.2  0.04}
    via3 {0.2  0.2  0.06}
}

# Half-size of a contact that comes out as n x n cuts. The extra 0.01 um
# keeps rounding from dropping a row.
proc span {via n} {
    global cut
    lassign $cut($via) size space border
    return [expr {($n * $size + ($n - 1) * $space) / 2.0 + $border + 0.01}]
}

# A single cut keeps the small square; an array gets 0.05 um of metal around it.
proc via_pad {via lower upper x y cuts single} {
    if {$cuts == 1} {
        lassign $single half below above
    } else {
        set half [span $via $cuts]
        set below [expr {$half + 0.05}]
        set above $below
    }
    pad $lower $x $y $below
    pad $upper $x $y $above
    pad $via $x $y $half
}
proc via1 {x y {cuts 1}} {via_pad via1 metal1 metal2 $x $y $cuts {0.2 0.3 0.3}}
proc via2 {x y {cuts 1}} {via_pad via2 metal2 metal3 $x $y $cuts {0.2 0.3 0.35}}
proc via3 {x y {cuts 1}} {via_pad via3 metal3 metal4 $x $y $cuts {0.2 0.35 0.35}}

# supply strap on metal4 joined to a metal2 rail end by 3 x 3 cuts
proc drop {x y} {
    via2 $x $y 3
    via3 $x $y 3
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# ---------------------------------------------------------------- device placement
# A generated instance is placed with its origin, the centre of the device, on x y.
proc place {name model x y args} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Transistors have vertical fingers, with source and drain stripes between them.
proc mos {name model x y w l nf} {
    global device
    place $name $model $x $y w $w l $l nf $nf guard 1 viagl 100 viagr 100
    set device($name) [list $x $y $w $l $nf]
}

# The g5v0d10v5 generators space the stripes l + 0.29 um apart.
proc stripe {name index} {
    global device
    lassign $device($name) x y w l nf
    return [expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}]
}

proc finger {name index} {
    global device
    lassign $device($name) x y w l nf
    return [expr {[stripe $name $index] + ($l + 0.29) / 2.0}]
}

# edge of the active area on one side, +1 top and -1 bottom
proc edge {name side} {
    global device
    lassign $device($name) x y w l nf
    return [expr {$y + $side * $w / 2.0}]
}

# joins the gate contacts of fingers first to last on one side
proc gates {name first last side} {
    set y [edge $name $side]
    rect metal1 [expr {[stripe $name $first] + 0.165}] [expr {$y + $side * 0.205}] \
        [expr {[stripe $name [expr {$last + 1}]] - 0.165}] [expr {$y + $side * 0.39}]
}

# via from a gate strap up to metal2, over finger index
proc gate_via {name index side} {
    set y [expr {[edge $name $side] + $side * 0.45}]
    via1 [finger $name $index] $y
    return $y
}

# stripes onto a metal2 bar at height y, the bar running from x1 to x2
proc bar {name y x1 x2 stripes} {
    hwire metal2 $x1 $x2 $y 0.5
    foreach index $stripes {
        via1 [stripe $name $index] $y
    }
}

# outer source stripes tied to the guard ring, whose metal1 lies 0.555 to
# 0.785 um beyond the outer stripe's centre
proc ring_tie {name} {
    global device
    lassign $device($name) x y w l nf
    set left [stripe $name 0]
    set right [stripe $name $nf]
    rect metal1 [expr {$left - 0.785}] [expr {$y - 0.4}] [expr {$left + 0.115}] [expr {$y + 0.4}]
    rect metal1 [expr {$right - 0.115}] [expr {$y - 0.4}] [expr {$right + 0.785}] [expr {$y + 0.4}]
}

# The end fingers are dummies. Their gates are strapped at the bottom to the
# outer source stripe, and their drain stripe goes to the source bar.
proc dummies {name} {
    global device
    lassign $device($name) x y w l nf
    set bottom [edge $name -1]
    gates $name 0 1 -1
    gates $name [expr {$nf - 2}] [expr {$nf - 1}] -1
    set left [stripe $name 0]
    set right [stripe $name $nf]
    rect metal1 [expr {$left - 0.115}] [expr {$bottom - 0.39}] [expr {$left + 0.2}] [expr {$bottom + 0.1}]
    rect metal1 [expr {$right - 0.2}] [expr {$bottom - 0.39}] [expr {$right + 0.115}] [expr {$bottom + 0.1}]
}

proc evens {nf} {
    set list {}
    for {set index 0} {$index <= $nf} {incr index 2} {lappend list $index}
    return $list
}
proc odds {nf} {
    set list {}
    for {set index 1} {$index < $nf} {incr index 2} {lappend list $index}
    return $list
}

# ---------------------------------------------------------------- devices
set pfet sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_g5v0d10v5

# PMOS row: tail, input pair, second-stage load
mos xtail   $pfet 12 62 12   2 4
mos xpair   $pfet 40 62 12.5 1 20
mos xload   $pfet 85 62 15   2 12

# NMOS row: mirror, second-stage drive
mos xmirror $nfet 40 30 10   1.5 12
mos xdrive  $nfet 85 30 15   1.5 20

# Input side: series resistor (8 strips of 21.5 um), clamp diodes, linear capacitor
place xrser sky130_fd_pr__res_high_po_1p41 -22 55 w 1.41 l 21.5 nx 8 guard 1 viagl 100 viagr 100
place xd_up sky130_fd_pr__diode_pd2nw_11v0 -22 32 w 8 l 6 viagl 100 viagr 100
place xd_dn sky130_fd_pr__diode_pw2nd_11v0 -22 20 w 5 l 4 viagl 100
place xc_f  sky130_fd_pr__cap_mim_m3_1     -22  4 w 10.5 l 10.5

# Compensation: nulling resistor and Cc. The MIM generator stops at 30 um a
# side, so Cc (49 x 49 um) is drawn as three units of 30 x 26.68 um.
place xrz   sky130_fd_pr__res_high_po_1p41 108 30 w 1.41 l 7 guard 1 viagl 100 viagr 100
place xcc   sky130_fd_pr__cap_mim_m3_1     130 40 w 30 l 26.68 nx 1 ny 3

# ---------------------------------------------------------------- rails
hwire metal2 -13 86  74 1.5
hwire metal2 -38 86  13.75 1.5
vwire metal2 -37 2 52 1.5
vwire metal2 -12 33 74.75 1.5

# ---------------------------------------------------------------- tail
bar xtail 66.5 7 17 [evens 4]
vwire metal2 12 66.5 74 0.5
ring_tie xtail
gates xtail 0 3 -1
set y [gate_via xtail 1 -1]
vwire metal2 [finger xtail 1] 50 $y 0.5

# tail node, shared with the pair's sources
bar xtail 58 7 53 [odds 4]

# ---------------------------------------------------------------- input pair
# Drain groups of two fingers, left to right: dummy A B B A A B B A dummy.
# A is the inp side (drain n1), B the inn side (drain nmir).
bar xpair 58 7 53 [concat [evens 20] 1 19]
bar xpair 62 30.5 49.5 {3 9 11 17}
bar xpair 66 33 47 {5 7 13 15}
ring_tie xpair
dummies xpair

gates xpair 2 3 1
gates xpair 8 11 1
gates xpair 16 17 1
foreach index {2 9 16} {set y [gate_via xpair $index 1]}
hwire metal2 [finger xpair 2] [finger xpair 16] $y 0.5

gates xpair 4 7 -1
gates xpair 12 15 -1
foreach index {5 13} {set y [gate_via xpair $index -1]}
hwire metal2 [finger xpair 5] 58.3 $y 0.5
set fb_y $y

# ---------------------------------------------------------------- second-stage load
bar xload 67 71 99 [evens 12]
vwire metal2 85 67 74 0.5
bar xload 57 61.7 99 [odds 12]
ring_tie xload
gates xload 0 11 -1
set y [gate_via xload 0 -1]
vwire metal2 [finger xload 0] 50 $y 0.5

# vbp from the tail and load gates to its pin
hwire metal2 3 [expr {[finger xload 0] + 0.25}] 50 0.5

# ---------------------------------------------------------------- mirror
# Drain groups: dummy D O O D dummy, D the diode side (nmir), O the output (n1).
bar xmirror 26.5 29 51 [concat [evens 12] 1 11]
vwire metal2 40 13.75 26.5 0.5
bar xmirror 30 38 60.25 {5 7}
bar xmirror 33 34.3 45.7 {3 9}
ring_tie xmirror
dummies xmirror
gates xmirror 2 9 1
set y [gate_via xmirror 5 1]
vwire metal2 [finger xmirror 5] 33 $y 0.5

# pair drains down to the mirror
vwire metal3 36 33 66 0.8
via2 36 33
via2 36 66
vwire metal3 44 30 62 0.8
via2 44 30
via2 44 62

# ---------------------------------------------------------------- second-stage drive
bar xdrive 24.5 67 103 [evens 20]
vwire metal2 85 13.75 24.5 0.5
bar xdrive 33 61.7 108.3 [odds 20]
ring_tie xdrive
gates xdrive 0 19 1
set y [gate_via xdrive 1 1]

# n1 from the mirror to the drive gate and on to Cc
vwire metal2 60 29.75 40.25 0.5
hwire metal2 59.75 [expr {[finger xdrive 1] + 0.25}] 40 0.5
vwire metal2 [finger xdrive 1] $y 40.25 0.5
via2 66 40
via3 66 40
hwire metal4 65.65 114.6 40 0.8

# out from the drive to the load and the pin
via2 62 33
via2 62 57

# ---------------------------------------------------------------- compensation
# Rz from out (top) to nz (bottom); nz goes to the bottom plate of the lowest unit.
rect metal2 107.7 32.75 108.3 34.4
via1 108 34.2
via1 108 25.4
via2 108 25.4
vwire metal3 108 19.6 25.75 0.8
hwire metal3 107.6 114.6 20 0.8

# Rz guard ring to the drive's guard ring
rect metal1 103.455 27.6 106.845 28.4

# ---------------------------------------------------------------- series resistor
# Eight strips in series, joined at alternate ends; pad on strip 0, in_int on strip 7.
set strips {}
for {set index 0} {$index < 8} {incr index} {
    lappend strips [expr {-22 + ($index - 3.5) * 1.89}]
}
foreach {first second} {0 1 2 3 4 5 6 7} {
    rect metal1 [expr {[lindex $strips $first] - 0.5}] 42.6 [expr {[lindex $strips $second] + 0.5}] 43.6
}
foreach {first second} {1 2 3 4 5 6} {
    rect metal1 [expr {[lindex $strips $first] - 0.5}] 66.3 [expr {[lindex $strips $second] + 0.5}] 67.3
}
set top_join 67.25
via1 [lindex $strips 0] $top_join 2
via2 [lindex $strips 0] $top_join 2
via1 [lindex $strips 7] $top_join 2
via2 [lindex $strips 7] $top_join 2

# guard ring to vss
hwire metal1 -37.4 -29.8 50 0.8
via1 -37 50 2

# ---------------------------------------------------------------- in_int
# One metal3 spine down the input side, from the resistor to C_f.
set y [expr {[edge xpair 1] + 0.45}]
via2 30.6 $y 2
hwire metal3 -15.8 31 $y 0.8
vwire metal3 [lindex $strips 7] $top_join $y 0.8
vwire metal3 -9 12 [expr {$y + 0.4}] 0.8

# D_up: anode to in_int, n-well ring to vdd, outer ring to vss
via1 -22 32 2
via2 -22 32 2
hwire metal3 -22 -9 32 0.8

# The n-well ring carries only 0.23 um of metal1, so the array sits on a
# local widening between the anode and the outer ring.
via1 -17.3 33.5 2
hwire metal2 -17.3 -12 33.5 0.7
hwire metal1 -37.4 -27.5 30 0.8
via1 -37 30 2

# D_dn: cathode to in_int, ring to vss
via1 -22 20 2
via2 -22 20 2
hwire metal3 -22 -9 20 0.8
hwire metal1 -37.4 -25 20 0.8
via1 -37 20 2

# C_f: top plate up and over to in_int, bottom plate to vss
vwire metal4 -22 8 12.4 0.8
hwire metal4 -22.4 -8.6 12 0.8
via3 -9 12 2
hwire metal3 -37.4 -28 4 0.8
via2 -37 4 2

# ---------------------------------------------------------------- supply straps
# Both straps run on metal4 from the pad pin to the right edge of Cc, 1.08 um
# clear of its plates.
set left    -40
set right   145.93
set bottom  -5.5
set top     85.5
set strap   2.0

set vss_y [expr {$bottom + $strap / 2.0}]
set vdd_y [expr {$top - $strap / 2.0}]
hwire metal4 $left $right $vss_y $strap
hwire metal4 $left $right $vdd_y $strap

vwire metal2 -37 [expr {$vss_y - 0.75}] 2 1.5
vwire metal2 85.25 [expr {$vss_y - 0.75}] 14.5 1.5
drop -37 $vss_y
drop 85.25 $vss_y

vwire metal2 -12 74.75 [expr {$vdd_y + 0.75}] 1.5
vwire metal2 85.25 73.25 [expr {$vdd_y + 0.75}] 1.5
drop -12 $vdd_y
drop 85.25 $vdd_y

# ---------------------------------------------------------------- pins
hwire metal3 $left [lindex $strips 0] $top_join 0.8
pin pad metal3 $left [expr {$top_join - 0.4}] [expr {$left + 0.8}] [expr {$top_join + 0.4}] 1

vwire metal3 62 32.6 $top 0.8
pin out metal3 61.6 [expr {$top - 0.8}] 62.4 $top 2

via2 58 $fb_y
vwire metal3 58 $fb_y $top 0.8
pin fb metal3 57.6 [expr {$top - 0.8}] 58.4 $top 3

via2 54 50 2
vwire metal3 54 50 $top 0.8
pin vbp metal3 53.6 [expr {$top - 0.8}] 54.4 $top 4

pin vdd metal4 $left [expr {$top - $strap}] [expr {$left + $strap}] $top 5
pin vss metal4 $left $bottom [expr {$left + $strap}] [expr {$bottom + $strap}] 6

# ---------------------------------------------------------------- output
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
