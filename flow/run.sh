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

# one openroad session on the routed block, with FLOW_* in the environment, and its figures
sta_run() {
  local script=$1 log=$2 what=$3 pattern=$4 count=$5
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/$script" >"$log" 2>&1 || {
    cat "$log" >&2
    echo "flow: $what failed" >&2
    exit 1
  }
  local figures
  figures=$(grep -E "$pattern" "$log" || true)
  [[ $(grep -c . <<<"$figures") -eq $count ]] || {
    echo "flow: no figures from $what, see $log" >&2
    exit 1
  }
  echo "$figures"
}

liberty() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" "print-$1" |
    sed -n 's/^[A-Z_]*: //p' | tr ' ' '\n' | grep -E "$2" || true
}

export FLOW_RESULTS=$results FLOW_SDC=$root/flow/sar_logic.sdc

# timing, one corner a session
for corner in slow fast; do
  lib=$(liberty "${corner^^}_LIB_FILES" .)
  [[ -f $lib ]] || { echo "flow: no single $corner Liberty file ($lib)" >&2; exit 1; }
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_REPORT=$run/timing_$corner.rpt \
    sta_run report.tcl "$run/timing_$corner.log" "timing at the $corner corner" \
    "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" 2
done

# power-down power, tt Liberty, from the routed block with both clock gates shut
lib=$(liberty LIB_FILES tt_025C_1v80)
[[ -f $lib ]] || { echo "flow: no single tt Liberty file ($lib)" >&2; exit 1; }
FLOW_LIB=$lib FLOW_VDD=1.8 FLOW_REPORT=$run/power_down.rpt \
  sta_run power.tcl "$run/power_down.log" "the power-down power estimate" \
  '^pd_logic_(power_uw|current_ua) = [0-9]+\.[0-9]+$' 2
