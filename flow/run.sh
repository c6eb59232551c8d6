#!/usr/bin/env bash
# ==============================================================================
# run.sh
# Stock OpenROAD flow and routed timing of sar_ctrl
# ==============================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
LOGS=$WORK/logs/ihp-sg13g2/sar_ctrl/base

if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "run.sh: FLOW_HOME does not hold the ORFS flow" >&2
    exit 1
fi

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES=2 "$@"
}

# A stage that fails leaves its log's last lines on stderr.
step() {
    local name=$1
    shift
    echo "run.sh: $name" >&2
    if ! "$@" > "$WORK/$name.log" 2>&1; then
        tail -n 30 "$WORK/$name.log" >&2
        echo "run.sh: $name failed, see $WORK/$name.log" >&2
        exit 1
    fi
}

# ------------------------------------------------------------------------------
# Flow from synthesis to detailed routing and fill
# ------------------------------------------------------------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"

# The SDC reads CMPOUT's input delays from the comparator's decision deck.
export CMPOUT_DELAY_FILE=$WORK/cmpout_delay.txt
step decision python3 "$ROOT/flow/decision.py" "$CMPOUT_DELAY_FILE"
step flow orfs route

# ------------------------------------------------------------------------------
# Routed timing, one corner's Liberty at a time
# ------------------------------------------------------------------------------
for corner in slow fast; do
    export TIMING_CORNER=$corner
    step "timing_$corner" orfs run RUN_SCRIPT="$ROOT/flow/timing.tcl" \
        RUN_LOG_NAME_STEM="6_timing_$corner"
done

python3 "$ROOT/flow/figures.py" "$LOGS/5_2_route.json" \
    "$LOGS/6_timing_slow.log" "$LOGS/6_timing_fast.log" "$CMPOUT_DELAY_FILE"
