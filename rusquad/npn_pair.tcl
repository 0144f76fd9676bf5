# ==============================================================================
# npn_pair.tcl          emitter-coupled npn13G2 pair with dummies
# ==============================================================================

namespace eval rusquad {
    variable pair_rules {
        ring_width    0.60
        ring_gap      0.60
        collector_bus 1.00
        base_bus      0.80
        base_gap      0.50
        base_stub     1.00
        via_inset     0.05
    }
}

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
# Four bodies stand in one row, D QA QB D. The row is its own mirror image
# about its centre with QA and QB exchanged, and so is every wire, so the
# collectors CA and CB and the bases BA and BB see the same wiring. The
# emitters join on one Metal3 plate over both emitter bars.
proc rusquad::npn_pair {name nx {gap 0}} {
    variable pair_rules

    kit_check npn_pair
    whole  npn_pair Nx  $nx  1 10
    number npn_pair gap $gap 0
    net_name npn_pair "cell name" $name
    dict with pair_rules {}

    set pins [npn_boxes $nx]
    set ring_name ${name}_ring

    # --------------------------------------------------------------------------
    # Bodies and tracks
    # --------------------------------------------------------------------------
    set pitch [npn_row $name $nx $gap 4]
    for {set k 0} {$k < 4} {incr k} {
        set x($k) [expr {$k * $pitch}]
    }

    set collector_low  [expr {$oy2 + $ring_gap}]
    set collector_high [expr {$collector_low + $collector_bus}]
    set base_high      [expr {$oy1 - $base_gap}]
    set base_low       [expr {$base_high - $base_bus}]

    set inner_x1 [expr {$ox1 - $ring_gap}]
    set inner_x2 [expr {$x(3) + $ox2 + $ring_gap}]
    set inner_y1 [expr {$base_low - $ring_gap}]
    set inner_y2 [expr {$collector_high + $ring_gap}]

    # --------------------------------------------------------------------------
    # Collectors and bases
    # --------------------------------------------------------------------------
    set half_stub   [expr {$base_stub / 2.0}]
    set base_centre [expr {($bx1 + $bx2) / 2.0}]
    foreach k {1 2} collector {CA CB} base {BA BB} {
        rect [expr {$x($k) + $cx1}] $cy2 [expr {$x($k) + $cx2}] $collector_low metal1
        pin $collector metal1 [expr {$x($k) + $cx1}] $collector_low [expr {$x($k) + $cx2}] $collector_high

        set xs [expr {$x($k) + $base_centre}]
        rect [expr {$xs - $half_stub}] $base_low [expr {$xs + $half_stub}] $by1 metal1
        rect [expr {$xs - $half_stub}] $base_low [expr {$xs + $half_stub}] $base_high via1
        pin $base metal2 [expr {$xs - $half_stub}] $base_low [expr {$xs + $half_stub}] $base_high
    }

    # --------------------------------------------------------------------------
    # Emitters
    # --------------------------------------------------------------------------
    set i $via_inset
    foreach k {1 2} {
        rect [expr {$x($k) + $ex1 + $i}] [expr {$ey1 + $i}] [expr {$x($k) + $ex2 - $i}] [expr {$ey2 - $i}] via2
    }
    rect [expr {$x(1) + $ex1}] $ey1 [expr {$x(2) + $ex2}] $ey2 metal3
    set middle [expr {($x(1) + $ex1 + $x(2) + $ex2) / 2.0}]
    pin E metal3 [expr {$middle - 0.5}] $ey1 [expr {$middle + 0.5}] $ey2

    # --------------------------------------------------------------------------
    # Dummies
    # --------------------------------------------------------------------------
    set inner [list $inner_x1 $inner_y1 $inner_x2 $inner_y2]
    foreach k {0 3} side {left right} {
        npn_dummy $x($k) $side $pins $inner $ring_width $base_stub
    }

    # --------------------------------------------------------------------------
    # Ring
    # --------------------------------------------------------------------------
    tie_ring $ring_name $inner $ring_width ptap VSS

    return $name
}
