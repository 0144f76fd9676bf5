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
