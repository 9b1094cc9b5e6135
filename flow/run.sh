#!/usr/bin/env bash
# The controller through the kit's stock ORFS flow, into $CAMSHARE_FLOW_WORK or build/flow/orfs.
# camshare/flow.py runs it for the flow bench and reads its reports.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${CAMSHARE_FLOW_WORK:-$root/build/flow/orfs}

for tool in openroad yosys make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
test -f "$flow_home/Makefile" || { echo "flow: no ORFS flow at $flow_home" >&2; exit 1; }

# A run starts clean, because make would otherwise keep the stages of an older run.
rm -rf "${work:?}"
mkdir -p "$work"

export NUM_CORES=2
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$flow_home" \
  finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "flow: ORFS failed, log in $work/flow.log" >&2; exit 1; }
echo "flow: finished in $work"
