# ==============================================================================
# guard_ring.tcl          test cell, MOS devices in both ring types
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

set margin 0.80
set width  0.60

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The kit's generator names the device cell with a random suffix and places
# its lower left corner at the box, so the cell is found by its prefix and
# its terminals are moved by the offset of the placed instance.
proc generated {type instance x y} {
    load guard_ring -silent
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $instance w 2 l 0.45 nf 1 m 1 \
        viasrc 0 viadrn 0 viagate 0 botc 0
    set cell [lindex [lsearch -all -inline [cellname list allcells] ${type}_*] end]
    select cell $instance
    set placed [box values]

    load $cell -silent
    select top cell
    set own [box values]
    set dx [expr {[lindex $placed 0] - [lindex $own 0]}]
    set dy [expr {[lindex $placed 1] - [lindex $own 1]}]
    set terminals [dict create]
    foreach terminal {D G S} {
        findlabel $terminal
        lassign [box values] lx ly
        dict set terminals $terminal [list [expr {$lx + $dx}] [expr {$ly + $dy}]]
    }
    load guard_ring -silent
    return [list $placed $terminals]
}

# The gate pad is widened upwards, away from the drain and source, because
# the generator's own pad is below the Metal1 area of M1.d.
proc terminal_pins {terminals suffix} {
    foreach terminal {D G S} {
        lassign [dict get $terminals $terminal] px py
        set top [expr {$terminal eq "G" ? $py + 0.30 : $py + 0.08}]
        set half [expr {$terminal eq "G" ? 0.15 : 0.08}]
        rusquad::pin $terminal$suffix metal1 [expr {$px - $half}] [expr {$py - 0.08}] \
                                             [expr {$px + $half}] $top
    }
}

proc ring_around {name bounds type} {
    global margin width
    lassign $bounds x1 y1 x2 y2
    set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                    [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    rusquad::guard_ring $name $inner $width $type
    rusquad::place $name $name 0 0
    return $inner
}

load guard_ring -silent

# ------------------------------------------------------------------------------
# NMOS in a substrate ring
# ------------------------------------------------------------------------------
lassign [generated sg13_hv_nmos mn1 0 0] bounds terminals
terminal_pins $terminals ""
lassign [ring_around guard_ring_ptap $bounds ptap] a b c d
rusquad::pin VSS metal1 [expr {$a - $width}] $b $a $d

# ------------------------------------------------------------------------------
# PMOS in a well ring
# ------------------------------------------------------------------------------
set px 8.0
lassign [generated sg13_hv_pmos mp1 $px 0] bounds terminals
terminal_pins $terminals P
lassign [ring_around guard_ring_ntap $bounds ntap] a b c d
rusquad::pin VDD metal1 $c $b [expr {$c + $width}] $d

select top cell
gds write [file join $rusquad::build_dir gds guard_ring.gds]
