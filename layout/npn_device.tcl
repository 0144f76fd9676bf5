# ==============================================================================
# npn_device.tcl          test cell, one npn13G2 Nx 2 in a ring
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

set nx     2
set margin 0.60
set width  0.60

set device [rusquad::npn_device $nx]
set pins   [rusquad::npn_pins $nx]
load npn_device -silent
rusquad::place $device body 0 0

lassign [dict get $pins outline] x1 y1 x2 y2
set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
rusquad::guard_ring npn_device_ring $inner $width ptap
rusquad::place npn_device_ring ring 0 0

rusquad::pin C metal1 {*}[dict get $pins C]
rusquad::pin B metal1 {*}[dict get $pins B]
rusquad::pin E metal2 {*}[dict get $pins E]
lassign $inner a b c d
rusquad::pin VSS metal1 [expr {$a - $width}] $b $a $d

select top cell
gds write [file join $rusquad::build_dir gds npn_device.gds]
