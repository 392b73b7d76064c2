#!/usr/bin/env bash
# MASCAL calibration sequencer: the kit's stock OpenROAD flow (platform sky130hd),
# then OpenSTA on the routed design at the slow and at the fast corner, each
# alone with a 5 % derate, and the three figures (flow/figures.py).
#
#   bash flow/run.sh      from the project's root
#
# Works in $SIGNOFF_DIR where set, else build/flow; writes nothing into $FLOW_HOME.
# Any failed step, or a report that can't be read, exits non-zero.
# Wall time on this machine with NUM_CORES=2: 105 s for the whole script (104 s
# of it the stock flow, 31 s of that detailed routing); 92 s under
# `signoff sim signoff/mascal.toml flow --corner tt`.
set -euo pipefail

root=$(pwd)
[ -f "$root/flow/config.mk" ] || { echo "error: run from the project's root" >&2; exit 1; }
for tool in make yosys openroad sta python3 realpath; do
  command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "error: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# sign-off's slow and fast corners for sky130hd ('signoff help block')
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A lib=([slow]=$libdir/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$libdir/sky130_fd_sc_hd__ff_n40C_1v95.lib)

out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
mkdir -p "$out"
# A fresh run each time, so no file of an earlier run can stand in for a failed step
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/sta_*.rpt "$out/flow.log"

logs=$out/logs/sky130hd/mascal_fsm/base
reports=$out/reports/sky130hd/mascal_fsm/base
results=$out/results/sky130hd/mascal_fsm/base

start=$(date +%s)
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 finish) > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log" >&2
  echo "error: the flow failed; its log is $out/flow.log" >&2
  exit 1
fi
echo "flow: stock flow took $(( $(date +%s) - start )) s; log in $out/flow.log"

for corner in slow fast; do
  [ -f "${lib[$corner]}" ] || { echo "error: no Liberty ${lib[$corner]}" >&2; exit 1; }
  if ! MASCAL_CORNER=$corner MASCAL_LIB=${lib[$corner]} MASCAL_RESULTS=$results \
       MASCAL_SDC=$root/flow/mascal_fsm.sdc \
       sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$corner.rpt" 2>&1; then
    tail -n 20 "$out/sta_$corner.rpt" >&2
    echo "error: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" \
  --route-json "$logs/5_2_route.json" --drc-report "$reports/5_route_drc.rpt" \
  --finish-json "$logs/6_report.json" \
  --sta-slow "$out/sta_slow.rpt" --sta-fast "$out/sta_fast.rpt"
echo "flow: wall time $(( $(date +%s) - start )) s"
