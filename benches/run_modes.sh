#!/bin/sh
# Runs the mode-change cases of benches/modes_runs.txt, JOBS at a time (one thread each); with
# names as arguments only those cases, and with CORNERS only those corners.
set -e
cd "$(dirname "$0")/.."
JOBS=${JOBS:-3}
OUT=${OUT:-build/modes}
mkdir -p "$OUT"
grep -v '^#' benches/modes_runs.txt | while read -r name bench corner parameters; do
  [ -n "$name" ] || continue
  if [ $# -gt 0 ] && ! echo " $* " | grep -q " $name "; then continue; fi
  if [ -n "$CORNERS" ] && ! echo " $CORNERS " | grep -q " $corner "; then continue; fi
  at=""
  for parameter in $parameters; do at="$at --at $parameter"; done
  echo "$name $bench $corner$at"
done | xargs -P "$JOBS" -L 1 sh -c \
  'signoff sim benches/long.toml "$1" --corner "$2" -j 1 --out "'"$OUT"'/$0_$2" $3 $4 $5 $6 $7 $8 > "'"$OUT"'/$0_$2.log" 2>&1; echo "$0 $2: exit $?"; tail -n 1 "'"$OUT"'/$0_$2.log"'
