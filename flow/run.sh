#!/usr/bin/env bash
# sar_seq through the kit's stock OpenROAD flow into build/flow, then the kit's DRC and the reset test on
# the routed block; prints the routed block's figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow

: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"
for tool in yosys openroad klayout python3 iverilog vvp; do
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

# The kit's KLayout DRC of the routed GDS, main and extra rules on one thread. Its density rules are
# left out: they judge the fill of a whole chip, which a block of 170 um does not have. The deck's
# script exits 1 on any marker as well as on a failure, so the report is what flow/figures.py reads,
# and its absence fails there.
results=$work/results/ihp-sg13g2/sar_seq/base
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --topcell=sar_seq --run_dir="$work/drc" --run_mode=flat --no_density >drc.log 2>&1 || true

cd "$root"
python3 flow/figures.py "$work"
python3 flow/gate_reset.py "$work"
