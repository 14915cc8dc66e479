#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

SIGNOFF=${SIGNOFF:-signoff}
BENCHES=${BENCHES:-"switch comparator subadc ota_ac loop settle gain trim startup"}
CORNERS=$(sed -n 's/^name = "\(.*\)"$/\1/p' tools/crossings.toml)
OUT=build/crossings
PARALLEL=${PARALLEL:-2}
mkdir -p "$OUT"

# RUNS
for bench in $BENCHES; do
  for corner in $CORNERS; do
    echo "$bench $corner"
  done
done | xargs -P "$PARALLEL" -L 1 sh -c \
  '"$0" sim tools/crossings.toml "$1" --corner "$2" --samples 0 -j 1 --out "'"$OUT"'/$1_$2" > "'"$OUT"'/$1_$2.log" 2>&1' \
  "$SIGNOFF"

# SUMMARY
# a run that gives no figure prints its log's last lines, and it or a missed row fails the script
status=0
for bench in $BENCHES; do
  for corner in $CORNERS; do
    log="$OUT/${bench}_${corner}.log"
    if grep -q '^row .*, \(met\|measured\|missed\)' "$log"; then
      grep '^row ' "$log" | sed "s/^/$bench $corner: /"
    else
      echo "$bench $corner: no figure, see $log"
      tail -n 3 "$log" | sed 's/^/    /'
      status=1
    fi
    grep -q '^row .*, \(missed\|not measured\)' "$log" && status=1
  done
done
exit $status
