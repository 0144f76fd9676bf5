# ==============================================================================
# n2_array.tcl          N2 tails of both halves with their R_S
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Strip and source resistors
# ------------------------------------------------------------------------------
# Each strip holds 32 fingers of each half, ABBA in its lower row and BAAB
# in its upper one, so that both halves share the strip's centroid. Twelve
# strips give the 384 fingers of each half's 16 units of 24.
# The lower row's strips are the upper row's with the halves exchanged, so
# that the array's mirror image about its centre line is itself with the
# halves exchanged.
set a {A A A A}
set b {B B B B}
set pattern "D $a $b $b $a $a $b $b $a D / D $b $a $a $b $b $a $a $b D"
set partner {SP SN SN SP EP EN EN EP XP XN XN XP}
set strips {n2_array_lower n2_array_upper}
rusquad::mos_mirror n2_array_upper nmos 10 0.45 $pattern {
    A {EP XP SP}
    B {EN XN SN}
} {ptap VSS} {A B} full
rusquad::mos_mirror n2_array_lower nmos 10 0.45 $pattern {
    A {EN XN SN}
    B {EP XP SP}
} {ptap VSS} {A B} full

# R_S of each half is eight segments of 10 um in parallel, interleaved ABBA
set source_pattern "D A B B A A B B A A B B A A B B A D"
set source n2_array_source
rusquad::resistor_array $source rppd 10 4.65 $source_pattern {
    A {parallel SP NB}
    B {parallel SN NB}
} VSS 2.0

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Neighbouring strips share one side of their rings, and so do the two
# rows. Strips alternate in x and the rows mirror each other in y. The
# resistor array's ring cannot share an edge with the strips' rings, whose
# contact bars then overlap unevenly (CntB.a1, CntB.b), so it stands a
# gap below them, bridged in Metal1.
set ring        0.60
set source_gap  1.00
set bridge      1.00
set columns     6
lassign [dict get $rusquad::outlines n2_array_upper] sx1 sy1 sx2 sy2
set pitch_x     [expr {$sx2 - $sx1 - $ring}]
set pitch_y     [expr {$sy2 - $sy1 - $ring}]
set array_width [expr {($columns - 1) * $pitch_x + $sx2 - $sx1}]
set array_top   [expr {$pitch_y + $sy2 - $sy1}]

load n2_array -silent
set placed {}
foreach row {0 1} {
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$column * $pitch_x}]
        set flip_x [expr {$column % 2}]
        if {$row == 0} {
            set orientation [expr {$flip_x ? 180 : "v"}]
            set y [expr {$sy2}]
        } else {
            set orientation [expr {$flip_x ? "h" : 0}]
            set y [expr {$pitch_y - $sy1}]
        }
        set x [expr {$flip_x ? $left + $sx2 : $left - $sx1}]
        rusquad::place [lindex $strips $row] strip_${row}_$column $x $y $orientation
        lappend placed [list $row $column $x $y $orientation]
    }
}

lassign [dict get $rusquad::outlines $source] rx1 ry1 rx2 ry2
set source_x [expr {($array_width - $rx1 - $rx2) / 2.0}]
set source_y [expr {$ry1 - $source_gap}]
rusquad::place $source source $source_x $source_y v

set bridges [expr {int(($rx2 - $rx1) / 20.0)}]
set step    [expr {($rx2 - $rx1 - $bridge) / $bridges}]
for {set k 0} {$k <= $bridges} {incr k} {
    set x1 [expr {$source_x + $rx1 + $k * $step}]
    rusquad::rect $x1 [expr {-$source_gap - $ring}] [expr {$x1 + $bridge}] $ring metal1
}

# ------------------------------------------------------------------------------
# Strip buses
# ------------------------------------------------------------------------------
# Metal4 buses run along each row over the strips and meet every strap of
# their net. Heights are in the upper strip's own coordinates, and the
# lower row takes each net's height from its partner. The source buses lie
# next to the rows' common edge and the drain buses at the array's outer
# edges.
set buses {
    SP {0.50 2.50}
    SN {3.20 5.20}
    XP {13.50 14.50}
    XN {18.80 19.80}
    EP {28.10 30.10}
    EN {30.80 32.80}
}
set bus_y [dict create]
foreach row {0 1} {
    dict for {net span} $buses {
        if {$row == 0} {
            set span [dict get $buses [dict get $partner $net]]
        }
        lassign $span low high
        if {$row == 0} {
            set y1 [expr {$sy2 - $high}]
            set y2 [expr {$sy2 - $low}]
        } else {
            set y1 [expr {$pitch_y - $sy1 + $low}]
            set y2 [expr {$pitch_y - $sy1 + $high}]
        }
        dict set bus_y $row $net [list $y1 $y2]
        rusquad::rect $ring $y1 [expr {$array_width - $ring}] $y2 metal4
    }
}

foreach entry $placed {
    lassign $entry row column x y orientation
    dict for {net boxes} [rusquad::placed_pins [lindex $strips $row] $x $y $orientation] {
        if {$net eq "VSS"} {
            continue
        }
        lassign [lindex $boxes 0] layer x1 - x2
        lassign [dict get $bus_y $row $net] y1 y2
        rusquad::rect $x1 $y1 $x2 $y2 via3
    }
}

# ------------------------------------------------------------------------------
# Source collectors over R_S
# ------------------------------------------------------------------------------
# Each source track of R_S carries Metal3 and Metal4 over its whole length,
# joined by vias along it, and the Metal4 runs on across the array's width
# to meet every column's vertical. NB, on the side away from the strips,
# carries Metal3 to Metal5 along its track, and its pin sits at the
# track's centre, because R_S of both halves returns 14 mA along it and a
# feed at one end would raise the far segments' ends more than the near
# ones'.
set collector [dict create]
dict for {net boxes} [rusquad::placed_tracks $source $source_x $source_y v] {
    lassign [lindex $boxes 0] layer x1 y1 x2 y2
    if {$net eq "NB"} {
        rusquad::rect $x1 $y1 $x2 $y2 via2 via3 via4
        set centre [expr {($x1 + $x2) / 2.0}]
        rusquad::pin NB metal5 [expr {$centre - 1.0}] $y1 [expr {$centre + 1.0}] $y2
        continue
    }
    rusquad::rect $x1 $y1 $x2 $y2 via2 via3
    rusquad::rect $ring $y1 [expr {$array_width - $ring}] $y2 metal4
    dict set collector $net [list $y1 $y2]
}

# ------------------------------------------------------------------------------
# Column verticals and pins
# ------------------------------------------------------------------------------
# Metal5 verticals over each column's devices join the rows' buses, with
# every second column taking the partners' places. Sources run from their
# collectors up to the higher of the two source buses, and drains and
# gates over the array's whole height, where the first column carries the
# pins.
set verticals {
    SP  1.50
    EP  6.50
    XP 11.50
    XN 16.50
    EN 21.50
    SN 26.50
}
set vertical 2.50
set source_top 0.0
foreach net {SP SN} {
    set source_top [expr {max($source_top, [lindex [dict get $bus_y 1 $net] 1])}]
}
foreach entry $placed {
    lassign $entry row column x y orientation
    if {$row != 1} {
        continue
    }
    dict for {place offset} $verticals {
        set net [expr {$column % 2 ? [dict get $partner $place] : $place}]
        if {$orientation eq "h"} {
            set x1 [expr {$x - $offset - $vertical}]
        } else {
            set x1 [expr {$x + $offset}]
        }
        set x2 [expr {$x1 + $vertical}]
        if {$net in {SP SN}} {
            foreach span [list [dict get $collector $net] [dict get $bus_y 0 $net] [dict get $bus_y 1 $net]] {
                rusquad::rect $x1 [lindex $span 0] $x2 [lindex $span 1] via4
            }
            rusquad::rect $x1 [lindex [dict get $collector $net] 0] $x2 $source_top metal5
            continue
        }
        foreach row_index {0 1} {
            lassign [dict get $bus_y $row_index $net] y1 y2
            rusquad::rect $x1 $y1 $x2 $y2 via4
        }
        if {$column == 0} {
            rusquad::rect $x1 $ring $x2 [expr {$array_top - 2.0}] metal5
            rusquad::pin $net metal5 $x1 [expr {$array_top - 2.0}] $x2 $array_top
        } else {
            rusquad::rect $x1 $ring $x2 $array_top metal5
        }
    }
}

# VSS on the first strip's left ring
rusquad::pin VSS metal1 0 [expr {$ring + 1.0}] $ring [expr {$pitch_y - 1.0}]

select top cell
gds write [file join $rusquad::build_dir gds n2_array.gds]
