#!/bin/sh
# cal_sar benches in Icarus: the reset test and the self-checking search bench
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$build"
export TMPDIR=/tmp

iverilog -g2012 -o "$build/reset_tb.vvp" "$root/tests/logic/reset_tb.sv" "$root/rtl/cal_sar.sv"
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log"
iverilog -g2012 -o "$build/sar_tb.vvp" "$root/tests/logic/sar_tb.sv" "$root/rtl/cal_sar.sv" \
    "$root/model/kethold_channel.sv"
vvp -n "$build/sar_tb.vvp" > "$build/sar_tb.log"

# each log must carry its figure
grep "^unknown_outputs = [0-9]*$" "$build/reset_tb.log"
grep "^cases = [0-9]*$" "$build/sar_tb.log"
grep "^failures = [0-9]*$" "$build/sar_tb.log"
