# ==============================================================================
# rusquad.tcl          Magic layout primitives for IHP SG13G2
# ==============================================================================

namespace eval rusquad {
    variable technology  ihp-sg13g2
    variable library_dir [file dirname [file normalize [info script]]]
    variable build_dir   [file normalize [file join $library_dir .. build]]
    if {[info exists ::env(RUSQUAD_BUILD)]} {
        set build_dir [file normalize $::env(RUSQUAD_BUILD)]
    }

    # Pins of every cell drawn in this run, by cell and net, each a list of
    # {layer x1 y1 x2 y2}
    variable pins [dict create]

    # Outer edge of each cell's ring, by cell, as {x1 y1 x2 y2}
    variable outlines [dict create]

    # End tracks of each resistor array, by cell and net, as pins are kept
    variable tracks [dict create]
}

# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------
proc rusquad::number {primitive name value {least ""}} {
    if {![string is double -strict $value]} {
        error "$primitive: $name '$value' is not a number"
    }
    if {$least ne "" && $value < $least} {
        error "$primitive: $name $value is below the least allowed $least"
    }
    return $value
}

# Magic started without the kit's magicrc loads its own minimal technology,
# in which the kit's layer names would paint nothing or fail late.
proc rusquad::kit_check {primitive} {
    variable technology
    set loaded [tech name]
    if {$loaded ne $technology} {
        error "$primitive: Magic has technology '$loaded' loaded, not $technology; start it with the kit's magicrc"
    }
}

proc rusquad::whole {primitive name value least most} {
    if {![string is integer -strict $value]} {
        error "$primitive: $name '$value' is not a whole number"
    }
    if {$value < $least || $value > $most} {
        error "$primitive: $name $value lies outside $least to $most"
    }
    return $value
}

proc rusquad::box_of {primitive value} {
    if {[llength $value] != 4} {
        error "$primitive: box '$value' is not four numbers {x1 y1 x2 y2}"
    }
    foreach coordinate $value {
        number $primitive "box coordinate" $coordinate
    }
    lassign $value x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$primitive: box '$value' is empty or inverted"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------
proc rusquad::rect {x1 y1 x2 y2 args} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    foreach layer $args {
        paint $layer
    }
}

# The label sits in a small square at the pin's lower left corner, because
# port make refuses a box that also covers the PCell's own text.
proc rusquad::pin {name layer x1 y1 x2 y2} {
    variable pins
    # The window's cell owns the pin, because place leaves the new instance
    # selected and cellname list self would name the instance's cell.
    set cell  [cellname list window]
    set known {}
    if {[dict exists $pins $cell $name]} {
        set known [dict get $pins $cell $name]
    }
    dict set pins $cell $name [linsert $known end [list $layer $x1 $y1 $x2 $y2]]
    rect $x1 $y1 $x2 $y2 $layer
    set side [expr {min(0.2, $x2 - $x1, $y2 - $y1)}]
    rect $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

# The child's origin lands on x y, and orientation h mirrors the child's x,
# v its y and 180 both.
proc rusquad::place {cell instance x y {orientation 0}} {
    if {$orientation ni {0 h v 180}} {
        error "place: orientation '$orientation' is not 0, h, v or 180"
    }
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $instance
}

# Boxes by net, as pins and tracks are kept, moved as rusquad::place
# places their cell
proc rusquad::placed_boxes {shapes x y {orientation 0}} {
    set sx [expr {$orientation in {h 180} ? -1 : 1}]
    set sy [expr {$orientation in {v 180} ? -1 : 1}]
    set placed [dict create]
    dict for {net boxes} $shapes {
        foreach entry $boxes {
            lassign $entry layer x1 y1 x2 y2
            set xa [expr {$x + $sx * $x1}]
            set xb [expr {$x + $sx * $x2}]
            set ya [expr {$y + $sy * $y1}]
            set yb [expr {$y + $sy * $y2}]
            dict lappend placed $net [list $layer [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
                                                  [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
        }
    }
    return $placed
}

proc rusquad::placed_pins {cell x y {orientation 0}} {
    variable pins
    if {![dict exists $pins $cell]} {
        error "placed_pins: cell $cell has no pins drawn in this run"
    }
    return [placed_boxes [dict get $pins $cell] $x $y $orientation]
}

proc rusquad::placed_tracks {cell x y {orientation 0}} {
    variable tracks
    if {![dict exists $tracks $cell]} {
        error "placed_tracks: cell $cell is no resistor array drawn in this run"
    }
    return [placed_boxes [dict get $tracks $cell] $x $y $orientation]
}

source [file join $rusquad::library_dir npn_device.tcl]
source [file join $rusquad::library_dir guard_ring.tcl]
source [file join $rusquad::library_dir npn_quad.tcl]
source [file join $rusquad::library_dir mos_mirror.tcl]
source [file join $rusquad::library_dir npn_pair.tcl]
source [file join $rusquad::library_dir resistor_array.tcl]
source [file join $rusquad::library_dir cap_bank.tcl]
