#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/frotx_seq/base
reports=$work/reports/sky130hd/frotx_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi
for file in 6_final.v 6_final.spef; do
  test -s "$results/$file" || { echo "the flow wrote no $file" >&2; exit 1; }
done

# ROUTING
drc=$reports/5_route_drc.rpt
test -f "$drc" || { echo "no DRC report $drc" >&2; exit 1; }
echo "route_violations = $(grep -c '^ *violation type' "$drc" || true)"

# TIMING, one view loaded at a time; each corner keeps the worse of its cold and hot views
for corner in slow fast; do
  case $corner in
    slow) views="ss_n40C_1v60 ss_100C_1v60" ;;
    fast) views="ff_n40C_1v95 ff_100C_1v95" ;;
  esac
  logs=()
  for view in $views; do
    log=$work/timing_$view.log
    logs+=("$log")
    LIBERTY=$liberty/sky130_fd_sc_hd__$view.lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef \
      SDC=flow/frotx_seq.sdc sta -no_init -no_splash -exit flow/timing.tcl > "$log" 2>&1 \
      || { echo "sta failed at $view, see $log" >&2; exit 1; }
  done
  for check in setup hold; do
    slacks=$(sed -n "s/^${check}_slack_ns = \(-\?[0-9]\+\.[0-9]\+\)$/\1/p" "${logs[@]}")
    [ "$(wc -w <<< "$slacks")" -eq 2 ] || { echo "no $check slack in ${logs[*]}" >&2; exit 1; }
    echo "${check}_slack_${corner}_ns = $(sort -g <<< "$slacks" | head -n 1)"
  done
done

# LEAKAGE with the clock stopped, at the fast hot view
python3 -m frotx.leakage "$results/6_final.v" ff_100C_1v95 --log "$work/leakage.log"
