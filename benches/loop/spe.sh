#!/usr/bin/env bash
# spe.sh MODE RUN OUT [ARGS] - design runs that settle and explain the loop bench's static phase
# error (design review, the note after F13). RUN is the run folder of a loop bench run at one corner
# (signoff sim signoff/surfclock.toml loop --corner C --out DIR, LOOP_SKIP=b is enough: RUN =
# DIR/spec/loop/C), holding run (a)'s deck run_a.sp with header.spice (the corner), cells.spice
# (the cells as signoff simulated them, the drawn pump's extraction among them), pll_a.sp and
# osc_fit_models.sp. Nothing there is rebuilt: every mode runs those cells at that corner. OUT is
# created (an earlier OUT is emptied). One ngspice process a mode (set num_threads=1); each exits
# non-zero when ngspice or a measurement fails. SPE_DRY=1 writes a mode's deck and stops; SPE_REUSE=DIR
# (mode long) measures DIR's ended run again without simulating. Never edit this file while one of
# its runs is going: bash reads a script as it runs. Modes:
#
# long RUN OUT [KMAX] [DRIFT] [NHOLD]: run (a) carried on until its offset has settled. Writes
#   run_long.sp, run (a)'s deck (same circuit, operating point, start 0.5 ns off and steps) with:
#   - the reference's edges carried to KMAX + 1 cycles (default 480) and the stop rule tightened:
#     every 5 cycles from cycle 25 the deck's own check (every fb within 0.3 ns and the drift
#     within DRIFT, default 0.5e-12 s: in a deck of the earlier rule the drift of the last 20
#     reference edges' halves, against its 5e-12; in a deck of the settling rule the drift
#     between the last 20 and the 20 before, against its 1.25e-12), met at NHOLD checks in a row
#     (default 8, 40 cycles: at ss_hot the earlier rule at 0.5 ps met once by chance at cycle 145
#     while the offset still moved 1.4 ps every 10 cycles), or KMAX cycles; each check also
#     prints the halves' means of the last 20 ("mean_a K MEAN1 MEAN2", seconds). The deck writes
#     the reference's edges with 7 digits, as the bench does (within 0.5 ps below 10 us): at
#     10 us the edges step by up to 5 ps (4.6 ps in the ss_hot run, whose offset then moved by
#     +5 ps and back over 20 cycles), so KMAX stays at 480 (9.6 us) by default. In a deck of the
#     earlier rule the check reads crossing times with meas, which keeps 7 digits (0.5 ps at
#     3 us); cycles.txt is pllmeas's, from the recorded waveforms;
#   - a zero-volt ammeter between the pump's output and vctrl (pll_a_spe.sp: Vcpm, positive into
#     vctrl), and the PFD's internal clocks (clku, clkd: the flip-flops' clock pins), up and dn
#     recorded (run_long_pfd.txt).
#   Then (pllmeas and awk) for each compared reference edge k, into cycles.txt:
#     t_ref  e = t_fb - t_ref at vdd/2 on the nets ref and fb (the bench's offset)
#     d_r = t_clku - t_ref   d_f = t_clkd - t_fb   (each input's path to its flip-flop's clock pin)
#     e_ff = t_clkd - t_clku = e + d_f - d_r       (the offset the flip-flops compare)
#     w_up, w_dn   the UP and DN pulse widths at vdd/2   q_cp   the pump's charge over the cycle
#                  (from 5 ns before reference edge k to 5 ns before edge k + 1), fC, > 0 into vctrl
#   and means every 5 cycles (offsets5.txt: "k t_us mean_e_ps"), exponentials fitted to those means
#   from cycles 60 and 100 to the end (e(t) = e_inf + A exp(-(t - t0)/tau), least squares, tau by
#   golden-section search), the last 20 cycles' means and the deck's settled voltages (summary.txt).
#
# leak RUN OUT [V...]: the DC current that each cell draws from the filter's nodes, every node held
#   at V (default 0.80 V, and the settled vctrl if given): the preset switches open (gate A on vctrl,
#   gate B on vc1, vtap from the bias), the v2i's input on vtune (its tail into the ring's tail
#   diode), the filter with all three nodes at V, and the pump idle (UP and DN off) on vctrl. Prints
#   "leak_CELL_NODE_na_vMMM" lines, > 0 into the filter. pwin has no terminal on these nodes.
#
# paths RUN OUT: the ref and fb paths to the PFD's flip-flops, 10 reference cycles: (A) as run (a)
#   (ref through 50 ohm with its route; fb from a 50 ps edge through the stand-in for the divider's
#   output flop and the divider's own output chain, osc_fit_out) and (B) as the real loop (ref also
#   into the output stage; fb from the divider itself at N, clocked by an ideal N x 50 MHz clk).
#   Prints d_r and d_f of each (ps, the last cycle) and fb's 10 to 90 % rise.
#
# pulse RUN OUT V OFFSET_PS: benches/pump_pulse.sp (the PFD driving the pump for 2 us from its DC
#   point, the filter on vctrl held at V through 10 ohm, iref from the ring's tail line) on RUN's
#   cells and corner, with the tail line's vtune at V too and one point (V), the reference OFFSET_PS
#   behind fb in the 2 us run (0: the bench's zero phase error). Prints that deck's figures.
set -euo pipefail
mode=${1:?mode: long, leak, paths or pulse}; shift
case $mode in long|leak|paths|pulse) ;; *) echo "spe.sh: mode '$mode' is not long, leak, paths or pulse" >&2; exit 2 ;; esac
run=${1:?run folder of a loop bench run (DIR/spec/loop/CORNER)}; out=${2:?output folder}; shift 2
root=$PWD
meas=$root/build/meas/pllmeas
[ -x "$meas" ] || { echo "spe.sh: $meas is missing (make meas)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "spe.sh: PDK_ROOT is not set" >&2; exit 1; }
for f in run_a.sp header.spice cells.spice pll_a.sp osc_fit_models.sp; do
  [ -s "$run/$f" ] || { echo "spe.sh: $run/$f is missing" >&2; exit 1; }
done
run=$(cd "$run" && pwd)
vdd=$(awk '$1 == ".param" { for (i = 2; i <= NF; i++) if ($i ~ /^vdd=/) { sub(/^vdd=/, "", $i); print $i } }' "$run/header.spice")
[ -n "$vdd" ] || { echo "spe.sh: no vdd in $run/header.spice" >&2; exit 1; }
h=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
rm -rf "$out"; mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
export PDK=ihp-sg13g2
spice() {  # DECK: one ngspice run that must end cleanly (its log: DECK less .sp, .log)
  local log=${1%.sp}.log
  [ -z "${SPE_DRY:-}" ] || { echo "spe.sh: SPE_DRY: $PWD/$1 written, not run" >&2; exit 0; }
  ngspice -b "$1" > "$log" 2>&1 || true
  if grep -qiE '^(error|.*fatal)|timestep too small|no such vector|failed!' "$log" || ! grep -q '^deck_end' "$log"; then
    echo "spe.sh: ngspice failed on $1 (see $PWD/$log)" >&2
    grep -iE 'error|fatal|timestep too small|no such vector|failed' "$log" | head -5 >&2; exit 1
  fi
}
case $mode in
long)
kmax=${1:-480}; drift=${2:-0.5e-12}; nhold=${3:-8}
[[ "$kmax" =~ ^[0-9]+$ ]] && [ "$kmax" -ge 30 ] || { echo "spe.sh: KMAX '$kmax' is not a cycle count >= 30" >&2; exit 2; }
[[ "$nhold" =~ ^[1-9][0-9]*$ ]] || { echo "spe.sh: NHOLD '$nhold' is not a count >= 1" >&2; exit 2; }
[ -z "${SPE_REUSE:-}" ] || SPE_REUSE=$(cd "$SPE_REUSE" && pwd)
cp "$run"/{header.spice,cells.spice,pll_a.sp,osc_fit_models.sp,run_a.sp} "$out/"
cd "$out"

# the pump's output through an ammeter
awk '$1 == "Xcp" { if ($6 != "vctrl") exit 1; $6 = "vcpm"; print; print "Vcpm vcpm vctrl 0"; n++; next }
     { print } END { if (n != 1) exit 1 }' pll_a.sp > pll_a_spe.sp \
  || { echo "spe.sh: no single Xcp with vctrl as its fifth port in pll_a.sp" >&2; exit 1; }

tr0=$(awk '$1 == "let" && $2 == "tr0" { print $4 }' run_a.sp)
tref=$(awk '$1 == "let" && $2 == "tref" { print $4 }' run_a.sp)
[ -n "$tr0" ] && [ -n "$tref" ] || { echo "spe.sh: no tr0 or tref in the run's deck" >&2; exit 1; }
tstop=$(awk -v a="$tr0" -v k="$kmax" -v t="$tref" 'BEGIN { printf "%.10g", a + (k + 1) * t }')

awk -v here="$PWD" -v kmax="$kmax" -v drift="$drift" -v nhold="$nhold" -v tstop="$tstop" -v tr0="$tr0" -v tref="$tref" -v vdd="$vdd" '
  function refpwl(   k, t) {
    printf "Vref ref_s 0 pwl(0 0"
    for (k = 0; ; k++) { t = tr0 + k * tref; if (t - 60e-12 > tstop) break
      printf "\n+ %.6e 0 %.6e %g %.6e %g %.6e 0", t - 50e-12, t + 50e-12, vdd, t + tref/2 - 50e-12, vdd, t + tref/2 + 50e-12 }
    printf ")\n" }
  /^\.include .*header\.spice$/ { print ".include " here "/header.spice"; n1++; next }
  /^\.include .*cells\.spice$/  { print ".include " here "/cells.spice"; n2++; next }
  /^\.include pll_a\.sp$/       { print ".include pll_a_spe.sp"; n3++; next }
  /^Vref ref_s 0 pwl\(/         { skip = 1; refpwl(); n4++; next }
  skip && /^\+/                 { next }
  skip                          { skip = 0 }
  /^tran 20p /                  { $3 = tstop; print; n5++; next }
  /^ *if k \+ 5 > [0-9]+$/      { sub(/> [0-9]+$/, "> " kmax); print; n6++; next }
  # the tightened rule, held at nhold checks in a row (hold counts them; reset when it fails)
  /^ *if drift(40)? < (5|1\.25)e-12$/ { v = ($2 == "drift40") ? "drift40" : "drift"; print "    if " v " < " drift; getline; if ($0 !~ /let locked = 1/) exit 1
                                  print "      let hold = hold + 1"; print "    else"; print "      let hold = 0"; print "    end"
                                  print "    if hold >= " nhold; print $0; n7++; next }
  /^let go = 1$/                { print; print "let hold = 0"; next }
  /^ *echo "check_a /           { print; print "  let m1 = s1/10"; print "  let m2 = s2/10"; print "  echo \"mean_a $&k $&m1 $&m2\""; n8++; next }
  /^save v\(ref\) v\(fb\)/      { print $0 " v(xpll.xpfd.clku) v(xpll.xpfd.clkd) v(xpll.up) v(xpll.dn) i(v.xpll.vcpm)"; n9++; next }
  /^wrdata run_a\.txt /         { print; print "wrdata run_long_pfd.txt v(xpll.xpfd.clku) v(xpll.xpfd.clkd) v(xpll.up) v(xpll.dn) i(v.xpll.vcpm)"; n10++; next }
  { print }
  END { if (n1 != 1 || n2 != 1 || n3 != 1 || n4 != 1 || n5 != 1 || n6 != 1 || n7 != 1 || n8 != 1 || n9 != 1 || n10 != 1) {
          printf "spe.sh: run_a.sp is not the form this script edits (%d %d %d %d %d %d %d %d %d %d)\n", n1, n2, n3, n4, n5, n6, n7, n8, n9, n10 > "/dev/stderr"; exit 1 } }
' run_a.sp > run_long.sp

echo "spe.sh: [$(date -u +%H:%M:%S)] run_long.sp: up to $kmax cycles, drift rule $drift s at $nhold checks in a row, in $PWD" >&2
# the operating point: the run's own recipe first; an operating point that source stepping missed
# and that ngspice then took from a transient (at tt the ammeter's node made source stepping fail
# and the run started 11 ns off) is refused, and the loop bench's other recipes follow in its order
# of preference: C (Newton, gmin stepping, source stepping), E (ngspice's defaults, no optran), D (as
# the run's with 10 Gohm from every node, 100 pA at 1 V)
if [ -n "${SPE_REUSE:-}" ]; then
  # SPE_REUSE=DIR: the measurements again on the ended run in DIR (its run_long.log, run_a.txt,
  # run_long_pfd.txt and recipe.txt), no simulation; DIR's deck must be the one written here
  for f in run_long.sp run_long.log run_a.txt run_long_pfd.txt recipe.txt; do
    [ -s "$SPE_REUSE/$f" ] || { echo "spe.sh: SPE_REUSE: $SPE_REUSE/$f is missing" >&2; exit 1; }
  done
  grep -q '^deck_end' "$SPE_REUSE/run_long.log" || { echo "spe.sh: SPE_REUSE: $SPE_REUSE/run_long.log did not end" >&2; exit 1; }
  r=$(awk '{ print $3 }' "$SPE_REUSE/recipe.txt")
  cmp -s <(grep -v '^\.include\|^\.options\|^optran' run_long.sp) <(grep -v '^\.include\|^\.options\|^optran' "$SPE_REUSE/run_long.sp") \
    || { echo "spe.sh: SPE_REUSE: $SPE_REUSE/run_long.sp is not this deck" >&2; exit 1; }
  cp "$SPE_REUSE"/{run_long.sp,run_long.log,run_a.txt,run_long_pfd.txt,recipe.txt} .
  secs=$(awk -F' = ' '$1 == "sim_seconds" { print $2 }' "$SPE_REUSE/summary.txt" 2>/dev/null); secs=${secs:-0}
  echo "spe.sh: SPE_REUSE: measurements on $SPE_REUSE's ended run (recipe $r)" >&2
else
cp run_long.sp run_long.A.sp
t0=$(date +%s)
for r in A C E D; do
  case $r in
    A) cp run_long.A.sp run_long.sp ;;
    C) sed -e 's/^\.options noopiter gminsteps=-1 rshunt=1e12$/.options rshunt=1e12/' -e 's/^optran 0 0 1 /optran 1 1 1 /' run_long.A.sp > run_long.sp ;;
    E) sed -e 's/^\.options noopiter gminsteps=-1 rshunt=1e12$/.options rshunt=1e12/' -e '/^optran /d' run_long.A.sp > run_long.sp ;;
    D) sed -e 's/^\.options noopiter gminsteps=-1 rshunt=1e12$/.options noopiter gminsteps=-1 rshunt=1e10/' run_long.A.sp > run_long.sp ;;
  esac
  [ "$r" = A ] || ! cmp -s run_long.sp run_long.A.sp || { echo "spe.sh: run_long.sp has not the options that recipe $r edits" >&2; exit 1; }
  spice run_long.sp
  if grep -qiE 'transient op started|far_off_a' run_long.log; then
    mv run_long.log "run_long.$r.log"; echo "spe.sh: note: recipe $r: no operating point from the preset (transient op or a far-off start), next recipe" >&2; continue
  fi
  echo "recipe_long = $r" > recipe.txt; break
done
[ -s recipe.txt ] || { echo "spe.sh: no recipe gave run_long.sp an operating point" >&2; exit 1; }
secs=$(( $(date +%s) - t0 ))
fi
t1=$(awk '$1 == "t_end_a" { print $2 }' run_long.log)
cyc=$(awk '$1 == "cycles_a" { print $2 }' run_long.log)
lk=$(awk '$1 == "locked_in_deck" { print $2 }' run_long.log)
echo "spe.sh: [$(date -u +%H:%M:%S)] ngspice done in $((secs / 60)) min $((secs % 60)) s: $cyc cycles, rule met $lk" >&2

"$meas" edges run_a.txt 1 "$h" rise > ref.e
"$meas" edges run_a.txt 2 "$h" rise > fb.e
"$meas" edges run_long_pfd.txt 1 "$h" rise > clku.e
"$meas" edges run_long_pfd.txt 2 "$h" rise > clkd.e
"$meas" edges run_long_pfd.txt 3 "$h" rise > upr.e
"$meas" edges run_long_pfd.txt 3 "$h" fall > upf.e
"$meas" edges run_long_pfd.txt 4 "$h" rise > dnr.e
"$meas" edges run_long_pfd.txt 4 "$h" fall > dnf.e
"$meas" lock ref.e fb.e "$t1" --cycles 20 --window 0.3e-9 --drift 5e-12 > lock_long.txt
"$meas" phase ref.e fb.e "$(awk -v a="$tr0" 'BEGIN { print a - 1e-9 }')" "$t1" --list > phase_long.txt

# per compared reference edge: the nearest edge of each other signal (within 2 ns), and the pump's
# charge over the cycle (trapezoid on the simulator's points of the ammeter's current, column 10)
awk -v t1="$t1" -v tref="$tref" '
  function near(a, n, t,   i, b, d, bd) { bd = 2e-9; b = ""
    for (i = 1; i <= n; i++) { d = a[i] - t; if (d < 0) d = -d; if (d < bd) { bd = d; b = a[i] } } return b }
  FILENAME ~ /clku\.e$/ { cu[++ncu] = $1; next }
  FILENAME ~ /clkd\.e$/ { cd[++ncd] = $1; next }
  FILENAME ~ /upr\.e$/  { ur[++nur] = $1; next }
  FILENAME ~ /upf\.e$/  { uf[++nuf] = $1; next }
  FILENAME ~ /dnr\.e$/  { dr[++ndr] = $1; next }
  FILENAME ~ /dnf\.e$/  { df[++ndf] = $1; next }
  FILENAME ~ /phase_long\.txt$/ { tr[++nr] = $1; e[nr] = $2; next }
  FILENAME ~ /run_long_pfd\.txt$/ {
    t = $1; i = $10
    if (np++) { while (kq <= nr && t > tr[kq] - 5e-9) kq++
                # the interval [tp, t] lies in cycle kq - 1 (after edge kq - 1 less 5 ns)
                if (kq >= 2) q[kq - 1] += 0.5 * (i + ip) * (t - tp) }
    else kq = 1
    tp = t; ip = i; next }
  END {
    printf "# k t_ref_s e_ps d_r_ps d_f_ps e_ff_ps w_up_ps w_dn_ps q_cp_fc\n"
    for (k = 1; k < nr; k++) {
      a = near(cu, ncu, tr[k]); b = near(cd, ncd, tr[k] + e[k])
      u0 = near(ur, nur, a); u1 = near(uf, nuf, a + 0.3e-9); d0 = near(dr, ndr, b); d1 = near(df, ndf, b + 0.3e-9)
      if (a == "" || b == "" || u0 == "" || u1 == "" || d0 == "" || d1 == "") { printf "spe.sh: cycle %d: an edge is missing\n", k > "/dev/stderr"; exit 1 }
      printf "%d %.12e %.4f %.4f %.4f %.4f %.4f %.4f %.5f\n", k, tr[k], e[k]*1e12, (a - tr[k])*1e12, (b - tr[k] - e[k])*1e12,
             (b - a)*1e12, (u1 - u0)*1e12, (d1 - d0)*1e12, q[k]*1e15 }
  }' clku.e clkd.e upr.e upf.e dnr.e dnf.e phase_long.txt run_long_pfd.txt > cycles.txt

# means every 5 cycles, from the first compared edge
awk -v tr0="$tr0" '!/^#/ { k = $1; s += $3; n++; ts += $2
    if (n == 5) { printf "%d %.5f %.4f\n", k, (ts / 5 - tr0) * 1e6, s / 5; s = n = ts = 0 } }' cycles.txt > offsets5.txt

# exponentials fitted to the 5-cycle means from cycle FROM to the end: for each tau, e_inf and A by
# linear least squares; tau (0.01 to 20 us) by golden-section search on the residual
fit() {  # FROM: "fitFROM_..." lines
  awk -v from="$1" '$1 >= from { n++; t[n] = $2; y[n] = $3 }
    function lsq(tau,   i, sx, sy, sxx, sxy, x, d) { sx = sy = sxx = sxy = 0
      for (i = 1; i <= n; i++) { x = exp(-(t[i] - t[1]) / tau); sx += x; sy += y[i]; sxx += x*x; sxy += x*y[i] }
      d = n * sxx - sx * sx; A = (n * sxy - sx * sy) / d; E = (sy - A * sx) / n
      r = 0; for (i = 1; i <= n; i++) { x = y[i] - E - A * exp(-(t[i] - t[1]) / tau); r += x*x }
      return r }
    END {
      if (n < 6) { printf "spe.sh: %d 5-cycle means from cycle %d: too few to fit\n", n, from > "/dev/stderr"; exit 1 }
      a = 0.01; b = 20; g = (sqrt(5) - 1) / 2
      c = b - g * (b - a); dd = a + g * (b - a); fc = lsq(c); fd = lsq(dd)
      for (it = 0; it < 200; it++) { if (fc < fd) { b = dd; dd = c; fd = fc; c = b - g * (b - a); fc = lsq(c) }
                                     else { a = c; c = dd; fc = fd; dd = a + g * (b - a); fd = lsq(dd) } }
      tau = (a + b) / 2; r = lsq(tau); p = "fit" from "_"
      printf "%spoints = %d\n%se_inf_ps = %.3f\n%sa_ps = %.3f\n%stau_us = %.5f\n%srms_ps = %.4f\n",
        p, n, p, E, p, A, p, tau, p, sqrt(r / n) }' offsets5.txt
}
{ fit 60; fit 100; } > fit.txt

# the last 20 compared cycles
awk '!/^#/ { n++; for (c = 3; c <= 9; c++) v[n, c] = $c } END {
    if (n < 20) exit 1
    for (c = 3; c <= 9; c++) { s = 0; for (i = n - 19; i <= n; i++) s += v[i, c]; m[c] = s / 20 }
    printf "last20_e_ps = %.3f\nlast20_d_r_ps = %.3f\nlast20_d_f_ps = %.3f\nlast20_e_ff_ps = %.3f\n", m[3], m[4], m[5], m[6]
    printf "last20_w_up_ps = %.3f\nlast20_w_dn_ps = %.3f\nlast20_q_cp_fc = %.5f\n", m[7], m[8], m[9] }' cycles.txt > summary.txt \
  || { echo "spe.sh: fewer than 20 compared cycles" >&2; exit 1; }
{ echo "cycles_run = $cyc"; echo "rule_met = $lk"; echo "sim_seconds = $secs"; cat recipe.txt
  awk '$1 == "snap" && $2 ~ /^xpll\.(vctrl|vc1|vtune)$/ { sub(/^xpll\./, "", $2); printf "settled_%s_v = %s\n", $2, $3 }' run_long.log
  cat lock_long.txt fit.txt; } >> summary.txt
cat summary.txt
;;

leak)
# ---- leak: DC currents from the filter's nodes ----------------------------------------------
[ $# -ge 1 ] || set -- 0.80
for v in "$@"; do [[ "$v" =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "spe.sh: '$v' is not a voltage" >&2; exit 2; }; done
cd "$out"
{ echo "* leakage on the filter's nodes at DC, each cell on its own held nodes (spe.sh leak)"
  echo ".include $run/header.spice"
  echo ".include $run/cells.spice"
  echo ".param vs=0.8"
  echo "Vdd vdd 0 {vdd}"; echo "Vpd pd 0 0"; echo "Vpe pe 0 0"
  echo "Xbias vdd 0 pd ifix vtap bias"
  echo "* preset, open: gate A on vctrl (pv), gate B on vc1 (pc), vtap from the bias"
  echo "Xpre vtap pv pc pe vdd 0 preset"; echo "Vpv pv 0 {vs}"; echo "Vpc pc 0 {vs}"
  echo "* v2i: input on vtune (vt), its tail into the ring's tail diode (27 units), settle 0, pd 0"
  echo "Xv2i vt ifix itail pe pd vdd 0 v2i"; echo "Vvt vt 0 {vs}"
  echo "XMdi itail itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 ad=1.16p as=1.16p pd=8.58u ps=8.58u"
  echo "* the filter, every node at the same voltage (no current through R1 and R3)"
  echo "Xlf lv lc lt 0 lf"; echo "Vlv lv 0 {vs}"; echo "Vlc lc 0 {vs}"; echo "Vlt lt 0 {vs}"
  echo "* the pump idle (UP and DN off) on the same tail line"
  echo "Xcp 0 vdd 0 vdd cv itail vdd 0 cp"; echo "Vcv cv 0 {vs}"
  echo ".options noopiter gminsteps=-1 rshunt=1e15"
  echo ".control"; echo "set num_threads=1"; echo "set numdgt=8"
  for v in "$@"; do
    echo "alterparam vs=$v"; echo "reset"; echo "op"
    m=$(awk -v v="$v" 'BEGIN { printf "%04d", v * 1000 + 0.5 }')
    # i(V) > 0 flows from the node into the source: current the cell puts into the filter's node
    for p in "preset_vctrl vpv" "preset_vc1 vpc" "v2i_vtune vvt" "lf_vctrl vlv" "lf_vc1 vlc" "lf_vtune vlt" "cp_idle_vctrl vcv"; do
      set -- $p; echo "let x = i($2)*1e9"; echo "echo leak_$1_na_v$m = \$&x"; done
    echo "let x = v(vtap)"; echo "echo vtap_v_v$m = \$&x"
  done
  echo "echo deck_end"; echo ".endc"; echo ".end"; } > leak.sp
spice leak.sp
grep -E '^[a-z_0-9]+ = ' leak.log | tee leak_figures.txt
;;

paths)
# ---- paths: ref and fb to the PFD's flip-flops, run (a)'s stand-in against the divider ----------
cd "$out"
nd=$(awk '$1 == "n_div" { print $3 }' "$run/figures.txt" 2>/dev/null); nd=${nd:-20}
tclk=$(awk -v n="$nd" 'BEGIN { printf "%.6g", 20e-9 / n }')
bits=$(awk -v n="$nd" 'BEGIN { for (i = 0; i < 5; i++) printf "%s ", (int(n / 2^i) % 2) ? "nh" : "0" }')
{ echo "* the ref and fb paths into the PFD's flip-flops (spe.sh paths): run (a)'s stand-in fb chain against the divider, N = $nd"
  echo ".include $run/header.spice"
  echo ".include $run/cells.spice"
  echo ".include $run/osc_fit_models.sp"
  echo "Vdd vdd 0 {vdd}"; echo "Ven en 0 {vdd}"; echo "Vnh nh 0 {vdd}"
  echo "* reference through 50 ohm, 100 ps edges, rising at 5 ns + k 20 ns"
  echo "Vref refs 0 pulse(0 {vdd} 4.95n 100p 100p 9.9n 20n)"
  echo "* A, as run (a): ref with its route; fb from a 50 ps edge (the dac bridge), the stand-in flop"
  echo "* inverter, the divider's output chain (osc_fit_out), fb's route"
  echo "Rra refs ref_a 50"; echo "Cwra ref_a 0 10f"
  echo "Vfbi fbi 0 pulse(0 {vdd} 4.975n 50p 50p 9.95n 20n)"
  echo "XMn1 fbn fbi 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u"
  echo "XMp1 fbn fbi vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u"
  echo "Xouta fbn fb_a vdd 0 osc_fit_out"; echo "Cwfa fb_a 0 8f"
  echo "Xpfda ref_a fb_a en upa upba dna dnba vdd 0 pfd"
  echo "Cu1 upa 0 3f"; echo "Cu2 upba 0 3f"; echo "Cu3 dna 0 3f"; echo "Cu4 dnba 0 3f"
  echo "* B, as the real loop: ref also into the output stage; fb from the divider at N (ideal clk)"
  echo "Rrb refs ref_b 50"; echo "Cwrb ref_b 0 10f"
  echo "Vclk clk 0 pulse(0 {vdd} 0.2n 40p 40p $(awk -v t="$tclk" 'BEGIN { printf "%.6g", t / 2 - 40e-12 }') $tclk)"; echo "Cwclk clk 0 8f"
  echo "Vrst rst 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)"
  echo "Xdiv clk $bits rst fb_b vdd 0 div"
  echo "Xob clk ref_b 0 en cko vdd 0 outbuf"; echo "Cko cko 0 100f"
  echo "Cwfb fb_b 0 8f"
  echo "Xpfdb ref_b fb_b en upb_ upbb dnb_ dnbb vdd 0 pfd"
  echo "Cu5 upb_ 0 3f"; echo "Cu6 upbb 0 3f"; echo "Cu7 dnb_ 0 3f"; echo "Cu8 dnbb 0 3f"
  echo ".options noopiter gminsteps=-1 rshunt=1e12"
  echo ".control"; echo "set num_threads=1"; echo "set numdgt=12"; echo "option method=gear"
  echo "tran 2p 205n 0 5p"
  echo "wrdata paths.txt v(ref_a) v(fb_a) v(xpfda.clku) v(xpfda.clkd) v(ref_b) v(fb_b) v(xpfdb.clku) v(xpfdb.clkd)"
  echo "echo deck_end"; echo ".endc"; echo ".end"; } > paths.sp
spice paths.sp
lo=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.1 * v }'); hi=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", 0.9 * v }')
last() { "$meas" edges paths.txt "$1" "$2" rise | tail -1; }
for s in a b; do
  c0=$([ $s = a ] && echo 0 || echo 4)
  r=$(last $((c0 + 1)) "$h"); f=$(last $((c0 + 2)) "$h"); cu=$(last $((c0 + 3)) "$h"); cd=$(last $((c0 + 4)) "$h")
  f10=$(last $((c0 + 2)) "$lo"); f90=$(last $((c0 + 2)) "$hi")
  awk -v s=$s -v r="$r" -v f="$f" -v cu="$cu" -v cd="$cd" -v a="$f10" -v b="$f90" 'BEGIN {
    if (r == "" || f == "" || cu == "" || cd == "" || a == "" || b == "") exit 1
    printf "d_r_ps_%s = %.3f\nd_f_ps_%s = %.3f\nfb_rise_ps_%s = %.3f\n", s, (cu - r) * 1e12, s, (cd - f) * 1e12, s, (b - a) * 1e12 }' \
    || { echo "spe.sh: paths: an edge is missing in case $s" >&2; exit 1; }
done | tee paths_figures.txt
;;

pulse)
# ---- pulse: benches/pump_pulse.sp at one point, optionally with ref behind fb ----------------
v=${1:?pulse: V}; off=${2:?pulse: OFFSET_PS}
[[ "$v" =~ ^[0-9]*\.?[0-9]+$ ]] && [[ "$off" =~ ^-?[0-9]+$ ]] || { echo "spe.sh: pulse: V '$v' or OFFSET_PS '$off' is not a number" >&2; exit 2; }
cd "$out"
tref0=$(awk -v o="$off" 'BEGIN { printf "%.6gn", 5 + o / 1000 }')
{ echo "* benches/pump_pulse.sp at vtune = vctrl = $v V, ref $off ps behind fb in the 2 us run (spe.sh pulse)"
  echo ".include $run/header.spice"
  echo ".include $run/cells.spice"
  sed -e '1d' -e '/^\.include \.\.\/blocks\//d' -e "s|\.\./benches/|$root/benches/|" \
      -e "s/^Vtn vtn 0 dc 0.8\$/Vtn vtn 0 dc $v/" -e "s/^foreach vc 0.70 0.80 0.90\$/foreach vc $v/" \
      -e "s/^    if \\\$vc eq 0.80\$/    if \$vc eq $v/" \
      -e "s/^  alter @vref\[pulse\] = \[ 0 \\\$vddv 5n 100p 100p 9.9n 20n \]\$/  alter @vref[pulse] = [ 0 \$vddv $tref0 100p 100p 9.9n 20n ]/" \
      "$root/benches/pump_pulse.sp" \
    | awk '/^\.endc$/ { n++; if (n == 1) print "echo deck_end" } { print }'; } > run.sp
for pat in "^Vtn vtn 0 dc $v\$" "^foreach vc $v\$" "^    if \\\$vc eq $v\$" "alter @vref\\[pulse\\] = \\[ 0 \\\$vddv $tref0 "; do
  grep -q "$pat" run.sp || { echo "spe.sh: pulse: benches/pump_pulse.sp is not the form this mode edits ($pat)" >&2; exit 1; }
done
spice run.sp
grep -E '^[a-z_0-9]+ = ' run.log | tee pulse_figures.txt
;;
esac
