# ==============================================================================
# primitives.tcl          parameter checks of the layout primitives
# ==============================================================================

source [file join [file dirname [info script]] .. rusquad rusquad.tcl]
random seed 1

set passed 0
set failed 0

# ------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------
proc refuses {name pattern script} {
    global passed failed
    if {[catch {uplevel #0 $script} message]} {
        if {[string match $pattern $message]} {
            puts "pass  $name"
            incr passed
        } else {
            puts "FAIL  $name: wrong message: $message"
            incr failed
        }
    } else {
        puts "FAIL  $name: accepted, returned '$message'"
        incr failed
    }
}

proc accepts {name expected script} {
    global passed failed
    if {[catch {uplevel #0 $script} message]} {
        puts "FAIL  $name: refused: $message"
        incr failed
    } elseif {$expected ne "" && $message ne $expected} {
        puts "FAIL  $name: returned '$message', not '$expected'"
        incr failed
    } else {
        puts "pass  $name"
        incr passed
    }
}

load primitive_tests -silent

# ------------------------------------------------------------------------------
# npn_device
# ------------------------------------------------------------------------------
accepts npn_device_default      npn13g2_nx4 {rusquad::npn_device 4}
accepts npn_device_pcell_le     npn13g2_nx4 {rusquad::npn_device 4 0.9 0.07}
refuses npn_device_longer_le    "*le 1.2 um refused*"        {rusquad::npn_device 4 1.2}
refuses npn_device_shorter_le   "*le 0.89 um refused*"       {rusquad::npn_device 4 0.89}
refuses npn_device_wider_we     "*we 0.12 um refused*"       {rusquad::npn_device 4 0.9 0.12}
refuses npn_device_word_nx      "*Nx 'four' is not a whole*" {rusquad::npn_device four}
refuses npn_device_fraction_nx  "*Nx '2.5' is not a whole*"  {rusquad::npn_device 2.5}
refuses npn_device_nx_below     "*Nx 0 lies outside 1 to 10" {rusquad::npn_device 0}
refuses npn_device_nx_above     "*Nx 11 lies outside 1 to 10" {rusquad::npn_device 11}
refuses npn_device_word_le      "*le 'long' is not a number" {rusquad::npn_device 4 long}
refuses npn_device_unbuilt_gds  "*npn13g2_nx10.gds is missing*" {rusquad::npn_device 10}

# ------------------------------------------------------------------------------
# npn_pins
# ------------------------------------------------------------------------------
set scratch [file normalize [file join $rusquad::build_dir tests pins]]
file mkdir [file join $scratch gds]
set built_dir $rusquad::build_dir

proc pins_case {name pattern text} {
    global scratch built_dir
    set handle [open [file join $scratch gds npn13g2_nx3.pins] w]
    puts -nonewline $handle $text
    close $handle
    set rusquad::build_dir $scratch
    refuses $name $pattern {rusquad::npn_pins 3}
    set rusquad::build_dir $built_dir
}

pins_case npn_pins_no_emitter  "*has no E"  "C {0 1 2 2}\nB {0 -2 2 -1}\noutline {-1 -3 3 3}\n"
pins_case npn_pins_garbled_box "*not a number"  "C {0 1 x 2}\nB {0 -2 2 -1}\nE {0 0 2 1}\noutline {-1 -3 3 3}\n"
pins_case npn_pins_short_box   "*not four numbers*" "C {0 1 2}\nB {0 -2 2 -1}\nE {0 0 2 1}\noutline {-1 -3 3 3}\n"
pins_case npn_pins_empty       "*has no C"  ""
set rusquad::build_dir $scratch
refuses npn_pins_missing_file "*npn13g2_nx5.pins is missing*" {rusquad::npn_pins 5}
set rusquad::build_dir $built_dir

# ------------------------------------------------------------------------------
# guard_ring
# ------------------------------------------------------------------------------
accepts guard_ring_least_width  ring_a {rusquad::guard_ring ring_a {0 0 5 5} 0.46 ptap}
accepts guard_ring_well_type    ring_b {rusquad::guard_ring ring_b {0 0 5 5} 0.60 ntap}
refuses guard_ring_width_below  "*width 0.45 is below the least allowed 0.46" \
        {rusquad::guard_ring ring_c {0 0 5 5} 0.45 ptap}
refuses guard_ring_negative     "*width -0.6 is below*" {rusquad::guard_ring ring_d {0 0 5 5} -0.6 ptap}
refuses guard_ring_word_width   "*width 'wide' is not a number" {rusquad::guard_ring ring_e {0 0 5 5} wide ptap}
refuses guard_ring_unknown_type "*type 'pwell' is unknown*" {rusquad::guard_ring ring_f {0 0 5 5} 0.6 pwell}
refuses guard_ring_three_box    "*not four numbers*" {rusquad::guard_ring ring_g {0 0 5} 0.6 ptap}
refuses guard_ring_word_box     "*box coordinate 'x' is not a number" {rusquad::guard_ring ring_h {0 0 x 5} 0.6 ptap}
refuses guard_ring_inverted_box "*empty or inverted" {rusquad::guard_ring ring_i {5 5 0 0} 0.6 ptap}
refuses guard_ring_bad_name     "*cell name 'a b' is not a plain identifier" {rusquad::guard_ring "a b" {0 0 5 5} 0.6 ptap}

# ------------------------------------------------------------------------------
# npn_quad
# ------------------------------------------------------------------------------
refuses npn_quad_word_nx       "*Nx 'x' is not a whole*" {rusquad::npn_quad quad_a x}
refuses npn_quad_nx_below      "*Nx 1 lies outside 2 to 10" {rusquad::npn_quad quad_f 1}
refuses npn_quad_nx_above      "*Nx 11 lies outside*"    {rusquad::npn_quad quad_b 11}
refuses npn_quad_negative_gap  "*gap -1 is below the least allowed 0" {rusquad::npn_quad quad_c 4 -1}
refuses npn_quad_word_gap      "*gap 'wide' is not a number" {rusquad::npn_quad quad_d 4 wide}
refuses npn_quad_unbuilt_gds   "*npn13g2_nx10.gds is missing*" {rusquad::npn_quad quad_e 10}

# ------------------------------------------------------------------------------
# mos_mirror strips
# ------------------------------------------------------------------------------
# Two fingers of one device share their drain and put the source outside.
# Three put one drain outside, on the right. Two devices on one source meet
# on it, and devices on sources of their own break the diffusion between
# them with sources on both sides of the break, in either order.
set common    {A {DA GA S} B {DB GB S}}
set separate  {A {EP XP SP} B {EN XN SN}}
accepts mos_strips_shared_drain {{S S X S} {S X S S}} \
        {rusquad::mos_strips {D A A D} {A {X G S}}}
accepts mos_strips_odd_fingers  {{S S D S D} {S D S D D}} \
        {rusquad::mos_strips {D A A A D} {A {D G S}}}
accepts mos_strips_common_abba  {{DA DA S DB S DA} {DA S DB S DA DA}} \
        {rusquad::mos_strips {D A B B A D} $common}
accepts mos_strips_break_ab     {{SP SP EP SN EN SN} {SP EP SP EN SN SN}} \
        {rusquad::mos_strips {D A A B B D} $separate}
accepts mos_strips_break_ba     {{SN SN EN SP EP SP} {SN EN SN EP SP SP}} \
        {rusquad::mos_strips {D B B A A D} $separate}

# ------------------------------------------------------------------------------
# mos_mirror partners
# ------------------------------------------------------------------------------
set four {A {X G1 S} B {Y G2 S} C {X G3 S} E {Z G4 S}}
accepts mos_partners_separate {EP EN EN EP XP XN XN XP SP SN SN SP} \
        {rusquad::mos_partners {A B} $separate}
accepts mos_partners_common   {DA DB DB DA GA GB GB GA} {rusquad::mos_partners {A B} $common}
accepts mos_partners_none     {} {rusquad::mos_partners {} $common}
refuses mos_partners_odd      "*mirror 'A' is not a list of device pairs" \
        {rusquad::mos_partners {A} $common}
refuses mos_partners_unknown  "*mirror names device C, which has no nets" \
        {rusquad::mos_partners {A C} $common}
refuses mos_partners_twice    "*mirror names device A twice" {rusquad::mos_partners {A B A B} $common}
refuses mos_partners_conflict "*net X would mirror onto both Y and Z" \
        {rusquad::mos_partners {A B C E} $four}

# ------------------------------------------------------------------------------
# mos_mirror
# ------------------------------------------------------------------------------
set mirror_nets {A {IN IN VSS} B {OUT IN VSS}}
accepts mos_mirror_pmos_on_source mirror_a \
        {rusquad::mos_mirror mirror_a pmos 2 0.4 {D A B D} {A {DA GA S} B {DB GB S}} {ntap S}}
accepts mos_mirror_two_rows       mirror_b \
        {rusquad::mos_mirror mirror_b nmos 2 1 {D A B D / D B A D} $separate {ptap VSS} {A B}}
accepts mos_mirror_width_least    mirror_c \
        {rusquad::mos_mirror mirror_c nmos 0.3 0.45 {D A B D} $mirror_nets {ptap VSS}}
accepts mos_mirror_just_inside    mirror_d \
        {rusquad::mos_mirror mirror_d nmos 1 8.39 {D A A D} {A {X G S}} {ptap VSS}}
refuses mos_mirror_just_over      "*spans 40.02 um inside its ring, over the 40.0 um*" \
        {rusquad::mos_mirror mirror_e nmos 1 8.4 {D A A D} {A {X G S}} {ptap VSS}}
refuses mos_mirror_tall           "*spans 44.65 um inside its ring*" \
        {rusquad::mos_mirror mirror_f nmos 10 0.45 {D A A D / D A A D / D A A D} {A {X G S}} {ptap VSS}}
refuses mos_mirror_unknown_type   "*device type 'nfet' is unknown*" \
        {rusquad::mos_mirror mirror_g nfet 2 1 {D A B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_no_nets        "*pattern names device C, which has no nets" \
        {rusquad::mos_mirror mirror_h nmos 2 1 {D A C B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_no_end_dummy   "*row 'A B B A' has no dummy at both ends" \
        {rusquad::mos_mirror mirror_i nmos 2 1 {A B B A} $mirror_nets {ptap VSS}}
refuses mos_mirror_one_end_dummy  "*row 'D A B B A' has no dummy at both ends" \
        {rusquad::mos_mirror mirror_j nmos 2 1 {D A B B A} $mirror_nets {ptap VSS}}
refuses mos_mirror_second_row     "*row 'D B A' has no dummy at both ends" \
        {rusquad::mos_mirror mirror_k nmos 2 1 {D A B D / D B A} $mirror_nets {ptap VSS}}
refuses mos_mirror_broken_width   "*finger width 0.295 um is under 0.3 um*" \
        {rusquad::mos_mirror mirror_l nmos 0.295 1 {D A B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_off_grid       "*finger width 2.003 um is off the kit's 5 nm grid" \
        {rusquad::mos_mirror mirror_m nmos 2.003 1 {D A B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_word_width     "*finger width 'wide' is not a number" \
        {rusquad::mos_mirror mirror_n nmos wide 1 {D A B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_short_nmos     "*length 0.4 um is under the least 0.45 um of a thick-oxide nmos" \
        {rusquad::mos_mirror mirror_o nmos 2 0.4 {D A B D} $mirror_nets {ptap VSS}}
refuses mos_mirror_short_pmos     "*length 0.35 um is under the least 0.40 um of a thick-oxide pmos" \
        {rusquad::mos_mirror mirror_p pmos 2 0.35 {D A B D} $mirror_nets {ntap VDD}}
refuses mos_mirror_nmos_in_ntap   "*a nmos row needs a ptap ring, not 'ntap'" \
        {rusquad::mos_mirror mirror_q nmos 2 1 {D A B D} $mirror_nets {ntap VDD}}
refuses mos_mirror_ring_no_net    "*ring 'ptap' is not a type and a net" \
        {rusquad::mos_mirror mirror_r nmos 2 1 {D A B D} $mirror_nets ptap}
refuses mos_mirror_two_terminals  "*device A has 'IN VSS', not drain, gate and source" \
        {rusquad::mos_mirror mirror_s nmos 2 1 {D A D} {A {IN VSS}} {ptap VSS}}
refuses mos_mirror_unused_device  "*device B has nets but no finger in the pattern" \
        {rusquad::mos_mirror mirror_t nmos 2 1 {D A D} $mirror_nets {ptap VSS}}
refuses mos_mirror_dummies_only   "*row 'D D' holds dummies only" \
        {rusquad::mos_mirror mirror_u nmos 2 1 {D A B D / D D} $mirror_nets {ptap VSS}}
refuses mos_mirror_empty_row      "*has an empty row" \
        {rusquad::mos_mirror mirror_v nmos 2 1 {D A B D / } $mirror_nets {ptap VSS}}
refuses mos_mirror_bad_net        "*net of A 'a-b' is not a plain identifier" \
        {rusquad::mos_mirror mirror_w nmos 2 1 {D A D} {A {a-b G S}} {ptap VSS}}
refuses mos_mirror_dummy_device   "*D names the dummies and cannot be a device" \
        {rusquad::mos_mirror mirror_x nmos 2 1 {D A D} {A {X G S} D {X G S}} {ptap VSS}}
refuses mos_mirror_straps_word     "*straps 'long' is neither span nor full" \
        {rusquad::mos_mirror mirror_y nmos 2 1 {D A B D} $mirror_nets {ptap VSS} {} long}

# With full straps every strap spans all rows from the lowest track up, and
# with the default the gate's strap spans its own track only.
proc strap_spans {cell} {
    set spans {}
    dict for {net boxes} [dict get $rusquad::pins $cell] {
        lassign [lindex $boxes 0] layer x1 y1 x2 y2
        if {$layer eq "metal3"} {
            lappend spans [list [format %.2f $y1] [format %.2f $y2]]
        }
    }
    return [lsort -unique $spans]
}
rusquad::mos_mirror mirror_z  nmos 2 1 {D A B D / D B A D} $separate {ptap VSS} {A B} full
rusquad::mos_mirror mirror_aa nmos 2 1 {D A B D / D B A D} $separate {ptap VSS} {A B}
accepts mos_mirror_full_straps    1 {llength [strap_spans mirror_z]}
accepts mos_mirror_full_from_zero 0.00 {lindex [strap_spans mirror_z] 0 0}
accepts mos_mirror_span_straps    1 {expr {[llength [strap_spans mirror_aa]] > 1}}

# ------------------------------------------------------------------------------
# Placement records
# ------------------------------------------------------------------------------
# A box placed in each orientation, with unequal coordinates on both axes
set shapes {N {{metal1 1 2 3 5}}}
accepts placed_boxes_plain   {N {{metal1 11 22 13 25}}} {rusquad::placed_boxes $shapes 10 20 0}
accepts placed_boxes_h       {N {{metal1 7 22 9 25}}}   {rusquad::placed_boxes $shapes 10 20 h}
accepts placed_boxes_v       {N {{metal1 11 15 13 18}}} {rusquad::placed_boxes $shapes 10 20 v}
accepts placed_boxes_180     {N {{metal1 7 15 9 18}}}   {rusquad::placed_boxes $shapes 10 20 180}
refuses place_orientation    "*orientation '90' is not 0, h, v or 180" \
        {rusquad::place mirror_z twisted 0 0 90}
refuses placed_pins_unknown  "*cell nocell has no pins drawn in this run" \
        {rusquad::placed_pins nocell 0 0}
refuses placed_tracks_mirror "*cell mirror_z is no resistor array drawn in this run" \
        {rusquad::placed_tracks mirror_z 0 0}

load ring_record -silent
rusquad::tie_ring ring_record_ring {0 0 10 5} 0.6 ptap VSS
load primitive_tests -silent
accepts tie_ring_outline     {-0.6 -0.6 10.6 5.6} {dict get $rusquad::outlines ring_record}

# place leaves the child selected, and a pin drawn next belongs to the parent
load pin_record -silent
rusquad::place mirror_z child 0 0
rusquad::pin PARENT metal1 0 0 1 1
load primitive_tests -silent
accepts pin_after_place      {{metal1 0 0 1 1}} {dict get $rusquad::pins pin_record PARENT}
accepts pin_after_place_child 0 {dict exists $rusquad::pins mirror_z PARENT}

# ------------------------------------------------------------------------------
# npn_pair
# ------------------------------------------------------------------------------
accepts npn_pair_spaced          pair_a {rusquad::npn_pair pair_a 2 0.5}
refuses npn_pair_nx_below        "*Nx 0 lies outside 1 to 10"  {rusquad::npn_pair pair_b 0}
refuses npn_pair_nx_above        "*Nx 11 lies outside 1 to 10" {rusquad::npn_pair pair_c 11}
refuses npn_pair_word_nx         "*Nx 'x' is not a whole*"     {rusquad::npn_pair pair_d x}
refuses npn_pair_negative_gap    "*gap -0.5 is below the least allowed 0" {rusquad::npn_pair pair_e 3 -0.5}
refuses npn_pair_unbuilt_gds     "*npn13g2_nx10.gds is missing*" {rusquad::npn_pair pair_f 10}
refuses npn_pair_bad_name        "*cell name 'a b' is not a plain identifier" {rusquad::npn_pair "a b" 3}

# ------------------------------------------------------------------------------
# resistor_array ends and tracks
# ------------------------------------------------------------------------------
# A series resistor runs up and down, so its links join tops and bottoms in
# turn. Spans share a track only where they stand the segment space apart.
accepts resistor_ends_series      {{VSS VSS} {A R:link0} {R:link1 R:link0} {R:link1 B} {VSS VSS}} \
        {rusquad::resistor_ends {D R R R D} {R {series A B}} VSS}
accepts resistor_ends_parallel    {{VSS VSS} {X Y} {Z Y} {X Y} {VSS VSS}} \
        {rusquad::resistor_ends {D A B A D} {A {parallel X Y} B {parallel Z Y}} VSS}
accepts resistor_ends_interleaved {{VSS VSS} {A R:link0} {P Q} {B R:link0} {VSS VSS}} \
        {rusquad::resistor_ends {D R S R D} {R {series A B} S {parallel P Q}} VSS}
accepts pack_tracks_disjoint      {{a b}} {rusquad::pack_tracks {a {0 1} b {2 3}} 0.48}
accepts pack_tracks_overlap       {a b} {rusquad::pack_tracks {a {0 2} b {1 3}} 0.48}
accepts pack_tracks_overlap_back  {a b} {rusquad::pack_tracks {b {1 3} a {0 2}} 0.48}
accepts pack_tracks_just_apart    {{a b}} {rusquad::pack_tracks {a {0 1} b {1.48 2}} 0.48}
accepts pack_tracks_just_close    {a b} {rusquad::pack_tracks {a {0 1} b {1.47 2}} 0.48}
accepts pack_tracks_reuse         {{a c} b} {rusquad::pack_tracks {c {4 5} b {1 3} a {0 2}} 0.48}

# ------------------------------------------------------------------------------
# resistor_array
# ------------------------------------------------------------------------------
set pair_nets {A {parallel SP NB} B {parallel SN NB}}
accepts resistor_array_least_width resistor_a \
        {rusquad::resistor_array resistor_a rppd 0.5 0.5 {D A B D} $pair_nets VSS}
accepts resistor_array_rhigh       resistor_b \
        {rusquad::resistor_array resistor_b rhigh 0.5 2 {D R R R D} {R {series A B}} VSS}
accepts resistor_array_rsil_strap  resistor_c \
        {rusquad::resistor_array resistor_c rsil 1 2 {D S T D} {S {series A M} T {series M B}} VSS 1.0}
accepts resistor_array_tracks      {NB SN SP} \
        {lsort [dict keys [rusquad::placed_tracks resistor_a 0 0]]}
refuses resistor_array_unknown_type "*type 'rpoly' is unknown; use rppd, rhigh, rsil" \
        {rusquad::resistor_array resistor_d rpoly 1 2 {D A B D} $pair_nets VSS}
refuses resistor_array_narrow      "*segment width 0.495 um is under the kit's least 0.50 um for rppd" \
        {rusquad::resistor_array resistor_e rppd 0.495 2 {D A B D} $pair_nets VSS}
refuses resistor_array_short       "*segment length 0.45 um is under the kit's least 0.50 um for rsil" \
        {rusquad::resistor_array resistor_f rsil 1 0.45 {D A B D} $pair_nets VSS}
refuses resistor_array_off_grid    "*width 1.003 um is off the kit's 5 nm grid" \
        {rusquad::resistor_array resistor_g rppd 1.003 2 {D A B D} $pair_nets VSS}
refuses resistor_array_no_dummies  "*pattern 'A B B A' has no dummy at both ends" \
        {rusquad::resistor_array resistor_h rppd 1 2 {A B B A} $pair_nets VSS}
refuses resistor_array_one_dummy   "*pattern 'D A B B A' has no dummy at both ends" \
        {rusquad::resistor_array resistor_i rppd 1 2 {D A B B A} $pair_nets VSS}
refuses resistor_array_empty       "*pattern is empty" \
        {rusquad::resistor_array resistor_j rppd 1 2 {} $pair_nets VSS}
refuses resistor_array_no_nets     "*pattern names resistor C, which has no nets" \
        {rusquad::resistor_array resistor_k rppd 1 2 {D A C B D} $pair_nets VSS}
refuses resistor_array_unused      "*resistor B has nets but no segment in the pattern" \
        {rusquad::resistor_array resistor_l rppd 1 2 {D A D} $pair_nets VSS}
refuses resistor_array_connection  "*resistor A is 'chain', not series or parallel" \
        {rusquad::resistor_array resistor_m rppd 1 2 {D A D} {A {chain X Y}} VSS}
refuses resistor_array_two_values  "*resistor A 'series X' is not {series|parallel end end}" \
        {rusquad::resistor_array resistor_n rppd 1 2 {D A D} {A {series X}} VSS}
refuses resistor_array_shorted     "*resistor A has both ends on X" \
        {rusquad::resistor_array resistor_o rppd 1 2 {D A D} {A {series X X}} VSS}
refuses resistor_array_ring_end    "*resistor A has an end on the ring net VSS" \
        {rusquad::resistor_array resistor_p rppd 1 2 {D A D} {A {series X VSS}} VSS}
refuses resistor_array_dummy_name  "*D names the dummies and cannot be a resistor" \
        {rusquad::resistor_array resistor_q rppd 1 2 {D A D} {A {series X Y} D {series X Y}} VSS}
refuses resistor_array_thin_track  "*track width 0.4 is below the least allowed 0.50" \
        {rusquad::resistor_array resistor_r rppd 1 2 {D A D} {A {series X Y}} VSS 0.4}
refuses resistor_array_bad_net     "*end of A 'x-y' is not a plain identifier" \
        {rusquad::resistor_array resistor_s rppd 1 2 {D A D} {A {series x-y Y}} VSS}

# ------------------------------------------------------------------------------
# cap_bank
# ------------------------------------------------------------------------------
set cap_nets {A {TA BA} B {TB BB}}
accepts cap_bank_interleaved      bank_a {rusquad::cap_bank bank_a 10 10 2 2 $cap_nets {A B / B A}}
accepts cap_bank_single           bank_b {rusquad::cap_bank bank_b 10 12 1 3 {C {VDD VSS}}}
accepts cap_bank_largest_unit     bank_c {rusquad::cap_bank bank_c 75 75 1 1 {C {T B}}}
accepts cap_bank_least_width      bank_d {rusquad::cap_bank bank_d 7.8 10 1 1 {C {T B}}}
refuses cap_bank_over_area        "*unit of 5628.8 um2 is over the 5625.0 um2 that rule MIM.g allows*" \
        {rusquad::cap_bank bank_e 75.05 75 1 1 {C {T B}}}
refuses cap_bank_narrow           "*unit width 7.795 um leaves no room for both tabs; the least is 7.8 um" \
        {rusquad::cap_bank bank_f 7.795 10 1 1 {C {T B}}}
accepts cap_bank_least_length     bank_s {rusquad::cap_bank bank_s 10 3.3 1 1 {C {T B}}}
refuses cap_bank_short            "*unit length 3.295 um leaves no room for the top plate's via; the least is 3.3 um" \
        {rusquad::cap_bank bank_t 10 3.295 1 1 {C {T B}}}
refuses cap_bank_no_rows          "*rows 0 lies outside 1 to 64" \
        {rusquad::cap_bank bank_g 10 10 0 2 {C {T B}}}
refuses cap_bank_no_columns       "*columns 0 lies outside 1 to 64" \
        {rusquad::cap_bank bank_h 10 10 2 0 {C {T B}}}
refuses cap_bank_no_capacitor     "*no capacitor is given" \
        {rusquad::cap_bank bank_i 10 10 2 2 {}}
refuses cap_bank_two_no_pattern   "*2 capacitors need a pattern" \
        {rusquad::cap_bank bank_j 10 10 2 2 $cap_nets}
refuses cap_bank_short_row        "*row 'A' has 1 units, not 2" \
        {rusquad::cap_bank bank_k 10 10 2 2 $cap_nets {A B / A}}
refuses cap_bank_extra_row        "*pattern has 3 rows, not 2" \
        {rusquad::cap_bank bank_l 10 10 2 2 $cap_nets {A B / B A / A B}}
refuses cap_bank_unknown_unit     "*pattern names capacitor C, which has no plates" \
        {rusquad::cap_bank bank_m 10 10 1 2 $cap_nets {A C}}
refuses cap_bank_unused           "*capacitor B has plates but no unit in the pattern" \
        {rusquad::cap_bank bank_n 10 10 1 2 $cap_nets {A A}}
refuses cap_bank_one_plate        "*capacitor C 'T' is not {top bottom}" \
        {rusquad::cap_bank bank_o 10 10 1 1 {C T}}
refuses cap_bank_shorted          "*capacitor C has both plates on T" \
        {rusquad::cap_bank bank_p 10 10 1 1 {C {T T}}}
refuses cap_bank_plate_both_kinds "*net X is a top plate and a bottom plate" \
        {rusquad::cap_bank bank_q 10 10 1 2 {A {X Y} B {Z X}} {A B}}
refuses cap_bank_small_side       "*width 1 is below the least allowed 1.14" \
        {rusquad::cap_bank bank_r 1 10 1 1 {C {T B}}}

puts "primitives: $passed passed, $failed failed"
