#!/usr/bin/env bash
# Runs dac_logic through the stock flow into build/flow and prints its figures.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
flow_home="${FLOW_HOME:?FLOW_HOME is not set}"

for tool in openroad klayout iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done
for tool in "$flow_home/../tools/install/OpenROAD/bin/openroad" "$flow_home/../tools/install/yosys/bin/yosys"; do
    [ -x "$tool" ] || { echo "flow: the flow's $(basename "$tool") is not installed"; exit 1; }
done

# A fresh run every time, so that no figure comes from an older netlist.
rm -rf "$work"
mkdir -p "$work"
/usr/bin/time -f "flow time: wall %e s, user %U s, system %S s" -o "$work/time.txt" \
    make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log"; echo "flow: the stock flow failed"; exit 1; }
cat "$work/time.txt"

results="$work/results/ihp-sg13g2/dac_logic/base"
logs="$work/logs/ihp-sg13g2/dac_logic/base"

# timing at each corner alone, power at the typical corner, area
report="$work/captap_timing.rpt"
for corner in slow fast typ; do
    CORNER=$corner REPORT="$report" RESULTS_DIR="$results" CAPTAP_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -exit -threads 2 "$root/flow/report.tcl" >"$work/report_$corner.log" 2>&1 \
        || { tail -30 "$work/report_$corner.log"; echo "flow: the $corner report failed"; exit 1; }
done
python3 "$root/scripts/flow_post.py" "$report" "$logs/5_2_route.json"
echo "logic power at typ (1.2 V, 25 C) after calibration: the controller's clock stopped, din half a transition a clock, cmp and rst_n still"
echo "logic area: the core's rectangle; the cell area counts every cell but the fillers"

# The controller's bench on the routed netlist, without delays. Icarus warns
# about every edge-sensitive specify path of the cell models, so its output
# goes to a log.
gate="$work/gate"
mkdir -p "$gate"
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
iverilog -g2012 -o "$gate/logic_tb.vvp" -s logic_tb "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
    "$results/6_final.v" "$root/model/dac_model.sv" "$root/benches/logic_tb.sv" >"$gate/iverilog.log" 2>&1 \
    || { grep -v "sorry: ifnone" "$gate/iverilog.log" | tail -20; echo "flow: the netlist does not compile"; exit 1; }
(cd "$gate" && vvp -n logic_tb.vvp +figure=gate_failures) >"$gate/logic_tb.log"
grep -E "^FAIL|^(runs|checks|gate_failures) = " "$gate/logic_tb.log"
[ "$(grep -Ec "^gate_failures = [0-9]+$" "$gate/logic_tb.log")" -eq 1 ] \
    || { echo "flow: the netlist's bench printed no gate_failures"; exit 1; }

# the reset test on the same netlist
iverilog -g2012 -o "$gate/reset_tb.vvp" -s reset_tb "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
    "$results/6_final.v" "$root/benches/reset_tb.sv" >"$gate/iverilog_reset.log" 2>&1 \
    || { grep -v "sorry: ifnone" "$gate/iverilog_reset.log" | tail -20; echo "flow: the reset test does not compile"; exit 1; }
(cd "$gate" && vvp -n reset_tb.vvp +figure=gate_unknown_outputs) >"$gate/reset_tb.log"
grep -E "^unknown output|^(samples|gate_unknown_outputs) = " "$gate/reset_tb.log" | tail -20
[ "$(grep -Ec "^gate_unknown_outputs = [0-9]+$" "$gate/reset_tb.log")" -eq 1 ] \
    || { echo "flow: the netlist's reset test printed no gate_unknown_outputs"; exit 1; }
