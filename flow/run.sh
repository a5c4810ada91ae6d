#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
reports=$work/reports/sky130hd/band_select/base

rm -rf "$work"
mkdir -p "$work"

# The platform's DRC deck asks for four threads. A copy in the work folder runs on one.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# VIOLATIONS
route_markers=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || [[ $? == 1 ]])
drc_markers=$(< "$reports/6_drc_count.rpt")
if ! [[ $route_markers =~ ^[0-9]+$ && $drc_markers =~ ^[0-9]+$ ]]; then
  echo "unreadable violation reports" >&2
  exit 1
fi

# SLACK
# Worst of the setup and the hold table, each of which must hold a path group.
worst_slack() {
  awk '$1 == "Group" && $2 == "Slack" { table++; next }
       table && NF == 2 && $2 ~ /^-?[0-9]+\.[0-9]+$/ {
         rows[table]++
         if (!seen || $2 + 0 < worst) { worst = $2 + 0; seen = 1 }
       }
       END { if (table != 2 || !rows[1] || !rows[2]) exit 1; printf "%.4f\n", worst }' "$1"
}
slack_slow=$(worst_slack "$reports/6_slack_slow.rpt")
slack_fast=$(worst_slack "$reports/6_slack_fast.rpt")

echo "route_violations = $((route_markers + drc_markers))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
