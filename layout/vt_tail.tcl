# ---------------------------------------------------------------------------
#  vt_tail.tcl   tail mirror and its control path
# ---------------------------------------------------------------------------

set tail_fingers 100

# ---------------------------------------------------------------------------
#  Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# The generators draw at the origin, so each device is its own cell.
proc place {name x y} {
    load vt_tail
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell vt_tail_$name child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# One row of fingers on a shared diffusion with the gate contacts on top
# only, so that every strip can leave downwards.
proc mos {name type w l nf x y {extra {}}} {
    load vt_tail_$name
    box 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf conn_gates 1 topc 1 botc 0 doports 0] $extra]
    place $name $x $y
}

proc pitch {l} {expr {$l + 0.38}}
proc strip_x {x nf l k} {expr {$x + ($k - $nf / 2.0) * [pitch $l]}}
proc diff_bottom {w y} {expr {$y - $w / 2.0 - 0.095}}

# Strip codes: V drops on Metal1 to the source bus, B drops on Metal2 to the
# drain bus, A rises on Metal1 to the gate rail (diode). Metal2 can't take
# the diode up because the rail's via tabs leave a notch beside it.
proc strips {w l x y codes source_top drain_top} {
    set nf [expr {[llength $codes] - 1}]
    set bottom [diff_bottom $w $y]
    set top [expr {$bottom + $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $x $nf $l $k]
        set code [lindex $codes $k]
        if {$code ne "B"} {
            rect m2 [expr {$sx - 0.1}] [expr {$bottom - 0.1}] [expr {$sx + 0.1}] [expr {$bottom + 0.3}]
        }
        switch $code {
            V {rect m1 [expr {$sx - 0.13}] [expr {$source_top - 0.2}] [expr {$sx + 0.13}] [expr {$bottom + 0.3}]}
            B {rect m2 [expr {$sx - 0.1}] [expr {$drain_top - 0.2}] [expr {$sx + 0.1}] [expr {$bottom + 0.3}]}
            A {rect m1 [expr {$sx - 0.13}] [expr {$top - 0.3}] [expr {$sx + 0.13}] [expr {$top + 0.2}]}
        }
    }
}

# Narrow fingers keep their Metal2 strips off the rail's via tabs by
# shortening the strip vias from the top.
set short_vias {viasrc +70 viadrn +70}

# Gate rail centre of a drawn row
proc rail_y {w y} {expr {[diff_bottom $w $y] + $w + 0.22}}

proc mirror_codes {pattern} {
    set codes {V}
    foreach net $pattern {lappend codes $net V}
    return $codes
}

# Diode fingers in the centre, the mirror's fingers alternate outwards
proc tail_side {count} {
    set side {V}
    for {set i 1} {$i <= $count} {incr i} {
        lappend side [expr {$i % 2 ? "B" : "V"}]
    }
    return $side
}

proc tail_codes {count} {
    set left [tail_side [expr {$count / 2}]]
    set right [tail_side [expr {$count - $count / 2}]]
    return [concat [lreverse $left] A $right]
}

proc via_stack {layers x1 y1 x2 y2} {
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
}

proc spine_stack {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    via_stack {via1 via2} $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    if {$layer eq "m2"} {
        set y1 [expr {$y1 + 0.07}]
        set y2 [expr {$y2 - 0.07}]
    }
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Substrate and well ties under a bus
proc tie {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    rect ${kind}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

load vt_tail

# ---------------------------------------------------------------------------
#  Floorplan
# ---------------------------------------------------------------------------
# Rows from the bottom: control devices, the NMOS mirror, the PMOS
# reference mirror with the enable switches, the tail array. Routes
# between rows run on Metal4 in a column at the right.

set array_x   42.0
set tg_x      82.0
set nb1_x     84.0
set enb_x     86.0
set en_x      88.0
set right_x   89.0

set row4_y    6.8
set row3_y    16.1
set row2_y    22.6
set row1_y    34.2

set tg_bus    {2.0 2.5}
set moff_pad  {3.0 3.5}
set min_pad   {4.0 4.5}
set moff_gate {10.0 10.4}
set min_gate  {11.0 11.4}
set men_pad   {19.0 19.4}
set mip_pad   {19.9 20.3}
set en_level  {24.62 25.02}

# ---------------------------------------------------------------------------
#  Tail array (MTD and MT)
# ---------------------------------------------------------------------------

set tail_w   4.0
set tail_l   0.3
set codes    [tail_codes $tail_fingers]
set tail_nf  [expr {[llength $codes] - 1}]
set tail_y   [expr {$row1_y + $tail_w / 2.0 + 0.095}]
set tail_x1  [strip_x $array_x $tail_nf $tail_l 0]
set tail_x2  [strip_x $array_x $tail_nf $tail_l $tail_nf]

mos mt pmos $tail_w $tail_l $tail_nf $array_x $tail_y
strips $tail_w $tail_l $array_x $tail_y $codes 33.6 30.0

# VDD bus with its well tie and a Metal3 strap
rect m1 0.0 30.6 [expr {$tail_x2 + 0.3}] 33.6
tie ns 4.0 30.8 [expr {$tail_x2 + 0.3}] 31.9
rect m3 0.0 30.6 [expr {$tail_x2 + 0.3}] 33.6
for {set k 0} {$k <= $tail_nf} {incr k} {
    if {[lindex $codes $k] eq "V"} {
        set sx [strip_x $array_x $tail_nf $tail_l $k]
        via_stack {via1 via2} [expr {$sx - 0.2}] 32.2 [expr {$sx + 0.2}] 33.4
    }
}

# TAIL bus on Metal2 and Metal3
rect m2 [expr {$tail_x1 - 0.3}] 26.0 [expr {$tail_x2 + 0.3}] 30.0
rect m3 [expr {$tail_x1 - 0.3}] 26.0 [expr {$tail_x2 + 0.3}] 30.0
rect via2 [expr {$tail_x1 - 0.1}] 26.2 [expr {$tail_x2 + 0.1}] 29.8
port_label TAIL m3 [expr {$array_x - 1.0}] 27.0 [expr {$array_x + 1.0}] 29.0

# TG rail out to the right column
set tg_rail [rail_y $tail_w $tail_y]
rect m2 $tail_x2 [expr {$tg_rail - 0.145}] [expr {$tg_x + 0.4}] [expr {$tg_rail + 0.145}]
via_stack {via2 via3} [expr {$tg_x - 0.3}] [expr {$tg_rail - 0.145}] [expr {$tg_x + 0.3}] [expr {$tg_rail + 0.145}]

# ---------------------------------------------------------------------------
#  Reference mirror (MREF and M1) and enable switches (MEN and MIP)
# ---------------------------------------------------------------------------

set ref_w    1.0
set ref_l    0.5
set codes    [mirror_codes {A B B A A B B A A B B A A B B A A B B A}]
set ref_nf   [expr {[llength $codes] - 1}]
set ref_x    [expr {5.92 + $ref_nf / 2.0 * [pitch $ref_l]}]
set ref_y    [expr {$row2_y + $ref_w / 2.0 + 0.095}]
set ref_x2   [strip_x $ref_x $ref_nf $ref_l $ref_nf]

mos mref pmos $ref_w $ref_l $ref_nf $ref_x $ref_y $short_vias
strips $ref_w $ref_l $ref_x $ref_y $codes 22.0 19.8
rect m2 5.72 19.0 [expr {$ref_x2 + 0.2}] 19.8
set pbias_rail [rail_y $ref_w $ref_y]
port_label PBIAS m2 6.0 [expr {$pbias_rail - 0.145}] 8.0 [expr {$pbias_rail + 0.145}]

set men_x    50.0
set men_y    [expr {$row2_y + 1.0 + 0.095}]
mos men pmos 2.0 0.13 2 $men_x $men_y
strips 2.0 0.13 $men_x $men_y {V B V} 22.0 [lindex $men_pad 1]
via_stack {via2} [expr {$men_x - 0.2}] [lindex $men_pad 0] [expr {$men_x + 0.2}] [lindex $men_pad 1]
rect m3 [expr {$men_x - 0.2}] [lindex $men_pad 0] [expr {$tg_x + 0.3}] [lindex $men_pad 1]

set mip_x    54.0
set mip_y    [expr {$row2_y + 0.5 + 0.095}]
set mip_d    [strip_x $mip_x 1 0.13 1]
mos mip pmos 1.0 0.13 1 $mip_x $mip_y
strips 1.0 0.13 $mip_x $mip_y {V B} 22.0 [lindex $mip_pad 1]
via_stack {via2} [expr {$mip_d - 0.2}] [lindex $mip_pad 0] [expr {$mip_d + 0.2}] [lindex $mip_pad 1]
rect m3 [expr {$mip_d - 0.2}] [lindex $mip_pad 0] [expr {$enb_x + 0.3}] [lindex $mip_pad 1]

# EN joins both gates and leaves on Metal3
set men_rail [rail_y 2.0 $men_y]
set mip_gate [rail_y 1.0 $mip_y]
rect m2 [expr {$men_x + 0.3}] [expr {$men_rail - 0.145}] [expr {$mip_x + 0.255}] [expr {$men_rail + 0.145}]
rect m2 [expr {$mip_x - 0.255}] [expr {$mip_gate - 0.145}] [expr {$mip_x + 0.255}] [expr {$men_rail + 0.145}]
via_stack {via2} [expr {$mip_x - 0.2}] [expr {$men_rail - 0.145}] [expr {$mip_x + 0.2}] [expr {$men_rail + 0.145}]
rect m3 [expr {$mip_x - 0.2}] [lindex $en_level 0] [expr {$en_x + 0.3}] [lindex $en_level 1]

# VDD bus and well tie of the row
rect m1 0.0 20.5 55.0 22.0
tie ns 4.0 20.7 55.0 21.8

# One n-well for both PMOS rows
rect nwell 3.4 18.6 [expr {max($tail_x2, 56.0) + 1.8}] 39.2

# ---------------------------------------------------------------------------
#  NMOS mirror (MN1 and MN2)
# ---------------------------------------------------------------------------

set nm_w     1.0
set nm_l     0.5
set codes    [mirror_codes {B B A B B B B A B B B B A B B B B A B B B B A B B}]
set nm_nf    [expr {[llength $codes] - 1}]
set nm_y     [expr {$row3_y + $nm_w / 2.0 + 0.095}]
set nm_x1    [strip_x $array_x $nm_nf $nm_l 0]
set nm_x2    [strip_x $array_x $nm_nf $nm_l $nm_nf]

mos mn nmos $nm_w $nm_l $nm_nf $array_x $nm_y $short_vias
strips $nm_w $nm_l $array_x $nm_y $codes 15.5 13.4

# TGL bus, VSS bus with its substrate tie
rect m2 [expr {$nm_x1 - 0.2}] 12.4 [expr {$nm_x2 + 0.2}] 13.4
rect m1 0.0 14.0 [expr {$nm_x2 + 0.3}] 15.5
tie ps 0.3 14.2 [expr {$nm_x2 + 0.3}] 15.3

# NB1: up to the reference mirror's drain bus, right to the column
set nb1_rail [rail_y $nm_w $nm_y]
rect m2 30.0 [expr {$nb1_rail - 0.145}] 30.6 19.2
rect m2 $nm_x2 [expr {$nb1_rail - 0.145}] [expr {$nb1_x + 0.4}] [expr {$nb1_rail + 0.145}]
via_stack {via2 via3} [expr {$nb1_x - 0.3}] [expr {$nb1_rail - 0.145}] [expr {$nb1_x + 0.3}] [expr {$nb1_rail + 0.145}]

# ---------------------------------------------------------------------------
#  Control row: MNC, MIN and MOFF
# ---------------------------------------------------------------------------

set mnc_w    4.0
set mnc_l    0.3
set mnc_nf   25
set mnc_x    12.5
set mnc_y    [expr {$row4_y + $mnc_w / 2.0 + 0.095}]
set mnc_x1   [strip_x $mnc_x $mnc_nf $mnc_l 0]
set mnc_x2   [strip_x $mnc_x $mnc_nf $mnc_l $mnc_nf]
set codes    {}
for {set k 0} {$k <= $mnc_nf} {incr k} {
    lappend codes [expr {$k % 2 ? "B" : "V"}]
}

mos mnc nmos $mnc_w $mnc_l $mnc_nf $mnc_x $mnc_y
strips $mnc_w $mnc_l $mnc_x $mnc_y $codes 6.0 [lindex $tg_bus 1]
set vctrl_rail [rail_y $mnc_w $mnc_y]
port_label VCTRL m2 [expr {$mnc_x - 1.0}] [expr {$vctrl_rail - 0.145}] \
    [expr {$mnc_x + 1.0}] [expr {$vctrl_rail + 0.145}]

# TG bus, out on Metal3
set tg_via   [expr {$mnc_x2 + 0.2}]
rect m2 [expr {$mnc_x1 + [pitch $mnc_l] - 0.2}] [lindex $tg_bus 0] [expr {$tg_via + 0.2}] [lindex $tg_bus 1]
via_stack {via2} [expr {$tg_via - 0.2}] [lindex $tg_bus 0] [expr {$tg_via + 0.2}] [lindex $tg_bus 1]
rect m3 [expr {$tg_via - 0.2}] [lindex $tg_bus 0] [expr {$tg_x + 0.3}] [lindex $tg_bus 1]

# TGL: sources on a Metal1 bar, up on Metal2 to the mirror's drain bus
set tgl_x    [expr {$mnc_x2 + 0.8}]
rect m1 [expr {$mnc_x1 - 0.3}] 5.0 [expr {$tgl_x + 0.3}] 6.0
rect m2 [expr {$tgl_x - 0.2}] 5.2 [expr {$tgl_x + 0.2}] 12.6
via_stack {via1} [expr {$tgl_x - 0.2}] 5.2 [expr {$tgl_x + 0.2}] 5.8

# MIN: EN gate, ENB drain. Its strips are too short for the gate's Metal2
# pad beside them, so the gate leaves on Metal1.
set min_x    24.5
set min_y    [expr {$row4_y + 0.25 + 0.095}]
set min_d    [strip_x $min_x 1 0.13 1]
mos min nmos 0.5 0.13 1 $min_x $min_y {viagate 0}
strips 0.5 0.13 $min_x $min_y {V B} 1.5 [lindex $min_pad 1]
set source [strip_x $min_x 1 0.13 0]
rect m2 [expr {$source - 0.1}] [expr {$row4_y - 0.5}] [expr {$source + 0.1}] [expr {$row4_y + 0.2}]
via_stack {via2} [expr {$min_d - 0.2}] [lindex $min_pad 0] [expr {$min_d + 0.2}] [lindex $min_pad 1]
rect m3 [expr {$min_d - 0.2}] [lindex $min_pad 0] [expr {$enb_x + 0.3}] [lindex $min_pad 1]
set gate [rail_y 0.5 $min_y]
rect m1 [expr {$min_x - 0.15}] [expr {$gate - 0.1}] [expr {$min_x + 0.15}] [lindex $min_gate 1]
via_stack {via1 via2} [expr {$min_x - 0.2}] [lindex $min_gate 0] [expr {$min_x + 0.2}] [lindex $min_gate 1]
rect m3 [expr {$min_x - 0.2}] [lindex $min_gate 0] [expr {$en_x + 0.3}] [lindex $min_gate 1]

# MOFF: ENB gate, NB1 drain
set moff_x   28.5
set moff_y   [expr {$row4_y + 0.5 + 0.095}]
set moff_d   [strip_x $moff_x 1 0.13 1]
mos moff nmos 1.0 0.13 1 $moff_x $moff_y
strips 1.0 0.13 $moff_x $moff_y {V B} 1.5 [lindex $moff_pad 1]
via_stack {via2} [expr {$moff_d - 0.2}] [lindex $moff_pad 0] [expr {$moff_d + 0.2}] [lindex $moff_pad 1]
rect m3 [expr {$moff_d - 0.2}] [lindex $moff_pad 0] [expr {$nb1_x + 0.3}] [lindex $moff_pad 1]
set gate [rail_y 1.0 $moff_y]
rect m2 [expr {$moff_x - 0.255}] [expr {$gate - 0.145}] [expr {$moff_x + 0.255}] [lindex $moff_gate 1]
via_stack {via2} [expr {$moff_x - 0.2}] [lindex $moff_gate 0] [expr {$moff_x + 0.2}] [lindex $moff_gate 1]
rect m3 [expr {$moff_x - 0.2}] [lindex $moff_gate 0] [expr {$enb_x + 0.3}] [lindex $moff_gate 1]

# VSS rail along the bottom with its substrate tie
rect m1 0.0 0.0 $right_x 1.5
tie ps 0.3 0.25 [expr {$right_x - 0.3}] 1.25

# ---------------------------------------------------------------------------
#  Right column on Metal4
# ---------------------------------------------------------------------------

proc column {x y1 y2 taps} {
    rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach level $taps {
        via_stack {via3} [expr {$x - 0.3}] [lindex $level 0] [expr {$x + 0.3}] [lindex $level 1]
    }
}

column $tg_x [lindex $tg_bus 0] [expr {$tg_rail + 0.145}] \
    [list $tg_bus $men_pad [list [expr {$tg_rail - 0.145}] [expr {$tg_rail + 0.145}]]]
column $nb1_x [lindex $moff_pad 0] [expr {$nb1_rail + 0.145}] \
    [list $moff_pad [list [expr {$nb1_rail - 0.145}] [expr {$nb1_rail + 0.145}]]]
column $enb_x [lindex $min_pad 0] [lindex $mip_pad 1] [list $min_pad $moff_gate $mip_pad]
column $en_x [lindex $min_gate 0] [lindex $en_level 1] [list $min_gate $en_level]
port_label EN m4 [expr {$en_x - 0.3}] 15.0 [expr {$en_x + 0.3}] 17.0

# ---------------------------------------------------------------------------
#  Supply spines on Metal3 at the left
# ---------------------------------------------------------------------------

rect m3 0.0 20.5 3.0 33.6
spine_stack 0.4 20.8 2.6 21.7
spine_stack 0.4 30.9 2.6 33.3
port_label VDD m3 0.0 25.0 3.0 27.0

rect m3 0.0 0.0 3.0 15.5
spine_stack 0.4 0.25 2.6 1.25
spine_stack 0.4 14.25 2.6 15.25
port_label VSS m3 0.0 6.0 3.0 8.0

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

gds write vt_tail
quit -noprompt
