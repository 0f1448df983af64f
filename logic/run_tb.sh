#!/bin/sh
# ==================================================================================================
# run_tb.sh: runs a trim-port testbench in Icarus
# ==================================================================================================
# Run: sh logic/run_tb.sh tb_trim_ctrl|tb_reset [NETLIST.v]
# With a netlist the bench runs on the synthesised gates instead of the RTL.
set -eu

bench=$1
netlist=${2:-}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

design=${netlist:-logic/trim_ctrl.sv}
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$design" "logic/$bench.sv"; do
    test -r "$file" || { echo "error: $file is missing" >&2; exit 1; }
done

# Unit delays make the cells' models fast and keep every edge ordered.
iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$bench" -o "$work/$bench.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$design" "logic/$bench.sv"
status=0
vvp -n "$work/$bench.vvp" > "$work/$bench.log" || status=$?
cat "$work/$bench.log"
exit $status
