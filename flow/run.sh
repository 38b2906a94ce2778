#!/bin/sh
# Place and route control
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold ORFS" >&2
  exit 1
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=ihp-sg13g2/control/base

# Start empty, so that no report of an earlier run can be read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the stock flow to the final reports
echo "flow: ORFS into $work, log in $work/make.log" >&2
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" >"$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  echo "flow: ORFS failed, see $work/make.log" >&2
  exit 1
fi

# Read the figures
echo "flow: reading $work/reports/$design" >&2
python3 "$root/tools/flow_report.py" --reports "$work/reports/$design" --logs "$work/logs/$design"
