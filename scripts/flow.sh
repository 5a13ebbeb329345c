#!/usr/bin/env bash
# Tester logic through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the kit, the flow and its tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT holds no sky130_fd_sc_hd Liberty"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done

# Start from an empty work folder
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run from the work folder, so that the flow writes nothing into FLOW_HOME
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)

echo "flow: synthesis to routing, log in $work/flow.log"
start=$(date +%s)
"${flow[@]}" finish >"$work/flow.log" 2>&1 || fail "the flow stopped, see the end of $work/flow.log"
echo "flow: routed in $(($(date +%s) - start)) s"

# Time the routed design in a session of its own, with both corners loaded
echo "flow: routed timing at slow and fast, log in $work/timing.log"
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=7_routed_timing \
    >"$work/timing.log" 2>&1 || fail "the timing session stopped, see $work/timing.log"

# Read the reports
cd "$root"
python3 -m benches.measure.flow \
    --reports "$work/reports/sky130hd/selftest_ctrl/base" \
    --logs "$work/logs/sky130hd/selftest_ctrl/base"
