#!/usr/bin/env bash
corner=$1
temp=$2
case "$corner" in
  tt|ss|ff) ;;
  *) echo "error: unknown CORNER '$corner'; allowed: tt ss ff" >&2; exit 2 ;;
esac
if [ -n "$temp" ]; then
  if ! [[ "$temp" =~ ^-?[0-9]+([.][0-9]+)?$ ]] || ! awk -v t="$temp" 'BEGIN { exit !(t >= 0 && t <= 85) }'; then
    echo "error: TEMP '$temp' is outside 0 to 85 C; allowed: a number from 0 to 85" >&2
    exit 2
  fi
fi
