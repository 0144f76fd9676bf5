# ==============================================================================
# rf_pair.tcl          feedback resistors R_F of both halves
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# One rppd segment for each half, side by side between end dummies
rusquad::resistor_array rf_pair rppd 8 10.29 "D A B D" {
    A {parallel YP XP}
    B {parallel YN XN}
} VSS
load rf_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds rf_pair.gds]
