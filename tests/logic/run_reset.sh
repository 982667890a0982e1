#!/bin/sh
# Icarus reset test of cal_sar, prints unknown_outputs
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build"
export TMPDIR=/tmp
iverilog -g2012 -o "$build/reset_tb.vvp" "$root/tests/logic/reset_tb.sv" "$root/rtl/cal_sar.sv"
vvp -n "$build/reset_tb.vvp" | tee "$build/reset_tb.log"
grep -q "^unknown_outputs = 0$" "$build/reset_tb.log"
