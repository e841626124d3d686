#!/usr/bin/env bash
# ============================================================================
# logic.sh    Calibration logic bench and reset test in Icarus
# ============================================================================

set -euo pipefail

cd "$(dirname "$0")/.."

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR"
else
    work="$(mktemp -d)"
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

rtl=rtl/habrad_cal.sv
status=0

# ----------------------------------------------------------------------------
# One testbench: compile, run, print its figure
# ----------------------------------------------------------------------------

# A bench that fails to build or run, or leaves out its figure, fails the
# script rather than printing nothing.
run_bench() {
    local name="$1" figure="$2" log line
    log="$work/$name.log"

    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "$rtl" "benches/logic/$name.sv" \
            > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "error: $name did not compile" >&2
        return 1
    fi

    if ! vvp -n "$work/$name.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "error: $name did not run to its end" >&2
        return 1
    fi

    line="$(grep -E "^$figure = [0-9]+$" "$log" || true)"
    if [ "$(printf '%s\n' "$line" | grep -c .)" -ne 1 ]; then
        cat "$log" >&2
        echo "error: $name printed no single '$figure' line" >&2
        return 1
    fi

    grep -E '^(FAIL|UNKNOWN)' "$log" >&2 || true
    echo "$line"
}

run_bench habrad_cal_tb failures || status=1
run_bench habrad_cal_reset_tb unknown_outputs || status=1

exit "$status"
