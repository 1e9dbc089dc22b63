#!/usr/bin/env bash
# ==============================================================================
# cells.sh    cell counts of the decoder unit and lane logic
# ==============================================================================
set -euo pipefail

out=build/syn
lib_dir=$FLOW_HOME/platforms/asap7/lib/NLDM
mkdir -p "$out/lib"

# ------------------------------------------------------------------------------
# Worst-case Liberty, unpacked beside the build
# ------------------------------------------------------------------------------
libs=()
for group in AO_RVT_SS_nldm_211120 INVBUF_RVT_SS_nldm_220122 OA_RVT_SS_nldm_211120 \
             SIMPLE_RVT_SS_nldm_211120; do
    target=$out/lib/asap7sc7p5t_$group.lib
    [ -s "$target" ] || gunzip -c "$lib_dir/asap7sc7p5t_$group.lib.gz" > "$target"
    libs+=("$target")
done
seq_lib=$lib_dir/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
libs+=("$seq_lib")

# ------------------------------------------------------------------------------
# One unit, and the decoder and lane_logic around black-box units
# ------------------------------------------------------------------------------
# The stock asap7 flow maps full adders onto FAx1 cells, as here.
run() {
    local top=$1 block=$2 name=$1.$2
    SYN_TOP=$top SYN_BLOCK=$block SYN_LIBS="${libs[*]}" SYN_SEQ_LIB=$seq_lib \
        SYN_ADDER_MAP=$FLOW_HOME/platforms/asap7/yoSys/cells_adders_R.v SYN_REPORT=$out/$name.stat \
        TMPDIR=/tmp /usr/bin/time -f "%U %S" -o "$out/$name.time" \
        yosys -q -l "$out/$name.log" -c syn/cells.tcl > /dev/null
}

# --counts prints the table of the last runs without running them again
if [ "${1:-}" != --counts ]; then
    run viterbi_unit 128 & unit=$!
    run viterbi_decoder 128 & decoder=$!
    run lane_logic 128 & logic=$!
    for job in $unit $decoder $logic; do
        wait "$job" || { echo "cells: a synthesis run failed, see $out/*.log" >&2; exit 1; }
    done
fi

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
count() { awk '/ cells$/ { value = $1 } END { print value }' "$1"; }
kind() { awk -v name="$2" '$NF == name { print $1 }' "$1"; }
flops() { awk '/DFF/ { sum += $1 } END { print sum + 0 }' "$1"; }
cpu() { awk '{ print $1 + $2 }' "$1"; }

unit=$(count "$out/viterbi_unit.128.stat")
unit_flops=$(flops "$out/viterbi_unit.128.stat")
printf '%-16s %7s %9s %11s %7s\n' top units "top cells" flip-flops CPU-s
for top in viterbi_decoder lane_logic; do
    stat=$out/$top.128.stat
    total=$(count "$stat")
    copies=$(kind "$stat" viterbi_unit)
    [ -n "$unit" ] && [ -n "$total" ] && [ -n "$copies" ] || { echo "cells: no count in $stat" >&2; exit 1; }
    printf '%-16s %7s %9s %11s %7.0f\n' "$top" "$copies" $((total - copies)) "$(flops "$stat")" \
        "$(cpu "$out/$top.128.time")"
done

stat=$out/lane_logic.128.stat
copies=$(kind "$stat" viterbi_unit)
top=$(( $(count "$stat") - copies ))
printf '\nunit %s cells (%s flip-flops, %.0f CPU-s), lane_logic top %s cells beside %s units, %s cells in all\n' \
    "$unit" "$unit_flops" "$(cpu "$out/viterbi_unit.128.time")" "$top" "$copies" $((top + copies * unit))
