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

puts "primitives: $passed passed, $failed failed"
