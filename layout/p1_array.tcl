# ==============================================================================
# p1_array.tcl          P1 of both halves and the IBP mirror
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# Seven strips hold P1's 56 fingers of each half, eight of each half to a
# strip in two rows that mirror each other. Pairs of fingers keep VDD on
# both ends of every row, so that the dummies sit on the supply and not on
# Y. The reference strip holds the diode of IBP and the mirror's other
# outputs, and the copy of IBN for the N2 replica, with the two diodes at
# its ends, where the dummies take their nets.
set pattern "D A A B B B B A A D / D B B A A A A B B D"
rusquad::mos_mirror p1_array_strip pmos 10 2 $pattern {
    A {YP IBP VDD}
    B {YN IBP VDD}
} {ntap VDD} {A B} full
rusquad::mos_mirror p1_array_reference pmos 10 2 "D R C I T G Q D" {
    R {IBP  IBP VDD}
    C {CAS  IBP VDD}
    I {XREF IBP VDD}
    T {T2   IBP VDD}
    Q {PQ   PQ  VDD}
    G {TG   PQ  VDD}
} {ntap VDD} {} full

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Three strips stand left of the reference and four right of it, turned so
# that every strip's straps face the reference. Strips share the ring edge
# between them. The reference strip is lower, and a ring edge shared with
# it would bring its VDD tracks within M2.b of its neighbours', so it
# stands a gap apart, with NWell across the gap and Metal1 bridges.
set ring 0.60
set gap  1.00
lassign [dict get $rusquad::outlines p1_array_strip]     sx1 sy1 sx2 sy2
lassign [dict get $rusquad::outlines p1_array_reference] rx1 ry1 rx2 ry2
set strip_width [expr {$sx2 - $sx1}]
set order       {strip strip strip reference strip strip strip strip}

load p1_array -silent
set placed {}
set x 0.0
set side 0
foreach kind $order {
    if {$kind eq "reference"} {
        set x [expr {$x + $ring + $gap}]
        rusquad::place p1_array_reference reference [expr {$x - $rx1}] [expr {-$ry1}]
        lappend placed [list p1_array_reference [expr {$x - $rx1}] [expr {-$ry1}] 0]
        set reference_height [expr {$ry2 - $ry1}]
        foreach edge [list [expr {$x - $gap}] [expr {$x + $rx2 - $rx1}]] {
            rusquad::rect $edge -0.31 [expr {$edge + $gap}] [expr {$reference_height + 0.31}] nwell
            foreach y [list 1.0 [expr {$reference_height / 2.0 - 0.5}] [expr {$reference_height - 2.0}]] {
                rusquad::rect [expr {$edge - $ring}] $y [expr {$edge + $gap + $ring}] [expr {$y + 1.0}] metal1
            }
        }
        set x [expr {$x + $rx2 - $rx1 + $gap}]
        set side 1
        continue
    }
    if {$side} {
        set origin [expr {$x + $sx2}]
        set orientation h
    } else {
        set origin [expr {$x - $sx1}]
        set orientation 0
    }
    rusquad::place p1_array_strip strip_[llength $placed] $origin [expr {-$sy1}] $orientation
    lappend placed [list p1_array_strip $origin [expr {-$sy1}] $orientation]
    set x [expr {$x + $strip_width - $ring}]
}
set cell_width [expr {$x + $ring}]

# ------------------------------------------------------------------------------
# Buses and pins
# ------------------------------------------------------------------------------
# Metal4 buses of the gate and both drains run along the row within the
# reference strip's height and meet every strap of their net, the gate's
# between the drains' so that each drain lies alike against it. The
# reference's outputs take their pins on its own straps.
set buses {
    YP  {2.00 4.00}
    IBP {5.00 6.00}
    YN  {7.00 9.00}
}
dict for {net span} $buses {
    lassign $span y1 y2
    rusquad::pin $net metal4 $ring $y1 [expr {$cell_width - $ring}] $y2
}
foreach entry $placed {
    lassign $entry cell origin y orientation
    dict for {net boxes} [rusquad::placed_pins $cell $origin $y $orientation] {
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] bus_y1 bus_y2
            rusquad::rect $x1 $bus_y1 $x2 $bus_y2 via3
        } elseif {$net ne "VDD"} {
            rusquad::pin $net $layer $x1 $y1 $x2 $y2
        }
    }
}

# VDD on the first strip's left ring
rusquad::pin VDD metal1 0 [expr {$ring + 1.0}] $ring [expr {$sy2 - $sy1 - $ring - 1.0}]

select top cell
gds write [file join $rusquad::build_dir gds p1_array.gds]
