#!/bin/sh
set -e
cd "$(dirname "$0")/.."
JOBS=${JOBS:-3}  # concurrent runs, one thread each
OUT=${OUT:-build/modes}
mkdir -p "$OUT"
grep -v '^#' benches/modes_runs.txt | while read -r name bench corner parameters; do
  [ -n "$name" ] || continue
  # CASE NAMES AND CORNERS TO RUN
  if [ $# -gt 0 ] && ! echo " $* " | grep -q " $name "; then continue; fi
  if [ -n "$CORNERS" ] && ! echo " $CORNERS " | grep -q " $corner "; then continue; fi
  at=""
  for parameter in $parameters; do at="$at --at $parameter"; done
  echo "$name $bench $corner$at"
done | xargs -P "$JOBS" -L 1 sh -c \
  'name=$0 bench=$1 corner=$2; shift 2
   signoff sim benches/long.toml "$bench" --corner "$corner" -j 1 --out "'"$OUT"'/${name}_$corner" "$@" \
     > "'"$OUT"'/${name}_$corner.log" 2>&1
   echo "$name $corner: exit $?"; tail -n 1 "'"$OUT"'/${name}_$corner.log"'
