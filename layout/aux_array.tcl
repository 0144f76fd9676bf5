# ==============================================================================
# aux_array.tcl          I_aux sinks and the input loop's pair
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# The sinks of both halves share one strip in common centroid, in pairs of
# fingers that keep VSS on every row's ends. The loop's PMOS pair stands in
# an NWell of its own on its tail node T2, with the two halves' inputs
# about the output device's two fingers.
set pattern "D A A B B B B A A A A B B B B A A D / D B B A A A A B B B B A A A A B B D"
rusquad::mos_mirror aux_array_sinks nmos 10 1 $pattern {
    A {XP SINK VSS}
    B {XN SINK VSS}
} {ptap VSS} {A B} full
rusquad::mos_mirror aux_array_pair pmos 10 1 "D P S S N D" {
    P {D2   XPF  T2}
    N {D2   XNF  T2}
    S {SINK XREF T2}
} {ntap T2} {P N} full

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The pair stands right of the sinks, its NWell 3.2 um clear of their ring
# for rule NBL.c, because Magic draws nBuLay under an NWell that an ntap
# ring ties.
set well_space 3.20
lassign [dict get $rusquad::outlines aux_array_sinks] sx1 sy1 sx2 sy2
lassign [dict get $rusquad::outlines aux_array_pair]  px1 py1 px2 py2

load aux_array -silent
set sinks_x [expr {-$sx1}]
set pair_x  [expr {$sx2 - $sx1 + $well_space - $px1}]
rusquad::place aux_array_sinks sinks $sinks_x [expr {-$sy1}]
rusquad::place aux_array_pair  pair  $pair_x  [expr {-$py1}]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# SINK has a strap in both strips, which a Metal4 bus joins near the foot
# of the straps.
set sink_y1 2.00
set sink_y2 3.00
set sink_x  {}
foreach {cell x y} [list aux_array_sinks $sinks_x [expr {-$sy1}] aux_array_pair $pair_x [expr {-$py1}]] {
    dict for {net boxes} [rusquad::placed_pins $cell $x $y] {
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        if {$net eq "SINK"} {
            rusquad::rect $x1 $sink_y1 $x2 $sink_y2 via3
            lappend sink_x $x1 $x2
        } else {
            rusquad::pin $net $layer $x1 $y1 $x2 $y2
        }
    }
}
rusquad::pin SINK metal4 [tcl::mathfunc::min {*}$sink_x] $sink_y1 [tcl::mathfunc::max {*}$sink_x] $sink_y2

select top cell
gds write [file join $rusquad::build_dir gds aux_array.gds]
