#!/usr/bin/env bash
# osc_loadcheck.sh CORNER - design check of the osc bench's clk load (not part of CI).
# The osc bench loads the d2s with the gates that clk drives in the divider and the output stage.
# This script runs the bench's window points (16 bands at 0.70, 0.80, 0.90 V, the header's
# temperature only) twice at CORNER, on two cores: once as the bench stands, once with the whole
# divider (N = 20, counting) and output stage (into 100 fF) in place of that load, and writes both
# tables, their difference a point and each run's time to doc/results/osc-loadcheck-CORNER.txt.
# Fails when either run fails or prints no frequency.
set -euo pipefail
corner=${1:?corner}
root=$PWD
dir=build/bench/osc-loadcheck/$corner
rm -rf "$dir"; mkdir -p "$dir/gates" "$dir/cells" doc/results
export PDK=ihp-sg13g2
for v in gates cells; do
  bash benches/corner.sh "$corner" "$dir/$v"
  { echo "* osc load check ($v) at $corner (written by benches/osc_loadcheck.sh)"
    echo ".include $root/$dir/$v/$corner.spice"
    sed -e '1d' -e "s|\.\./blocks/|$root/blocks/|g" -e 's/^while tr < 3$/while tr < 1/' benches/osc.sp
  } > "$dir/$v/run.sp"
done
grep -q '^while tr < 1$' "$dir/gates/run.sp" || { echo "osc_loadcheck.sh: the bench's temperature loop was not found" >&2; exit 1; }
# the whole cells in place of the gate load (between the bench's "clk load" markers)
cat > "$dir/cells.load" <<EOF
.include $root/blocks/div.sp
.include $root/blocks/outbuf.sp
* divider, N = 20 (n4..n0 = 10100), counting; fb loaded by the PFD input and the logic (10 fF)
Vn4 n4 0 {vdd}
Vn3 n3 0 0
Vn2 n2 0 {vdd}
Vn1 n1 0 0
Vn0 n0 0 0
Vrst rst 0 0
Xdiv clk n0 n1 n2 n3 n4 rst fb vdig 0 div
Cfb fb 0 10f
* output stage: clk selected and enabled; reference 50 MHz through 50 ohm, 100 ps edges
Vref refs 0 pulse(0 {vdd} 1.001u 100p 100p 9.9n 20n)
Rref refs ref 50
Vbyp byp 0 0
Ven en 0 {vdd}
Xout clk ref byp en out vdig 0 outbuf
Cout out 0 100f
EOF
awk -v f="$dir/cells.load" '
  /^\* ---- clk load \(begin\)/ { while ((getline l < f) > 0) print l; skip = 1; next }
  /^\* ---- clk load \(end\)/ { skip = 0; next }
  !skip' "$dir/gates/run.sp" > "$dir/cells/run.sp"
grep -q '^Xdiv ' "$dir/cells/run.sp" || { echo "osc_loadcheck.sh: the bench's clk load markers were not found" >&2; exit 1; }
sed -i 's/(gates) at/(cells) at/' "$dir/cells/run.sp"

# every window point at any corner (the bench runs its 0.80 V points only at a corner's own
# condition unless osc_every_point is set)
run() { local t0=$SECONDS; ( cd "$dir/$1" && ngspice -b -D osc_every_point=1 run.sp > run.log 2>&1 ); echo $((SECONDS - t0)) > "$dir/$1/seconds"; }
run gates & p1=$!
run cells & p2=$!
wait $p1 || { echo "osc_loadcheck.sh: ngspice failed, see $dir/gates/run.log" >&2; exit 1; }
wait $p2 || { echo "osc_loadcheck.sh: ngspice failed, see $dir/cells/run.log" >&2; exit 1; }
for v in gates cells; do
  if grep -qiE '^error|fatal|timestep too small' "$dir/$v/run.log"; then
    echo "osc_loadcheck.sh: ngspice reported an error, see $dir/$v/run.log" >&2; exit 1
  fi
done

out=doc/results/osc-loadcheck-$corner.txt
awk -v sg="$(cat "$dir/gates/seconds")" -v sc="$(cat "$dir/cells/seconds")" -v c="$corner" '
  FNR == 1 { file++ }
  /^f_b[0-9][0-9]_v0[0-9]+ = / { if (file == 1) g[$1] = $3; else w[$1] = $3; if (file == 1) order[++n] = $1 }
  END {
    if (n != 48) { print "osc_loadcheck.sh: " n " of 48 points from the gate-load run" > "/dev/stderr"; exit 1 }
    printf "# osc bench window points at %s, schematic, the header temperature only: the clk load as the bench has it\n", c
    printf "# (gates) against the whole divider (N = 20, counting) and output stage (cells); written by\n"
    printf "# benches/osc_loadcheck.sh on %s\n", strftime("%Y-%m-%d", systime(), 1)
    for (i = 1; i <= n; i++) {
      k = order[i]
      if (!(k in w)) { print "osc_loadcheck.sh: no " k " from the whole-cells run" > "/dev/stderr"; exit 1 }
      d = (g[k] - w[k]) / w[k] * 100
      printf "%s_gates_mhz = %s\n%s_cells_mhz = %s\n%s_diff_pct = %.4f\n", k, g[k], k, w[k], k, d
      s += d; if (d * d > m * m) m = d
    }
    printf "diff_mean_pct = %.4f\ndiff_worst_pct = %.4f\n", s / n, m
    printf "seconds_gates = %d\nseconds_cells = %d\n", sg, sc
  }' "$dir/gates/run.log" "$dir/cells/run.log" > "$out.tmp"
mv "$out.tmp" "$out"
tail -4 "$out"
