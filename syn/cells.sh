#!/usr/bin/env bash
# ==============================================================================
# cells.sh    cell counts of one engine and the decoder at both blocks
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
# One run per top and block, two at a time
# ------------------------------------------------------------------------------
run() {
    local top=$1 block=$2
    SYN_TOP=$top SYN_BLOCK=$block SYN_LIBS="${libs[*]}" SYN_SEQ_LIB=$seq_lib \
        SYN_REPORT=$out/$top.$block.stat TMPDIR=/tmp \
        /usr/bin/time -f "%U %S" -o "$out/$top.$block.time" \
        yosys -q -l "$out/$top.$block.log" -c syn/cells.tcl > /dev/null
}

for block in 64 128; do
    run viterbi_engine "$block" &
    run viterbi_decoder "$block" &
    wait -n && wait -n || { echo "cells: a synthesis run failed, see $out/*.log" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
for block in 64 128; do
    for top in viterbi_engine viterbi_decoder; do
        count=$(awk '/ cells$/ { value = $1 } END { print value }' "$out/$top.$block.stat")
        flops=$(awk '/DFF/ { total += $1 } END { print total + 0 }' "$out/$top.$block.stat")
        cpu=$(awk '{ print $1 + $2 }' "$out/$top.$block.time")
        [ -n "$count" ] || { echo "cells: no count in $out/$top.$block.stat" >&2; exit 1; }
        printf '%-16s B = %-3s %8s cells %7s flip-flops %8.0f CPU-s\n' "$top" "$block" "$count" "$flops" "$cpu"
    done
done
