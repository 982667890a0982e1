#!/bin/sh
# cal_sar through the stock OpenROAD flow on sky130hd, slow and fast corners
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build}/flow"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

cat > "$work/constraint.sdc" <<SDC
current_design cal_sar
create_clock -name clk -period 100 [get_ports clk]
set_input_delay 20 -clock clk [all_inputs -no_clocks]
# en is asynchronous to clk and reaches the logic only at the synchronizer's clear pins
set_false_path -from [get_ports en]
set_output_delay 20 -clock clk [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
SDC

cat > "$work/config.mk" <<CFG
export DESIGN_NAME = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/cal_sar.sv
export SDC_FILE = $work/constraint.sdc
export CORNERS = slow fast
export SLOW_LIB_FILES = $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
CFG

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1
end=$(date +%s)

python3 - "$work" <<'PY'
import json, pathlib, sys
work = pathlib.Path(sys.argv[1])
metrics = {}
for path in sorted(work.glob("logs/**/*.json")):
    try:
        metrics.update(json.loads(path.read_text()))
    except (ValueError, OSError):
        pass
def pick(*keys):
    for key in keys:
        if key in metrics:
            return metrics[key]
    raise SystemExit(f"missing metric {keys[0]}")
print("route_violations =", pick("detailedroute__route__drc_errors"))
print("setup_slack_ns =", pick("finish__timing__setup__ws"))
print("hold_slack_ns =", pick("finish__timing__hold__ws"))
PY
echo "flow_minutes = $(( (end - start + 59) / 60 ))"
