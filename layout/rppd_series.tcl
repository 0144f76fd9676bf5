# ==============================================================================
# rppd_series.tcl          test cell, ten rppd segments as the P3 replica
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# R_S3 of the P3 replica, ten segments of the P3 units' resistor in series
rusquad::resistor_array rppd_series rppd 16 5.96 "D R R R R R R R R R R D" {
    R {series VDD P3R}
} VSS
load rppd_series -silent
select top cell
gds write [file join $rusquad::build_dir gds rppd_series.gds]
