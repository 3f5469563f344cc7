#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# stock flow
# A failed step leaves stale results that make would take as done, so every run starts empty.
rm -rf "$run/orfs"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
    FLOW_VARIANT=base NUM_CORES=2 >"$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  echo "flow: the stock flow failed, see $run/flow.log" >&2
  exit 1
fi

results=$run/orfs/results/sky130hd/sar_logic/base
logs=$run/orfs/logs/sky130hd/sar_logic/base

# routing violations
violations=$(sed -n 's/^[[:space:]]*"detailedroute__route__drc_errors": *\([0-9][0-9]*\),\{0,1\}$/\1/p' \
  "$logs/5_2_route.json" 2>/dev/null || true)
if ! [[ $violations =~ ^[0-9]+$ ]]; then
  echo "flow: no violation count in $logs/5_2_route.json" >&2
  exit 1
fi
echo "route_violations = $violations"

# timing, one corner a session
for corner in slow fast; do
  lib=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
    "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p' || true)
  [[ -f $lib ]] || { echo "flow: no single $corner Liberty file ($lib)" >&2; exit 1; }
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_RESULTS=$results FLOW_SDC=$root/flow/sar_logic.sdc \
    FLOW_REPORT=$run/timing_$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" \
    >"$run/timing_$corner.log" 2>&1 || {
      cat "$run/timing_$corner.log" >&2
      echo "flow: timing at the $corner corner failed" >&2
      exit 1
    }
  slack=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$run/timing_$corner.log" || true)
  [[ $(grep -c . <<<"$slack") -eq 2 ]] || {
    echo "flow: no slack at the $corner corner, see $run/timing_$corner.log" >&2
    exit 1
  }
  echo "$slack"
done

# power-down power, tt Liberty, from the routed block with both clock gates shut
lib=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" \
  print-LIB_FILES | sed -n 's/^[A-Z_]*: //p' | tr ' ' '\n' | grep 'tt_025C_1v80' || true)
[[ -f $lib ]] || { echo "flow: no single tt Liberty file ($lib)" >&2; exit 1; }
FLOW_LIB=$lib FLOW_VDD=1.8 FLOW_RESULTS=$results FLOW_SDC=$root/flow/sar_logic.sdc \
  FLOW_REPORT=$run/power_down.rpt \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/power.tcl" \
  >"$run/power_down.log" 2>&1 || {
    cat "$run/power_down.log" >&2
    echo "flow: the power-down power estimate failed" >&2
    exit 1
  }
power=$(grep -E '^pd_logic_(power_uw|current_ua) = [0-9]+\.[0-9]+$' "$run/power_down.log" || true)
[[ $(grep -c . <<<"$power") -eq 2 ]] || {
  echo "flow: no power-down power, see $run/power_down.log" >&2
  exit 1
}
echo "$power"
