#!/usr/bin/env bash
# ==============================================================================
# flow.sh    stock ORFS flow of the decoder unit and lane_logic
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
final=$work/final
times=$work/stage_times.txt
cores=${NUM_CORES:-$(nproc)}

unit=(DESIGN_CONFIG="$root/flow/viterbi_unit/config.mk")
unit_results=$work/results/asap7/lane_logic_viterbi_unit/base
top=(DESIGN_CONFIG="$root/flow/config.mk")
export FINAL_DIR=$final PROJECT_DIR=$root

# The platform's stream map writes a pin only to its pin datatype, which the
# kit's deck does not read as metal, so each unit pin joined the unit's wire to
# the top's through no drawn metal. The copy writes every pin to the drawing
# datatype as well.
stream_map=$work/asap7_pins_drawn.lyt

orfs() {
    make --no-print-directory -C "$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$cores" \
        KLAYOUT_TECH_FILE="$stream_map" "$@"
}

pins_drawn() {
    local platform=$FLOW_HOME/platforms/asap7/KLayout/asap7.lyt
    sed "s#'\(M[1-9]\)\.PIN : \([0-9]*\)/251'#'\1.PIN : \2/251';'+\1.PIN : \2/0'#g" \
        "$platform" > "$stream_map"
    local added
    added=$(grep -o "'+M[1-9]\.PIN : [0-9]*/0'" "$stream_map" | wc -l)
    if [ "$added" != 9 ]; then
        echo "flow: $added of the 9 metal pin layers found in $platform" >&2
        exit 1
    fi
}

# stage NAME COMMAND...: runs one stage into build/flow/NAME.log and times it
stage() {
    local name=$1; shift
    echo "==== $name"
    if ! /usr/bin/time -a -o "$times" -f "$name|%e|%U|%S" "$0" --stage "$@" > "$work/$name.log" 2>&1; then
        tail -n 30 "$work/$name.log"
        echo "flow: stage $name failed, see build/flow/$name.log" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
unit_flow() { orfs "${unit[@]}" finish; }

# One session for each corner, since a session with both gives every view the
# slow corner's clock-to-output delays. The unit's slack is read the same way.
# The typical view, which the top's BLOCKS names for synthesis, comes from the
# kit's typical Liberty.
unit_views() {
    for corner in slow fast; do
        orfs "${unit[@]}" CORNERS=$corner do-generate_abstract
        orfs "${unit[@]}" run RUN_SCRIPT="$root/flow/viterbi_unit/report.tcl" \
            RUN_LOG_NAME_STEM="6_report_$corner" REPORT_CORNER=$corner \
            REPORT_DB="$unit_results/6_final.odb" \
            REPORT_SDC="$root/flow/viterbi_unit/viterbi_unit.sdc"
    done
    orfs "${unit[@]}" CORNERS= CORNER=TC do-generate_abstract
}

# Hold is repaired between the tree and global routing, one corner a session,
# the fast corner first.
top_flow() {
    orfs "${top[@]}" cts
    for corner in fast slow; do
        orfs "${top[@]}" CORNERS=$corner run RUN_SCRIPT="$root/flow/hold_repair.tcl" \
            RUN_LOG_NAME_STEM="4_2_hold_$corner"
    done
    orfs "${top[@]}" route
}

# finish.tcl writes final/route_record.txt, which ties the final database to
# the routed run and its router report for the flow bench.
finishing() {
    rm -f "$final/route_record.txt"
    orfs "${top[@]}" run RUN_SCRIPT="$root/flow/finish.tcl" RUN_LOG_NAME_STEM=6_finish
    orfs "${top[@]}" do-gds
    cp "$work/results/asap7/lane_logic/base/6_final.gds" "$final/lane_logic.gds"
    local views=${unit_results#"$root"/}
    echo "viterbi_unit $views/viterbi_unit.lef $views/viterbi_unit_slow.lib" \
        "$views/viterbi_unit_fast.lib $views/viterbi_unit_typ.lib $views/6_final.odb" \
        > "$final/macros.txt"
    for corner in slow fast; do
        orfs "${top[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="6_report_$corner" \
            REPORT_CORNER=$corner REPORT_DB="$final/lane_logic.odb" REPORT_SDC="$root/flow/lane_logic.sdc"
    done
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
if [ "${1:-}" = --stage ]; then
    shift
    "$@"
    exit
fi

mkdir -p "$work"
pins_drawn
rm -f "$times"
case ${1:-all} in
    all)
        rm -rf "$final" "$work"/{logs,objects,reports,results}/asap7/{lane_logic_viterbi_unit,lane_logic}
        stage unit unit_flow
        stage unit_views unit_views
        stage top top_flow
        stage finish finishing
        ;;
    unit)
        rm -rf "$work"/{logs,objects,reports,results}/asap7/lane_logic_viterbi_unit
        stage unit unit_flow
        stage unit_views unit_views
        ;;
    finish)
        stage finish finishing
        ;;
    *)
        echo "usage: flow/flow.sh [all | unit | finish]" >&2
        exit 2
        ;;
esac

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
# show PATTERN FILE...: the matching lines, and a failure when there are none
show() {
    local pattern=$1; shift
    if ! grep -h "$pattern" "$@"; then
        echo "flow: no \"$pattern\" in $*" >&2
        exit 1
    fi
}

echo "==== results"
if [ "${1:-all}" = unit ]; then
    logs=$work/logs/asap7/lane_logic_viterbi_unit/base
    show "Number of violations" "$logs/5_2_route.log" | tail -n 1 \
        | sed 's/.*=/flow: unit routing violations/'
    show "^flow:" "$logs/6_report_slow.log"
    show "^flow:" "$logs/6_report_fast.log"
else
    grep -h "Number of violations" "$work/logs/asap7/lane_logic/base/5_2_route.log" | tail -n 1 \
        | sed 's/.*=/flow: routing violations/'
    show "^[a-z]" "$final/route_record.txt" | awk '{ print "flow: recorded " $1 " " $2 }'
    grep -h "^flow:" "$work"/logs/asap7/lane_logic/base/6_report_{slow,fast}.log
fi

echo "==== stage times"
awk -F'|' 'NF == 4 { printf "%-12s %7.0f s wall %8.1f CPU-min\n", $1, $2, ($3 + $4) / 60; \
             wall += $2; cpu += $3 + $4 } \
           END { printf "%-12s %7.0f s wall %8.1f CPU-min\n", "all stages", wall, cpu / 60 }' "$times"
