# ==============================================================================
# rls_pair.tcl          level-shift resistors R_ls of both halves
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# Each half's R_ls is four segments of 4 by 22 um in series, interleaved
# ABBA, in place of one segment of 88.82 um. The six more contact heads of
# four segments make up the 0.82 um taken off the length.
rusquad::resistor_array rls_pair rppd 4 22 "D A B B A A B B A D" {
    A {series LSP YP}
    B {series LSN YN}
} VSS
load rls_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds rls_pair.gds]
