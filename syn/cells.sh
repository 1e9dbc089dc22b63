#!/usr/bin/env bash
# ==============================================================================
# cells.sh    cell counts of the trellis step, decoder and lane logic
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
# One stage, and the decoder around black-box stages, for each adder mapping
# ------------------------------------------------------------------------------
# "stock" maps full adders onto FAx1 cells as the asap7 flow does by default,
# "plain" leaves adders to ABC (ADDER_MAP_FILE empty in the flow).
run() {
    local top=$1 block=$2 mapping=$3 adders= name=$1.$2.$3
    [ "$mapping" = stock ] && adders=$FLOW_HOME/platforms/asap7/yoSys/cells_adders_R.v
    SYN_TOP=$top SYN_BLOCK=$block SYN_LIBS="${libs[*]}" SYN_SEQ_LIB=$seq_lib \
        SYN_ADDER_MAP=$adders SYN_REPORT=$out/$name.stat TMPDIR=/tmp \
        /usr/bin/time -f "%U %S" -o "$out/$name.time" \
        yosys -q -l "$out/$name.log" -c syn/cells.tcl > /dev/null
}

# --counts prints the table of the last runs without running them again
if [ "${1:-}" != --counts ]; then
    for mapping in plain stock; do
        run viterbi_stage 0 "$mapping" & stage=$!
        run viterbi_decoder 64 "$mapping" && run viterbi_decoder 128 "$mapping" \
            && wait "$stage" || { echo "cells: a synthesis run failed, see $out/*.log" >&2; exit 1; }
    done
    run lane_logic 128 stock || { echo "cells: the lane_logic synthesis failed, see $out/*.log" >&2; exit 1; }
fi

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
count() { awk '/ cells$/ { value = $1 } END { print value }' "$1"; }
kind() { awk -v name="$2" '$NF == name { print $1 }' "$1"; }
cpu() { awk '{ print $1 + $2 }' "$1"; }

printf '%-6s %-6s %7s %8s %9s %9s %11s %7s\n' block adders stages stage around decoder flip-flops CPU-s
for mapping in plain stock; do
    stage=$(count "$out/viterbi_stage.0.$mapping.stat")
    stage_flops=$(awk '/DFF/ { sum += $1 } END { print sum + 0 }' "$out/viterbi_stage.0.$mapping.stat")
    for block in 64 128; do
        stat=$out/viterbi_decoder.$block.$mapping.stat
        total=$(count "$stat")
        stages=$(kind "$stat" viterbi_stage)
        flops=$(awk '/DFF/ { sum += $1 } END { print sum + 0 }' "$stat")
        [ -n "$stage" ] && [ -n "$total" ] && [ -n "$stages" ] \
            || { echo "cells: no count in $stat" >&2; exit 1; }
        around=$((total - stages))
        seconds=$(awk -v a="$(cpu "$out/viterbi_stage.0.$mapping.time")" \
                      -v b="$(cpu "$out/viterbi_decoder.$block.$mapping.time")" 'BEGIN { print a + b }')
        printf '%-6s %-6s %7s %8s %9s %9s %11s %7.0f\n' "$block" "$mapping" "$stages" "$stage" "$around" \
            $((around + stages * stage)) $((flops + stages * stage_flops)) "$seconds"
    done
done

# lane_logic at the decoder's default block, stock adders, stages as above
stat=$out/lane_logic.128.stock.stat
total=$(count "$stat")
stages=$(kind "$stat" viterbi_stage)
stage=$(count "$out/viterbi_stage.0.stock.stat")
[ -n "$total" ] && [ -n "$stages" ] && [ -n "$stage" ] || { echo "cells: no count in $stat" >&2; exit 1; }
printf '\nlane_logic, B = 128, stock adders: %s stages of %s cells, %s around them, %s in all\n' \
    "$stages" "$stage" $((total - stages)) $((total - stages + stages * stage))
