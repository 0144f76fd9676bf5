#!/usr/bin/env bash
# ==============================================================================
# run.sh          Rusquad tests of primitives, scripts and benches
# ==============================================================================
set -u
cd "$(dirname "$0")/.."

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
magicrc=$kit/libs.tech/magic/ihp-sg13g2.magicrc
scratch=build/tests
rm -rf "$scratch"
mkdir -p "$scratch"

passed=0
failed=0

report() {
    if [ "$1" = pass ]; then
        passed=$((passed + 1)); echo "pass  $2"
    else
        failed=$((failed + 1)); echo "FAIL  $2: $3"
    fi
}

# A suite writes its cases and a summary line to its log, and its counts
# join the totals only when it ended cleanly with that summary.
suite() {
    local name=$1 status=$2 log=$scratch/$1.log summary
    grep -E '^(pass|FAIL)  ' "$log"
    summary=$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed\$" "$log")
    if [ $status -ne 0 ] || [ -z "$summary" ]; then
        report fail "$name" "ended with status $status, summary ${summary:-missing}"
        tail -5 "$log"
    else
        set -- $summary
        passed=$((passed + $2))
        failed=$((failed + $4))
    fi
}

# ------------------------------------------------------------------------------
# Primitives in Magic
# ------------------------------------------------------------------------------
RUSQUAD_SCRIPT=tests/primitives.tcl magic -dnull -noconsole -rcfile "$magicrc" \
    scripts/magic_batch.tcl < /dev/null > "$scratch/primitives.log" 2>&1
suite primitives $?

# ------------------------------------------------------------------------------
# Magic batch driver
# ------------------------------------------------------------------------------
batch_refuses() {
    local name=$1 pattern=$2 rcfile=$3
    shift 3
    env "$@" magic -dnull -noconsole -rcfile "$rcfile" \
        scripts/magic_batch.tcl < /dev/null > "$scratch/$name.log" 2>&1
    local status=$?
    if [ $status -ne 0 ] && grep -q -- "$pattern" "$scratch/$name.log"; then
        report pass "$name"
    else
        report fail "$name" "status $status"
    fi
}

echo 'error "deliberate test error"' > "$scratch/broken.tcl"
batch_refuses batch_script_error "deliberate test error" "$magicrc" RUSQUAD_SCRIPT="$scratch/broken.tcl"
batch_refuses batch_no_script    "names no layout script" "$magicrc" -u RUSQUAD_SCRIPT

# Magic given the magicrc of a kit that is not there starts with its own
# minimal technology, where the primitives must refuse to draw.
nokit_refuses() {
    local name=$1 pattern=$2 call=$3
    printf 'source %s\n%s\n' "$PWD/rusquad/rusquad.tcl" "$call" > "$scratch/$name.tcl"
    batch_refuses "$name" "$pattern" "${PDK_ROOT:-/opt/pdk}/nokit/libs.tech/magic/nokit.magicrc" \
        RUSQUAD_SCRIPT="$scratch/$name.tcl"
}

nokit_refuses mos_mirror_nokit     "mos_mirror: Magic has technology 'minimum' loaded, not ihp-sg13g2" \
    'rusquad::mos_mirror nokit_mirror nmos 2 1 {D A D} {A {X G S}} {ptap VSS}'
nokit_refuses npn_pair_nokit       "npn_pair: Magic has technology 'minimum' loaded, not ihp-sg13g2" \
    'rusquad::npn_pair nokit_pair 3'
nokit_refuses resistor_array_nokit "resistor_array: Magic has technology 'minimum' loaded, not ihp-sg13g2" \
    'rusquad::resistor_array nokit_resistor rppd 1 2 {D A D} {A {series X Y}} VSS'
nokit_refuses cap_bank_nokit       "cap_bank: Magic has technology 'minimum' loaded, not ihp-sg13g2" \
    'rusquad::cap_bank nokit_bank 10 10 1 1 {C {T B}}'

# ------------------------------------------------------------------------------
# PCell script
# ------------------------------------------------------------------------------
pcell() {
    local name=$1 expect=$2 pattern=$3 path=$4
    shift 4
    KLAYOUT_PATH=$path klayout -zz -r scripts/npn_device.py "$@" \
        > "$scratch/$name.log" 2>&1
    local status=$?
    if [ "$expect" = ok ] && [ $status -eq 0 ]; then
        report pass "$name"
    elif [ "$expect" = refused ] && [ $status -ne 0 ] && grep -q -- "$pattern" "$scratch/$name.log"; then
        report pass "$name"
    else
        report fail "$name" "status $status, expected $expect"
        tail -3 "$scratch/$name.log"
    fi
}

good=$kit/libs.tech/klayout
nokit=${PDK_ROOT:-/opt/pdk}/nokit/libs.tech/klayout
out=$scratch/npn13g2_nx3.gds

pcell pcell_builds       ok      ""                      "$good"  -rd nx=3 -rd out=$out
pcell pcell_no_kit       refused "technology sg13g2 is not loaded" "$nokit" -rd nx=3 -rd out=$out
pcell pcell_technology   refused "technology nokit is not loaded"  "$good"  -rd nx=3 -rd out=$out -rd technology=nokit
pcell pcell_library      refused "PCell library nokit is not loaded" "$good" -rd nx=3 -rd out=$out -rd library=nokit
pcell pcell_word_nx      refused "Nx is not a whole number"  "$good" -rd nx=three -rd out=$out
pcell pcell_nx_below     refused "Nx 0 lies outside"         "$good" -rd nx=0 -rd out=$out
pcell pcell_nx_above     refused "Nx 11 lies outside"        "$good" -rd nx=11 -rd out=$out
pcell pcell_no_output    refused "missing argument out"      "$good" -rd nx=3

# The Nx 3 body must carry the PCell's le and we and three emitter steps of
# 1.85 um more than Nx 1 in its collector bar.
pins=$scratch/npn13g2_nx3.pins
if [ -s "$pins" ] && grep -q '^le  *0.9u$' "$pins" && grep -q '^we  *0.07u$' "$pins"; then
    report pass pcell_default_emitter
else
    report fail pcell_default_emitter "le or we differ from 0.9u and 0.07u in $pins"
fi
collector=$(awk '$1 == "C" {gsub(/[{}]/, ""); printf "%.3f", $4 - $2}' "$pins" 2>/dev/null)
if [ "$collector" = "5.550" ]; then
    report pass pcell_collector_bar
else
    report fail pcell_collector_bar "collector bar of Nx 3 is '$collector' um, expected 5.550"
fi

# ------------------------------------------------------------------------------
# Quad leak bench
# ------------------------------------------------------------------------------
# The bench runs on an ideal multiplier quad. Its sideband is by hand
# (2 / pi) x 5.4 mA x (100 ohm || 50 ohm) = 0.11459 V, less 0.04 dB for the
# tanh switching at 0.25 V of LO per side, and a tail difference dI leaks LO
# at 20 log(dI / 2.7 mA), -40.00 dBc for 27 uA.
figure() {
    awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ {print $3}' \
        "$scratch/$1.log"
}

within() {
    awk -v value="$1" -v expect="$2" -v tolerance="$3" \
        'BEGIN {exit !(value != "" && value - expect <= tolerance && expect - value <= tolerance)}'
}

expect_figure() {
    local name=$1 figure_name=$2 expect=$3 tolerance=$4 value
    value=$(figure "$name" "$figure_name")
    if within "$value" "$expect" "$tolerance"; then
        report pass "${name}_$figure_name"
    else
        report fail "${name}_$figure_name" "got '$value', expected $expect within $tolerance"
    fi
}

expect_no_figure() {
    local name=$1 figure_name=$2 missing=$3
    if [ -z "$(figure "$name" "$figure_name")" ]; then
        report pass "${name}_gives_no_figure"
    else
        report fail "${name}_gives_no_figure" "a figure was printed without $missing"
    fi
}

bench_case() {
    (cd tests/cases && ngspice -b "$1.sp") > "$scratch/$1.log" 2>&1
    expect_figure "$@"
}

bench_case quad_balanced   quad_usb_v    0.11459 0.0013
bench_case quad_balanced   quad_leak_dbc -200    100
bench_case quad_tail_plus  quad_leak_dbc -40.00  0.1
bench_case quad_tail_minus quad_leak_dbc -40.00  0.1

(cd tests/cases && ngspice -b quad_missing.sp) > "$scratch/quad_missing.log" 2>&1
expect_no_figure quad_missing quad_leak_dbc "a quad"

# ------------------------------------------------------------------------------
# Mixer op and LO drive benches
# ------------------------------------------------------------------------------
# The benches run on a stand-in mixer whose npn13G2 nodes are forced, with
# the kit's typical models. The two orders of each case put the least and
# greatest Vce and Vbc on other devices, and the figures are by hand from
# the levels in the case files.
standin_case() {
    local name=$1 run=$scratch/$1
    mkdir -p "$run"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$run/"
    printf '* %s on the stand-in mixer\n.lib %s mos_tt\n.lib %s hbt_typ\n.temp 27\n.include %s\n' \
        "$name" "$kit/libs.tech/ngspice/models/cornerMOShv.lib" \
        "$kit/libs.tech/ngspice/models/cornerHBT.lib" "$PWD/tests/cases/$name.sp" > "$run/run.sp"
    (cd "$run" && PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 ngspice -b run.sp) \
        > "$scratch/$name.log" 2>&1
}

for order in a b; do
    standin_case op_order_$order
    expect_figure op_order_$order idd_ma             10    1e-4
    expect_figure op_order_$order npn_vce_min_quad_v 1.10  1e-4
    expect_figure op_order_$order npn_vce_min_lo_v   1.05  1e-4
    expect_figure op_order_$order npn_vce_max_v      1.25  1e-4
    expect_figure op_order_$order npn_vbc_max_v      -0.20 1e-4
    largest=$(awk '$1 ~ /_ic_per_nx_ma$/ && $1 !~ /^npn_/ {if ($3 > m) m = $3} END {print m}' \
              "$scratch/op_order_$order.log")
    expect_figure op_order_$order npn_ic_per_nx_max_ma "$largest" 1e-9

    standin_case lo_drive_order_$order
    expect_figure lo_drive_order_$order lo_drive_v         0.25  1e-4
    expect_figure lo_drive_order_$order npn_vce_min_quad_v 1.10  1e-4
    expect_figure lo_drive_order_$order npn_vce_max_quad_v 1.25  1e-4
    expect_figure lo_drive_order_$order npn_vce_min_lo_v   0.80  1e-4
    expect_figure lo_drive_order_$order npn_vce_max_lo_v   1.35  1e-4
    expect_figure lo_drive_order_$order npn_vbc_max_v      0.05  1e-4
    expect_figure lo_drive_order_$order idd_ma             10    1e-4
done
expect_figure op_order_a v_e_below_vdd 1.70 1e-4
expect_figure op_order_b v_e_below_vdd 1.60 1e-4
expect_figure lo_drive_order_a v_lo_emitter_below_e 0.20 1e-4
expect_figure lo_drive_order_b v_lo_emitter_below_e 0.30 1e-4

for bench in op lo_drive; do
    standin_case ${bench}_no_buffer
    expect_no_figure ${bench}_no_buffer npn_vce_min_lo_v "a buffer"
done

# ------------------------------------------------------------------------------
# Two-tone bench on a behavioural mixer
# ------------------------------------------------------------------------------
# The bench and its post-script run on the multiplier of the case file, at
# -20 dBm per tone and -3 dBm of LO. By hand, the pins see A = 44.721 mV per
# tone, and y = a1 v + a3 v^3 carries (a1 + 9/4 a3 A^2) A = 1.33762 mA per
# tone and 3/4 |a3| A^3 = 1.34164 uA per IM3 product. Into 100 ohm on each
# side in parallel with the 100 ohm port, 66.667 ohm, a component at f is
# weighted (1 + f / 300 MHz) / 2 in the upper sideband and (1 - f / 300 MHz)
# / 2 in the lower:
#   f (MHz)   upper (dBm)   lower (dBm)
#   100       -17.5273      -23.5479
#   120       -17.1035      -24.4631
#    80       -77.9468      -82.6940
#   140       -76.6734      -85.4600
# The gain is the smaller upper one, -17.5273 dBm over A, 2.4727 dB. The
# upper intercepts are (2 x -17.5273 - 17.1035 + 77.9468) / 2 = 12.8943 and
# (-17.5273 - 2 x 17.1035 + 76.6734) / 2 = 12.4695 dBm, the lower 5.5675
# and 6.4930 dBm, so OIP3 is 5.5675 dBm and 12.4695 dBm on the upper
# sideband. The worse IM3 product is -82.6940 + 23.5479 = -59.1461 dBc. The
# lower sideband in place of the upper gives a gain 6.0 dB lower. The
# stand-in quad's tails are forced to 3 and 2 mA, so the least is 2 mA.
standin_case multiplier_twotone
cp "$scratch/multiplier_twotone.log" "$scratch/multiplier_twotone/run.log"
python3 benches/twotone_fft.py "$scratch/multiplier_twotone" >> "$scratch/multiplier_twotone.log" 2>&1
expect_figure multiplier_twotone tone_level_dbm -20      1e-6
expect_figure multiplier_twotone gain_db        2.4727   0.1
expect_figure multiplier_twotone oip3_dbm       5.5675   0.1
expect_figure multiplier_twotone oip3_usb_dbm   12.4695  0.1
expect_figure multiplier_twotone im3_dbc        -59.1461 0.1
expect_figure multiplier_twotone rf_tone_dbm    -17.5273 0.1
expect_figure multiplier_twotone clamp_sg_max_v -0.1     1e-6
expect_figure multiplier_twotone tail_min_ma    2.0      1e-3

# ------------------------------------------------------------------------------
# Feedthrough bench on the quad with behavioural tails
# ------------------------------------------------------------------------------
# The landed quad switches tails that differ by 90 uA and carry 60 mS times
# the pin voltage. By hand the pins see 89.214 mV of the -14 dBm tone, and
# LO over sideband = 2 dI / (Gm v_in) = 2 x 90 uA / (60 mS x 89.214 mV) =
# 0.033627, -29.466 dBc, whichever tail is the larger.
for sign in plus minus; do
    standin_case feedthrough_tail_$sign
    cp "$scratch/feedthrough_tail_$sign.log" "$scratch/feedthrough_tail_$sign/run.log"
    python3 benches/feedthrough_fft.py "$scratch/feedthrough_tail_$sign" \
        >> "$scratch/feedthrough_tail_$sign.log" 2>&1
    expect_figure feedthrough_tail_$sign lo_ft_dbc      -29.466 0.2
    expect_figure feedthrough_tail_$sign tone_level_dbm -14     1e-6
done
expect_figure feedthrough_tail_plus  tail_diff_ma  0.09 1e-4
expect_figure feedthrough_tail_minus tail_diff_ma -0.09 1e-4

# ------------------------------------------------------------------------------
# Clamp measurement
# ------------------------------------------------------------------------------
# The clamp cell sits on forced emitter nodes with its reference at 0.6 V,
# one node at 1.0 V and the other at 1.7 V with a 0.15 V sine, in both
# orders. The higher node peaks 1.25 V over the reference, where a DC run
# of one clamp device at that source-gate voltage and 1.85 V source-drain
# gave 9037.6 uA with the kit's typical models, and the test allows 20 uA.
for order in a b; do
    standin_case clamp_order_$order
    expect_figure clamp_order_$order clamp_sg_max_v 1.25   1e-3
    expect_figure clamp_order_$order clamp_peak_ua  9037.6 20
done

# ------------------------------------------------------------------------------
# Bench cases side by side
# ------------------------------------------------------------------------------
# The start-up run takes longer than the operating point, so a run_cases
# that printed in the order that runs end would put op first.
cases_case() {
    local name=$1 checked=$2
    shift 2
    CORNERS=tt JOBS=2 bash scripts/run_cases.sh "$scratch/$name" '[a-z][a-z0-9_]* += +[-0-9.]' \
        "$checked" "$@" > "$scratch/$name.log" 2>&1
}

cases_case run_cases_order startup startup: op:
status=$?
order=$(cut -d' ' -f1,2 "$scratch/run_cases_order.log" | tr '\n' ' ')
if [ $status -eq 0 ] && [ "$order" = "startup tt op tt " ]; then
    report pass run_cases_order
else
    report fail run_cases_order "status $status, lines in the order '$order'"
fi

cases_refuses() {
    local name=$1 pattern=$2
    shift 2
    cases_case "$name" "$@"
    local status=$?
    if [ $status -ne 0 ] && grep -q -- "$pattern" "$scratch/$name.log"; then
        report pass "$name"
    else
        report fail "$name" "status $status"
    fi
}

cases_refuses run_cases_unknown_bench '^nobench tt : signoff sim ended with status' "" nobench:
cases_refuses run_cases_unchecked '^op tt: op_ok is not 1' op op:

# ------------------------------------------------------------------------------
# Measurement scripts
# ------------------------------------------------------------------------------
python3 tests/measure_tests.py > "$scratch/measure.log" 2>&1
suite measure $?

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
