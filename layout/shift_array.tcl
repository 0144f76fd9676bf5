# ==============================================================================
# shift_array.tcl          level-shift sources and the level-shift loop
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# Each half's shift source is four fingers of 20 by 4 um, too wide for both
# halves in one strip under rule LU.b, so each half has a strip and the N
# half's is the P half's mirror image. The loop's PMOS mirror and NMOS
# pair stand between them, the pair's inputs about its output's two
# fingers.
foreach {half drain} {p LSP n LSN} {
    rusquad::mos_mirror shift_array_source_$half pmos 20 4 "D A A A A D" \
        [list A [list $drain SHIFT VDD]] {ntap VDD} {} full
}
rusquad::mos_mirror shift_array_mirror pmos 10 1 "D E F D" {
    E {D1    D1   VDD}
    F {SHIFT D1   VDD}
} {ntap VDD} {} full
rusquad::mos_mirror shift_array_pair nmos 10 1 "D L S S M D" {
    L {D1    LSPF TAIL}
    M {D1    LSNF TAIL}
    S {SHIFT GREF TAIL}
} {ptap VSS} {L M} full

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Strips stand in a row on a common foot, 3.2 um apart for rule NBL.c,
# because Magic draws nBuLay under every NWell that an ntap ring ties.
# Metal1 bridges join the VDD rings of neighbouring PMOS strips.
set space 3.20
set order {
    shift_array_source_p 0
    shift_array_mirror   0
    shift_array_pair     0
    shift_array_source_n h
}

load shift_array -silent
set placed {}
set x 0.0
set previous ""
foreach {cell orientation} $order {
    lassign [dict get $rusquad::outlines $cell] cx1 cy1 cx2 cy2
    if {$previous ne ""} {
        set x [expr {$x + $space}]
    }
    set origin [expr {$orientation eq "h" ? $x + $cx2 : $x - $cx1}]
    rusquad::place $cell [string map {shift_array_ ""} $cell] $origin [expr {-$cy1}] $orientation
    lappend placed [list $cell $origin [expr {-$cy1}] $orientation]
    if {$previous eq "shift_array_source_p" && $cell eq "shift_array_mirror"} {
        foreach y {1.00 4.00} {
            rusquad::rect [expr {$x - $space - 0.6}] $y [expr {$x + 0.6}] [expr {$y + 1.0}] metal1
        }
    }
    set x [expr {$x + $cx2 - $cx1}]
    set previous $cell
}

# ------------------------------------------------------------------------------
# Buses and pins
# ------------------------------------------------------------------------------
# SHIFT and D1 have straps in several strips, which Metal4 buses near the
# foot of the straps join. Every other net takes its pin on its strap or
# ring, and the N half's source strip reaches VDD through a Metal4 bus
# over the pair.
set buses {
    SHIFT {2.00 3.00}
    D1    {4.00 5.00}
    VDD   {6.00 7.00}
}
set bus_x [dict create]
foreach entry $placed {
    lassign $entry cell origin y orientation
    dict for {net boxes} [rusquad::placed_pins $cell $origin $y $orientation] {
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        if {$net eq "VDD"} {
            if {$cell in {shift_array_mirror shift_array_source_n}} {
                lassign [dict get $buses VDD] by1 by2
                rusquad::rect $x1 $by1 $x2 $by2 via1 via2 via3
                dict lappend bus_x VDD $x1 $x2
            }
            if {$cell eq "shift_array_source_p"} {
                rusquad::pin VDD $layer $x1 $y1 $x2 $y2
            }
            continue
        }
        if {[dict exists $buses $net]} {
            lassign [dict get $buses $net] by1 by2
            rusquad::rect $x1 $by1 $x2 $by2 via3
            dict lappend bus_x $net $x1 $x2
            continue
        }
        rusquad::pin $net $layer $x1 $y1 $x2 $y2
    }
}
dict for {net span} $buses {
    lassign $span by1 by2
    set xs [dict get $bus_x $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net eq "D1"} {
        rusquad::rect $x1 $by1 $x2 $by2 metal4
    } else {
        rusquad::pin $net metal4 $x1 $by1 $x2 $by2
    }
}

select top cell
gds write [file join $rusquad::build_dir gds shift_array.gds]
