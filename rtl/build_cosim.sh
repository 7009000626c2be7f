#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
build_dir=$root/build/seq
library=poira_seq.so
sources=("$root/rtl/poira_seq.sv" "$root/rtl/poira_seq_cosim.sv")

# Flags from the caller's environment would reach the Verilator makefile, so
# they are cleared to keep the library portable between machines.
unset CFLAGS CXXFLAGS CPPFLAGS LDFLAGS OPT

# LINT
verilator --lint-only --quiet -Wall --top-module poira_seq_cosim "${sources[@]}"

# VERILATE AND LINK
rm -rf "$build_dir"
mkdir -p "$build_dir"
cd "$build_dir"

ngspice vlnggen -- -j 2 --top-module poira_seq_cosim "${sources[@]}" </dev/null > vlnggen.log 2>&1 || true

# CHECK RESULT
# vlnggen quits with status 0 after a failed step, and it names the library
# after a .v source only, so it writes ".so" here. Both are handled below.
fail() {
    echo "build_cosim.sh: $1 (see $build_dir/vlnggen.log)" >&2
    exit 1
}

[ -f .so ] || fail "no library was built"
mv .so "$library"
bash "$root/scripts/cosim_relink.sh" _obj_dir "$library"
nm -D --defined-only "$library" | grep ' Cosim_setup$' > /dev/null || fail "Cosim_setup missing from $library"
[ "$(grep VL_DATA _obj_dir/inputs.h)" = "VL_DATA(8,in,2,0)" ] || fail "inputs are not the vector in[2:0]"
[ "$(grep VL_DATA _obj_dir/outputs.h)" = "VL_DATA(,out,31,0)" ] || fail "outputs are not the vector out[31:0]"
! grep -q VL_DATA _obj_dir/inouts.h || fail "unexpected inout ports"

echo "built $build_dir/$library"
