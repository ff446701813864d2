#!/bin/sh
# ============================================================================
# run.sh : compile and run the logic testbenches in Icarus
# ============================================================================
set -u

here=$(cd "$(dirname "$0")" && pwd)
rtl=$(dirname "$here")
work=${TMPDIR:-/tmp}/kazclk_rtl_tb.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT

status=0
for bench in loop_tb reset_tb search_tb edge_counter_tb lms_tb lock_detector_tb; do
  echo "==== $bench"
  if ! iverilog -g2012 -Wall -Wno-timescale -I "$here" -o "$work/$bench.vvp" \
       "$rtl"/*.sv "$here/$bench.sv"; then
    echo "FAIL  $bench does not compile"
    status=1
    continue
  fi
  vvp -n "$work/$bench.vvp" || status=1
done

exit $status
