# ---------------------------------------------------------------------------
#  vt_bank.tcl   switched MIM bank, 4 x 8 common-centroid array
# ---------------------------------------------------------------------------

units microns
drc off

# ---------------------------------------------------------------------------
#  Placement
# ---------------------------------------------------------------------------

# Bit of each array position, bottom row first; D is the dummy unit. Each
# bit is point-symmetric about the array centre, and the LSB pairs with D.
set bits {
    4 4 4 3 3 4 4 4
    4 3 2 0 1 2 3 4
    4 3 2 1 D 2 3 4
    4 4 4 3 3 4 4 4
}

set unit_width   24.4
set unit_height  23.6
set columns      8
set rows         4
set switch_y     9.3
set resistor_y   15.1
set cap_y        16.75
set cap_a_x      7.05
set cap_b_x      17.35

# Tracks of a row channel, G0 to G4 then GB0 to GB4, counted from the tie strip
set track_first  1.3
set track_pitch  0.6

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers { rect $layer $x1 $y1 $x2 $y2 }
}

# The kit's generators draw at the origin of the edit cell whatever the box,
# so every device is a cell of its own, placed by its origin.
proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

proc pin {text layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
    port make
}

# ---------------------------------------------------------------------------
#  Devices
# ---------------------------------------------------------------------------

# The generator's w is per finger: six fingers of 2.5 um make the 15 um switch.
device vt_bank_cap cap_cmim {w 8.3 l 8.3}
device vt_bank_switch sg13_lv_nmos {w 2.5 l 0.13 nf 6 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0}
device vt_bank_res rhigh {w 0.5 l 15 bar 0 guard 0}
device vt_bank_nmos_1u sg13_lv_nmos {w 1 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
device vt_bank_nmos_05u sg13_lv_nmos {w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
device vt_bank_pmos_2u sg13_lv_pmos {w 2 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
device vt_bank_pmos_1u sg13_lv_pmos {w 1 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

# ---------------------------------------------------------------------------
#  Unit cell
# ---------------------------------------------------------------------------

# The dummy is the same unit with every node tied to the tie strip, so that
# LVS drops all of its devices as shorted.
proc unit {cell dummy} {
    global unit_width switch_y resistor_y cap_y cap_a_x cap_b_x
    set w $unit_width
    set ys $switch_y
    load $cell

    # devices
    place vt_bank_cap $cap_a_x $cap_y
    place vt_bank_cap $cap_b_x $cap_y
    place vt_bank_switch [expr {$w / 2}] $ys
    place vt_bank_res 0.9 $resistor_y
    place vt_bank_res [expr {$w - 0.9}] $resistor_y

    # tie strip
    rect psd 0 0.1 $w 0.7
    rect psc 0.3 0.25 [expr {$w - 0.3}] 0.55
    rect m1 0 0.15 $w 0.65

    # switch drains to A over metal 2, sources to B over metal 1
    set xc [expr {$w / 2}]
    foreach dx {-1.53 -0.51 0.51 1.53} {
        set x [expr {$xc + $dx}]
        rect via1 [expr {$x - 0.13}] [expr {$ys - 0.7}] [expr {$x + 0.13}] [expr {$ys + 1.0}]
        rect m2 [expr {$x - 0.13}] [expr {$ys - 0.7}] [expr {$x + 0.13}] [expr {$ys + 2.5}]
    }
    rect m2 [expr {$xc - 1.66}] [expr {$ys + 2.2}] [expr {$xc + 1.66}] [expr {$ys + 2.5}]
    foreach dx {-1.02 0 1.02} {
        set x [expr {$xc + $dx}]
        rect m1 [expr {$x - 0.13}] [expr {$ys + 1.0}] [expr {$x + 0.13}] [expr {$ys + 3.1}]
    }
    rect m1 [expr {$xc - 1.15}] [expr {$ys + 2.8}] [expr {$xc + 1.15}] [expr {$ys + 3.1}]

    # A and B down from the bottom plates, inside the plate margin
    rect m2 11.3 [expr {$ys + 2.2}] 11.7 [expr {$ys + 3.2}]
    stack {via2 via3 via4} 11.3 [expr {$ys + 2.8}] 11.7 [expr {$ys + 3.2}]
    stack {via1 via2 via3 via4} 12.75 [expr {$ys + 2.8}] 13.15 [expr {$ys + 3.2}]

    # bias resistors, top ends to the plates, bottom ends on the G wire
    stack {via2 via3 via4} 2.4 20.95 2.8 21.35
    rect m2 0.75 21.0 1.05 22.9
    rect m2 0.75 20.95 2.8 21.35
    stack {via2 via3 via4} [expr {$w - 2.8}] 20.95 [expr {$w - 2.4}] 21.35
    rect m2 [expr {$w - 1.05}] 21.0 [expr {$w - 0.75}] 22.9
    rect m2 [expr {$w - 2.8}] 20.95 [expr {$w - 0.75}] 21.35
    rect m1 0.67 7.2 [expr {$w - 0.67}] 7.5
    rect m2 0.72 7.17 1.08 7.7
    rect m2 [expr {$w - 1.08}] 7.17 [expr {$w - 0.72}] 7.7

    # gate stubs across the channel, G at x 8.5 and GB at the centre
    set bottom [expr {$dummy ? 0.15 : 1.0}]
    rect m2 8.35 $bottom 8.65 7.5
    rect via1 8.35 7.2 8.65 7.5
    rect m2 [expr {$xc - 0.15}] $bottom [expr {$xc + 0.15}] [expr {$ys - 1.3}]
    rect m2 [expr {$xc - 0.355}] [expr {$ys - 1.7}] [expr {$xc + 0.355}] [expr {$ys - 1.3}]

    if {$dummy} {
        # every node to the tie strip
        rect via1 8.35 0.25 8.65 0.55
        rect via1 [expr {$xc - 0.15}] 0.25 [expr {$xc + 0.15}] 0.55
        rect m2 10.0 [expr {$ys + 2.2}] 10.6 [expr {$ys + 2.5}]
        rect m2 10.0 7.2 10.3 [expr {$ys + 2.5}]
        rect via1 10.0 7.2 10.3 7.5
        rect m2 12.75 [expr {$ys + 2.8}] 14.4 [expr {$ys + 3.2}]
        rect m2 14.1 7.2 14.4 [expr {$ys + 3.2}]
        rect via1 14.1 7.2 14.4 7.5

        # top plates onto the bottom plates, outside the MIM
        foreach x [list $cap_a_x $cap_b_x] {
            rect m5 [expr {$x - 3.0}] 21.5 [expr {$x - 1.0}] 23.3
            rect m6 [expr {$x - 3.0}] 20.7 [expr {$x - 1.0}] 23.3
            rect via5 [expr {$x - 2.4}] 22.0 [expr {$x - 1.6}] 22.8
        }
    } else {
        # tank straps land on the top plates
        foreach x [list $cap_a_x $cap_b_x] {
            rect via6 [expr {$x - 1.0}] [expr {$cap_y - 2.0}] [expr {$x + 1.0}] [expr {$cap_y + 2.0}]
        }
    }
}

unit vt_bank_unit 0
unit vt_bank_dummy 1

# ---------------------------------------------------------------------------
#  Array
# ---------------------------------------------------------------------------

load vt_bank
set array_width  [expr {$columns * $unit_width}]
set array_height [expr {$rows * $unit_height}]

proc trunk_x {n} { expr {-1.5 - 0.6 * $n} }

# Rows 2 and 3 are flipped so that the plates, and with them the tank
# straps, are point-symmetric about the array centre.
proc row_y {row local} {
    global unit_height
    set base [expr {$row * $unit_height}]
    if {$row >= 2} {
        return [expr {$base + $unit_height - $local}]
    }
    return [expr {$base + $local}]
}

proc track_y {row n} {
    global track_first track_pitch
    row_y $row [expr {$track_first + $track_pitch * $n}]
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $bits [expr {$row * $columns + $column}]]
        set x [expr {$column * $unit_width}]
        set cell [expr {$bit eq "D" ? "vt_bank_dummy" : "vt_bank_unit"}]
        if {$row >= 2} {
            place $cell $x [expr {($row + 1) * $unit_height}] v
        } else {
            place $cell $x [expr {$row * $unit_height}]
        }
        if {$bit eq "D"} { continue }

        # gate line choice
        foreach {stub n} [list 8.5 $bit [expr {$unit_width / 2}] [expr {5 + $bit}]] {
            set y [track_y $row $n]
            rect via2 [expr {$x + $stub - 0.15}] [expr {$y - 0.15}] [expr {$x + $stub + 0.15}] [expr {$y + 0.15}]
        }
    }

    # channel tracks, tie strip to the VSS spine
    for {set n 0} {$n < 10} {incr n} {
        set y [track_y $row $n]
        rect m3 [expr {[trunk_x 9] - 0.3}] [expr {$y - 0.15}] [expr {$array_width - 0.5}] [expr {$y + 0.15}]
        set xt [trunk_x $n]
        rect via2 [expr {$xt - 0.15}] [expr {$y - 0.15}] [expr {$xt + 0.15}] [expr {$y + 0.15}]
    }
    set y1 [row_y $row 0.15]
    set y2 [row_y $row 0.65]
    rect m1 -1.1 [expr {min($y1, $y2)}] 0 [expr {max($y1, $y2)}]
}

# gate trunks
for {set n 0} {$n < 10} {incr n} {
    set xt [trunk_x $n]
    rect m2 [expr {$xt - 0.15}] [expr {[track_y 0 $n] - 0.15}] [expr {$xt + 0.15}] [expr {[track_y 3 $n] + 0.15}]
}
rect m1 -1.1 0.15 -0.6 [expr {$array_height - 0.15}]

# ---------------------------------------------------------------------------
#  Tank straps
# ---------------------------------------------------------------------------

# OUTP leaves at the top and OUTN at the bottom, each the other rotated by
# 180 degrees about the array centre.
set strap_low  [expr {$cap_y - 2.5}]
set strap_high [expr {$array_height + 3.6}]
for {set column 0} {$column < $columns} {incr column} {
    set xp [expr {$column * $unit_width + $cap_a_x}]
    set xn [expr {$array_width - $xp}]
    rect m7 [expr {$xp - 1.2}] $strap_low [expr {$xp + 1.2}] $strap_high
    rect m7 [expr {$xn - 1.2}] [expr {$array_height - $strap_high}] [expr {$xn + 1.2}] [expr {$array_height - $strap_low}]
}
set first [expr {$cap_a_x - 1.2}]
set last  [expr {($columns - 1) * $unit_width + $cap_a_x + 1.2}]
rect m7 $first [expr {$strap_high - 3.0}] $last $strap_high
rect m7 [expr {$array_width - $last}] [expr {$array_height - $strap_high}] [expr {$array_width - $first}] [expr {$array_height - $strap_high + 3.0}]

# ---------------------------------------------------------------------------
#  Code inverters
# ---------------------------------------------------------------------------

# Slot of each bit, placed where its outputs cross the trunks between channels
set slot_y {6.0 14.8 30.0 38.8 47.6}
set xa -16.0
set xb -12.5

for {set k 0} {$k < 5} {incr k} {
    set y [lindex $slot_y $k]

    # rails and ties
    rect m1 -20.0 $y -0.6 [expr {$y + 0.5}]
    rect psd -19.9 [expr {$y + 0.05}] -10.6 [expr {$y + 0.45}]
    rect psc -19.7 [expr {$y + 0.1}] -10.8 [expr {$y + 0.4}]
    rect nwell -20.3 [expr {$y + 3.4}] -10.2 [expr {$y + 8.3}]
    rect m1 -20.0 [expr {$y + 6.8}] -10.5 [expr {$y + 7.9}]
    rect nsd -19.9 [expr {$y + 6.85}] -10.6 [expr {$y + 7.85}]
    rect nsc -19.7 [expr {$y + 7.15}] -10.8 [expr {$y + 7.55}]
    stack {via1 via2} -19.8 [expr {$y + 7.05}] -19.2 [expr {$y + 7.65}]

    # devices
    place vt_bank_nmos_1u $xa [expr {$y + 1.6}]
    place vt_bank_pmos_2u $xa [expr {$y + 5.0}]
    place vt_bank_nmos_05u $xb [expr {$y + 1.6}]
    place vt_bank_pmos_1u $xb [expr {$y + 5.0}]

    # sources to the rails
    foreach x [list $xa $xb] {
        rect m1 [expr {$x - 0.385}] [expr {$y + 0.25}] [expr {$x - 0.125}] [expr {$y + 1.5}]
        rect m1 [expr {$x - 0.385}] [expr {$y + 5.4}] [expr {$x - 0.125}] [expr {$y + 7.2}]
    }

    # gates
    rect m1 [expr {$xa - 0.1}] [expr {$y + 2.12}] [expr {$xa + 0.1}] [expr {$y + 3.98}]
    rect m1 [expr {$xb - 0.1}] [expr {$y + 1.87}] [expr {$xb + 0.1}] [expr {$y + 4.48}]
    rect m1 [expr {$xa - 0.95}] [expr {$y + 2.95}] [expr {$xa + 0.1}] [expr {$y + 3.25}]
    rect via1 [expr {$xa - 0.95}] [expr {$y + 2.95}] [expr {$xa - 0.65}] [expr {$y + 3.25}]
    rect m2 -21.5 [expr {$y + 2.95}] [expr {$xa - 0.65}] [expr {$y + 3.25}]
    rect m1 [expr {$xb - 0.85}] [expr {$y + 3.3}] [expr {$xb + 0.1}] [expr {$y + 3.6}]
    rect via1 [expr {$xb - 0.85}] [expr {$y + 3.3}] [expr {$xb - 0.55}] [expr {$y + 3.6}]

    # GB output, also the gate of the second inverter
    rect via1 [expr {$xa + 0.125}] [expr {$y + 1.15}] [expr {$xa + 0.385}] [expr {$y + 1.85}]
    rect via1 [expr {$xa + 0.125}] [expr {$y + 4.3}] [expr {$xa + 0.385}] [expr {$y + 5.9}]
    rect m2 [expr {$xa + 0.105}] [expr {$y + 1.15}] [expr {$xa + 0.405}] [expr {$y + 5.9}]
    rect m2 [expr {$xa + 0.105}] [expr {$y + 3.3}] [expr {$xb - 0.55}] [expr {$y + 3.6}]
    rect via2 [expr {$xa + 0.105}] [expr {$y + 2.45}] [expr {$xa + 0.405}] [expr {$y + 2.75}]
    set xt [trunk_x [expr {5 + $k}]]
    rect m3 [expr {$xa + 0.105}] [expr {$y + 2.45}] [expr {$xt + 0.15}] [expr {$y + 2.75}]
    rect via2 [expr {$xt - 0.15}] [expr {$y + 2.45}] [expr {$xt + 0.15}] [expr {$y + 2.75}]

    # G output
    rect via1 [expr {$xb + 0.125}] [expr {$y + 1.35}] [expr {$xb + 0.385}] [expr {$y + 1.66}]
    rect via1 [expr {$xb + 0.125}] [expr {$y + 4.7}] [expr {$xb + 0.385}] [expr {$y + 5.5}]
    rect m2 [expr {$xb + 0.105}] [expr {$y + 1.35}] [expr {$xb + 0.405}] [expr {$y + 5.5}]
    rect via2 [expr {$xb + 0.105}] [expr {$y + 3.85}] [expr {$xb + 0.405}] [expr {$y + 4.15}]
    set xt [trunk_x $k]
    rect m3 [expr {$xb + 0.105}] [expr {$y + 3.85}] [expr {$xt + 0.15}] [expr {$y + 4.15}]
    rect via2 [expr {$xt - 0.15}] [expr {$y + 3.85}] [expr {$xt + 0.15}] [expr {$y + 4.15}]

    pin CODE$k m2 -21.5 [expr {$y + 2.95}] -21.0 [expr {$y + 3.25}]
}
rect m3 -19.8 [expr {[lindex $slot_y 0] + 7.05}] -19.2 [expr {[lindex $slot_y end] + 7.65}]

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

pin OUTP m7 $first [expr {$strap_high - 3.0}] [expr {$first + 3.0}] $strap_high
pin OUTN m7 [expr {$array_width - $first - 3.0}] [expr {$array_height - $strap_high}] [expr {$array_width - $first}] [expr {$array_height - $strap_high + 3.0}]
pin VDD m3 -19.8 [expr {[lindex $slot_y 0] + 7.05}] -19.2 [expr {[lindex $slot_y 0] + 7.65}]
pin VSS m1 -1.1 0.15 -0.6 0.65

# ---------------------------------------------------------------------------
#  Output
# ---------------------------------------------------------------------------

gds write vt_bank

# Magic writes rhigh without its nSD and EXTBlock layers, so both are added
# over the resistor head to head, as wide as its pSD.
set patch [open vt_bank_rhigh.py w]
puts $patch {import pya
layout = pya.Layout()
layout.read("vt_bank.gds")
cell = layout.cell("vt_bank_res")
box = pya.DBox(-0.43, -8.11, 0.43, 8.11)
for layer in (7, 111):
    cell.shapes(layout.layer(layer, 0)).insert(box)
layout.write("vt_bank.gds")}
close $patch
exec klayout -b -r vt_bank_rhigh.py
file delete vt_bank_rhigh.py

quit -noprompt
