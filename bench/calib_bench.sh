#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# calib_bench.sh    Calibration logic against the transmitter model
# ----------------------------------------------------------------------------
set -euo pipefail

ROOT=$(pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/calib_bench}
MODEL=$ROOT/model
mkdir -p "$WORK"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "calib_bench: missing tool: $tool" >&2; exit 1; }
done
for corner in tt slow slow_cold fast; do
    [ -s "$MODEL/params/$corner.svh" ] || { echo "calib_bench: missing $MODEL/params/$corner.svh" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -o "$WORK/calib_bench.vvp" -s calib_bench_tb -I "$MODEL/params" \
    "$ROOT/rtl/tx_calibration.sv" "$MODEL/altispan_tx.sv" \
    "$ROOT/tests/calib/calib_harness.sv" "$ROOT/tests/calib/calib_bench_tb.sv"
vvp -n "$WORK/calib_bench.vvp" | tee "$WORK/calib_bench.log"

grep -qE '^failures = [0-9]+$' "$WORK/calib_bench.log" \
    || { echo "calib_bench: no result line" >&2; exit 1; }
