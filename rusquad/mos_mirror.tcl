# ==============================================================================
# mos_mirror.tcl          thick-oxide MOS mirror, pair or array
# ==============================================================================

namespace eval rusquad {
    variable mos_rules {
        grid              0.005
        least_width       0.30
        nmos_least_length 0.45
        pmos_least_length 0.40
        inner_strip       0.38
        outer_strip       0.34
        contact           0.16
        contact_inset     0.07
        diffusion_gap     0.30
        poly_endcap       0.18
        gate_contact_gap  0.14
        gate_contact_top  0.37
        gate_inset        0.12
        strip_metal       0.22
        stub_least        0.22
        stub_step         0.35
        via               0.20
        track             0.50
        track_space       0.30
        track_gap         0.40
        row_space         0.60
        strap             0.60
        strap_space       0.40
        strap_via         0.30
        ring_gap          0.80
        ring_width        0.60
        most_extent       40.0
    }
    variable row_axis ""
}

# ------------------------------------------------------------------------------
# Parameter checks
# ------------------------------------------------------------------------------
proc rusquad::on_grid {primitive name value} {
    variable mos_rules
    set steps [expr {$value / [dict get $mos_rules grid]}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$primitive: $name $value um is off the kit's 5 nm grid"
    }
    return $value
}

proc rusquad::net_name {primitive what value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        error "$primitive: $what '$value' is not a plain identifier"
    }
    return $value
}

# Rows are separated by '/', and each row names the device of each finger
# from left to right, D for a dummy.
proc rusquad::mos_pattern {pattern nets} {
    set rows {}
    foreach text [split $pattern /] {
        set row [string trim $text]
        if {[llength $row] == 0} {
            error "mos_mirror: pattern '$pattern' has an empty row"
        }
        if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {
            error "mos_mirror: row '$row' has no dummy at both ends"
        }
        set devices 0
        foreach finger $row {
            if {$finger eq "D"} {
                continue
            }
            if {![dict exists $nets $finger]} {
                error "mos_mirror: pattern names device $finger, which has no nets"
            }
            incr devices
        }
        if {$devices == 0} {
            error "mos_mirror: row '$row' holds dummies only"
        }
        lappend rows $row
    }
    dict for {device terminals} $nets {
        if {[lsearch -exact [join $rows] $device] < 0} {
            error "mos_mirror: device $device has nets but no finger in the pattern"
        }
    }
    return $rows
}

# Each pair of devices that the layout mirrors makes their drains, gates
# and sources partners, where the two differ.
proc rusquad::mos_partners {mirror nets} {
    if {[llength $mirror] % 2} {
        error "mos_mirror: mirror '$mirror' is not a list of device pairs"
    }
    set partner [dict create]
    set seen {}
    foreach {first second} $mirror {
        foreach device [list $first $second] {
            if {![dict exists $nets $device]} {
                error "mos_mirror: mirror names device $device, which has no nets"
            }
            if {[lsearch -exact $seen $device] >= 0} {
                error "mos_mirror: mirror names device $device twice"
            }
            lappend seen $device
        }
        foreach one [dict get $nets $first] other [dict get $nets $second] {
            if {$one eq $other} {
                continue
            }
            foreach {net image} [list $one $other $other $one] {
                if {[dict exists $partner $net] && [dict get $partner $net] ne $image} {
                    error "mos_mirror: net $net would mirror onto both [dict get $partner $net] and $image"
                }
                dict set partner $net $image
            }
        }
    }
    return $partner
}

# Rectangle of the current row, turned upside down about row_axis when the
# row is drawn so
proc rusquad::row_rect {x1 y1 x2 y2 args} {
    variable row_axis
    if {$row_axis ne ""} {
        lassign [list [expr {$row_axis - $y2}] [expr {$row_axis - $y1}]] y1 y2
    }
    rect $x1 $y1 $x2 $y2 {*}$args
}

# ------------------------------------------------------------------------------
# Strip nets of one row
# ------------------------------------------------------------------------------
# Each device finger has its source on the left (orientation 0) or on the
# right (1). The orientations are chosen so that the fewest neighbouring
# fingers disagree on the net of the strip between them, where the row
# must break its diffusion, and then so that the fewest drains lie on an
# outer strip, because a drain there carries more junction and the dummy's
# capacitance. A dummy takes the net of the strip on its left, or on its
# right at the start of the row, on both its strips, so it is shorted and
# carries no current.
proc rusquad::mos_strips {row nets} {
    set fingers {}
    set index 0
    foreach finger $row {
        if {$finger ne "D"} {
            lappend fingers $index
        }
        incr index
    }

    set ends   {}
    set drain_ends {}
    foreach index $fingers {
        lassign [dict get $nets [lindex $row $index]] drain gate source
        lappend ends   [list [list $source $drain] [list $drain $source]]
        lappend drain_ends [list [list 0 1] [list 1 0]]
    }

    set cost [list [list [lindex $drain_ends 0 0 0] [lindex $drain_ends 0 1 0]]]
    set back [list [list 0 0]]
    for {set k 1} {$k < [llength $fingers]} {incr k} {
        set costs {}
        set backs {}
        foreach orientation {0 1} {
            set left [lindex $ends $k $orientation 0]
            set best ""
            foreach before {0 1} {
                set total [lindex $cost end $before]
                if {[lindex $ends [expr {$k - 1}] $before 1] ne $left} {
                    # a break outweighs any number of outer drains
                    incr total [expr {1000 + [lindex $drain_ends [expr {$k - 1}] $before 1] \
                                           + [lindex $drain_ends $k $orientation 0]}]
                }
                if {$best eq "" || $total < $best} {
                    set best $total
                    set from $before
                }
            }
            lappend costs $best
            lappend backs $from
        }
        lappend cost $costs
        lappend back $backs
    }

    set last [expr {[llength $fingers] - 1}]
    set final_0 [expr {[lindex $cost end 0] + [lindex $drain_ends $last 0 1]}]
    set final_1 [expr {[lindex $cost end 1] + [lindex $drain_ends $last 1 1]}]
    set orientation [expr {$final_1 < $final_0 ? 1 : 0}]
    set chosen [list $orientation]
    for {set k $last} {$k > 0} {incr k -1} {
        set orientation [lindex $back $k $orientation]
        set chosen [linsert $chosen 0 $orientation]
    }

    set lefts  [lrepeat [llength $row] ""]
    set rights [lrepeat [llength $row] ""]
    set k 0
    foreach index $fingers orientation $chosen {
        lset lefts  $index [lindex $ends $k $orientation 0]
        lset rights $index [lindex $ends $k $orientation 1]
        incr k
    }
    set carried [lindex $lefts [lindex $fingers 0]]
    for {set index 0} {$index < [llength $row]} {incr index} {
        if {[lindex $row $index] eq "D"} {
            lset lefts  $index $carried
            lset rights $index $carried
        } else {
            set carried [lindex $rights $index]
        }
    }
    return [list $lefts $rights]
}

# ------------------------------------------------------------------------------
# Mirror
# ------------------------------------------------------------------------------
# A PMOS ring's net may be a source that carries its own body. Dummy gates
# are tied to the ring. Straps span their own tracks, or with straps full
# every row, so that a cell above can reach any net at any height.
proc rusquad::mos_mirror {name type width length pattern nets ring {mirror {}} {straps span}} {
    variable mos_rules

    kit_check mos_mirror
    net_name mos_mirror "cell name" $name
    switch -- $type {
        nmos    { set diffusion_layer hvndiff; set contact_layer hvndc; set ring_type ptap }
        pmos    { set diffusion_layer hvpdiff; set contact_layer hvpdc; set ring_type ntap }
        default { error "mos_mirror: device type '$type' is unknown; use nmos or pmos" }
    }
    dict with mos_rules {}

    number  mos_mirror "finger width" $width
    on_grid mos_mirror "finger width" $width
    if {$width < $least_width} {
        error "mos_mirror: finger width $width um is under [format %g $least_width] um, where no contact fits in the diffusion and the kit's PCells draw broken devices"
    }
    number  mos_mirror length $length
    on_grid mos_mirror length $length
    set least_length [set ${type}_least_length]
    if {$length < $least_length} {
        error "mos_mirror: length $length um is under the least $least_length um of a thick-oxide $type"
    }

    if {[catch {dict size $nets}]} {
        error "mos_mirror: nets '$nets' is not a list of devices and their nets"
    }
    dict for {device terminals} $nets {
        if {$device eq "D"} {
            error "mos_mirror: D names the dummies and cannot be a device"
        }
        net_name mos_mirror device $device
        if {[llength $terminals] != 3} {
            error "mos_mirror: device $device has '$terminals', not drain, gate and source"
        }
        foreach terminal $terminals {
            net_name mos_mirror "net of $device" $terminal
        }
    }
    if {[llength $ring] != 2} {
        error "mos_mirror: ring '$ring' is not a type and a net"
    }
    lassign $ring ring_kind ring_net
    if {$ring_kind ne $ring_type} {
        error "mos_mirror: a $type row needs a $ring_type ring, not '$ring_kind'"
    }
    net_name mos_mirror "ring net" $ring_net
    if {$straps ni {span full}} {
        error "mos_mirror: straps '$straps' is neither span nor full"
    }
    set rows [mos_pattern $pattern $nets]
    set partner [mos_partners $mirror $nets]

    set ring_name ${name}_ring
    load $name -silent

    # --------------------------------------------------------------------------
    # Rows, bottom up
    # --------------------------------------------------------------------------
    # Every second row is drawn upside down, so that rows face each other
    # gate tracks to gate tracks and strip tracks to strip tracks, and a row
    # and its image with the mirrored devices exchanged see the same
    # neighbours.
    set pitch_track [expr {$track + $track_space}]
    set half_strip  [expr {$strip_metal / 2.0}]
    set half_via    [expr {$via / 2.0}]
    set via_low     [expr {($track - $via) / 2.0}]
    set y 0.0
    set right_end 0.0
    set tracks {}

    set row_index 0
    foreach row $rows {
        lassign [mos_strips $row $nets] lefts rights

        set strip_nets {}
        set gate_nets  {}
        for {set index 0} {$index < [llength $row]} {incr index} {
            foreach net [list [lindex $lefts $index] [lindex $rights $index]] {
                if {[lsearch -exact $strip_nets $net] < 0} {
                    lappend strip_nets $net
                }
            }
            set finger [lindex $row $index]
            set gate [expr {$finger eq "D" ? $ring_net : [lindex [dict get $nets $finger] 1]}]
            if {[lsearch -exact $gate_nets $gate] < 0} {
                lappend gate_nets $gate
            }
        }

        set track_y [dict create]
        set k 0
        foreach net $strip_nets {
            dict lappend track_y strip:$net [expr {$y + $k * $pitch_track}]
            incr k
        }
        set bottom [expr {$y + [llength $strip_nets] * $pitch_track - $track_space + $track_gap + $poly_endcap}]
        set top    [expr {$bottom + $width}]
        set gate_base [expr {$top + $gate_contact_top + $track_gap}]
        set k 0
        foreach net $gate_nets {
            dict lappend track_y gate:$net [expr {$gate_base + $k * $pitch_track}]
            incr k
        }
        set row_top [expr {$gate_base + [llength $gate_nets] * $pitch_track - $track_space}]
        variable row_axis [expr {$row_index % 2 ? $y + $row_top : ""}]

        # ----------------------------------------------------------------------
        # Diffusion, gates and strips
        # ----------------------------------------------------------------------
        set strips {}
        set x 0.0
        set start 0.0
        for {set index 0} {$index < [llength $row]} {incr index} {
            set left [lindex $lefts $index]
            if {$index == 0 || [lindex $rights [expr {$index - 1}]] ne $left} {
                if {$index > 0} {
                    lappend strips [list [expr {$x + $outer_strip - $contact_inset - $contact / 2.0}] \
                                         [lindex $rights [expr {$index - 1}]]]
                    row_rect $start $bottom [expr {$x + $outer_strip}] $top $diffusion_layer
                    set start [expr {$x + $outer_strip + $diffusion_gap}]
                }
                lappend strips [list [expr {$start + $contact_inset + $contact / 2.0}] $left]
                set x [expr {$start + $outer_strip}]
            } else {
                lappend strips [list [expr {$x + $inner_strip / 2.0}] $left]
                set x [expr {$x + $inner_strip}]
            }
            lappend gate_x $x
            lappend gate_net [expr {[lindex $row $index] eq "D" ? $ring_net : [lindex [dict get $nets [lindex $row $index]] 1]}]
            set x [expr {$x + $length}]
        }
        lappend strips [list [expr {$x + $outer_strip - $contact_inset - $contact / 2.0}] [lindex $rights end]]
        row_rect $start $bottom [expr {$x + $outer_strip}] $top $diffusion_layer
        set right_end [expr {max($right_end, $x + $outer_strip)}]

        foreach gx $gate_x net $gate_net {
            row_rect $gx [expr {$bottom - $poly_endcap}] [expr {$gx + $length}] [expr {$top + $gate_contact_top}] poly
            set cx1 [expr {$gx + $gate_inset}]
            set cx2 [expr {$gx + $length - $gate_inset}]
            row_rect $cx1 [expr {$top + $gate_contact_gap}] $cx2 [expr {$top + $gate_contact_gap + $contact}] pc
            set ty [lindex [dict get $track_y gate:$net] 0]
            row_rect $cx1 [expr {$top + $gate_contact_gap - 0.05}] $cx2 [expr {$ty + $track}] metal1
            set centre [expr {($cx1 + $cx2) / 2.0}]
            if {$cx2 - $cx1 < $stub_least} {
                row_rect [expr {$centre - $stub_least / 2.0}] [expr {$top + $stub_step}] \
                     [expr {$centre + $stub_least / 2.0}] [expr {$ty + $track}] metal1
            }
            row_rect [expr {$centre - $half_via}] [expr {$ty + $via_low}] \
                 [expr {$centre + $half_via}] [expr {$ty + $via_low + $via}] via1
            dict lappend ends gate:$net $centre
        }

        foreach strip $strips {
            lassign $strip sx net
            row_rect [expr {$sx - $contact / 2.0}] [expr {$bottom + $contact_inset}] \
                 [expr {$sx + $contact / 2.0}] [expr {$top - $contact_inset}] $contact_layer
            set ty [lindex [dict get $track_y strip:$net] 0]
            row_rect [expr {$sx - $half_strip}] $ty [expr {$sx + $half_strip}] \
                 [expr {$top - $contact_inset + 0.05}] metal1
            row_rect [expr {$sx - $half_via}] [expr {$ty + $via_low}] \
                 [expr {$sx + $half_via}] [expr {$ty + $via_low + $via}] via1
            dict lappend ends strip:$net $sx
        }

        dict for {key positions} $track_y {
            set ty [lindex $positions 0]
            if {$row_axis ne ""} {
                set ty [expr {$row_axis - $ty - $track}]
            }
            lappend tracks [list [lindex [split $key :] 1] $ty [dict get $ends $key]]
        }
        unset -nocomplain gate_x gate_net ends
        set y [expr {$row_top + $row_space}]
        incr row_index
    }
    set top_track [expr {$y - $row_space}]

    # --------------------------------------------------------------------------
    # Straps and ring
    # --------------------------------------------------------------------------
    # Every net but the ring's has a Metal3 strap right of the rows that
    # joins its tracks, and the ring's tracks run on into both sides of the
    # ring. The straps of partners stand in mirrored order, one side's nets
    # left and their images right in reverse, and the tracks of both
    # partners run to the outer one of their two straps, so that each strap
    # has its partner's neighbours and each track passes under the same
    # straps as its partner's.
    variable row_axis ""
    set found {}
    foreach entry $tracks {
        set net [lindex $entry 0]
        if {$net ne $ring_net && [lsearch -exact $found $net] < 0} {
            lappend found $net
        }
    }
    set firsts {}
    set images {}
    set selves {}
    foreach net $found {
        if {[lsearch -exact $images $net] >= 0} {
            continue
        }
        if {[dict exists $partner $net] && [lsearch -exact $found [dict get $partner $net]] >= 0} {
            lappend firsts $net
            set images [linsert $images 0 [dict get $partner $net]]
        } else {
            lappend selves $net
        }
    }
    set strap_nets [concat $firsts $selves $images]
    set inner_x1 [expr {-$ring_gap}]
    set inner_y1 [expr {-$ring_gap}]
    set strap_x0 [expr {$right_end + $strap_space}]
    set inner_x2 [expr {$strap_x0 + [llength $strap_nets] * ($strap + $strap_space) + $ring_gap - $strap_space}]
    set inner_y2 [expr {$top_track + $ring_gap}]
    foreach extent [list [expr {$inner_x2 - $inner_x1}] [expr {$inner_y2 - $inner_y1}]] {
        if {$extent > $most_extent} {
            error "mos_mirror: cell $name spans [format %.2f $extent] um inside its ring, over the $most_extent um of rule LU.b; split it into strips"
        }
    }

    set strap_low  [dict create]
    set strap_high [dict create]
    foreach entry $tracks {
        lassign $entry net ty positions
        set from [expr {[tcl::mathfunc::min {*}$positions] - $half_via - 0.15}]
        if {$net eq $ring_net} {
            set x1 [expr {$inner_x1 - $ring_width + 0.05}]
            set x2 [expr {$inner_x2 + $ring_width - 0.05}]
            rect $x1 $ty $x2 [expr {$ty + $track}] metal2
            foreach side [list $x1 [expr {$inner_x2 + 0.05}]] {
                rect [expr {$side + 0.05}] [expr {$ty + $via_low}] [expr {$side + $ring_width - 0.15}] \
                     [expr {$ty + $via_low + $via}] via1
            }
            continue
        }
        set xs [expr {$strap_x0 + [lsearch -exact $strap_nets $net] * ($strap + $strap_space)}]
        set reach [expr {$xs + $strap}]
        if {[dict exists $partner $net]} {
            set image [lsearch -exact $strap_nets [dict get $partner $net]]
            if {$image >= 0} {
                set reach [expr {max($reach, $strap_x0 + $image * ($strap + $strap_space) + $strap)}]
            }
        }
        rect $from $ty $reach [expr {$ty + $track}] metal2
        set pad [expr {($strap - $strap_via) / 2.0}]
        rect [expr {$xs + $pad}] [expr {$ty + ($track - $strap_via) / 2.0}] \
             [expr {$xs + $pad + $strap_via}] [expr {$ty + ($track + $strap_via) / 2.0}] via2
        if {![dict exists $strap_low $net] || $ty < [dict get $strap_low $net]} {
            dict set strap_low $net $ty
        }
        if {![dict exists $strap_high $net] || $ty > [dict get $strap_high $net]} {
            dict set strap_high $net $ty
        }
    }
    foreach net $strap_nets {
        set xs [expr {$strap_x0 + [lsearch -exact $strap_nets $net] * ($strap + $strap_space)}]
        set low  [dict get $strap_low $net]
        set high [expr {[dict get $strap_high $net] + $track}]
        if {$straps eq "full"} {
            lassign [list 0.0 $top_track] low high
        }
        pin $net metal3 $xs $low [expr {$xs + $strap}] $high
    }

    tie_ring $ring_name [list $inner_x1 $inner_y1 $inner_x2 $inner_y2] $ring_width $ring_type $ring_net

    return $name
}
