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

iverilog -g2012 -o logic_tb.vvp -s logic_tb "$root/rtl/dac_logic.sv" "$root/model/dac_model.sv" "$root/benches/logic_tb.sv"
iverilog -g2012 -o reset_tb.vvp -s reset_tb "$root/rtl/dac_logic.sv" "$root/benches/reset_tb.sv"
vvp -n logic_tb.vvp >logic_tb.log
vvp -n reset_tb.vvp >reset_tb.log
cat logic_tb.log reset_tb.log

# each figure exactly once
for figure in failures unknown_outputs; do
    count=$(grep -Ec "^$figure = [0-9]+$" logic_tb.log reset_tb.log | awk -F: '{s += $2} END {print s}')
    [ "$count" -eq 1 ] || { echo "logic: $figure printed $count times"; exit 1; }
done
