#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh       pll_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=$flow/../build/flow

# Every run starts empty, so no report outlives the run that wrote it.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp
# Two threads on every machine, since the routed result can depend on the
# router's thread count.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish 2>&1 | tee "$work/flow.log"
