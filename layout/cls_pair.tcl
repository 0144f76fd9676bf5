# ==============================================================================
# cls_pair.tcl          level-shift capacitors C_ls of both halves
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# One MIM unit of 37 um for each half, top plates on the P3 gates
rusquad::cap_bank cls_pair 37 37 1 2 {
    A {LSP YP}
    B {LSN YN}
} "A B"
load cls_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds cls_pair.gds]
