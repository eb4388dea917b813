#!/usr/bin/env bash
# Place and route the test controller with the stock OpenROAD-flow-scripts, then print its figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The stock makefile tracks neither this configuration nor the SDC, so every run starts from synthesis.
rm -rf "$work"/{logs,objects,reports,results} "$work/flow.log"

# two threads at most, and every file of the run under $work
TMPDIR=/tmp make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  > "$work/flow.log" 2>&1 || {
  grep -m 5 -i "error" "$work/flow.log" >&2 || true
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

python3 -m dowel.flow_reports "$work"
