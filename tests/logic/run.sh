#!/bin/sh
# ============================================================================
# run.sh
# Compile and run the band search testbench
# ============================================================================

set -e

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/lcvco_search_tb.vvp" \
    "$root/rtl/lcvco_search.sv" \
    "$root/tests/logic/osc_standin.sv" \
    "$root/tests/logic/lcvco_search_tb.sv"

vvp -n "$out/lcvco_search_tb.vvp"
