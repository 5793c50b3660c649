#!/bin/sh
# Usage: tools/build_cosim.sh [OUTDIR]   (default: build/cosim under the project root)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/cosim}

fail() {
    echo "build_cosim: $*" >&2
    exit 1
}

# TOOLS
command -v iverilog >/dev/null 2>&1 || fail "iverilog not found on PATH"
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found on PATH"
libdir=${NGSPICE_LIBDIR:-$(dirname "$(command -v ngspice)")/../lib/ngspice}
for file in ivlng.so ivlng.vpi; do
    [ -f "$libdir/$file" ] || fail "$libdir/$file not found (ngspice without Icarus support, or set NGSPICE_LIBDIR)"
done
if [ ! -f "$libdir/libvvp.so" ] && ! ldconfig -p 2>/dev/null | grep -q 'libvvp\.so'; then
    fail "libvvp.so is neither in $libdir nor on the loader path (Icarus built without --enable-libvvp)"
fi

# COMPILE
mkdir -p "$out"
out=$(cd "$out" && pwd)

# ngspice lowercases d_cosim string parameters, so an absolute path with
# capitals would not load. Each image is copied into the run folder instead and
# loaded by its plain name.
image() {
    top=$1
    model=$2
    shift 2
    iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@"
    cat > "$out/$top.inc" <<EOF
* $top image for d_cosim, written by tools/build_cosim.sh
.model $model d_cosim simulation="ivlng" sim_args=["$top.vvp"] delay=50p
.control
setcs ${top}_image = "$out/$top.vvp"
shell cp -f "\$${top}_image" .
.endc
EOF
    echo "build_cosim: wrote $out/$top.vvp and $top.inc"
}

image calibration_cosim calibration_logic "$root/rtl/calibration_cosim.sv" "$root/rtl/calibration.sv" "$root/rtl/clock_gate.sv"
image calibration_sweep_cosim calibration_sweep_logic "$root/benches/calibration_sweep.sv" "$root/rtl/calibration.sv" "$root/rtl/clock_gate.sv"
