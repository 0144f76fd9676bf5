# ==============================================================================
# cap_pair.tcl          test cell, interleaved LO coupling capacitors
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# The two LO coupling capacitors, each two units of 25 um, in common
# centroid with the top plates on the LO inputs
rusquad::cap_bank cap_pair 25 25 2 2 {
    A {LOP BP}
    B {LON BN}
} "A B / B A"
load cap_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds cap_pair.gds]
