#!/usr/bin/env bash
# logic.sh - the `logic` bench (signoff command bench, no corners; make logic): from the sources,
# as they stand in this tree (so that a patched RTL is what runs):
#   1. the self-checking bench around the C++ loop model (tb/logic_bench.cpp; tb/logic.mk Verilates
#      rtl/*.sv afresh and builds it with the model's sources into build/logic/bench/), on the model
#      bench's parameter sets at tt, tt at -40 C and 125 C, and ss_hot (tests/cases/logic/);
#   2. the directed sequence check in Icarus (tb/seq_check.sv, stand-in oscillator);
#   3. the Icarus reset test (tb/reset_test.sv).
# Prints the bench's cases, then its figures:
#   bench_failures = N      failed checks of the bench around the model (bench_checks: their number)
#   seq_check_failures = N  failed checks of the directed sequence check
#   failures = N            the two together (row logic_bench)
#   unknown_outputs = N     output bits X or Z after reset (row logic_reset)
# Exit 0 when all three ran to their summary lines (signoff judges the figures); 1 when a build
# failed or a run stopped without its summary line. Work files in $SIGNOFF_DIR (default
# build/logic/bench/run). LOGIC_PARAMS="TT COLD HOT SS_HOT" names other parameter sets (design runs).
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.." || exit 1
out=${SIGNOFF_DIR:-build/logic/bench/run}
mkdir -p "$out" build/logic/bench || exit 1
read -r -a params <<< "${LOGIC_PARAMS:-tests/cases/logic/tt.params tests/cases/logic/tt_m40.params tests/cases/logic/tt_125.params tests/cases/logic/ss_hot.params}"
rtl=(rtl/*.sv)
die() { echo "logic.sh: $*" >&2; exit 1; }
[ ${#params[@]} = 4 ] || die "four parameter sets are needed (tt, -40 C, 125 C, ss_hot)"
# the tt set and the sources must be there; the other sets serve the cases that name them, which
# fail (and say why) without them
for f in "${params[0]}" "${rtl[@]}" tb/logic_bench.cpp tb/seq_check.sv tb/reset_test.sv; do
  [ -f "$f" ] || die "$f is missing"
done

# 1. build afresh (the Verilated logic always; the model's objects when older than their sources)
t0=$(date +%s.%N)
rm -rf build/logic/bench/vlogic build/logic/bench/logic_bench
make -s -f tb/logic.mk build/logic/bench/logic_bench > "$out/build.log" 2>&1 \
  || { tail -20 "$out/build.log" >&2; die "the bench's build failed (see $out/build.log)"; }
t1=$(date +%s.%N)
build/logic/bench/logic_bench "${params[@]}" > "$out/bench.log" 2> "$out/bench.err"
rc=$?
t2=$(date +%s.%N)
[ $rc = 0 ] || { cat "$out/bench.err" >&2; die "the bench stopped (exit $rc)"; }
bf=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
bc=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/bench.log")
[ -n "$bf" ] && [ -n "$bc" ] || die "the bench printed no failures and checks lines (see $out/bench.log)"
grep -v -E '^(failures|checks) = ' "$out/bench.log"

# 2. the directed sequence check (Icarus)
iverilog -g2012 -o "$out/seq_check.vvp" "${rtl[@]}" tb/seq_check.sv > "$out/seq_check.build.log" 2>&1 \
  || { cat "$out/seq_check.build.log" >&2; die "tb/seq_check.sv does not build"; }
vvp -n "$out/seq_check.vvp" > "$out/seq_check.log" 2>&1
sf=$(sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\2/p' "$out/seq_check.log" | tail -1)
[ -n "$sf" ] || { tail -5 "$out/seq_check.log" >&2; die "tb/seq_check.sv stopped without its summary"; }
echo "# directed sequence check (tb/seq_check.sv, Icarus): $(grep -E 'passed, ' "$out/seq_check.log" | tail -1)"
grep '^FAIL' "$out/seq_check.log" | sed 's/^/#   seq_check /'

# 3. the reset test (Icarus)
iverilog -g2012 -Wall -o "$out/reset_test.vvp" "${rtl[@]}" tb/reset_test.sv > "$out/reset_test.build.log" 2>&1 \
  || { cat "$out/reset_test.build.log" >&2; die "tb/reset_test.sv does not build"; }
vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1
uo=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/reset_test.log" | tail -1)
[ -n "$uo" ] || { tail -5 "$out/reset_test.log" >&2; die "tb/reset_test.sv stopped without unknown_outputs"; }
grep '^unknown:' "$out/reset_test.log" | head -20 | sed 's/^/#   reset_test /'
t3=$(date +%s.%N)

awk -v b="$t0" -v m="$t1" -v r="$t2" -v e="$t3" 'BEGIN { printf "# times: build %.1f s, bench %.1f s, Icarus checks %.1f s\n", m - b, r - m, e - r }'
echo "bench_checks = $bc"
echo "bench_failures = $bf"
echo "seq_check_failures = $sf"
echo "failures = $((bf + sf))"
echo "unknown_outputs = $uo"
exit 0
