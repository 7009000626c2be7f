#!/usr/bin/env bash
# Usage: sim.sh CORNER [TEMP]
set -euo pipefail
corner=$1
temp=${2:-}
bash "$(dirname "$0")/check_args.sh" "$corner" "$temp"

status=0
signoff sim --out build/sim signoff/poira.toml channel --corner "$corner" ${temp:+--at temp=$temp} || status=$?

# BITS
logs=(build/sim/spec/channel/*/run.log)
[ -f "${logs[0]}" ] || { echo "sim.sh: no run log under build/sim/spec/channel" >&2; exit 1; }
for log in "${logs[@]}"; do
  echo "${log#build/sim/spec/channel/}:"
  grep -h -E 'bits:|^bit_errors|^power_uw|^cm_latch_v' "$log" | tr -d '"' || { echo "sim.sh: no bits in $log" >&2; exit 1; }
done
exit "$status"
