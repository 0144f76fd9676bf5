# ==============================================================================
# rhigh_filter.tcl          test cell, rhigh filter resistor in four segments
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# A level-shift filter resistor of 36.8 um as four segments in series
rusquad::resistor_array rhigh_filter rhigh 0.5 9.2 "D F F F F D" {
    F {series LS LSF}
} VSS
load rhigh_filter -silent
select top cell
gds write [file join $rusquad::build_dir gds rhigh_filter.gds]
