#!/usr/bin/env bash
# trim search through the stock OpenROAD flow, then slack at both corners
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
mkdir -p "$work"
cd "$work"

# place and route
echo "flow: trim search on sky130hd in $work"
export FLOW_ROOT="$root/flow"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" \
    >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the OpenROAD flow failed"; exit 1; }

results="$work/results/sky130hd/trim_search/base"
for file in 6_final.odb 6_final.sdc; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file is missing"; exit 1; }
done

# worst slack at each corner from the routed database and its parasitics, one corner a session
slow="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
fast="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
: >"$work/slack.txt"
for corner in slow fast; do
    cat >"$work/slack_$corner.tcl" <<TCL
read_liberty ${!corner}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
    openroad -exit -no_init "$work/slack_$corner.tcl" >"$work/slack_$corner.log" 2>&1 || { cat "$work/slack_$corner.log"; exit 1; }
    slacks=$(grep -E '^worst slack' "$work/slack_$corner.log" | awk '{print $NF}' | tr '\n' ' ')
    [ "$(echo "$slacks" | wc -w)" -eq 2 ] || { echo "flow: no slack reported at the $corner corner"; exit 1; }
    echo "$corner $slacks" >>"$work/slack.txt"
    echo "flow: $corner corner setup and hold slack $slacks ns"
done
awk '{ if (NR == 1 || $2 < s) s = $2; if (NR == 1 || $3 < h) h = $3 } END { print "setup_slack_ns = " s; print "hold_slack_ns = " h }' "$work/slack.txt"

# violations left by the detailed router
report="$work/reports/sky130hd/trim_search/base/5_route_drc.rpt"
[ -f "$report" ] || { echo "flow: $report is missing"; exit 1; }
echo "route_violations = $(grep -c 'violation type' "$report" || true)"
