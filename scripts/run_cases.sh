#!/usr/bin/env bash
# ==============================================================================
# run_cases.sh          bench cases at every corner, side by side
# ==============================================================================
set -uo pipefail

# A case is a bench and optional --at settings, written as bench:setting,
# with + between settings. The bench named as checked must also print
# checked_ok = 1. CONFIG names another configuration, such as one with
# more corners.
folder=$1
pattern=$2
checked=$3
shift 3
cases=("$@")

: "${CORNERS:?no corners given}"
: "${CONFIG:=signoff/mixer.toml}"
: "${JOBS:?no job count given}"
[ ${#cases[@]} -gt 0 ] || { echo "run_cases: no cases given"; exit 1; }

rm -rf "$folder"
mkdir -p "$folder"

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run is one signoff sim of one bench at one corner, with one ngspice
# thread, so that JOBS runs share as many cores.
simulate() {
    local corner=$1 case=$2
    local bench=${case%%:*} setting
    local run=$folder/$corner/$case
    local settings=()
    for setting in $(tr + ' ' <<< "${case#*:}"); do
        settings+=(--at "$setting")
    done
    mkdir -p "$run"
    OMP_NUM_THREADS=1 signoff sim "$CONFIG" "$bench" --corner "$corner" --schematic \
        --samples 0 -j 1 "${settings[@]}" --out "$run/sim" > "$run/sim.txt" 2>&1
    echo $? > "$run/status"
}
export -f simulate
export folder CONFIG

for corner in $CORNERS; do
    for case in "${cases[@]}"; do
        printf '%s %s\n' "$corner" "$case"
    done
done | xargs -P "$JOBS" -L 1 bash -c 'simulate "$1" "$2"' run_case

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Figures are printed corner by corner in the order of the cases, whatever
# order the runs ended in.
failed=0
for corner in $CORNERS; do
    for case in "${cases[@]}"; do
        bench=${case%%:*}
        setting=${case#*:}
        run=$folder/$corner/$case
        status=$(cat "$run/status" 2> /dev/null || echo none)
        if [ "$status" != 0 ]; then
            echo "$bench $corner $setting: signoff sim ended with status $status, see $run/sim.txt"
            failed=1
            continue
        fi
        logs=$(ls -d "$run"/sim/spec/"$bench"/"$corner"* 2> /dev/null | head -n 1)
        figures=$(cat "$logs/run.log" "$logs/post.log" 2> /dev/null \
                  | grep -E "^$pattern" | grep -v '_margin_x' \
                  | sed -E 's/^([a-z0-9_]+) += +([^ ]+).*/\1=\2/')
        if [ -z "$figures" ]; then
            echo "$bench $corner: no figures in $run"
            failed=1
            continue
        fi
        echo "$bench $corner $setting:" $figures
        if [ "$bench" = "$checked" ] && ! grep -qx "${checked}_ok = 1" "$logs/post.log"; then
            echo "$bench $corner: ${checked}_ok is not 1"
            failed=1
        fi
    done
done
exit $failed
