#!/usr/bin/env bash
# pfd_sweep.sh CORNER - the PFD's UP and DN duty against the phase error (design review F10), a
# design bench outside signoff (make pfd-sweep CORNER=...).
# Six transients of benches/pfd_sweep.sp (the PFD loaded by the pump, its filter, its iref from the
# ring's tail line, and the phase window): reference duty 30, 50 and 70 %, fb high 8 ns (N = 10)
# and 10 ns (N = 20), each stepping e = t(fb) - t(ref) in 1 ns steps from 0 to +19 ns, then again
# from 0 to -19 ns (as the loop leaves lock, from the state at zero error), three reference cycles
# a step; two ngspice runs at a time, in build/pfd/sweep/CORNER/.
# Each step is read in its second cycle: a window of one period from 0.1 ns after that cycle's
# first input edge (ref for e >= 0, fb for e < 0). The PFD answers an edge 0.1 ns or more after
# it and its answer (reset included) ends within 1 ns, so each window holds one cycle's events,
# all of the same step (the third cycle keeps the next step's first edge out of it). It gives UP
# and DN duty (time above vdd/2) and the longest time both are above vdd/2 at once.
# Fails (exit 1) when a run fails or a window holds no data, when any step holds both outputs high
# longer than the reset pulse (the longest both-high time at e = 0 of the same transient) plus
# MARGIN_PS, or when UP less DN duty does not rise by at least 2.5 % a step (5 % nominal: the
# characteristic must be monotone over the whole +-19 ns).
# Writes doc/results/pfd-sweep-CORNER.txt (the table and the figures). SWEEP_PFD=FILE runs a
# design copy of the PFD in place of blocks/pfd.sp (its result is written under build/ only).
set -euo pipefail
corner=${1:?corner}
root=$PWD
MARGIN_PS=20
deck=benches/pfd_sweep.sp
pfd=${SWEEP_PFD:-$root/blocks/pfd.sp}
[ -f "$pfd" ] || { echo "pfd_sweep.sh: no PFD netlist $pfd" >&2; exit 1; }
dir=$root/build/pfd/sweep/$corner
[ -z "${SWEEP_PFD:-}" ] || dir=$root/build/pfd/sweep/$(basename "$pfd" .sp)-$corner
rm -rf "$dir"; mkdir -p "$dir"
bash benches/corner.sh "$corner" "$dir"
vdd=$(awk '/^\.param vdd=/{sub(/.*vdd=/,""); print}' "$dir/$corner.spice")
[ -n "$vdd" ] || { echo "pfd_sweep.sh: no vdd in the corner header" >&2; exit 1; }

cases="30_8 30_10 50_8 50_10 70_8 70_10"
for c in $cases; do
  d=${c%_*}; th=${c#*_}
  mkdir -p "$dir/$c"
  # fb: rising at t0 + m per + e(m) (t0 = 5 ns, per = 20 ns; step j = floor(m/3) has e = j ns for
  # j <= 19 and e = 20 - j ns for j >= 20), high th ns
  awk -v th="$th" -v vdd="$vdd" 'BEGIN {
      printf "Vfb fbs 0 pwl(0 0\n"
      for (m = 0; m < 120; m++) {
        j = int(m / 3); e = (j <= 19 ? j : 20 - j); ts = 5 + 20 * m + e
        printf "+ %.3fn 0 %.3fn %s %.3fn %s %.3fn 0\n", ts, ts + 0.1, vdd, ts + th, vdd, ts + th + 0.1
      }
      printf "+ )\n" }' > "$dir/$c/fb_steps.inc"
  { echo "* pfd sweep at $corner, duty $d %, fb high $th ns (written by benches/pfd_sweep.sh)"
    echo ".include $dir/$corner.spice"
    sed -e '1d' -e "s|\.\./blocks/pfd\.sp|$pfd|" -e "s|\.\./blocks/|$root/blocks/|g" \
        -e "s|\.\./benches/|$root/benches/|g" -e "s|^\.param per=20n t0=5n duty=0.5|.param per=20n t0=5n duty=0.$d|" \
        "$deck"; } > "$dir/$c/run.sp"
  grep -q "duty=0.$d\$" "$dir/$c/run.sp" || { echo "pfd_sweep.sh: duty not set in $c/run.sp" >&2; exit 1; }
  cp "$dir/.spiceinit" "$dir/$c/"
done

export PDK=ihp-sg13g2
start=$(date +%s)
# two runs at a time (SWEEP_JOBS=1: one, beside another bench)
printf '%s\n' $cases | xargs -P "${SWEEP_JOBS:-2}" -I{} bash -c \
  'cd "$1/$2" && ngspice -b run.sp > run.log 2>&1; echo $? > rc' _ "$dir" {}
fail=0
for c in $cases; do
  rc=$(cat "$dir/$c/rc" 2>/dev/null || echo 1)
  if [ "$rc" != 0 ] || grep -qiE '^error|fatal|timestep too small' "$dir/$c/run.log" || [ ! -s "$dir/$c/sweep.txt" ]; then
    echo "pfd_sweep.sh: run $c failed, see $dir/$c/run.log" >&2; fail=1
  fi
done
[ $fail = 0 ] || exit 1
secs=$(( $(date +%s) - start ))

# measure each window of each run; prints the table rows and a verdict line per case
measure() {
  awk -v vh="$(awk -v v="$vdd" 'BEGIN{print v/2}')" -v margin="$MARGIN_PS" -v tag="$1" '
  # interval of a segment (t1,a)-(t2,b) where the signal is above vh: sets lo, hi (lo > hi: none)
  function above(t1, t2, a, b) {
    if (a > vh && b > vh) { lo = t1; hi = t2 }
    else if (a <= vh && b <= vh) { lo = 1; hi = 0 }
    else { tc = t1 + (vh - a) / (b - a) * (t2 - t1); if (a > vh) { lo = t1; hi = tc } else { lo = tc; hi = t2 } }
  }
  NR == 1 {
    # window of step j (e = j, then 20 - j ns): [t0 + (3j+1) per + min(0, e) + 0.1 ns, + per]
    for (j = 0; j < 40; j++) { e = (j <= 19 ? j : 20 - j); ee[j] = e
      ws[j] = 5e-9 + (3 * j + 1) * 20e-9 + (e < 0 ? e * 1e-9 : 0) + 0.1e-9 }
    j = 0; next }
  { t = $1 + 0; u = $4 + 0; d = $5 + 0
    if (NR > 2) {
      while (j < 40 && tp >= ws[j] + 20e-9) j++
      if (j < 40 && tp >= ws[j] && t <= ws[j] + 20e-9) {
        n[j]++
        above(tp, t, up, u); ul = lo; uh = hi; if (uh > ul) tu[j] += uh - ul
        above(tp, t, dp, d); dl = lo; dh = hi; if (dh > dl) td[j] += dh - dl
        bl = (ul > dl ? ul : dl); bh = (uh < dh ? uh : dh)
        if (bh > bl) {
          if (!(j in run) || rend[j] < bl - 1e-15) { run[j] = bl }
          rend[j] = bh; len = bh - run[j]; if (len > bmax[j]) bmax[j] = len
        }
      }
    }
    tp = t; up = u; dp = d }
  END {
    ok = 1
    for (j = 0; j < 40; j++) if (n[j] < 10) { printf "# no data in the window of step %d (e = %d ns)\n", j, ee[j]; ok = 0 }
    # the reset pulse: both-high at e = 0 (step 0); every window is judged, the second e = 0 too
    r0 = bmax[0] * 1e12; lim = r0 + margin; worst = 0; wj = 0; mono = 1
    for (j = 0; j < 40; j++) { b = bmax[j] * 1e12; if (b > worst) { worst = b; wj = ee[j] } }
    # table by e, -19 to +19 (steps 39 down to 21, then 0 to 19); the second e = 0 (step 20) as a note
    k = 0
    for (j = 39; j >= 21; j--) ord[k++] = j
    for (j = 0; j <= 19; j++) ord[k++] = j
    for (k = 0; k < 39; k++) {
      j = ord[k]; pu = tu[j] / 20e-9 * 100; pd = td[j] / 20e-9 * 100; b = bmax[j] * 1e12
      printf "%4d %7.2f %7.2f %9.1f\n", ee[j], pu, pd, b
      net[k] = pu - pd
      if (k > 0 && net[k] - net[k-1] < 2.5) { mono = 0; bad = bad " " ee[j] }
    }
    printf "# e = 0 again after +19 ns: UP %.2f %%, DN %.2f %%, both-high %.1f ps\n", tu[20] / 20e-9 * 100, td[20] / 20e-9 * 100, bmax[20] * 1e12
    printf "# reset pulse (both high at e = 0) %.1f ps; limit %.1f ps; longest both-high %.1f ps at e = %d ns\n", r0, lim, worst, wj
    if (!mono) printf "# not monotone: UP less DN rises by less than 2.5 %% into e =%s ns\n", bad
    if (worst > lim) ok = 0
    if (!mono) ok = 0
    printf "RESULT %s %.1f %.1f %d %d\n", tag, r0, worst, mono, ok
  }' "$2"
}

out=doc/results/pfd-sweep-$corner.txt
[ "$pfd" = "$root/blocks/pfd.sp" ] || out=$dir/pfd-sweep-$corner.txt
tmp=$dir/result.txt
{ echo "# pfd sweep at $corner, schematic; written by benches/pfd_sweep.sh (benches/pfd_sweep.sp, ${pfd#$root/}) on $(date -u +%Y-%m-%d); $secs s wall for six runs, ${SWEEP_JOBS:-2} at a time"
  echo "# e = t(fb) - t(ref) in ns; UP and DN duty in % of the 20 ns cycle; longest both-high time in the cycle in ps"
  echo "# limit: both-high <= the reset pulse (both-high at e = 0 in the same run) + $MARGIN_PS ps; UP less DN rising >= 2.5 % a 1 ns step"
} > "$tmp"
allok=1; gworst=0
for c in $cases; do
  d=${c%_*}; th=${c#*_}; n=10; [ "$th" = 10 ] && n=20
  echo "# reference duty $d %, fb high $th ns (N = $n)" >> "$tmp"
  echo "# e_ns  up_pct  dn_pct  both_ps" >> "$tmp"
  measure "d${d}_n$n" "$dir/$c/sweep.txt" > "$dir/$c/table.txt"
  grep -v '^RESULT' "$dir/$c/table.txt" >> "$tmp"
  read -r _ tag r0 worst mono ok < <(grep '^RESULT' "$dir/$c/table.txt") \
    || { echo "pfd_sweep.sh: no result for $c" >&2; exit 1; }
  echo "both_high_max_ps_$tag = $worst" >> "$tmp.fig"
  echo "reset_pulse_ps_$tag = $r0" >> "$tmp.fig"
  echo "monotone_$tag = $mono" >> "$tmp.fig"
  [ "$ok" = 1 ] || allok=0
  gworst=$(awk -v a="$gworst" -v b="$worst" 'BEGIN{print (b > a ? b : a)}')
done
cat "$tmp.fig" >> "$tmp"; rm -f "$tmp.fig"
echo "both_high_max_ps = $gworst" >> "$tmp"
echo "sweep_pass = $allok" >> "$tmp"
mv "$tmp" "$out"
cat "$out"
[ "$allok" = 1 ] || { echo "pfd_sweep.sh: FAIL at $corner: both outputs held high beyond the reset pulse, or UP less DN not monotone" >&2; exit 1; }
