#!/usr/bin/env bash
# one bench at every crossing of benches/range_corners.inc, outside ci:
#   bash benches/range.sh BENCH [JOBS] [CONFIGURATION]
# prints each run's figures as the deck printed them; the limits are left to the reader
set -u
cd "$(dirname "$0")/.."

bench=${1:?bench name}
jobs=${2:-2}
base=${3:-signoff/megmira.toml}
logs=build/range/$bench
config=$logs/range.toml
corners=$(awk -F'"' '/^name = / { print $2 }' benches/range_corners.inc)

mkdir -p "$logs"
echo "include = [\"$base\", \"benches/range_corners.inc\"]" > "$config"
for corner in $corners; do
  echo "$corner"
done | xargs -P "$jobs" -I{} sh -c \
  "signoff sim $config $bench --corner {} -j 1 --out $logs/{} > $logs/{}.log 2>&1; echo \$? > $logs/{}.status"

failed=0
for corner in $corners; do
  status=$(cat "$logs/$corner.status" 2>/dev/null || echo missing)
  echo "-- $bench $corner (signoff exit $status)"
  run_logs=$(ls "$logs/$corner"/spec/"$bench"/*/run.log "$logs/$corner"/spec/"$bench"/*/post.log 2>/dev/null)
  if [ -z "$run_logs" ] || ! grep -h -E '^[a-z_][a-z0-9_]* = ' $run_logs; then
    echo "   FAILED: no figures, see $logs/$corner.log"
    failed=$((failed + 1))
  fi
done
echo "$failed of $(echo $corners | wc -w) runs without figures"
[ "$failed" -eq 0 ]
