#!/usr/bin/env bash
# one bench at every crossing of benches/range.toml, outside ci: bash benches/range.sh BENCH [JOBS]
# prints each run's figures as the deck printed them; the limits are left to the reader
set -u
cd "$(dirname "$0")/.."

bench=${1:?bench name}
jobs=${2:-2}
logs=build/range/$bench
corners=$(awk -F'"' '/^name = / { print $2 }' benches/range.toml)

mkdir -p "$logs"
for corner in $corners; do
  echo "$corner"
done | xargs -P "$jobs" -I{} sh -c \
  "signoff sim benches/range.toml $bench --corner {} -j 1 --out $logs/{} > $logs/{}.log 2>&1; echo \$? > $logs/{}.status"

failed=0
for corner in $corners; do
  status=$(cat "$logs/$corner.status" 2>/dev/null || echo missing)
  echo "-- $bench $corner (signoff exit $status)"
  run_log=$(ls "$logs/$corner"/spec/"$bench"/*/run.log 2>/dev/null | head -1)
  if [ -z "$run_log" ] || ! grep -E '^[a-z_][a-z0-9_]* = ' "$run_log"; then
    echo "   FAILED: no figures, see $logs/$corner.log"
    failed=$((failed + 1))
  fi
done
echo "$failed of $(echo $corners | wc -w) runs without figures"
[ "$failed" -eq 0 ]
