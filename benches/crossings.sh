#!/usr/bin/env bash
# main, gm, stability and selftest with the transistors at one end and the resistors,
# capacitors and rref pad at the other, at both ends of the supply; judged by the reader
set -u
cd "$(dirname "$0")/.."

export config=benches/crossings.toml
export logs=build/crossings
benches="selftest main stability gm"
corners="ss_passives_low ff_passives_high"
supplies="1.62 1.98"

# figures each bench must print, with how many values
declare -A expected=(
  [main]="iout_ua:8"
  [gm]="gm_ratio:1"
  [stability]="core_ua:1 core_loop_gain:1 phase_margin_deg:2"
  [selftest]="vs_snk_v:1 vs_src_v:1 word_nominal:1 word_snk_above_src_below:1 word_snk_below_src_above:1 word_fault:1 pass_bits:1 done_cycles:1"
)

# each run in its own folder, which signoff empties first
run() {
  local bench=$1 corner=$2 vdd=$3
  local name="$bench.${corner}_vdd_$vdd"
  signoff sim "$config" "$bench" --corner "$corner" --at "vdd=$vdd" -j 1 --out "$logs/$name" \
    > "$logs/$name.log" 2>&1
  echo $? > "$logs/$name.status"
}
export -f run

mkdir -p "$logs"
for bench in $benches; do
  for corner in $corners; do
    for vdd in $supplies; do
      rm -f "$logs/$bench.${corner}_vdd_$vdd".{log,status}
      echo "$bench $corner $vdd"
    done
  done
done | xargs -P 2 -L 1 bash -c 'run "$@"' run

# figures as echoed by each deck, one "name = number" line a value
failed=0
echo "== crossings: figures as printed, not judged against the limits"
for bench in main gm stability selftest; do
  for corner in $corners; do
    for vdd in $supplies; do
      name="$bench.${corner}_vdd_$vdd"
      deck_log="$logs/$name/spec/$bench/${corner}_vdd_$vdd/run.log"
      status=$(cat "$logs/$name.status" 2>/dev/null || echo missing)
      figures=$(grep -E '^[a-z_][a-z0-9_]* = [^ ]+$' "$deck_log" 2>/dev/null)
      problems=""

      # signoff sim exits 1 when it finds a row missed, which is left to the reader
      case $status in
        0|1) ;;
        *) problems+=" signoff exit $status;" ;;
      esac
      if grep -q -E 'found nothing|not measured|void|[Ee]rror' "$logs/$name.log" 2>/dev/null; then
        problems+=" signoff reports a run without its value;"
      fi
      for item in ${expected[$bench]}; do
        figure=${item%%:*}
        count=${item##*:}
        numeric=$(printf '%s\n' "$figures" | awk -v f="$figure" '$1 == f { print $3 }' \
          | grep -c -E '^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$')
        if [ "$numeric" -ne "$count" ]; then
          problems+=" $figure has $numeric of $count values;"
        fi
      done

      echo "-- $bench $corner vdd=$vdd"
      printf '%s\n' "$figures" | awk 'NF == 3 { if (!($1 in line)) order[++n] = $1; line[$1] = line[$1] " " $3 }
        END { for (i = 1; i <= n; i++) printf "   %-16s%s\n", order[i], line[order[i]] }'
      if [ -n "$problems" ]; then
        failed=$((failed + 1))
        echo "   FAILED:$problems see $logs/$name.log"
      fi
    done
  done
done

echo "$((16 - failed)) of 16 runs gave every figure, $failed failed"
[ "$failed" -eq 0 ]
