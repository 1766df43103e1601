#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow into OUT_DIR, then its routed figures
# Usage: flow/run_flow.sh OUT_DIR
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUT_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
case "$out/" in
    "$FLOW_HOME"/*) echo "OUT_DIR must be outside the flow" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*) echo "OUT_DIR must be under build/ or outside the project" >&2; exit 2 ;;
esac
results=$out/results/sky130hd/ciera_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Fresh run
# Every report is read from this run, never from an older one.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects" "$out/measure"
mkdir -p "$out/measure"

# Flow, then KLayout DRC of its GDS
# A calling make's flags and variables must not reach the flow's own make.
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL
cd "$out"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ciera_seq/config.mk" WORK_HOME="$out" \
        NUM_CORES=1 finish drc > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log" >&2
    echo "flow failed, see $out/flow.log" >&2
    exit 1
fi

# Timing and checks, one Liberty view per session
for view in ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    if ! MEASURE_ODB="$results/6_final.odb" MEASURE_SPEF="$results/6_final.spef" \
            MEASURE_SDC="$root/flow/ciera_seq/constraint.sdc" MEASURE_LIB="$lib/sky130_fd_sc_hd__$view.lib" \
            openroad -exit -no_init -threads 1 -no_splash "$root/flow/measure.tcl" > "$out/measure/$view.log" 2>&1; then
        tail -n 20 "$out/measure/$view.log" >&2
        echo "timing at $view failed" >&2
        exit 1
    fi
done

# Final netlist with every instance
NETLIST_ODB="$results/6_final.odb" NETLIST_VERILOG="$out/ciera_seq_final.v" \
    openroad -exit -no_init -threads 1 -no_splash "$root/flow/netlist.tcl" > "$out/measure/netlist.log" 2>&1 \
    || { cat "$out/measure/netlist.log" >&2; exit 1; }

python3 "$root/flow/figures.py" "$out"
