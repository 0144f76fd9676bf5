# ==============================================================================
# quad.tcl          mixer switching quad, Nx 4 per device
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

rusquad::npn_quad quad 4
load quad -silent
select top cell
gds write [file join $rusquad::build_dir gds quad.gds]
