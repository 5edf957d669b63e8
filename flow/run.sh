#!/usr/bin/env bash
# The stock flow's make lvs is left out: its deck cannot read a resistor of the
# cells' CDL on sky130hd. Everything goes under build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for tool in make openroad yosys; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME" >&2; exit 1; }

cores=$(nproc)
(( cores > 2 )) && cores=2

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=$cores finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# each corner in a session of its own, on the routed design and its extraction
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  openroad -exit -no_init -threads 1 > "$work/timing_$corner.log" 2>&1 <<tcl
read_liberty $liberty
read_db $results/6_final.odb
read_sdc $root/flow/sequencer.sdc
read_spef $results/6_final.spef
set_propagated_clock [get_clocks enables]
sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
puts "check_setup: [expr {[string trim \$problems] eq "" ? "clean" : "\n\$problems"}]"
report_checks -unconstrained -format end
report_checks -path_delay max -group_path_count 5 -format full
report_checks -path_delay min -group_path_count 5 -format full
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
tcl
  grep -E '^(check_setup|worst slack)' "$work/timing_$corner.log" | sed "s/^/$corner: /"
done
echo "route: $(grep -c . "$work/reports/sky130hd/sequencer/base/5_route_drc.rpt" || true) lines in the detailed route's DRC report"
