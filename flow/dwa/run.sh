#!/usr/bin/env bash
# DWA place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a run folder or set SIGNOFF_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${DWA_FLOW_CORES:-2}

# check the tools
for tool in make yosys openroad; do
  command -v $tool >/dev/null || { echo "error: $tool not found on PATH" >&2; exit 1; }
done
test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || { echo "error: no Makefile in $FLOW_HOME" >&2; exit 1; }

# run the stock flow to the routed database
echo "dwa_flow: OpenROAD-flow-scripts in $work"
start=$(date +%s)
make -C "$FLOW_HOME" NUM_CORES="$cores" DWA_ROOT="$root" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/dwa/config.mk" finish > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; echo "error: the flow failed ($work/flow.log)" >&2; exit 1; }
echo "dwa_flow: flow took $(( $(date +%s) - start )) s"

results=$work/results/ihp-sg13g2/dwa/base
logs=$work/logs/ihp-sg13g2/dwa/base
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "error: the flow wrote no $file" >&2; exit 1; }
done
grep -q -- "-waveform {0.0000 7.6560}" "$results/6_final.sdc" \
  || { echo "error: 6_final.sdc lost the 7.656 ns falling edge of clk_cmp" >&2; exit 1; }

# time the routed block at each corner
cat > "$work/sta.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/dwa/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  puts "slack \$corner setup [sta::worst_slack -max -corner \$corner] hold [sta::worst_slack -min -corner \$corner]"
}
report_checks -corner slow -path_delay max -from [get_ports {thermo[*]}] -to [get_ports {sel[*]}] -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -corner slow -path_delay max -through [get_pins -hierarchical pointer*/Q] -to [get_ports {sel[*]}] -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -corner slow -path_delay max -to [get_ports {dout[*]}] -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -corner fast -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_design_area
report_cell_usage
TCL
openroad -no_init -no_splash -exit "$work/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -20 "$work/sta.log" >&2; echo "error: OpenSTA failed ($work/sta.log)" >&2; exit 1; }
grep -E "^slack |^Design area|^ *(Total|Inverter|Buffer|Sequential|Multi-Input|Timing Repair|Fill|Tap)" "$work/sta.log"

# print the figures
cd "$root" && python3 -m measure.dwa_flow "$work/sta.log" "$logs/5_2_route.json"
