# ==============================================================================
# guard_ring.tcl          substrate or well tie ring
# ==============================================================================

namespace eval rusquad {
    variable ring_least_width 0.46
    variable contact_inset    0.15
    variable nwell_margin     0.31
}

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------
# The ring is drawn as a cell whose inner edge is the given box. A ptap ring
# ties the substrate, and an ntap ring sits on an NWell that also covers the
# whole box. Contacts stay 0.15 um inside each edge of the diffusion, because
# contacts that reach the edge fail Cnt.c and Cnt.g2 in the kit's deck.
proc rusquad::guard_ring {name inner width type} {
    variable ring_least_width
    variable contact_inset
    variable nwell_margin

    box_of guard_ring $inner
    number guard_ring width $width $ring_least_width
    switch -- $type {
        ptap    { set contact ptapc }
        ntap    { set contact ntapc }
        default { error "guard_ring: type '$type' is unknown; use ptap or ntap" }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "guard_ring: cell name '$name' is not a plain identifier"
    }

    set parent [cellname list window]
    load $name -silent

    lassign $inner x1 y1 x2 y2
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]

    if {$type eq "ntap"} {
        rect [expr {$X1 - $nwell_margin}] [expr {$Y1 - $nwell_margin}] \
             [expr {$X2 + $nwell_margin}] [expr {$Y2 + $nwell_margin}] nwell
    }

    foreach {a b c d} [list $X1 $Y1 $X2 $y1  $X1 $y2 $X2 $Y2  $X1 $y1 $x1 $y2  $x2 $y1 $X2 $y2] {
        rect $a $b $c $d $type metal1
    }

    set i $contact_inset
    set ring_sides [list \
        [expr {$X1 + $i}] [expr {$Y1 + $i}] [expr {$X2 - $i}] [expr {$y1 - $i}] \
        [expr {$X1 + $i}] [expr {$y2 + $i}] [expr {$X2 - $i}] [expr {$Y2 - $i}] \
        [expr {$X1 + $i}] [expr {$y1 - $i}] [expr {$x1 - $i}] [expr {$y2 + $i}] \
        [expr {$x2 + $i}] [expr {$y1 - $i}] [expr {$X2 - $i}] [expr {$y2 + $i}]]
    foreach {a b c d} $ring_sides {
        rect $a $b $c $d $contact
    }

    if {$parent ne "" && $parent ne "(UNNAMED)"} {
        load $parent -silent
    }
    return $name
}

# ------------------------------------------------------------------------------
# Ring placed with its port
# ------------------------------------------------------------------------------
proc rusquad::tie_ring {name inner width type net} {
    variable outlines
    guard_ring $name $inner $width $type
    place $name ring 0 0
    lassign $inner x1 y1 x2 y2
    pin $net metal1 [expr {$x1 - $width}] $y1 $x1 $y2
    dict set outlines [cellname list window] [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
                                                 [expr {$x2 + $width}] [expr {$y2 + $width}]]
}
