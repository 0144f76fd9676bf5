# ==============================================================================
# npn_device.tcl          npn13G2 body read from the PCell GDS
# ==============================================================================

namespace eval rusquad {
    variable npn_le 0.9
    variable npn_we 0.07
}

# ------------------------------------------------------------------------------
# Device
# ------------------------------------------------------------------------------
# The npn13G2 model scales by Nx alone and ignores le, so a stretched emitter
# would pass LVS and simulate at the wrong current density. Only the PCell
# default le and we are accepted.
proc rusquad::npn_device {nx {le 0.9} {we 0.07}} {
    variable build_dir
    variable npn_le
    variable npn_we

    whole  npn_device Nx $nx 1 10
    number npn_device le $le 0
    number npn_device we $we 0
    if {abs($le - $npn_le) > 1e-6} {
        error "npn_device: le $le um refused; the npn13G2 model scales by Nx alone, so le stays at the PCell default $npn_le um"
    }
    if {abs($we - $npn_we) > 1e-6} {
        error "npn_device: we $we um refused; we stays at the PCell default $npn_we um"
    }

    set cell npn13g2_nx$nx
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        set gds [file join $build_dir gds $cell.gds]
        if {![file readable $gds]} {
            error "npn_device: $gds is missing; make builds it from the SG13_dev PCell"
        }
        gds readonly true
        gds rescale false
        gds read $gds
    }
    return $cell
}

# ------------------------------------------------------------------------------
# Pin boxes
# ------------------------------------------------------------------------------
proc rusquad::npn_pins {nx} {
    variable build_dir

    set file [file join $build_dir gds npn13g2_nx$nx.pins]
    if {![file readable $file]} {
        error "npn_device: $file is missing; make writes it with the PCell GDS"
    }
    set handle [open $file]
    set pins [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict set pins [lindex $line 0] [lindex $line 1]
    }
    close $handle
    foreach key {C B E outline} {
        if {![dict exists $pins $key]} {
            error "npn_device: $file has no $key"
        }
        box_of npn_device [dict get $pins $key]
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Dummy ties
# ------------------------------------------------------------------------------
# A dummy body at x has collector, base and emitter on the ring whose inner
# box is given, and its base stub is stub wide, so it carries no current and only keeps the etch and stress
# of the end devices equal. Its emitter leaves on Metal2 towards the ring's
# side named by side.
proc rusquad::npn_dummy {x side pins inner ring_width stub} {
    lassign [dict get $pins C] cx1 cy1 cx2 cy2
    lassign [dict get $pins B] bx1 by1 bx2 by2
    lassign [dict get $pins E] ex1 ey1 ex2 ey2
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2
    set half_stub [expr {$stub / 2.0}]

    rect [expr {$x + $cx1}] $cy2 [expr {$x + $cx2}] $inner_y2 metal1
    set xs [expr {$x + ($bx1 + $bx2) / 2.0}]
    rect [expr {$xs - $half_stub}] $inner_y1 [expr {$xs + $half_stub}] $by1 metal1
    if {$side eq "left"} {
        rect [expr {$inner_x1 - $ring_width}] $ey1 [expr {$x + $ex1}] $ey2 metal2
        rect [expr {$inner_x1 - $ring_width + 0.05}] $ey1 [expr {$inner_x1 - 0.05}] $ey2 via1
    } else {
        rect [expr {$x + $ex2}] $ey1 [expr {$inner_x2 + $ring_width}] $ey2 metal2
        rect [expr {$inner_x2 + 0.05}] $ey1 [expr {$inner_x2 + $ring_width - 0.05}] $ey2 via1
    }
}

# ------------------------------------------------------------------------------
# Row of bodies
# ------------------------------------------------------------------------------
# Loads the cell name and places count bodies of Nx nx in one row, gap
# apart between outlines, the first on the origin. Returns the pitch.
proc rusquad::npn_row {name nx gap count} {
    set device [npn_device $nx]
    lassign [dict get [npn_pins $nx] outline] ox1 oy1 ox2 oy2
    set pitch [expr {$ox2 - $ox1 + $gap}]
    load $name -silent
    for {set k 0} {$k < $count} {incr k} {
        place $device body$k [expr {$k * $pitch}] 0
    }
    return $pitch
}

# ------------------------------------------------------------------------------
# Pin boxes in the caller
# ------------------------------------------------------------------------------
# Sets cx1 cy1 cx2 cy2, bx1 .. by2, ex1 .. ey2 and ox1 .. oy2 in the caller
# to the C, B and E bars and the outline of the body of Nx nx.
proc rusquad::npn_boxes {nx} {
    npn_device $nx
    set pins [npn_pins $nx]
    foreach key {C B E outline} prefix {c b e o} {
        uplevel 1 [list lassign [dict get $pins $key] ${prefix}x1 ${prefix}y1 ${prefix}x2 ${prefix}y2]
    }
    return $pins
}
