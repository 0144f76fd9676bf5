# ==============================================================================
# mirror_nmos.tcl          test cell, NMOS mirror 1:4 with dummies
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

rusquad::mos_mirror mirror_nmos nmos 5 1 {D B B B B A A B B B B D} {
    A {IN  IN VSS}
    B {OUT IN VSS}
} {ptap VSS}
load mirror_nmos -silent
select top cell
gds write [file join $rusquad::build_dir gds mirror_nmos.gds]
