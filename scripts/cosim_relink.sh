#!/usr/bin/env bash
# Usage: cosim_relink.sh OBJECT_DIR LIBRARY
# ngspice opens every d_cosim library with RTLD_GLOBAL, and every vlnggen build
# defines the same Verilator classes (prefix Vlng). With two such libraries in one
# deck the second binds to the first one's model and reads its outputs. Relinking
# with only Cosim_setup exported keeps each library's model to itself.
set -euo pipefail
object_dir=$1
library=$2

exports=$(mktemp)
trap 'rm -f "$exports"' EXIT
printf '{\n  global: Cosim_setup;\n  local: *;\n};\n' > "$exports"

objects=("$object_dir/verilator_shim.o" "$object_dir/verilated.o" "$object_dir/verilated_threads.o")
[ -f "$object_dir/verilated_timing.o" ] && objects+=("$object_dir/verilated_timing.o")
g++ --shared "${objects[@]}" "$object_dir/Vlng__ALL.a" -pthread -lpthread \
  -Wl,-Bsymbolic -Wl,--version-script="$exports" -o "$library.tmp"
mv "$library.tmp" "$library"

exported=$(nm -D --defined-only "$library" | awk '{print $3}' | grep -v '^_' | sort -u | tr '\n' ' ')
[ "$exported" = "Cosim_setup " ] || { echo "cosim_relink.sh: $library exports more than Cosim_setup: $exported" >&2; exit 1; }
