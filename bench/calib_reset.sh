#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# calib_reset.sh    Icarus reset test of tx_calibration
# ----------------------------------------------------------------------------
set -euo pipefail

ROOT=$(pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/calib_reset}
mkdir -p "$WORK"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "calib_reset: missing tool: $tool" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -o "$WORK/calib_reset.vvp" -s calib_reset_tb \
    "$ROOT/rtl/tx_calibration.sv" "$ROOT/tests/calib/calib_reset_tb.sv"
vvp -n "$WORK/calib_reset.vvp" | tee "$WORK/calib_reset.log"

grep -qE '^unknown_outputs = [0-9]+$' "$WORK/calib_reset.log" \
    || { echo "calib_reset: no result line" >&2; exit 1; }
