#!/usr/bin/env bash
# one signoff sim run for a make target: a missed row is printed and the target goes on, a run that gave no
# value stops it
set -o pipefail
log=$1
shift
mkdir -p "$(dirname "$log")"
signoff sim signoff/cosmatch.toml "$@" 2>&1 | tee "$log"
status=$?
if [ "$status" -ne 0 ] && { grep -q "not measured" "$log" || ! grep -q "^row .*, missed" "$log"; }; then
  echo "$1 could not run (exit $status), see $log" >&2
  exit 1
fi
exit 0
