#!/usr/bin/env bash
# usage: flow/run.sh [RUN_FOLDER]; prints route_violations, slack_slow_ns, slack_fast_ns
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(realpath -m "${1:-$root/build/flow}")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
unset MAKEFLAGS MFLAGS MAKELEVEL
# the flow's scripts run 'env python3' and import yaml, which the project's venv lacks
PATH=$(tr ':' '\n' <<< "$PATH" | grep -v '/build/venv/bin$' | paste -sd :)
python3 -c 'import yaml' 2>/dev/null || { echo "error: the flow needs python3 with PyYAML first on PATH" >&2; exit 1; }

# a fresh run folder; the flow itself writes nothing outside it
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1)
if ! "${orfs[@]}" finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "error: the flow failed; see $work/flow.log" >&2
  exit 1
fi
# the flow's folders for the design that flow/config.mk names
base=sky130hd/houvex_digital/base
results=$work/results/$base
logs=$work/logs/$base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done

# the detailed router's last count, which its report must list, and nets over the antenna ratio
drc=$(sed -n 's/.*Number of violations = \([0-9]\+\)\.\?$/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]\+\) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc" ] && [ -n "$antenna" ] || { echo "error: no violation or antenna count in $logs/5_2_route.log" >&2; exit 1; }
report=$work/reports/$base/5_route_drc.rpt
[ -f "$report" ] || { echo "error: $report is missing" >&2; exit 1; }
listed=$(grep -c 'violation type' "$report" || true)
[ "$listed" -eq "$drc" ] || { echo "error: the router counted $drc violations and its report lists $listed" >&2; exit 1; }
echo "drc_violations = $drc"
echo "antenna_nets = $antenna"
echo "route_violations = $((drc + antenna))"

# each corner's Liberty, as the flow was given it, loaded alone; worst of setup, hold, recovery and removal
libs=$("${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES)
for name in slow fast; do
  corner_libs=$(sed -n "s/^${name^^}_LIB_FILES: //p" <<< "$libs")
  [ -n "$corner_libs" ] || { echo "error: the flow has no ${name^^}_LIB_FILES" >&2; exit 1; }
  log=$work/slack_$name.log
  if ! RESULTS_DIR="$results" HOUVEX_SDC="$here/constraint.sdc" CORNER_LIBS="$corner_libs" \
      openroad -no_init -exit -threads 1 "$here/slack.tcl" > "$log" 2>&1; then
    echo "error: timing at $name failed; see $log" >&2
    exit 1
  fi
  ! grep -q '^\[ERROR' "$log" || { echo "error: timing at $name: $(grep -m 1 '^\[ERROR' "$log")" >&2; exit 1; }
  unchecked=$(sed -n '/^check_setup begins$/,/^check_setup ends$/p' "$log" | sed '1d;$d')
  grep -q '^check_setup ends$' "$log" && [ -z "$unchecked" ] \
    || { echo "error: check_setup at $name is not clean: ${unchecked:-no report}" >&2; exit 1; }
  setup=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$log")
  hold=$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "$log")
  [ -n "$setup" ] && [ -n "$hold" ] || { echo "error: no worst setup or hold slack in $log" >&2; exit 1; }
  echo "setup_slack_${name}_ns = $setup"
  echo "hold_slack_${name}_ns = $hold"
  echo "slack_${name}_ns = $(awk -v s="$setup" -v h="$hold" 'BEGIN { print (s < h) ? s : h }')"
done

# the block's area and cell count from the routed database; each must be printed
log=$work/area.log
if ! RESULTS_DIR="$results" openroad -no_init -exit -threads 1 "$here/area.tcl" > "$log" 2>&1; then
  echo "error: the area report failed; see $log" >&2
  exit 1
fi
for name in area_um2 core_um2 cell_area_um2 cells; do
  value=$(sed -n "s/^$name = \([0-9.]\+\)$/\1/p" "$log")
  [ -n "$value" ] || { echo "error: no $name in $log" >&2; exit 1; }
  echo "$name = $value"
done
