#!/usr/bin/env bash
# results.sh BENCH CORNER N OUT SECONDS - writes the figures of a signoff sim run of the loop or
# model bench (OUT: its --out folder, OUT.log: signoff's lines) into doc/results/BENCH-CORNER.txt
# (BENCH-nN-CORNER.txt for N other than 20, -bB before the corner with LOOP_BAND): the bench's "name = number" lines from the run
# folder's command.log, signoff's row lines as comments. Called by benches/loop/sim_follow.sh
# (make loop, make model); fails when the run printed no figure.
set -euo pipefail
bench=${1:?bench}; corner=${2:?corner}; n=${3:?N}; out=${4:?out}; secs=${5:?seconds}
clog=$out/spec/$bench/$corner/command.log
[ -f "$clog" ] && [ -f "$out.log" ] || { echo "results.sh: no $clog or $out.log" >&2; exit 1; }
# a band override (LOOP_BAND, design runs) names the file and its header too
bo=${LOOP_BAND:+-b$LOOP_BAND}
res=doc/results/$bench$([ "$n" = 20 ] || echo "-n$n")$bo-$corner.txt
# the pump is drawn: signoff simulates its extracted netlist (signoff/surfclock.toml, cell cp)
if [ "$bench" = model ]; then what="model, its parameters from short runs at the corner (the pump extracted, the other blocks schematic)"
else what="the pump extracted, the other blocks schematic (run a with the oscillator and divider behavioural, run b every block); model_error_pct: model against run b"; fi
mkdir -p doc/results
{ echo "# $bench bench at $corner, N = $n: $what"
  echo "# written by benches/loop/results.sh (make $bench CORNER=$corner$([ "$n" = 20 ] || echo " N=$n")${LOOP_BAND:+, LOOP_BAND=$LOOP_BAND}) from signoff sim on $(date -u +%Y-%m-%d), $((secs / 60)) min $((secs % 60)) s"
  [ -z "${LOOP_BAND:-}" ] || echo "# band $LOOP_BAND set by override (LOOP_BAND), no band search"
  grep -E '^row ' "$out.log" | sed 's/^/# /' || true
  grep -E '^[a-z_][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$clog" || { echo "results.sh: no figure in $clog" >&2; exit 1; }
} > "$res.tmp"
mv "$res.tmp" "$res"
echo "== figures in $res"
