#!/bin/sh
# Usage: tools/build_logic.sh [OUTDIR]   (default: build/logic under the project root)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/logic}

fail() {
    echo "build_logic: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
[ -f "$cells" ] || fail "$cells not found"
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not point at the flow"

# PLACE AND ROUTE
mkdir -p "$out"
out=$(cd "$out" && pwd)
python3 "$root/flow/run.py" "$out/flow" --cores "$(nproc)"

# NETLIST
# The flow's CDL writer takes each cell's pin order from the kit's CDL, which the kit's SPICE
# netlist shares; tools/logic_netlist.py checks the pin counts against the SPICE netlist.
work=$out/flow/orfs
results=$work/results/ihp-sg13g2/calibration/base
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
    "$results/6_final.cdl" > "$out/cdl.log" 2>&1 || fail "the flow's CDL writer failed, see $out/cdl.log"
python3 "$root/tools/logic_netlist.py" --cdl "$results/6_final.cdl" --spef "$results/6_final.spef" \
    --cells "$cells" --name calibration_logic \
    --ports "clk rst_n cal_pass code[4] code[3] code[2] code[1] code[0] cal_en done cal_fail" \
    --out "$out/calibration_logic.sp"
