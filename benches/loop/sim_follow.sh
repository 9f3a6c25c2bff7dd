#!/usr/bin/env bash
# sim_follow.sh BENCH CORNER N OUT - runs `signoff sim` on the loop or model bench (benches/loop.sh)
# at CORNER with N (LOOP_N, 10 to 20) into OUT, and shows the bench's own progress while it runs:
# signoff keeps a command bench's output (stdout and stderr) in the run folder's command.log
# (OUT/spec/BENCH/CORNER/command.log) and prints nothing until the bench ends, so this follows
# that file. Then signoff's own lines. Exit status 0 when the bench ran and every row it judges at
# this corner printed its figure (met or missed: the rows are signoff's to judge); 1 when the bench
# failed or a judged figure is missing; 2 on a wrong argument, before any simulation.
set -uo pipefail
bench=${1:?bench}; corner=${2:?corner}; n=${3:?N}; out=${4:?out folder}
case $bench in loop|model) ;; *) echo "sim_follow.sh: bench '$bench' is neither loop nor model" >&2; exit 2 ;; esac
if ! [[ "$n" =~ ^[0-9]+$ ]] || [ "$n" -lt 10 ] || [ "$n" -gt 20 ]; then
  echo "sim_follow.sh: N = '$n' is outside 10 to 20: no simulation run" >&2; exit 2
fi
case $corner in tt|ss_hot|ff_cold) ;; *) echo "sim_follow.sh: corner '$corner' is not tt, ss_hot or ff_cold" >&2; exit 2 ;; esac
log=$out.log
mkdir -p "$(dirname "$out")"
echo "== signoff sim $bench at $corner, N = $n, in $out (progress below from $out/spec/$bench/$corner/command.log)"
t0=$(date +%s)
clog=$out/spec/$bench/$corner/command.log
rm -f "$clog"     # an earlier run's (signoff empties the folder too, once it starts)
LOOP_N=$n signoff sim signoff/surfclock.toml "$bench" --corner "$corner" --samples 0 -j 1 --out "$out" > "$log" 2>&1 &
pid=$!
trap 'kill "$pid" 2>/dev/null' INT TERM
# wait for the new log, then follow it
while kill -0 "$pid" 2>/dev/null && [ ! -f "$clog" ]; do sleep 2; done
if [ -f "$clog" ]; then tail -n +1 --pid="$pid" -F "$clog" 2>/dev/null | grep --line-buffered -E '^(loop|params|noise)\.sh: '; fi
wait "$pid"; rc=$?
echo "== signoff sim ended ($rc) after $(( ($(date +%s) - t0) / 60 )) min $(( ($(date +%s) - t0) % 60 )) s; its lines:"
cat "$log"
# the rows of this bench judged at this corner, from the locked rows ("name figure corners" a row)
rows=$(awk -v b="$bench" -v c="$corner" '
  function flush() { if (n != "" && index(f, b ".") == 1 && (cs == "" || index(cs, "\"" c "\""))) print n; n = f = cs = "" }
  /^\[\[/ { flush() }
  /^name *=/ { n = $0; sub(/^name *= *"/, "", n); sub(/".*/, "", n) }
  /^figure *=/ { f = $0; sub(/^figure *= *"/, "", f); sub(/".*/, "", f) }
  /^corners *=/ { cs = $0 }
  END { flush() }' signoff/surfclock.limits.toml)
[ -n "$rows" ] || { echo "sim_follow.sh: no row reads the bench $bench" >&2; exit 1; }
miss=0
for r in $rows; do
  # signoff prints "row NAME, met ..." or "row NAME, missed ..." for a row whose figure it read
  grep -qE "^row $r, (met|missed)" "$log" && continue
  echo "sim_follow.sh: row $r printed no judged figure" >&2; miss=1
done
# the figures into doc/results/ (benches/loop/results.sh)
if [ "$rc" = 0 ] || [ "$miss" = 0 ]; then bash benches/loop/results.sh "$bench" "$corner" "$n" "$out" "$(( $(date +%s) - t0 ))" || miss=1; fi
if [ "$miss" = 0 ]; then
  [ "$rc" = 0 ] || echo "sim_follow.sh: signoff sim exited $rc, yet every row of $bench printed its figure (a missed row is signoff's verdict, above)"
  exit 0
fi
exit 1
