# ==============================================================================
# npn_quad.tcl          common-centroid npn13G2 switching quad
# ==============================================================================

namespace eval rusquad {
    variable quad_rules {
        ring_width     0.60
        ring_gap       0.60
        collector_bus  1.00
        base_bus       0.80
        base_gap       0.50
        base_stub      1.00
        jog_half       2.20
        emitter_track  1.02
        bar_overlap    0.62
        outer_step     1.02
        inner_step     0.50
        step_space     0.30
        via_endcap     0.05
    }
}

# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------
# Six bodies stand in one row, D Q1 Q3 Q4 Q2 D. Q1 and Q2 form the pair on EP,
# Q3 and Q4 the pair on EN, so each pair is centred on the row (ABBA). The
# mirror about the centre maps Q1 to Q2 and Q3 to Q4, which swaps LOP with LON
# and OUTP with OUTN, so the left half carries OUTP and the right half OUTN.
# The two base buses change track at the centre, so that LOP and LON see the
# same wiring apart from one Metal3 jog.
proc rusquad::npn_quad {name nx {gap 0}} {
    variable quad_rules

    kit_check npn_quad
    whole  npn_quad Nx  $nx  2 10
    number npn_quad gap $gap 0
    net_name npn_quad "cell name" $name
    dict with quad_rules {}

    set pins [npn_boxes $nx]
    set ring_name ${name}_ring

    # --------------------------------------------------------------------------
    # Bodies
    # --------------------------------------------------------------------------
    # The row stands in the order dummy Q1 Q3 Q4 Q2 dummy.
    set pitch [npn_row $name $nx $gap 6]
    for {set k 0} {$k < 6} {incr k} {
        set x($k) [expr {$k * $pitch}]
    }
    set centre [expr {2.5 * $pitch + ($ox1 + $ox2) / 2.0}]

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------
    set collector_low  [expr {$oy2 + $ring_gap}]
    set collector_high [expr {$collector_low + $collector_bus}]
    set track_a_high   [expr {$oy1 - $base_gap}]
    set track_a_low    [expr {$track_a_high - $base_bus}]
    set track_b_high   [expr {$track_a_low - $base_gap}]
    set track_b_low    [expr {$track_b_high - $base_bus}]

    set inner_x1 [expr {$ox1 - $ring_gap}]
    set inner_x2 [expr {$x(5) + $ox2 + $ring_gap}]
    set inner_y1 [expr {$track_b_low - $ring_gap}]
    set inner_y2 [expr {$collector_high + $ring_gap}]

    # --------------------------------------------------------------------------
    # Collectors
    # --------------------------------------------------------------------------
    foreach k {1 2 3 4} {
        rect [expr {$x($k) + $cx1}] $cy2 [expr {$x($k) + $cx2}] $collector_high metal1
    }
    pin OUTP metal1 [expr {$x(1) + $cx1}] $collector_low [expr {$x(2) + $cx2}] $collector_high
    pin OUTN metal1 [expr {$x(3) + $cx1}] $collector_low [expr {$x(4) + $cx2}] $collector_high

    # --------------------------------------------------------------------------
    # Bases
    # --------------------------------------------------------------------------
    set half_stub [expr {$base_stub / 2.0}]
    set base_centre [expr {($bx1 + $bx2) / 2.0}]
    foreach k {1 2 3 4} track {a b b a} {
        set xs [expr {$x($k) + $base_centre}]
        set stub_low [set track_${track}_low]
        rect [expr {$xs - $half_stub}] $stub_low [expr {$xs + $half_stub}] $by1 metal1
        set via_high [expr {$stub_low + $base_bus}]
        rect [expr {$xs - $half_stub}] $stub_low [expr {$xs + $half_stub}] $via_high via1
        set stub($k) $xs
    }

    set half_via [expr {$base_bus / 2.0}]
    set left_end  [expr {$stub(1) - $half_stub}]
    set right_end [expr {$stub(4) + $half_stub}]

    # LOP: track a on the left, down through the centre, track b on the right
    pin LOP metal2 $left_end $track_a_low [expr {$centre + $half_via}] $track_a_high
    rect [expr {$centre - $half_via}] $track_b_low [expr {$centre + $half_via}] $track_a_high metal2
    rect [expr {$centre - $half_via}] $track_b_low [expr {$stub(3) + $half_stub}] $track_b_high metal2

    # LON: track b on the left, over the centre on Metal3, track a on the right
    set jog_left  [expr {$centre - $jog_half}]
    set jog_right [expr {$centre + $jog_half}]
    pin LON metal2 [expr {$stub(2) - $half_stub}] $track_b_low [expr {$jog_left + $base_bus}] $track_b_high
    rect $jog_left $track_b_low [expr {$jog_left + $base_bus}] $track_b_high via2
    rect $jog_left $track_b_low [expr {$jog_left + $base_bus}] $track_a_high metal3
    rect $jog_left $track_a_low $jog_right $track_a_high metal3
    rect [expr {$jog_right - $base_bus}] $track_a_low $jog_right $track_a_high via2
    rect [expr {$jog_right - $base_bus}] $track_a_low $right_end $track_a_high metal2

    # --------------------------------------------------------------------------
    # Emitters
    # --------------------------------------------------------------------------
    # EP and EN run on two Metal3 tracks over the emitter bars, from the middle
    # of the first gap of the row to the middle of the last, and the tracks
    # swap nets over the middle of every bar. There the net that owns the bar
    # joins its two pieces through the bar itself, by vias from one track on
    # one half of the bar and from the other track on the other half, while
    # the other net steps between the tracks on Metal3. Each net so covers
    # half of every bar on each track, and no emitter route leaves Metal3
    # before the via array into its own bar.
    set upper_low  [expr {$ey2 - $bar_overlap}]
    set upper_high [expr {$upper_low + $emitter_track}]
    set lower_high [expr {$ey1 + $bar_overlap}]
    set lower_low  [expr {$lower_high - $emitter_track}]
    set bar_centre [expr {($ex1 + $ex2) / 2.0}]
    set half_gap   [expr {($pitch - $ex2 + $ex1) / 2.0}]

    # Region k runs from the swap over bar k to the swap over bar k + 1, and
    # regions 0 and 4 end in the middle of the outer gaps.
    set owner  {- EP EN EN EP}
    set uppers {EN EP EN EP EN}
    set bounds [list [expr {$x(1) + $ex1 - $half_gap}]]
    foreach k {1 2 3 4} {
        lappend bounds [expr {$x($k) + $bar_centre}]
    }
    lappend bounds [expr {$x(4) + $ex2 + $half_gap}]

    # The steps over the inner bars are narrower than those over the outer
    # bars. The two widths balance the extracted capacitance of EP and EN at
    # Nx 4, where the outer bars face the dummies and the inner ones do not.
    set half_steps [list 0 [expr {$outer_step / 2.0}] [expr {$inner_step / 2.0}] \
                           [expr {$inner_step / 2.0}] [expr {$outer_step / 2.0}]]

    for {set k 0} {$k < 5} {incr k} {
        set upper_net [lindex $uppers $k]
        set lower_net [expr {$upper_net eq "EP" ? "EN" : "EP"}]
        foreach level {upper lower} net [list $upper_net $lower_net] {
            set from [lindex $bounds $k]
            set to   [lindex $bounds [expr {$k + 1}]]
            if {$k > 0} {
                set half [lindex $half_steps $k]
                set from [expr {[lindex $owner $k] eq $net ? $from + $half + $step_space : $from - $half}]
            }
            if {$k < 4} {
                set half [lindex $half_steps [expr {$k + 1}]]
                set to [expr {[lindex $owner [expr {$k + 1}]] eq $net ? $to - $half - $step_space : $to + $half}]
            }
            rect $from [set ${level}_low] $to [set ${level}_high] metal3
        }
    }

    foreach k {1 2 3 4} {
        set centre [lindex $bounds $k]
        set half   [lindex $half_steps $k]
        rect [expr {$centre - $half}] $lower_low [expr {$centre + $half}] $upper_high metal3

        set clear [expr {$half + $step_space + $via_endcap}]
        foreach region [list [expr {$k - 1}] $k] from [list [expr {$x($k) + $ex1}] [expr {$centre + $clear}]] \
                                                  to   [list [expr {$centre - $clear}] [expr {$x($k) + $ex2}]] {
            if {[lindex $uppers $region] eq [lindex $owner $k]} {
                rect $from $upper_low $to $ey2 via2
            } else {
                rect $from $ey1 $to $lower_high via2
            }
        }
    }

    # Ports in the middle of the centre region
    set middle   [expr {([lindex $bounds 2] + [lindex $bounds 3]) / 2.0}]
    set half_pin [expr {$emitter_track / 2.0}]
    set centre_upper [lindex $uppers 2]
    set centre_lower [expr {$centre_upper eq "EP" ? "EN" : "EP"}]
    pin $centre_upper metal3 [expr {$middle - $half_pin}] $upper_low [expr {$middle + $half_pin}] $upper_high
    pin $centre_lower metal3 [expr {$middle - $half_pin}] $lower_low [expr {$middle + $half_pin}] $lower_high

    # --------------------------------------------------------------------------
    # Dummies
    # --------------------------------------------------------------------------
    set inner [list $inner_x1 $inner_y1 $inner_x2 $inner_y2]
    foreach k {0 5} side {left right} {
        npn_dummy $x($k) $side $pins $inner $ring_width $base_stub
    }

    # --------------------------------------------------------------------------
    # Ring
    # --------------------------------------------------------------------------
    tie_ring $ring_name $inner $ring_width ptap VSS

    return $name
}
