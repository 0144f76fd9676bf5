# ==============================================================================
# resistor_array.tcl          poly resistor segments in a row
# ==============================================================================

namespace eval rusquad {
    variable resistor_rules {
        least_width       0.50
        least_length      0.50
        contact           0.16
        contact_inset     0.07
        metal_endcap      0.05
        segment_space     0.48
        implant_margin    0.18
        via_inset         0.06
        via_margin        0.15
        least_track       0.50
        track_space       0.30
        track_gap         0.40
        strap             0.60
        strap_space       0.40
        strap_via         0.30
        ring_gap          1.00
        ring_width        0.60
    }

    # Body type in Magic and the distance from the body's end to the centre
    # of the end contact, which rules Rppd.c and Rhi.d hold at 0.20 um of
    # salicide block and Rsil.b at 0.12 um of RES
    variable resistor_types {
        rppd  {body pres end_contact 0.28}
        rhigh {body xres end_contact 0.28}
        rsil  {body nres end_contact 0.20}
    }
}

# ------------------------------------------------------------------------------
# Pattern and segment ends
# ------------------------------------------------------------------------------
proc rusquad::resistor_pattern {pattern resistors ring} {
    if {[llength $pattern] == 0} {
        error "resistor_array: pattern is empty"
    }
    if {[lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "resistor_array: pattern '$pattern' has no dummy at both ends"
    }
    foreach segment $pattern {
        if {$segment ne "D" && ![dict exists $resistors $segment]} {
            error "resistor_array: pattern names resistor $segment, which has no nets"
        }
    }
    dict for {resistor spec} $resistors {
        if {$resistor eq "D"} {
            error "resistor_array: D names the dummies and cannot be a resistor"
        }
        if {[llength $spec] != 3} {
            error "resistor_array: resistor $resistor '$spec' is not {series|parallel end end}"
        }
        lassign $spec connection first last
        if {$connection ni {series parallel}} {
            error "resistor_array: resistor $resistor is '$connection', not series or parallel"
        }
        net_name resistor_array "end of $resistor" $first
        net_name resistor_array "end of $resistor" $last
        if {$first eq $last} {
            error "resistor_array: resistor $resistor has both ends on $first"
        }
        if {$ring in [list $first $last]} {
            error "resistor_array: resistor $resistor has an end on the ring net $ring"
        }
        if {[lsearch -exact $pattern $resistor] < 0} {
            error "resistor_array: resistor $resistor has nets but no segment in the pattern"
        }
    }
    return $pattern
}

# Each segment's bottom and top net. The segments of a series resistor run
# up and down in pattern order, so each link joins two tops or two bottoms.
# Links take names that no label can carry, and dummies sit on the ring.
proc rusquad::resistor_ends {pattern resistors ring} {
    set ends [lrepeat [llength $pattern] [list $ring $ring]]
    dict for {resistor spec} $resistors {
        lassign $spec connection first last
        set indices [lsearch -all -exact $pattern $resistor]
        if {$connection eq "parallel"} {
            foreach index $indices {
                lset ends $index [list $first $last]
            }
            continue
        }
        set node $first
        set count [llength $indices]
        for {set k 0} {$k < $count} {incr k} {
            set next [expr {$k == $count - 1 ? $last : "$resistor:link$k"}]
            if {$k % 2 == 0} {
                lset ends [lindex $indices $k] [list $node $next]
            } else {
                lset ends [lindex $indices $k] [list $next $node]
            }
            set node $next
        }
    }
    return $ends
}

# Spans that do not overlap share a track, first come first placed from the
# left.
proc rusquad::pack_tracks {spans space} {
    set items {}
    dict for {net span} $spans {
        lappend items [list $net {*}$span]
    }
    set items [lsort -real -index 1 [lsort -dictionary -index 0 $items]]
    set tracks {}
    set reach {}
    foreach item $items {
        lassign $item net x1 x2
        set placed 0
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {[lindex $reach $k] + $space <= $x1} {
                lset tracks $k [concat [lindex $tracks $k] [list $net]]
                lset reach $k $x2
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $net]
            lappend reach $x2
        }
    }
    return $tracks
}

# ------------------------------------------------------------------------------
# Implant marker
# ------------------------------------------------------------------------------
# Magic writes no nSD (7/0) for rhigh, and no mask hint reaches that layer,
# so the marker is written here as a GDS cell of its own and read back
# read-only, which Magic copies into its output unchanged.
proc rusquad::gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc rusquad::gds_marker {name layer datatype rects} {
    variable build_dir

    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set stamp [binary format S12 [lrepeat 12 0]]
    set out [gds_record 0x00 0x02 [binary format S 600]]
    append out [gds_record 0x01 0x02 $stamp] [gds_record 0x02 0x06 $text]
    append out [gds_record 0x03 0x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    append out [gds_record 0x05 0x02 $stamp] [gds_record 0x06 0x06 $text]
    foreach rect $rects {
        lassign [lmap value $rect {expr {round($value * 1000)}}] x1 y1 x2 y2
        append out [gds_record 0x08 0x00] \
                   [gds_record 0x0D 0x02 [binary format S $layer]] \
                   [gds_record 0x0E 0x02 [binary format S $datatype]] \
                   [gds_record 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]] \
                   [gds_record 0x11 0x00]
    }
    append out [gds_record 0x07 0x00] [gds_record 0x04 0x00]

    set folder [file join $build_dir gds markers]
    file mkdir $folder
    set file [file join $folder $name.gds]
    set handle [open $file wb]
    puts -nonewline $handle $out
    close $handle

    gds readonly true
    gds rescale false
    gds read $file
    return $name
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Every segment has the same width and length, so that etch and contact
# resistance match and a resistor's value is set by its count of segments.
# Resistors are given as name {series|parallel end end}, and the ring is a
# ptap ring that also ties the dummies and the resistors' bodies.
proc rusquad::resistor_array {name type width length pattern resistors ring {track 0.50}} {
    variable resistor_rules
    variable resistor_types

    kit_check resistor_array
    net_name resistor_array "cell name" $name
    if {![dict exists $resistor_types $type]} {
        error "resistor_array: type '$type' is unknown; use [join [dict keys $resistor_types] {, }]"
    }
    dict with resistor_rules {}
    number resistor_array width $width
    if {$width < $least_width} {
        error "resistor_array: segment width $width um is under the kit's least $least_width um for $type"
    }
    number resistor_array length $length
    if {$length < $least_length} {
        error "resistor_array: segment length $length um is under the kit's least $least_length um for $type"
    }
    on_grid resistor_array width $width
    on_grid resistor_array length $length
    number resistor_array "track width" $track $least_track
    on_grid resistor_array "track width" $track
    net_name resistor_array "ring net" $ring
    resistor_pattern $pattern $resistors $ring
    set ends [resistor_ends $pattern $resistors $ring]

    set body        [dict get $resistor_types $type body]
    set end_contact [dict get $resistor_types $type end_contact]
    set end_length  [expr {$end_contact + $contact / 2.0 + $contact_inset}]
    set pitch       [expr {$width + $segment_space}]
    set right_poly  [expr {([llength $pattern] - 1) * $pitch + $width}]

    # --------------------------------------------------------------------------
    # Implant blocks
    # --------------------------------------------------------------------------
    # One EXTBlock over all poly, through Magic's mask hint, and for rhigh
    # an nSD identical to the pSD that Magic grows and merges over the row,
    # as rule Rhi.b asks. The marker is read before the cell is loaded,
    # because a GDS read leaves Magic on the cell it read.
    set implant [list [expr {-$implant_margin}] [expr {-$end_length - $implant_margin}] \
                      [expr {$right_poly + $implant_margin}] [expr {$length + $end_length + $implant_margin}]]
    if {$type eq "rhigh"} {
        set marker [gds_marker ${name}_nsd 7 0 [list $implant]]
    }

    load $name -silent
    set units_before [units]
    units microns
    property MASKHINTS_EXTBLOCK $implant
    units {*}$units_before
    if {$type eq "rhigh"} {
        place $marker nsd 0 0
    }

    # --------------------------------------------------------------------------
    # Segments
    # --------------------------------------------------------------------------
    set index 0
    foreach segment $pattern {
        set x1 [expr {$index * $pitch}]
        set x2 [expr {$x1 + $width}]
        rect $x1 0 $x2 $length $body
        rect $x1 [expr {-$end_length}] $x2 0 poly
        rect $x1 $length $x2 [expr {$length + $end_length}] poly
        foreach centre [list [expr {-$end_contact}] [expr {$length + $end_contact}]] {
            rect [expr {$x1 + $contact_inset}] [expr {$centre - $contact / 2.0}] \
                 [expr {$x2 - $contact_inset}] [expr {$centre + $contact / 2.0}] pc
        }
        incr index
    }

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------
    # Side 0 lies below the row and side 1 above it. The ring's track runs
    # outermost on each side, into the ring.
    set first_track [expr {$end_length + $track_gap}]
    set side_spans  {}
    set side_tracks {}
    foreach side {0 1} {
        set spans [dict create]
        set index 0
        foreach pair $ends {
            set net [lindex $pair $side]
            if {$net ne $ring} {
                set x1 [expr {$index * $pitch}]
                set x2 [expr {$x1 + $width}]
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] a b
                    set x1 [expr {min($a, $x1)}]
                    set x2 [expr {max($b, $x2)}]
                }
                dict set spans $net [list $x1 $x2]
            }
            incr index
        }
        lappend side_spans $spans
        set tracks [pack_tracks $spans $segment_space]
        lappend tracks [list $ring]
        set placed {}
        set k 0
        foreach nets $tracks {
            set offset [expr {$first_track + $k * ($track + $track_space)}]
            set ty [expr {$side ? $length + $offset : -$offset - $track}]
            foreach net $nets {
                dict set placed $net $ty
            }
            incr k
        }
        lappend side_tracks $placed
    }

    # Stubs and vias from each segment end to its track
    set index 0
    foreach pair $ends {
        set x1 [expr {$index * $pitch}]
        set x2 [expr {$x1 + $width}]
        foreach side {0 1} {
            set ty [dict get [lindex $side_tracks $side] [lindex $pair $side]]
            if {$side} {
                set pad [expr {$length + $end_contact - $contact / 2.0 - $metal_endcap}]
                rect $x1 $pad $x2 [expr {$ty + $track}] metal1
            } else {
                set pad [expr {-$end_contact + $contact / 2.0 + $metal_endcap}]
                rect $x1 $ty $x2 $pad metal1
            }
            rect [expr {$x1 + $via_inset}] [expr {$ty + $via_margin}] \
                 [expr {$x2 - $via_inset}] [expr {$ty + $track - $via_margin}] via1
        }
        incr index
    }

    # --------------------------------------------------------------------------
    # Straps, ring and pins
    # --------------------------------------------------------------------------
    # A resistor end that has tracks on both sides is joined by a Metal3
    # strap right of the row.
    set outside {}
    dict for {resistor spec} $resistors {
        foreach net [lrange $spec 1 2] {
            if {$net ni $outside} {
                lappend outside $net
            }
        }
    }
    set strapped {}
    foreach net $outside {
        if {[dict exists [lindex $side_tracks 0] $net] && [dict exists [lindex $side_tracks 1] $net]} {
            lappend strapped $net
        }
    }
    set strap_x0 [expr {$right_poly + $strap_space}]
    set right_end [expr {$right_poly + [llength $strapped] * ($strap + $strap_space)}]

    set lowest  [expr {[tcl::mathfunc::min {*}[dict values [lindex $side_tracks 0]]]}]
    set highest [expr {[tcl::mathfunc::max {*}[dict values [lindex $side_tracks 1]]] + $track}]
    set inner [list [expr {-$ring_gap}] [expr {$lowest - $ring_gap}] \
                    [expr {$right_end + $ring_gap}] [expr {$highest + $ring_gap}]]
    lassign $inner inner_x1 inner_y1 inner_x2 inner_y2

    set array_tracks [dict create]
    foreach side {0 1} {
        dict for {net ty} [lindex $side_tracks $side] {
            if {$net eq $ring} {
                set x1 [expr {$inner_x1 - $ring_width + 0.05}]
                set x2 [expr {$inner_x2 + $ring_width - 0.05}]
                rect $x1 $ty $x2 [expr {$ty + $track}] metal2
                foreach edge [list $x1 [expr {$inner_x2 + 0.05}]] {
                    rect [expr {$edge + 0.05}] [expr {$ty + $via_margin}] \
                         [expr {$edge + $ring_width - 0.15}] [expr {$ty + $track - $via_margin}] via1
                }
                continue
            }
            lassign [dict get [lindex $side_spans $side] $net] x1 x2
            set position [lsearch -exact $strapped $net]
            if {$position >= 0} {
                set xs [expr {$strap_x0 + $position * ($strap + $strap_space)}]
                set x2 [expr {$xs + $strap}]
                set margin [expr {($strap - $strap_via) / 2.0}]
                rect [expr {$xs + $margin}] [expr {$ty + ($track - $strap_via) / 2.0}] \
                     [expr {$xs + $margin + $strap_via}] [expr {$ty + ($track + $strap_via) / 2.0}] via2
            }
            rect $x1 $ty $x2 [expr {$ty + $track}] metal2
            dict lappend array_tracks $net [list metal2 $x1 $ty $x2 [expr {$ty + $track}]]
        }
    }

    foreach net $outside {
        set position [lsearch -exact $strapped $net]
        if {$position >= 0} {
            set xs [expr {$strap_x0 + $position * ($strap + $strap_space)}]
            set low  [dict get [lindex $side_tracks 0] $net]
            set high [expr {[dict get [lindex $side_tracks 1] $net] + $track}]
            pin $net metal3 $xs $low [expr {$xs + $strap}] $high
            continue
        }
        foreach side {0 1} {
            if {[dict exists [lindex $side_tracks $side] $net]} {
                set ty [dict get [lindex $side_tracks $side] $net]
                set x1 [lindex [dict get [lindex $side_spans $side] $net] 0]
                pin $net metal2 $x1 $ty [expr {$x1 + $width}] [expr {$ty + $track}]
                break
            }
        }
    }

    tie_ring ${name}_ring $inner $ring_width ptap $ring
    dict set [namespace current]::tracks $name $array_tracks
    return $name
}
