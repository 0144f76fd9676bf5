# ==============================================================================
# pair_pmos.tcl          test cell, PMOS pair in ABBA, body on source
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

rusquad::mos_mirror pair_pmos pmos 5 0.45 {D A A B B B B A A D} {
    A {DA GA S}
    B {DB GB S}
} {ntap S} {A B}
load pair_pmos -silent
select top cell
gds write [file join $rusquad::build_dir gds pair_pmos.gds]
