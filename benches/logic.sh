#!/usr/bin/env bash
# Controller bench and reset test in Icarus; prints failures and unknown_outputs.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"
cd "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not installed"; exit 1; }
done

# The controller's clock gate is the kit's cell, so its model comes from the kit.
# Icarus warns about every edge-sensitive specify path of the cell models, so
# its output goes to a log.
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
models=(-l "$cells/sg13g2_udp.v" -l "$cells/sg13g2_stdcell.v")
for bench in logic_tb reset_tb; do
    sources=("$root/rtl/dac_logic.sv")
    [ "$bench" = logic_tb ] && sources+=("$root/model/dac_model.sv")
    iverilog -g2012 -o "$bench.vvp" -s "$bench" "${models[@]}" "${sources[@]}" "$root/benches/$bench.sv" \
        >"iverilog_$bench.log" 2>&1 \
        || { grep -v "sorry: ifnone" "iverilog_$bench.log" | tail -20; echo "logic: $bench does not compile"; exit 1; }
done
vvp -n logic_tb.vvp >logic_tb.log
vvp -n reset_tb.vvp >reset_tb.log
cat logic_tb.log reset_tb.log

# each figure exactly once
for figure in failures unknown_outputs; do
    count=$(grep -Ec "^$figure = [0-9]+$" logic_tb.log reset_tb.log | awk -F: '{s += $2} END {print s}')
    [ "$count" -eq 1 ] || { echo "logic: $figure printed $count times"; exit 1; }
done
