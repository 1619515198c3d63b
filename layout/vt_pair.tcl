# ---------------------------------------------------------------------------
#  vt_pair.tcl   drawn complementary cross-coupled pair of the VCO core
# ---------------------------------------------------------------------------

# The fingers are painted rather than placed with the kit's generator, which
# draws each device in a diffusion of its own. Here the two halves of each
# pair alternate in one shared-source diffusion a row (ABAB, then BABA in the
# second row), so each pair is common-centroid with half the source area.
#
# Each unit takes its gates from a poly bar on one side of its row and sends
# its drain to the Metal1 bar on the other side. The bars are the tank nodes
# and close the cross-coupling in place:
#
#     TAIL bus (Metal2) on the n-well tie
#     OUTN bar    gates of MP1, drains of MP2
#     PMOS row 1  MP1 MP2 MP1 MP2 ...   (60 fingers, 0.13 um)
#     OUTP bar    shared by both PMOS rows
#     PMOS row 2  MP2 MP1 MP2 MP1 ...
#     OUTN bar
#     substrate tie (VSS)
#     OUTP bar    gates of MN2, drains of MN1
#     NMOS row 1  MN2 MN1 MN2 MN1 ...   (48 fingers, 0.30 um)
#     OUTN bar    shared by both NMOS rows
#     NMOS row 2  MN1 MN2 MN1 MN2 ...
#     OUTP bar
#     VSS bus (Metal2) on the substrate tie
#
# Four Metal5 straps, two a node, join the bars and carry the tank ports.
# They alternate so that the mirror about the cell's middle swaps OUTP and
# OUTN. No Metal2 runs along the bars, where it would face the source straps.
# The PMOS n-well is tied to TAIL by its own ring.

crashbackups stop
drc off
snap internal
load vt_pair
units microns

# ---------------------------------------------------------------------------
#  Dimensions (um)
# ---------------------------------------------------------------------------

set W       5.0     ;# finger width
set LP      0.13
set LN      0.30
set UP      30      ;# two-finger units in a PMOS row (two rows)
set UN      24      ;# two-finger units in an NMOS row (two rows)
set SD      0.38    ;# source/drain gap between gates: 0.11 + 0.16 + 0.11
set SW      0.16    ;# Metal1 strip on a source/drain column (widened under Via1)
set HO      1.0     ;# outer tank bar
set HM      1.4     ;# shared tank bar
set STRAPS  {{2.0 3.0}}   ;# source strap, from the active's bottom
set SL      m2      ;# source strap layer
set TL      m5      ;# tank strap layer
set TW      1.6     ;# tank strap width
set TX      {-12 -4 4 12}
set TNET    {OUTP OUTN OUTP OUTN}
set RT      0.6     ;# tie ring, top and bottom sides
set RS      1.0     ;# tie ring, left and right sides (under the Metal2 rails)
set GAPX    0.7     ;# active to n-well tie ring
set GAPY    1.2     ;# tank bar to tie ring

proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc r {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Contacts and vias go on after the metals round them.
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------------------
#  One row: active from x0, bottom at yb, U units of length L
# ---------------------------------------------------------------------------
# Returns the x centres of its source columns.

proc row {kind x0 yb L U} {
    global W SD SW
    set pitch [expr {$L + $SD}]
    set diff [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set dc   [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set nf   [expr {2 * $U}]
    set yt   [expr {$yb + $W}]
    r $diff $x0 $yb [expr {$x0 + 0.3 + $nf * $pitch}] $yt
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + 0.15 + $k * $pitch}]
        set lo [expr {$yb + 0.09}]
        set hi [expr {$yt - 0.09}]
        if {$k % 2} {
            # a drain runs to the bar facing its unit's gate bar
            if {(($k - 1) / 2) % 2 == 0} { set lo [expr {$yb - 0.14}] } else { set hi [expr {$yt + 0.14}] }
        } else {
            lappend sources $xc
        }
        r m1 [expr {$xc - $SW / 2}] $lo [expr {$xc + $SW / 2}] $hi
        cut $dc [expr {$xc - 0.08}] [expr {$yb + 0.14}] [expr {$xc + 0.08}] [expr {$yt - 0.14}]
    }
    for {set u 0} {$u < $U} {incr u} {
        set gl [expr {$x0 + 0.34 + 2 * $u * $pitch}]
        set gr [expr {$gl + $pitch}]
        foreach g [list $gl $gr] {
            r poly $g [expr {$yb - 0.18}] [expr {$g + $L}] [expr {$yt + 0.18}]
        }
        if {$u % 2 == 0} {
            r poly $gl [expr {$yt + 0.07}] [expr {$gr + $L}] [expr {$yt + 0.37}]
            cut pc [expr {$gl + 0.07}] [expr {$yt + 0.14}] [expr {$gr + $L - 0.07}] [expr {$yt + 0.30}]
        } else {
            r poly $gl [expr {$yb - 0.37}] [expr {$gr + $L}] [expr {$yb - 0.07}]
            cut pc [expr {$gl + 0.07}] [expr {$yb - 0.30}] [expr {$gr + $L - 0.07}] [expr {$yb - 0.14}]
        }
    }
    return $sources
}

# A tank bar: Metal1 from y1 to y2 (the straps above land on it through
# via stacks; Metal2 along it would face the source straps).
proc bar {x1 x2 y1 y2} {
    r m1 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# A tie ring of diffusion type t and contact type c, inner box x1 y1 x2 y2.
proc ring {t c x1 y1 x2 y2} {
    global RT RS
    set sides [list \
        [list [expr {$x1 - $RS}] [expr {$y2}] [expr {$x2 + $RS}] [expr {$y2 + $RT}]] \
        [list [expr {$x1 - $RS}] [expr {$y1 - $RT}] [expr {$x2 + $RS}] [expr {$y1}]] \
        [list [expr {$x1 - $RS}] [expr {$y1 - $RT}] [expr {$x1}] [expr {$y2 + $RT}]] \
        [list [expr {$x2}] [expr {$y1 - $RT}] [expr {$x2 + $RS}] [expr {$y2 + $RT}]]]
    foreach s $sides {
        lassign $s a b e f
        r $t $a $b $e $f
        r m1 $a $b $e $f
        cut $c [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$e - 0.17}] [expr {$f - 0.17}]
    }
}

# ---------------------------------------------------------------------------
#  Placement, top to bottom
# ---------------------------------------------------------------------------

set pitchP [expr {$LP + $SD}]
set pitchN [expr {$LN + $SD}]
set xp [expr {(0.3 + 2 * $UP * $pitchP) / 2.0}]   ;# PMOS rows span -xp..xp
set xn [expr {(0.3 + 2 * $UN * $pitchN) / 2.0}]   ;# NMOS rows span -xn..xn

# PMOS
set yP1 0.0
set yP2 [expr {$yP1 - 0.28 - $HM - $W}]
# n-well tie ring and well
set wx  [expr {$xp + $GAPX}]                        ;# ring inner half-width
set wt  [expr {$yP1 + $W + 0.14 + $HO + $GAPY}]     ;# ring inner top
set wb  [expr {$yP2 - 0.14 - $HO - $GAPY}]          ;# ring inner bottom
set nwx [expr {$wx + $RS + 0.4}]
set nwt [expr {$wt + $RT + 0.4}]
set nwb [expr {$wb - $RT - 0.4}]
r nwell [expr {-$nwx}] $nwb $nwx $nwt

set srcP1 [row p [expr {-$xp}] $yP1 $LP $UP]
set srcP2 [row p [expr {-$xp}] $yP2 $LP $UP]
set bars(OUTN) {}
set bars(OUTP) {}
lappend bars(OUTN) [bar [expr {-$xp}] $xp [expr {$yP1 + $W + 0.14}] [expr {$yP1 + $W + 0.14 + $HO}]]
lappend bars(OUTP) [bar [expr {-$xp}] $xp [expr {$yP1 - 0.14 - $HM}] [expr {$yP1 - 0.14}]]
lappend bars(OUTN) [bar [expr {-$xp}] $xp [expr {$yP2 - 0.14 - $HO}] [expr {$yP2 - 0.14}]]
ring nsd nsc [expr {-$wx}] $wb $wx $wt

# substrate ring: round everything, with a bar between the well and the NMOS
set sx  [expr {$nwx + 0.5}]                         ;# ring inner half-width
set st  [expr {$nwt + 0.5}]                         ;# ring inner top
set sbt [expr {$nwb - 0.5}]                         ;# middle bar top
set sbb [expr {$sbt - $RT}]                         ;# middle bar bottom

# NMOS
set yN1 [expr {$sbb - $GAPY - $HO - 0.14 - $W}]
set yN2 [expr {$yN1 - 0.28 - $HM - $W}]
set sb  [expr {$yN2 - 0.14 - $HO - $GAPY}]          ;# ring inner bottom
set srcN1 [row n [expr {-$xn}] $yN1 $LN $UN]
set srcN2 [row n [expr {-$xn}] $yN2 $LN $UN]
lappend bars(OUTP) [bar [expr {-$xn}] $xn [expr {$yN1 + $W + 0.14}] [expr {$yN1 + $W + 0.14 + $HO}]]
lappend bars(OUTN) [bar [expr {-$xn}] $xn [expr {$yN1 - 0.14 - $HM}] [expr {$yN1 - 0.14}]]
lappend bars(OUTP) [bar [expr {-$xn}] $xn [expr {$yN2 - 0.14 - $HO}] [expr {$yN2 - 0.14}]]
ring psd psc [expr {-$sx}] $sb $sx $st
r psd [expr {-$sx}] $sbb $sx $sbt
r m1  [expr {-$sx}] $sbb $sx $sbt
cut psc [expr {-$sx + 0.17}] [expr {$sbb + 0.17}] [expr {$sx - 0.17}] [expr {$sbt - 0.17}]

# ---------------------------------------------------------------------------
#  Source straps and rails (Metal2)
# ---------------------------------------------------------------------------

# TAIL: rails on the n-well ring's sides, a bus on its top side
foreach side {-1 1} {
    set a [expr {$side * $wx}]
    set b [expr {$side * ($wx + $RS)}]
    r m2 [expr {min($a, $b)}] [expr {$wb - $RT}] [expr {max($a, $b)}] [expr {$wt + $RT}]
    cut via1 [expr {min($a, $b) + 0.1}] [expr {$wb - $RT + 0.1}] [expr {max($a, $b) - 0.1}] [expr {$wt + $RT - 0.1}]
}
set tailbus [list [expr {-$wx - $RS}] $wt [expr {$wx + $RS}] [expr {$wt + $RT + 1.4}]]
r m2 {*}$tailbus
cut via1 [expr {-$wx + 0.1}] [expr {$wt + 0.1}] [expr {$wx - 0.1}] [expr {$wt + $RT - 0.1}]

# VSS: rails on the substrate ring's sides, a bus on its bottom side
foreach side {-1 1} {
    set a [expr {$side * $sx}]
    set b [expr {$side * ($sx + $RS)}]
    r m2 [expr {min($a, $b)}] [expr {$sb - $RT}] [expr {max($a, $b)}] [expr {$st + $RT}]
    cut via1 [expr {min($a, $b) + 0.1}] [expr {$sb - $RT + 0.1}] [expr {max($a, $b) - 0.1}] [expr {$st + $RT - 0.1}]
}
set vssbus [list [expr {-$sx - $RS}] [expr {$sb - $RT - 1.4}] [expr {$sx + $RS}] $sb]
r m2 {*}$vssbus
cut via1 [expr {-$sx + 0.1}] [expr {$sb - $RT + 0.1}] [expr {$sx - 0.1}] [expr {$sb - 0.1}]

# Source straps on $SL across each row, dropping onto every source strip
# and onto both rails.
set slev [lsearch {m1 m2 m3 m4 m5} $SL]
foreach {yb sources reach inner} [list $yP1 $srcP1 [expr {$wx + $RS}] $wx $yP2 $srcP2 [expr {$wx + $RS}] $wx \
                                       $yN1 $srcN1 [expr {$sx + $RS}] $sx $yN2 $srcN2 [expr {$sx + $RS}] $sx] {
    foreach s $STRAPS {
        lassign $s s1 s2
        set y1 [expr {$yb + $s1}]
        set y2 [expr {$yb + $s2}]
        r $SL [expr {-$reach}] $y1 $reach $y2
        foreach xc $sources {
            r m1 [expr {$xc - 0.11}] [expr {$y1 + 0.05}] [expr {$xc + 0.11}] [expr {$y2 - 0.05}]
            for {set i 1} {$i <= $slev} {incr i} {
                if {$i < $slev} { r m[expr {$i + 1}] [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}] }
                cut via$i [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
            }
        }
        foreach side {-1 1} {
            set a [expr {$side * $inner}]
            set b [expr {$side * $reach}]
            for {set i 2} {$i <= $slev} {incr i} {
                cut via$i [expr {min($a, $b) + 0.1}] [expr {$y1 + 0.1}] [expr {max($a, $b) - 0.1}] [expr {$y2 - 0.1}]
            }
        }
    }
}

# ---------------------------------------------------------------------------
#  Tank straps
# ---------------------------------------------------------------------------

set ytop [expr {$yP1 + $W + 0.14 + $HO}]
set ybot [expr {$yN2 - 0.14 - $HO}]
set levels {m1 m2 m3 m4 m5}
set top [lsearch $levels $TL]
foreach x $TX net $TNET {
    set x1 [expr {$x - $TW / 2}]
    set x2 [expr {$x + $TW / 2}]
    r $TL $x1 $ybot $x2 $ytop
    foreach b $bars($net) {
        lassign $b y1 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        for {set i 1} {$i <= $top} {incr i} {
            if {$i < $top} { r [lindex $levels $i] $x1 $y1 $x2 $y2 }
            cut via$i [expr {$x1 + 0.1}] [expr {$ym - 0.305}] [expr {$x2 - 0.1}] [expr {$ym + 0.305}]
        }
    }
    if {![info exists strap($net)]} { set strap($net) [list $x1 $ybot $x2 $ytop] }
}

foreach c $cuts { r {*}$c }

# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------

set order 0
foreach {name layer rect} [list OUTP $TL $strap(OUTP) OUTN $TL $strap(OUTN) TAIL m2 $tailbus VSS m2 $vssbus] {
    lassign $rect x1 y1 x2 y2
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    select area label
    port make [incr order]
    port use [expr {$name in {VSS} ? "ground" : "signal"}]
    port class bidirectional
}

select top cell
gds write vt_pair.gds
quit -noprompt
