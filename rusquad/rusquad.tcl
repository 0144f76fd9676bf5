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
    rect $x1 $y1 $x2 $y2 $layer
    set side [expr {min(0.2, $x2 - $x1, $y2 - $y1)}]
    rect $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

proc rusquad::place {cell instance x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $instance
}

source [file join $rusquad::library_dir npn_device.tcl]
source [file join $rusquad::library_dir guard_ring.tcl]
source [file join $rusquad::library_dir npn_quad.tcl]
source [file join $rusquad::library_dir mos_mirror.tcl]
source [file join $rusquad::library_dir npn_pair.tcl]
source [file join $rusquad::library_dir resistor_array.tcl]
source [file join $rusquad::library_dir cap_bank.tcl]
