# ==============================================================================
# rsil_tap.tcl          test cell, rsil resistor with a tap
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# A salicided resistor from A to B tapped at M, one segment on each side of
# the tap, so that M has tracks above and below the row and takes a strap
rusquad::resistor_array rsil_tap rsil 2 10 "D S T D" {
    S {series A M}
    T {series M B}
} VSS
load rsil_tap -silent
select top cell
gds write [file join $rusquad::build_dir gds rsil_tap.gds]
