# ==============================================================================
# cap_bank.tcl          cap_cmim units in rows and columns
# ==============================================================================

namespace eval rusquad {
    variable cap_rules {
        least_side          1.14
        most_area           5625.0
        plate_margin        0.60
        contact_inset       0.20
        unit_gap            1.00
        channel_gap         1.00
        track               2.00
        top_track_space     2.00
        bottom_track_space  1.00
        tab                 3.00
        tab_inset           1.00
        tab_space           1.00
        top_via             1.90
        top_via_inset       0.50
        via_inset           0.10
        bus                 3.00
        bus_space           2.00
        bus_gap             2.00
    }
}

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------
# Rows are separated by '/' from the bottom up, and each names the
# capacitor of each unit from left to right. Without a pattern the one
# capacitor fills every unit.
proc rusquad::cap_pattern {rows columns pattern capacitors} {
    whole cap_bank rows $rows 1 64
    whole cap_bank columns $columns 1 64
    if {[dict size $capacitors] == 0} {
        error "cap_bank: no capacitor is given"
    }
    dict for {capacitor plates} $capacitors {
        if {[llength $plates] != 2} {
            error "cap_bank: capacitor $capacitor '$plates' is not {top bottom}"
        }
        lassign $plates top bottom
        net_name cap_bank "top of $capacitor" $top
        net_name cap_bank "bottom of $capacitor" $bottom
        if {$top eq $bottom} {
            error "cap_bank: capacitor $capacitor has both plates on $top"
        }
    }
    if {$pattern eq ""} {
        if {[dict size $capacitors] != 1} {
            error "cap_bank: [dict size $capacitors] capacitors need a pattern"
        }
        set unit [lindex [dict keys $capacitors] 0]
        return [lrepeat $rows [lrepeat $columns $unit]]
    }
    set grid {}
    foreach text [split $pattern /] {
        set row [string trim $text]
        if {[llength $row] != $columns} {
            error "cap_bank: row '$row' has [llength $row] units, not $columns"
        }
        foreach unit $row {
            if {![dict exists $capacitors $unit]} {
                error "cap_bank: pattern names capacitor $unit, which has no plates"
            }
        }
        lappend grid $row
    }
    if {[llength $grid] != $rows} {
        error "cap_bank: pattern has [llength $grid] rows, not $rows"
    }
    dict for {capacitor plates} $capacitors {
        if {[lsearch -exact [join $grid] $capacitor] < 0} {
            error "cap_bank: capacitor $capacitor has plates but no unit in the pattern"
        }
    }
    return $grid
}

# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------
# Capacitors are given as name {top bottom}, the top plate first, as the
# kit's LVS expects. Plates leave their units through tabs into the
# channels between rows, tops upwards on TopMetal2 and bottoms downwards on
# Metal5, and land on tracks of their own net, TopMetal1 for tops and
# Metal4 for bottoms, so that no plate runs over or under a unit of another
# net. Tracks end on buses, TopMetal2 right of the bank for tops and Metal5
# left of it for bottoms, which carry the pins.
proc rusquad::cap_bank {name width length rows columns capacitors {pattern ""}} {
    variable cap_rules

    kit_check cap_bank
    net_name cap_bank "cell name" $name
    dict with cap_rules {}
    number cap_bank width $width $least_side
    number cap_bank length $length $least_side
    on_grid cap_bank width $width
    on_grid cap_bank length $length
    set area [expr {$width * $length}]
    if {$area > $most_area} {
        error "cap_bank: unit of [format %.1f $area] um2 is over the $most_area um2 that rule MIM.g allows for one MIM device"
    }
    set least_width [expr {2 * ($tab_inset + $tab) + $tab_space - 2 * $plate_margin}]
    if {$width < $least_width} {
        error "cap_bank: unit width $width um leaves no room for both tabs; the least is $least_width um"
    }
    set least_length [expr {$top_via + 2 * ($top_via_inset + $contact_inset)}]
    if {$length < $least_length} {
        error "cap_bank: unit length $length um leaves no room for the top plate's via; the least is $least_length um"
    }
    set grid [cap_pattern $rows $columns $pattern $capacitors]

    set top_nets {}
    set bottom_nets {}
    dict for {capacitor plates} $capacitors {
        lassign $plates top bottom
        if {$top ni $top_nets} { lappend top_nets $top }
        if {$bottom ni $bottom_nets} { lappend bottom_nets $bottom }
    }
    foreach net $top_nets {
        if {$net in $bottom_nets} {
            error "cap_bank: net $net is a top plate and a bottom plate"
        }
    }

    # Nets of each row, in the order of the capacitors
    set row_tops {}
    set row_bottoms {}
    foreach row $grid {
        set tops {}
        set bottoms {}
        dict for {capacitor plates} $capacitors {
            if {$capacitor in $row} {
                lassign $plates top bottom
                if {$top ni $tops} { lappend tops $top }
                if {$bottom ni $bottoms} { lappend bottoms $bottom }
            }
        }
        lappend row_tops $tops
        lappend row_bottoms $bottoms
    }

    # --------------------------------------------------------------------------
    # Rows and channels, bottom up
    # --------------------------------------------------------------------------
    # Channel k lies below row k and holds the top tracks of row k - 1 and,
    # above them, the bottom tracks of row k.
    set plate_height [expr {$length + 2 * $plate_margin}]
    set pitch_x      [expr {$width + 2 * $plate_margin + $unit_gap}]
    set y 0.0
    set row_base {}
    set track_y [dict create]
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$y + $channel_gap}]
        if {$k > 0} {
            foreach net [lindex $row_tops [expr {$k - 1}]] {
                dict set track_y top:[expr {$k - 1}]:$net $y
                set y [expr {$y + $track + $top_track_space}]
            }
        }
        if {$k < $rows} {
            foreach net [lindex $row_bottoms $k] {
                dict set track_y bottom:$k:$net $y
                set y [expr {$y + $track + $bottom_track_space}]
            }
            lappend row_base $y
            set y [expr {$y + $plate_height}]
        }
    }
    set bank_top $y

    load $name -silent

    # --------------------------------------------------------------------------
    # Units and tabs
    # --------------------------------------------------------------------------
    set spans [dict create]
    set row_index 0
    foreach row $grid base $row_base {
        set column 0
        foreach unit $row {
            lassign [dict get $capacitors $unit] top bottom
            set px1 [expr {$column * $pitch_x}]
            set px2 [expr {$px1 + $width + 2 * $plate_margin}]
            set x1  [expr {$px1 + $plate_margin}]
            set y1  [expr {$base + $plate_margin}]
            set x2  [expr {$x1 + $width}]
            set y2  [expr {$y1 + $length}]
            rect $px1 $base $px2 [expr {$base + $plate_height}] metal5
            rect $x1 $y1 $x2 $y2 mimcap
            rect [expr {$x1 + $contact_inset}] [expr {$y1 + $contact_inset}] \
                 [expr {$x2 - $contact_inset}] [expr {$y2 - $contact_inset}] mimcc

            # Bottom tab down to its Metal4 track
            set ty [dict get $track_y bottom:$row_index:$bottom]
            set tx1 [expr {$px1 + $tab_inset}]
            set tx2 [expr {$tx1 + $tab}]
            rect $tx1 $ty $tx2 $base metal5
            rect [expr {$tx1 + $via_inset}] [expr {$ty + $via_inset}] \
                 [expr {$tx2 - $via_inset}] [expr {$ty + $track - $via_inset}] via4
            dict lappend spans bottom:$row_index:$bottom $tx1 $tx2

            # Top tab up to its TopMetal1 track
            set ty [dict get $track_y top:$row_index:$top]
            set tx2 [expr {$px2 - $tab_inset}]
            set tx1 [expr {$tx2 - $tab}]
            set plate_top [expr {$y2 - $contact_inset}]
            set margin [expr {($tab - $top_via) / 2.0}]
            rect $tx1 [expr {$plate_top - $top_via - 2 * $top_via_inset}] $tx2 [expr {$ty + $track}] metal7
            rect [expr {$tx1 + $margin}] [expr {$plate_top - $top_via - $top_via_inset}] \
                 [expr {$tx2 - $margin}] [expr {$plate_top - $top_via_inset}] via6
            rect [expr {$tx1 + $margin}] [expr {$ty + ($track - $top_via) / 2.0}] \
                 [expr {$tx2 - $margin}] [expr {$ty + ($track + $top_via) / 2.0}] via6
            dict lappend spans top:$row_index:$top $tx1 $tx2
            incr column
        }
        incr row_index
    }

    # --------------------------------------------------------------------------
    # Tracks and buses
    # --------------------------------------------------------------------------
    set right_edge   [expr {$columns * $pitch_x - $unit_gap}]
    set top_bus_x0   [expr {$right_edge + $bus_gap}]
    set bottom_bus_x0 [expr {-$bus_gap - [llength $bottom_nets] * ($bus + $bus_space) + $bus_space}]
    set reach [dict create]

    dict for {key ty} $track_y {
        lassign [split $key :] kind row_index net
        set xs [dict get $spans $key]
        set margin [expr {($bus - $top_via) / 2.0}]
        if {$kind eq "top"} {
            set xb [expr {$top_bus_x0 + [lsearch -exact $top_nets $net] * ($bus + $bus_space)}]
            rect [tcl::mathfunc::min {*}$xs] $ty [expr {$xb + $bus}] [expr {$ty + $track}] metal6
            rect [expr {$xb + $margin}] [expr {$ty + ($track - $top_via) / 2.0}] \
                 [expr {$xb + $margin + $top_via}] [expr {$ty + ($track + $top_via) / 2.0}] via6
        } else {
            set xb [expr {$bottom_bus_x0 + [lsearch -exact $bottom_nets $net] * ($bus + $bus_space)}]
            rect $xb $ty [tcl::mathfunc::max {*}$xs] [expr {$ty + $track}] metal4
            rect [expr {$xb + $via_inset}] [expr {$ty + $via_inset}] \
                 [expr {$xb + $bus - $via_inset}] [expr {$ty + $track - $via_inset}] via4
        }
        dict lappend reach $kind:$net $ty
    }

    foreach kind {top bottom} nets [list $top_nets $bottom_nets] x0 [list $top_bus_x0 $bottom_bus_x0] \
            layer {metal7 metal5} {
        foreach net $nets {
            set xb [expr {$x0 + [lsearch -exact $nets $net] * ($bus + $bus_space)}]
            set ys [dict get $reach $kind:$net]
            pin $net $layer $xb [tcl::mathfunc::min {*}$ys] [expr {$xb + $bus}] \
                [expr {[tcl::mathfunc::max {*}$ys] + $track}]
        }
    }
    return $name
}
