# ==============================================================================
# array_nmos.tcl          test cell, common-centroid array of N2-like units
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# Two rows of four units of four fingers, ABBA over BAAB, as the tail
# devices N2 of the two halves with their own source nets
set a {A A A A}
set b {B B B B}
rusquad::mos_mirror array_nmos nmos 10 0.45 "D $a $b $b $a D / D $b $a $a $b D" {
    A {EP XP SP}
    B {EN XN SN}
} {ptap VSS} {A B}
load array_nmos -silent
select top cell
gds write [file join $rusquad::build_dir gds array_nmos.gds]
