#!/usr/bin/env bash
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || { echo "run.sh: no OpenROAD-flow-scripts in $FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys; do
  command -v $tool > /dev/null || { echo "run.sh: no $tool on this machine" >&2; exit 1; }
done
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
NUM_CORES=$(nproc)
export NUM_CORES

# FLOW
# From scratch each time: ORFS does not rebuild on a changed configuration.
rm -rf "$WORK/results" "$WORK/logs" "$WORK/reports" "$WORK/objects" "$WORK/timing"
mkdir -p "$WORK"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     > "$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  echo "run.sh: the flow failed (build/flow/flow.log)" >&2
  exit 1
fi

RESULTS=$WORK/results/ihp-sg13g2/tus_cal/base
REPORTS=$WORK/reports/ihp-sg13g2/tus_cal/base
LOGS=$WORK/logs/ihp-sg13g2/tus_cal/base
for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.v" "$RESULTS/6_final.spef" "$LOGS/5_2_route.json"; do
  [[ -s $f ]] || { echo "run.sh: no $f" >&2; exit 1; }
done

# ROUTING
# The detailed router's own count after its last pass, and nets that break the antenna rule.
violations=$(python3 -c '
import json, sys
m = json.load(open(sys.argv[1]))
drc, antenna = int(m["detailedroute__route__drc_errors"]), int(m["detailedroute__antenna__violating__nets"])
print(f"routing: {drc} DRC errors, {antenna} nets over the antenna ratio", file=sys.stderr)
print(drc + antenna)' "$LOGS/5_2_route.json") || {
  echo "run.sh: no DRC or antenna count in 5_2_route.json" >&2; exit 1; }

# TIMING
# One Liberty corner loaded at a time, on the routed netlist with its extracted parasitics.
mkdir -p "$WORK/timing"
setup=() hold=()
for corner in slow fast; do
  case $corner in
    slow) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$WORK/timing/$corner.log
  if ! TUS_ODB=$RESULTS/6_final.odb TUS_SPEF=$RESULTS/6_final.spef TUS_LIB=$lib TUS_SDC=$ROOT/flow/tus_cal.sdc \
       openroad -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
  s=$(sed -n 's/^worst_setup_ns = //p' "$log")
  h=$(sed -n 's/^worst_hold_ns = //p' "$log")
  [[ -n $s && -n $h ]] || { echo "run.sh: no slack in $log" >&2; exit 1; }
  echo "$corner: setup $s ns, hold $h ns" >&2
  setup+=("$s") hold+=("$h")
done

echo "route_violations = $violations"
python3 -c 'import sys; print(f"setup_slack_ns = {min(map(float, sys.argv[1:])):.3f}")' "${setup[@]}"
python3 -c 'import sys; print(f"hold_slack_ns = {min(map(float, sys.argv[1:])):.3f}")' "${hold[@]}"
