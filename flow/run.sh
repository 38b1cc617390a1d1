#!/usr/bin/env bash
# ============================================================================
# flow/run.sh      Trim controller through ORFS, then both corners' slack
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"

case "$work/" in
  "$FLOW_HOME"/*) echo "flow folder $work lies inside FLOW_HOME"; exit 1 ;;
esac

for tool in openroad yosys make; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

flow_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" CISLANE_ROOT="$root"
           WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)

# A run left over in the folder would be taken as up to date.
make "${flow_args[@]}" clean_all > "$work/flow_clean.log" 2>&1
make "${flow_args[@]}" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "the flow stopped, see $work/flow.log"
  exit 1
}

reports="$work/reports/ihp-sg13g2/cislane_trim/base"
results="$work/results/ihp-sg13g2/cislane_trim/base"

# ----------------------------------------------------------------------------
# Slack at each corner, one corner a session
# ----------------------------------------------------------------------------

for corner in slow fast; do
  CISLANE_CORNER=$corner CISLANE_ODB="$results/6_final.odb" CISLANE_ROOT="$root" \
  CISLANE_REPORT="$work/slack_$corner.rpt" CISLANE_SPEF="$work/slack_$corner.spef" \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 || {
      tail -n 20 "$work/slack_$corner.log"
      echo "timing at $corner failed, see $work/slack_$corner.log"
      exit 1
    }
done

python3 -m cislane.flow_report "$reports/5_route_drc.rpt" \
  "$work/logs/ihp-sg13g2/cislane_trim/base/5_2_route.log" "$work/slack_slow.rpt" "$work/slack_fast.rpt"
