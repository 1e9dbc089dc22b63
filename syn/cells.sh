#!/usr/bin/env bash
# ==============================================================================
# cells.sh    cell counts of the trellis step and the decoder at both blocks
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
# One run per block and adder mapping, two at a time
# ------------------------------------------------------------------------------
# "stock" maps full adders onto FAx1 cells as the asap7 flow does by default,
# "plain" leaves adders to ABC (ADDER_MAP_FILE empty in the flow).
run() {
    local block=$1 mapping=$2 adders=
    [ "$mapping" = stock ] && adders=$FLOW_HOME/platforms/asap7/yoSys/cells_adders_R.v
    SYN_TOP=viterbi_decoder SYN_BLOCK=$block SYN_LIBS="${libs[*]}" SYN_SEQ_LIB=$seq_lib \
        SYN_ADDER_MAP=$adders SYN_REPORT=$out/decoder.$block.$mapping.stat TMPDIR=/tmp \
        /usr/bin/time -f "%U %S" -o "$out/decoder.$block.$mapping.time" \
        yosys -q -l "$out/decoder.$block.$mapping.log" -c syn/cells.tcl > /dev/null
}

for mapping in plain stock; do
    run 64 "$mapping" & first=$!
    run 128 "$mapping" & second=$!
    wait "$first" && wait "$second" || { echo "cells: a synthesis run failed, see $out/*.log" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
printf '%-8s %-6s %10s %10s %12s %9s\n' block adders step decoder flip-flops CPU-s
for mapping in plain stock; do
    for block in 64 128; do
        stat=$out/decoder.$block.$mapping.stat
        step=$(awk '/^=== viterbi_step/ { inside = 1 } inside && / cells$/ { print $1; exit }' "$stat")
        total=$(awk '/design hierarchy/ { inside = 1 } inside && / cells$/ { print $1; exit }' "$stat")
        flops=$(awk '/design hierarchy/ { inside = 1 } inside && /DFF/ { sum += $1 } END { print sum + 0 }' "$stat")
        cpu=$(awk '{ print $1 + $2 }' "$out/decoder.$block.$mapping.time")
        [ -n "$step" ] && [ -n "$total" ] || { echo "cells: no count in $stat" >&2; exit 1; }
        printf '%-8s %-6s %10s %10s %12s %9.0f\n' "$block" "$mapping" "$step" "$total" "$flops" "$cpu"
    done
done
