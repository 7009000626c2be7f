#!/usr/bin/env bash
# Usage: wakeup_starts.sh   (post step of the wake-up bench, in its run folder)
# Each start needs its own DC operating point, and a second transient in one ngspice session
# leaves the co-simulated sequencer and bench controller out of step with their bridges. The
# deck that signoff assembled is therefore run again from starts 1 to 5, each in its own
# session. A figure printed here replaces the deck's own of that name, so the case lines and
# wake_us of start 0 (run.log) are passed on with those of starts 1 to 5.
set -euo pipefail

fail() {
  echo "wakeup_starts.sh: $1" >&2
  exit 1
}

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
cd "$SIGNOFF_DIR"
[ -f run.sp ] || fail "no run.sp in $SIGNOFF_DIR"
[ "$(grep -c '^\.param start=0$' run.sp)" = 1 ] || fail "run.sp has no single line .param start=0"

# Nothing is printed until every start has passed its checks.
report=""
relay() {
  local log=$1 start=$2 cases figures
  cases=$(grep -E "^start $start case [0-9]+:" "$log") || fail "no case line in $log"
  figures=$(grep -E '^wake_us = ' "$log") || fail "no wake_us in $log"
  [ "$(wc -l <<< "$figures")" = 1 ] || fail "more than one wake_us in $log"
  report+="$cases"$'\n'"$figures"$'\n'
}

[ -f run.log ] || fail "no run.log in $SIGNOFF_DIR"
relay run.log 0

for start in 1 2 3 4 5; do
  deck=start$start.sp
  log=start$start.log
  sed "s/^\.param start=0\$/.param start=$start/" run.sp > "$deck"

  status=0
  ngspice -b "$deck" > "$log" 2>&1 || status=$?
  [ "$status" = 0 ] || fail "ngspice exited with $status on $deck (see $log)"

  # ngspice exits with 0 after most deck errors, so the log is read as well.
  ! grep -q -E 'Error|failed to load' "$log" || fail "ngspice reported an error on $deck (see $log)"
  relay "$log" "$start"
done

printf "%s" "$report"
