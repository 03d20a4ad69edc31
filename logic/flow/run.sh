#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
results=$out/results/sky130hd/itaro_test/base
export TMPDIR=/tmp

# stock flow
# The flow's own make must take no jobs or flags from a calling make.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$out" NUM_CORES=3 finish \
    > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "the flow failed, see $out/flow.log" >&2
    exit 1
fi

# routed netlist, with the reference port's loads checked
FLOW_RESULTS=$results FLOW_OUT=$out openroad -no_init -no_splash -threads 1 -exit \
    "$root/logic/flow/routed.tcl" > "$out/routed.log" 2>&1 || { tail -n 5 "$out/routed.log" >&2; exit 1; }
grep "^ref_clk " "$out/routed.log"

# kit cells for ngspice
yosys -q -l "$out/routed_yosys.log" -p "read_verilog -lib $kit/verilog/sky130_fd_sc_hd__blackbox.v; \
    read_verilog $out/itaro_test_routed.v; hierarchy -check -top itaro_test; \
    write_json $out/itaro_test_routed.json"
python3 "$root/logic/cells_to_spice.py" --source "the flow's routed netlist" \
    "$out/itaro_test_routed.json" "$kit/spice/sky130_fd_sc_hd.spice" "$out/itaro_test_routed.spice"
