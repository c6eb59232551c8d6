#!/usr/bin/env bash
# ==============================================================================
# logic.sh
# Logic bench and reset test of the SAR control
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
make -s build/rtl/logic_bench.vvp build/rtl/sar_ctrl_reset_tb.vvp >&2

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Each run must end by itself and print its figure once; anything else fails.
run() {
    local name="$1" figure="$2"
    shift 2
    local status=0
    vvp -n "$@" > "$out/$name.log" 2>&1 || status=$?
    cat "$out/$name.log" >&2
    if [ "$status" -ne 0 ]; then
        echo "logic: $name stopped with exit status $status" >&2
        return 1
    fi
    local lines
    lines="$(grep -E "^$figure = [0-9]+$" "$out/$name.log" || true)"
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "logic: $name printed no single '$figure' line" >&2
        return 1
    fi
    echo "$lines"
}

run logic_bench failures build/rtl/logic_bench.vvp +model_params=tests/cases/logic_model.params
run reset_test reset_unknowns build/rtl/sar_ctrl_reset_tb.vvp
