# ==============================================================================
# rppd_pair.tcl          test cell, interleaved source resistors of the N2 tails
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# R_S of both halves, each 80 um wide as eight segments of 10 um in
# parallel, interleaved ABBA and returned to the common node NB
rusquad::resistor_array rppd_pair rppd 10 4.65 \
    "D A B B A A B B A A B B A A B B A D" {
    A {parallel SP NB}
    B {parallel SN NB}
} VSS 2.0
load rppd_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds rppd_pair.gds]
