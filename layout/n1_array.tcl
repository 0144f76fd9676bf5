# ==============================================================================
# n1_array.tcl          N1 and N1C of both halves
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------
# One strip for each half, two rows of 27 fingers. N1 fills the middle of
# each row and N1C its ends, where the cascode's source shares diffusion
# with N1's drain, Y stays off the outer strips and each dummy sits on
# N1's drain.
set c4  {C C C C}
set a19 [lrepeat 19 A]
set pattern "D $c4 $a19 A C C C D / D $c4 $a19 $c4 D"
foreach {half x y n1d} {p XP YP N1DP n XN YN N1DN} {
    rusquad::mos_mirror n1_array_$half nmos 10 0.45 $pattern [list \
        A [list $n1d $x  VSS] \
        C [list $y   CAS $n1d]] {ptap VSS} {} full
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The N half is the P half's mirror image about the cell's centre line, and
# the two strips share the ring edge between them.
set ring 0.60
lassign [dict get $rusquad::outlines n1_array_p] sx1 sy1 sx2 sy2
set pitch [expr {$sx2 - $sx1 - $ring}]

load n1_array -silent
set p_x [expr {-$sx1}]
set n_x [expr {$pitch + $sx2}]
rusquad::place n1_array_p half_p $p_x [expr {-$sy1}]
rusquad::place n1_array_n half_n $n_x [expr {-$sy1}] h

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Each strap of a pin's net carries the cell's pin. CAS has a strap in each
# strip, which a Metal4 bus along the cell's top joins.
set cas_y1 [expr {$sy2 - $sy1 - $ring - 2.0}]
set cas_y2 [expr {$cas_y1 + 1.0}]
foreach {cell x orientation} [list n1_array_p $p_x 0 n1_array_n $n_x h] {
    dict for {net boxes} [rusquad::placed_pins $cell $x [expr {-$sy1}] $orientation] {
        if {$net in {VSS N1DP N1DN}} {
            continue
        }
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        if {$net eq "CAS"} {
            rusquad::rect $x1 $cas_y1 $x2 $cas_y2 via3
            lappend cas_x $x1 $x2
            continue
        }
        rusquad::pin $net $layer $x1 $y1 $x2 $y2
    }
}
rusquad::pin CAS metal4 [tcl::mathfunc::min {*}$cas_x] $cas_y1 [tcl::mathfunc::max {*}$cas_x] $cas_y2

# VSS on the P strip's left ring
rusquad::pin VSS metal1 0 [expr {$ring + 1.0}] $ring [expr {$sy2 - $sy1 - $ring - 1.0}]

select top cell
gds write [file join $rusquad::build_dir gds n1_array.gds]
