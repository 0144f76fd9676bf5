# ==============================================================================
# npn_pair.tcl          test cell, LO buffer pair at Nx 3
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

rusquad::npn_pair npn_pair 3
load npn_pair -silent
select top cell
gds write [file join $rusquad::build_dir gds npn_pair.gds]
