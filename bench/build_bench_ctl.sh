#!/usr/bin/env bash
# Run from the repository root.
set -euo pipefail

root=$(pwd)
source_file="$root/bench/bench_ctl.sv"
out_dir="$root/build/bench_ctl"
library="$out_dir/bench_ctl.so"

[ -f "$source_file" ] || { echo "missing $source_file" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }
command -v verilator >/dev/null || { echo "verilator not found" >&2; exit 1; }

# Flags from the caller's environment could bring in host tuning such as -march=native.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS

rm -rf "$out_dir"
mkdir -p "$out_dir"
cd "$out_dir"

# VERILATE AND LINK
# vlnggen names the library after a .v argument and falls back to a hidden ".so" for any other
# suffix, so the source is linked in under a .v name (Verilator still parses it as SystemVerilog).
# vlnggen also ends with status 0 when a step fails, so the result is checked here.
ln -s "$source_file" bench_ctl.v
ngspice vlnggen -- -j 2 bench_ctl.v </dev/null >build.log 2>&1 || true
if [ ! -f "$library" ]; then
    tail -n 30 build.log >&2
    echo "bench_ctl build failed, see $out_dir/build.log" >&2
    exit 1
fi
bash "$root/scripts/cosim_relink.sh" bench_ctl_obj_dir "$library"

# PORT ORDER CHECK
# The d_cosim vectors follow the port order of the generated header.
inputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' bench_ctl_obj_dir/inputs.h | tr '\n' ' ')
outputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' bench_ctl_obj_dir/outputs.h | tr '\n' ' ')
if [ "$inputs" != "in " ] || [ "$outputs" != "amp stat " ]; then
    echo "unexpected d_cosim port order: inputs '$inputs', outputs '$outputs'" >&2
    rm -f "$library"
    exit 1
fi

echo "built $library"
