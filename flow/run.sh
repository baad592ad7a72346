#!/usr/bin/env bash
# sar_seq through the kit's stock OpenROAD flow into build/flow; prints the routed block's figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow

: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
for tool in yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

# The flow runs in build/flow, because OpenROAD writes scratch files into its working folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
  exit 1
fi

cd "$root"
python3 flow/figures.py "$work"
