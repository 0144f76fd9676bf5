# ==============================================================================
# p3_array.tcl          P3 of both halves, the replica and R_S3
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

# ------------------------------------------------------------------------------
# Units and source resistors
# ------------------------------------------------------------------------------
# Each unit is three fingers in an NWell of its own, whose ntap ring is the
# unit's source, so that every unit's body sits on its own half's P3 source.
set units {
    A {EP   LSN  SP}
    B {EN   LSP  SN}
    R {GREF GREF SR}
}
dict for {unit nets} $units {
    set source [lindex $nets 2]
    rusquad::mos_mirror p3_array_unit_$unit pmos 10 0.45 "D A A A D" [list A $nets] \
        [list ntap $source] {} full
}

# R_S3 of each half is one segment, and the replica's ten segments in series
# stand on both sides of them. Every source end lies on the lower side,
# which faces the units.
set resistor_pattern "D R R R R R A B R R R R R D"
set resistors        p3_array_source
rusquad::resistor_array $resistors rppd 16 5.96 $resistor_pattern {
    A {parallel SP VDD}
    B {parallel SN VDD}
    R {series   SR VDD}
} VSS

# ------------------------------------------------------------------------------
# Unit row
# ------------------------------------------------------------------------------
# Halves alternate with the replica at the centre, and the right half of the
# row is the mirror image of the left, so that both halves share the
# replica's centroid. The N half's units stand upside down, so that every
# bus along the row passes over the same tracks as its partner does. The
# NWells of neighbouring units are on different nets, and Magic draws an
# nBuLay under each NWell that an ntap ring ties, so rule NBL.c keeps them
# 3.2 um apart.
set row_pattern  {A B A B A B A B A B R B A B A B A B A B A}
set nwell_margin 0.31
set nwell_space  3.20
set ring_gap     1.00
set ring_width   0.60
set bridge       1.00
set source_gap   1.00

load p3_array -silent
set placed {}
set x 0.0
set middle [expr {[llength $row_pattern] / 2}]
set index 0
foreach unit $row_pattern {
    set cell p3_array_unit_$unit
    lassign [dict get $rusquad::outlines $cell] ux1 uy1 ux2 uy2
    set left [expr {$x + $nwell_margin}]
    set flip_x [expr {$index > $middle}]
    set flip_y [expr {$unit eq "B"}]
    set orientation [lindex {0 h v 180} [expr {$flip_x + 2 * $flip_y}]]
    set origin [expr {$flip_x ? $left + $ux2 : $left - $ux1}]
    set base   [expr {$flip_y ? $uy2 : -$uy1}]
    rusquad::place $cell unit_$index $origin $base $orientation
    lappend placed [list $cell $origin $base $orientation]
    set x [expr {$left + $ux2 - $ux1 + $nwell_margin + $nwell_space}]
    incr index
}
set row_right [expr {$x - $nwell_space}]
set row_top   [expr {$uy2 - $uy1 + 2 * $nwell_margin}]

# Substrate ring around the row, within rule LU.b's reach of every unit's
# ntap ring
set inner [list [expr {-$ring_gap}] [expr {-$nwell_margin - $ring_gap}] \
                [expr {$row_right + $ring_gap}] [expr {$row_top - $nwell_margin + $ring_gap}]]
rusquad::tie_ring p3_array_ring $inner $ring_width ptap VSS
lassign [dict get $rusquad::outlines p3_array] px1 py1 px2 py2

# ------------------------------------------------------------------------------
# Unit buses
# ------------------------------------------------------------------------------
# Metal4 buses run along the row over the units and meet every strap of
# their net. Heights are taken from the foot of the straps, whose span is
# the same in upright and upturned units, and the order is its own mirror
# image with the halves exchanged.
set buses {
    EP   { 0.50  2.00}
    LSN  { 3.00  4.00}
    GREF { 6.475 7.475}
    LSP  { 9.95 10.95}
    EN   {11.95 13.45}
}
set strap_foot [expr {-$uy1}]
dict for {net span} $buses {
    lassign $span low high
    rusquad::pin $net metal4 $px1 [expr {$strap_foot + $low}] $px2 [expr {$strap_foot + $high}]
}
foreach entry $placed {
    lassign $entry cell origin y orientation
    dict for {net boxes} [rusquad::placed_pins $cell $origin $y $orientation] {
        if {![dict exists $buses $net]} {
            continue
        }
        lassign [lindex $boxes 0] layer x1 - x2
        lassign [dict get $buses $net] low high
        rusquad::rect $x1 [expr {$strap_foot + $low}] $x2 [expr {$strap_foot + $high}] via3
    }
}

# ------------------------------------------------------------------------------
# Source resistors
# ------------------------------------------------------------------------------
# The resistor array stands above the row's ring, drawn upside down so that
# its source ends face the units. Metal4 source buses run between the two
# rings, one for each source net.
set source_nets {SP SN SR}
set source_bus  1.20
set source_step 1.60
set bus_base [expr {$py2 + $source_gap}]
set source_y [dict create]
set k 0
foreach net $source_nets {
    set y1 [expr {$bus_base + $k * $source_step}]
    dict set source_y $net [list $y1 [expr {$y1 + $source_bus}]]
    rusquad::rect $px1 $y1 $px2 [expr {$y1 + $source_bus}] metal4
    incr k
}

lassign [dict get $rusquad::outlines $resistors] rx1 ry1 rx2 ry2
set resistors_bottom [expr {$bus_base + [llength $source_nets] * $source_step + $source_gap}]
set resistors_x [expr {($px1 + $px2 - $rx1 - $rx2) / 2.0}]
set resistors_y [expr {$resistors_bottom + $ry2}]
rusquad::place $resistors resistors $resistors_x $resistors_y v

# Each unit's ring reaches its source bus by a via stack on the ring's top
# edge and a Metal3 riser across the row's ring
set riser 0.80
set unit_risers {}
foreach entry $placed {
    lassign $entry cell origin y orientation
    set net [lindex [dict get $units [lindex [split $cell _] end]] 2]
    lassign [dict get $rusquad::outlines $cell] ux1 uy1 ux2 uy2
    set centre [expr {$orientation in {h 180} ? $origin - ($ux1 + $ux2) / 2.0 : $origin + ($ux1 + $ux2) / 2.0}]
    set x1 [expr {$centre - $riser / 2.0}]
    set x2 [expr {$centre + $riser / 2.0}]
    set edge [expr {$uy2 - $uy1 - $ring_width / 2.0}]
    rusquad::rect $x1 [expr {$edge - 0.15}] $x2 [expr {$edge + 0.15}] via1 via2
    lassign [dict get $source_y $net] b1 b2
    rusquad::rect $x1 [expr {$edge - 0.15}] $x2 $b2 metal3
    rusquad::rect $x1 $b1 $x2 $b2 via3
    lappend unit_risers [list $x1 $x2]
}

# Each source track reaches its bus by a Metal3 riser of its own, which
# stands clear of the units' risers that cross the same buses
set clearance 0.60
dict for {net boxes} [rusquad::placed_tracks $resistors $resistors_x $resistors_y v] {
    if {$net ni $source_nets} {
        continue
    }
    lassign [lindex $boxes 0] layer x1 y1 x2 y2
    lassign [dict get $source_y $net] b1 b2
    set slot ""
    for {set left $x1} {$left + $riser <= $x2} {set left [expr {$left + 0.05}]} {
        set free 1
        foreach taken $unit_risers {
            lassign $taken t1 t2
            if {$left < $t2 + $clearance && $left + $riser > $t1 - $clearance} {
                set free 0
                break
            }
        }
        if {$free} {
            set slot $left
            break
        }
    }
    if {$slot eq ""} {
        error "p3_array: no room for the riser of $net between the units' risers"
    }
    set r2 [expr {$slot + $riser}]
    rusquad::rect $slot $y1 $r2 $y2 via2
    rusquad::rect $slot $b1 $r2 $y2 metal3
    rusquad::rect $slot $b1 $r2 $b2 via3
}

# ------------------------------------------------------------------------------
# Rings, VDD and VSS
# ------------------------------------------------------------------------------
# The two rings stand apart, as their contact bars would overlap unevenly,
# and are bridged in Metal1.
set bridges [expr {int(($rx2 - $rx1) / 20.0)}]
set step    [expr {($rx2 - $rx1 - $bridge) / $bridges}]
for {set k 0} {$k <= $bridges} {incr k} {
    set x1 [expr {$resistors_x + $rx1 + $k * $step}]
    rusquad::rect $x1 [expr {$py2 - $ring_width}] [expr {$x1 + $bridge}] \
        [expr {$resistors_bottom + $ring_width}] metal1
}

dict for {net boxes} [rusquad::placed_pins $resistors $resistors_x $resistors_y v] {
    if {$net eq "VDD"} {
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        rusquad::pin VDD $layer $x1 $y1 $x2 $y2
    }
}
rusquad::pin VSS metal1 $px1 [expr {$py1 + $ring_width}] [expr {$px1 + $ring_width}] [expr {$py2 - $ring_width}]

select top cell
gds write [file join $rusquad::build_dir gds p3_array.gds]
