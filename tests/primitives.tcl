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

puts "primitives: $passed passed, $failed failed"
