# ==============================================================================
# npn_quad.tcl          test cell, quad at Nx 2 with spaced bodies
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

rusquad::npn_quad npn_quad 2 0.5
load npn_quad -silent
select top cell
gds write [file join $rusquad::build_dir gds npn_quad.gds]
