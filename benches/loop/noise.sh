#!/usr/bin/env bash
# noise.sh PARAMS - the oscillator's and the pump's noise at one corner, for the loop model's jitter
# estimate: appends noise_f, noise_vco_ring, noise_vco_v2i, noise_vco_fixed, noise_vco_bias and
# noise_cp_a2hz to the parameter file PARAMS (keys and units: model/params.md). Called by the
# model bench in its run folder with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR
# set; it works in $SIGNOFF_DIR/noise and writes its figures ("name = number") to
# $SIGNOFF_DIR/noise/noise_figures.txt. Exits non-zero when a run or a reading fails.
# In two parts in the bench model: its ngspice runs (steps 0 to 3 and 4 below) need the ring table
# and the tap alone, its reduction the pump's duty in lock (pfd_reset_s) too. So params.sh (with
# PARAMS_J of 2 or more and all sixteen bands) starts `noise.sh --runs` once its ring table is
# whole, beside its pump, pulse, div and lf steps, in the same folder $SIGNOFF_DIR/noise, and
# waits for it; --runs leaves the runs' outputs there and their record, noise_runs.txt, beside the
# parameter file (band, vtune, settings, folders and the parameter lines they were made from).
# This script on that parameter file then finds the record, checks that it names this folder,
# these settings and the same lines of the file, and reduces those outputs without running
# ngspice; without a record it makes the runs itself first. params.sh removes the record when it
# starts, so a record is only ever that of the bench run that wrote the parameter file. In
# the bench model at tt (LOOP_PARAMS_J=2, schematic, extracted pump; design run of signoff sim) the
# runs took 90 to 172 s of its 197 s beside params.sh's short steps (the ISF transient 75 s, the
# ring's .noise 5 s), and the reduction under a second after params.sh.
#
# An estimate from simulated sensitivities and device noise, schematic: ngspice has no periodic
# noise analysis and its devices are silent in transient, so the oscillator's phase noise comes
# from its impulse sensitivity function (ISF) and the devices' .noise at the cycle's bias points
# (A. Hajimiri, T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE
# JSSC, 1998). Nothing here is a measured random jitter.
#
# 0. Band and vtune at 1.0 GHz: from the parameter file's ring tables (ring_v, ring_f_b0..15) when
#    it has them: the band whose clk is nearest 1.0 GHz at the preset (vtap_v, where the band
#    search counts; 0.80 V without it), and the vtune of 1.0 GHz in it (linear between grid
#    points); otherwise a short search (noise_probe_*.sp: a SAR over the bands at the preset, the
#    nearer neighbour, then a second vtune 50 mV away for the slope).
# 1. ISF (noise_isf.sp): the oscillator in place with its loads (bias, v2i, ring, d2s into the clk
#    gates of the divider and the output stage, the pump's mirror unit, blocks/pll.sp's wire loads,
#    the supply through 0.5 ohm) at the band and vtune, one transient at NOISE_SPC steps a cycle
#    (200): 25 cycles to settle, then NOISE_KICKS charge kicks (32) of NOISE_DQ (2.5 fC, about 1 %
#    of a node's charge swing) as triangles T/50 wide, alternately into a stage output (s1p) and
#    into its stage's virtual supply (vs1, the tail's drain), placed by the control section from
#    the period it measures (cycles 12 to 22): 4 cycles plus 1/NOISE_KICKS of a cycle apart, so
#    that each kind's phases step evenly over the cycle. Each kick's phase shift is the step in
#    the zero crossings of s1p - s1n (rising), from a least-squares line through the two
#    crossings before the kick and the two from one cycle after it, with a common period (this
#    removes the slow drift of the period that a fixed period left as a 1 ps bias):
#    h(x) = dphi/dq in rad/C at the kick's phase x (Hajimiri's Gamma(x)/q_max; the normalisation
#    q_max cancels in L). The other outputs and virtual supplies are the same functions shifted
#    by their stage's measured delay (the three stages are identical). Then vtune steps by +10 mV
#    (through 1 k, about 0.3 ns): f and the current the v2i sinks before and after give df/dI_tail.
# 2. .noise (noise_held.sp, no KLU) at NOISE_PHASES (12) bias points of one unkicked cycle: the six
#    ring outputs and three virtual supplies held by sources at their transient values there (the
#    oscillation held at that point), the tail line free; output w = sum_k h_k(x_m) i(held_k)
#    (noiseless B source, weights in rad/pC), so that each ring device's contribution is its
#    noise current weighted by the ISF of the nodes it drives, correlations included. Per device
#    d and phase x_m: white part P_w (total less its flicker generators, at 1 GHz) and flicker
#    part P_fl(f). Phase noise of the ring's devices (the tail diode excepted: see 3):
#       L_ring(f) = [ mean_m sum_d P_w,dm + sum_d ( mean_m s_dm sqrt(P_fl,dm(f)) )^2 ] / (2 (2 pi f)^2)
#    with s_dm = sign(h_S - h_D) of the device's source and drain nodes at x_m: white noise
#    folds in through Gamma_rms, flicker through Gamma_dc (Hajimiri and Lee, eqs. for the 1/f^2
#    and 1/f^3 regions, with the noise's cyclostationary modulation inside the means).
# 3. .noise of the ring's tail line (the same deck, one run): every source on the line as an
#    equivalent current (the line's noise voltage over its impedance, |Z| = onoise/inoise from a
#    test current): the v2i's tuning share (xv2i.xmin, xv2i.xrdeg), the fixed share (the rest of
#    the v2i), the bias (xbias) and the ring's tail diode (xring.xmd, added to the ring). Each
#    becomes frequency noise through the ring's df/dI_tail:  L(f) = (df/dI)^2 S_I(f) / (2 f^2).
# 4. .noise of the pump (noise_cp.sp): the pump with the ring's tail line as the loop drives it
#    (benches/tailfeed.sp at vtune), vctrl held at vtune through a current sense; UP and DN both on
#    (the reset pulse), then both off. In lock both are on for pfd_reset_s of each reference cycle
#    (duty d = pfd_reset_s fref, from the parameter file): the on-state noise seen through that
#    window, S_cp(f) = sum_n d^2 sinc^2(pi n d) S_on(f - n fref) + (1 - d) S_off(f), with
#    S_on(f - n fref) taken as S_on(|n| fref) for n != 0 (flat above 1 GHz): white noise keeps d
#    of its density, noise slower than fref (flicker, the mirrors' filtered noise) d^2. Runs
#    beside step 1 (two ngspice processes at most).
# 3 also repeats the line's .noise with the fixed share's filter shorted (settle = 1), for design
#    review R9: figures l_*_fixed_unfiltered_dbc and l_*_bias_unfiltered_dbc (not in the file).
# Every L is scaled to 1.0 GHz (x (1 GHz / f0)^2, f0 the ISF run's frequency). Grid: noise_f 1 kHz
# to 100 MHz, ten points a decade.
# Environment (design runs only): NOISE_KEEP=1 keeps the waveform and the rawfiles; NOISE_KICKS,
# NOISE_PHASES, NOISE_SPC, NOISE_DQ (defaults 32, 12, 200, 2.5e-15) for the stability check
# (doc/results/noise-tt.txt).
set -euo pipefail

# isf_read NPH PLAN DATA: the kicks' h(x), f, I and df/dI, the stage delays and the held points
# (DATA: wrdata columns, t and value pairs of s1p s1n s2p s2n op on vs1 vs2 vs3 i(vit))
isf_read() {
  awk -v nph="$1" '
    function bad(msg) { print "isf_read: " msg > "/dev/stderr"; err = 1; exit 1 }
    FNR == NR { if ($1 == "kick") { kt[$2] = $4; kn[$2] = $3; nk++ } else P[$1] = $2; next }
    FNR == 1 { T = P["T"]; tset = P["tset"]; tv = P["tv"]; dq = P["dq"]
      if (!(T > 0 && tset > 0 && tv > tset && dq > 0 && nk > 0)) bad("the plan lacks T, tset, tv, dq or kicks") }
    { if (NF != 20) bad("line " FNR ": " NF " fields, not 20")
      for (i = 1; i <= NF; i++) if ($i !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) bad("line " FNR ": not a number: " $i)
      if (n && $1 <= pt) bad("line " FNR ": time does not rise") }
    { t = $1; d1 = $2 - $4; d2 = $6 - $8; d3 = $10 - $12
      if (n) {
        if (p1 < 0 && d1 >= 0) { c1[n1++] = pt + (0 - p1) * (t - pt) / (d1 - p1); ns[n1 - 1] = 0 }
        if (p2 < 0 && d2 >= 0) c2[n2++] = pt + (0 - p2) * (t - pt) / (d2 - p2)
        if (p3 < 0 && d3 >= 0) c3[n3++] = pt + (0 - p3) * (t - pt) / (d3 - p3)
        q += 0.5 * ($20 + pi) * (t - pt)
      }
      if (n1) ns[n1 - 1]++
      Q[n1] = q; tq[n1] = t                       # charge through the v2i, and its time, just before crossing n1
      if (t > tset - 4 * T && t < tset) { ws++; wt[ws] = t; for (j = 1; j <= 9; j++) wv[ws, j] = $(2 * j) }
      pt = t; p1 = d1; p2 = d2; p3 = d3; pi = $20; n++ }
    function cnt(t0, t1,   i, k) { k = 0; for (i = 0; i < n1; i++) if (c1[i] >= t0 && c1[i] <= t1) { if (!k) a = i; b = i; k++ } return k }
    END {
      if (err) exit 1
      if (n1 < 40) bad("fewer than 40 cycles")
      # f0 and I0 over the ten cycles before the first kick; f1 and I1 from 6 cycles after the step
      if (cnt(tset - 11 * T, tset) < 10) bad("fewer than ten cycles before the first kick"); a0 = a; b0 = b
      f0 = (b0 - a0) / (c1[b0] - c1[a0]); i0 = (Q[b0 + 1] - Q[a0 + 1]) / (tq[b0 + 1] - tq[a0 + 1])
      if (cnt(tv + 6 * T, tv + 16 * T) < 8) bad("fewer than eight cycles after the vtune step")
      f1 = (b - a) / (c1[b] - c1[a]); i1 = (Q[b + 1] - Q[a + 1]) / (tq[b + 1] - tq[a + 1])
      printf "f0 %.9e\ni0 %.9e\nf1 %.9e\ni1 %.9e\ndfdi %.9e\n", f0, i0, f1, i1, (f1 - f0) / (i1 - i0)
      # least steps in a cycle after the start-up
      m = 1e9; for (i = 10; i < n1 - 1; i++) if (ns[i] < m) m = ns[i]; printf "spc_min %d\n", m
      # stage delays: s2p - s2n and op - on crossings after s1p - s1n ones, in cycles (mean of ten)
      for (k = 0; k < 2; k++) { s = 0; c = 0
        for (i = a0; i <= b0 - 1; i++) { tc = c1[i]
          for (j = 0; j < (k ? n3 : n2); j++) { u = (k ? c3[j] : c2[j]); if (u > tc) { s += (u - tc) * f0; c++; break } } }
        printf "delay%d %.6f\n", k + 2, s / c }
      # kicks: common-period line through crossings j-1, j (before) and q, q+1 (from one cycle after)
      for (k = 0; k < nk; k++) { tk = kt[k]
        j = 0; while (j + 1 < n1 && c1[j + 1] < tk) j++
        qq = j + 1; while (qq < n1 && c1[qq] < tk + T) qq++
        if (j < 1 || qq + 1 >= n1) bad("kick " k " outside the crossings")
        np = 0
        for (i = j - 1; i <= j; i++) { X[np] = i - j; U[np] = 0; Y[np] = c1[i] - c1[j]; np++ }
        for (i = qq; i <= qq + 1; i++) { X[np] = i - j; U[np] = 1; Y[np] = c1[i] - c1[j]; np++ }
        for (r = 0; r < 3; r++) { bb[r] = 0; for (s = 0; s < 3; s++) A[r, s] = 0 }
        for (p = 0; p < np; p++) { v[0] = 1; v[1] = X[p]; v[2] = U[p]
          for (r = 0; r < 3; r++) { bb[r] += v[r] * Y[p]; for (s = 0; s < 3; s++) A[r, s] += v[r] * v[s] } }
        for (r = 0; r < 3; r++) for (s = r + 1; s < 3; s++) { g = A[s, r] / A[r, r]
          for (u = 0; u < 3; u++) A[s, u] -= g * A[r, u]; bb[s] -= g * bb[r] }
        for (r = 2; r >= 0; r--) { sol[r] = bb[r]; for (u = r + 1; u < 3; u++) sol[r] -= A[r, u] * sol[u]; sol[r] /= A[r, r] }
        x = (tk - c1[j]) / sol[1]
        # h in rad/pC: a later crossing (dt > 0) is a phase lag
        printf "kick %d %d %.6f %.6e\n", k, kn[k], x, -2 * 3.14159265358979 * sol[2] / sol[1] / dq * 1e-12 }
      # the held points: the last whole cycle before tset, nph phases from its crossing
      for (i = n1 - 1; i >= 0; i--) if (c1[i] + 1 / f0 < tset - 1e-12 && c1[i] > tset - 4 * T) { ca = c1[i]; break }
      if (!ca) bad("no whole cycle before the first kick")
      for (m = 0; m < nph; m++) { tm = ca + m / nph / f0
        for (i = 1; i < ws; i++) if (wt[i] <= tm && wt[i + 1] > tm) break
        if (i >= ws) bad("no sample around held point " m)
        printf "held %d", m; for (j = 1; j <= 9; j++) printf " %.6f", wv[i, j] + (wv[i + 1, j] - wv[i, j]) * (tm - wt[i]) / (wt[i + 1] - wt[i]); printf "\n" }
    }' "$2" "$3"
}

# isf_weights NPH DELAY2 DELAY3 READING: h of each held node at each held point (rad/pC), and the
# ISF's rms and mean
isf_weights() {
  awk -v nph="$1" -v d2="$2" -v d3="$3" '
    $1 == "kick" { ty = $3; n[ty]++; x[ty, n[ty]] = $4; h[ty, n[ty]] = $5 }
    function sortt(ty,   i, j, t) { for (i = 2; i <= n[ty]; i++) for (j = i; j > 1 && x[ty, j - 1] > x[ty, j]; j--) {
        t = x[ty, j]; x[ty, j] = x[ty, j - 1]; x[ty, j - 1] = t; t = h[ty, j]; h[ty, j] = h[ty, j - 1]; h[ty, j - 1] = t } }
    function hat(ty, p,   i, xa, xb, ha, hb) { p -= int(p); if (p < 0) p += 1
      for (i = 1; i <= n[ty]; i++) if (x[ty, i] > p) break
      if (i == 1) { xa = x[ty, n[ty]] - 1; ha = h[ty, n[ty]] } else { xa = x[ty, i - 1]; ha = h[ty, i - 1] }
      if (i > n[ty]) { xb = x[ty, 1] + 1; hb = h[ty, 1] } else { xb = x[ty, i]; hb = h[ty, i] }
      return ha + (hb - ha) * (p - xa) / (xb - xa) }
    END { if (n[0] < 4 || n[1] < 4) exit 1
      sortt(0); sortt(1)
      split("0 0.5 " d2 " " d2 + 0.5 " " d3 " " d3 + 0.5, off, " ")
      for (m = 0; m < nph; m++) { p = m / nph; printf "w %d", m
        for (k = 1; k <= 6; k++) printf " %.6e", hat(0, p - off[k])
        printf " %.6e %.6e %.6e\n", hat(1, p), hat(1, p - d2), hat(1, p - d3) }
      # the ISF figures: rms and mean of h over the cycle (rad/pC), on a fine grid
      for (ty = 0; ty < 2; ty++) { s = 0; s2 = 0
        for (i = 0; i < 1000; i++) { v = hat(ty, (i + 0.5) / 1000); s += v; s2 += v * v }
        printf "hdc%d %.6e\nhrms%d %.6e\n", ty, s / 1000, ty, sqrt(s2 / 1000) } }' "$4"
}

# Self-test of the two readings (noise.sh --selftest; the first step of make noise): a synthetic
# oscillator with known answers, written here: differential sines at f0 = 1.013 GHz, each kick
# stepping the phase by a known dphi(x) = A cos(2 pi x) + B at its own phase x (A = 0.02,
# B = 0.005 rad after s1p kicks; A = -0.01, B = 0.01 rad after vs1 kicks), the second stage 2/3
# and the third 1/3 of a cycle later, f1 = 1.03 GHz and the sunk current 300 -> 310 uA after the
# step. It must read each h = dphi / dq within 1 % (a phase lag read as a lead, or a factor of 2,
# fails), f0, f1 and df/dI, the delays, the held voltages, and the ISF's mean and rms within 5 %;
# and a garbled, a truncated and a plan-less input must each fail.
if [ "${1:-}" = --selftest ]; then
  tdir=$(mktemp -d); trap 'rm -rf "$tdir"' EXIT; cd "$tdir"
  pass=0; nfail=0
  ok() { if eval "$2"; then pass=$((pass + 1)); else nfail=$((nfail + 1)); echo "noise.sh selftest: FAIL $1" >&2; fi; }
  # the plan as the ISF run writes it (period as measured, 16 kicks of each kind), plus its end
  awk 'BEGIN { T = 1 / 1.013e9; n = 16; per = (8 + 1 / n) * T; td0 = 26.3 * T; td1 = td0 + (4 + 0.5 / n) * T; tv = td0 + n * per
    printf "T %.9e\ntset %.9e\ntv %.9e\ndq %.6e\ntend %.9e\n", T, td0, tv, 2.5e-15, tv + 18 * T
    for (i = 0; i < n; i++) printf "kick %d 0 %.9e\nkick %d 1 %.9e\n", 2 * i, td0 + i * per, 2 * i + 1, td1 + i * per }' > plan.txt
  awk -v f0=1.013e9 -v f1=1.03e9 'FNR == NR { if ($1 == "kick") { kt[++nk] = $4; kn[nk] = $3 } else P[$1] = $2; next }
    END { pi2 = 2 * 3.14159265358979; dt = P["T"] / 250; tv = P["tv"]; k = 1; st = 0
      for (t = 0; t <= P["tend"]; t += dt) {
        while (k <= nk && kt[k] <= t) { x = (pi2 * f0 * kt[k] + st) / pi2; x -= int(x)
          if (kn[k] == 0) d = 0.02 * cos(pi2 * x) + 0.005; else d = -0.01 * cos(pi2 * x) + 0.01
          printf "kick %d %.6f %.6e\n", k - 1, x, d / P["dq"] * 1e-12 > "expect.txt"; st += d; k++ }
        p = (t < tv) ? pi2 * f0 * t + st : pi2 * f0 * tv + st + pi2 * f1 * (t - tv); i = (t < tv) ? 300e-6 : 310e-6
        printf "%.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9f %.12e %.9e\n",
          t, 0.6 + 0.4 * sin(p), t, 0.6 - 0.4 * sin(p), t, 0.6 + 0.4 * sin(p - pi2 * 2 / 3), t, 0.6 - 0.4 * sin(p - pi2 * 2 / 3),
          t, 0.6 + 0.4 * sin(p - pi2 / 3), t, 0.6 - 0.4 * sin(p - pi2 / 3), t, 0.9 + 0.05 * sin(2 * p), t, 0.9, t, 0.9, t, i } }' \
    plan.txt plan.txt > data.txt
  rc=0; isf_read 4 plan.txt data.txt > out.txt 2> err.txt || rc=$?
  ok "reading the synthetic oscillator (rc $rc: $(head -c 200 err.txt))" '[ "$rc" = 0 ]'
  v() { awk -v k="$1" '$1 == k { print $2 }' out.txt; }
  near() { awk -v a="$1" -v b="$2" -v r="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; m = b < 0 ? -b : b; exit !(a != "" && d <= r * m) }'; }
  ok "f0 $(v f0) against 1.013e9" 'near "$(v f0)" 1.013e9 1e-6'
  ok "f1 $(v f1) against 1.03e9" 'near "$(v f1)" 1.03e9 1e-6'
  ok "i0 $(v i0) against 300e-6" 'near "$(v i0)" 300e-6 1e-6'
  ok "df/dI $(v dfdi) against 1.7e12" 'near "$(v dfdi)" 1.7e12 1e-3'
  ok "delay2 $(v delay2) against 2/3" 'near "$(v delay2)" 0.6666667 1e-3'
  ok "delay3 $(v delay3) against 1/3" 'near "$(v delay3)" 0.3333333 1e-3'
  ok "steps a cycle $(v spc_min)" '[ "$(v spc_min)" -ge 240 ]'
  bad=$(awk 'FNR == NR { x[$2] = $3; h[$2] = $4; next } $1 == "kick" { dx = $4 - x[$2]; dh = $5 - h[$2]
      if (dx < 0) dx = -dx; if (dh < 0) dh = -dh; m = h[$2] < 0 ? -h[$2] : h[$2]
      if (!($2 in h) || dx > 1e-3 || dh > 0.01 * m + 0.02) n++; c++ } END { print (c == 32 ? n + 0 : 99) }' expect.txt out.txt)
  ok "kicks read against their known h ($bad of 32 off)" '[ "$bad" = 0 ]'
  ok "held s1p at phase 0 and 1/4" 'awk '"'"'$1 == "held" && $2 == 0 { a = $3 } $1 == "held" && $2 == 1 { b = $3 }
      END { exit !(a > 0.599 && a < 0.601 && b > 0.999 && b < 1.001) }'"'"' out.txt'
  isf_weights 4 "$(v delay2)" "$(v delay3)" out.txt > w.txt || nfail=$((nfail + 1))
  wv() { awk -v k="$1" '$1 == k { print $2 }' w.txt; }
  ok "mean of h (s1p) $(wv hdc0) against 2 rad/pC" 'near "$(wv hdc0)" 2 0.05'
  ok "rms of h (s1p) $(wv hrms0) against 6.00 rad/pC" 'near "$(wv hrms0)" 6.0 0.05'
  ok "mean of h (vs1) $(wv hdc1) against 4 rad/pC" 'near "$(wv hdc1)" 4 0.05'
  ok "weight of s2p at point 0 against h(s1p) a third of a cycle on" \
    'near "$(awk '"'"'$1 == "w" && $2 == 0 { print $5 }'"'"' w.txt)" "$(awk '"'"'BEGIN { printf "%.6g", (0.02 * cos(2 * 3.14159265358979 / 3) + 0.005) / 2.5e-3 }'"'"')" 0.05'
  sed '500s/.*/0.5e-9 nan 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1/' data.txt > garbled.txt
  ok "a garbled line fails" '! isf_read 4 plan.txt garbled.txt > /dev/null 2>&1'
  head -n 20000 data.txt > short.txt
  ok "a truncated run fails" '! isf_read 4 plan.txt short.txt > /dev/null 2>&1'
  grep -v '^tv ' plan.txt > noplan.txt
  ok "a plan without the step fails" '! isf_read 4 noplan.txt data.txt > /dev/null 2>&1'
  echo "noise.sh selftest: $pass passed, $nfail failed"
  [ "$nfail" = 0 ]; exit
fi

# Design run outside signoff (make noise): noise.sh --design CORNER PARAMS [check]
#   writes the corner's header (benches/corner.sh) and the cells (the [library] list of
#   signoff/surfclock.toml) into build/noise/CORNER/, copies PARAMS there without its noise keys,
#   runs this script on the copy and writes its figures to doc/results/noise-CORNER.txt; with
#   "check", runs it again with twice the kicks, twice the held points, twice the steps a cycle and
#   twice the kick charge (one at a time) and appends each variant's figures and their change.
if [ "${1:-}" = --design ]; then
  corner=${2:?usage: noise.sh --design CORNER PARAMS [check]}; src=${3:?usage: noise.sh --design CORNER PARAMS [check]}
  root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd); cd "$root"
  [ -f "$src" ] || { echo "noise.sh: no parameter file $src" >&2; exit 1; }
  cellist=$(awk -F'[][]' '/^cells *=/ { gsub(/[", ]+/, " ", $2); print $2; exit }' signoff/surfclock.toml)
  [ -n "$cellist" ] || { echo "noise.sh: no [library] cells in signoff/surfclock.toml" >&2; exit 1; }
  design_run() {  # DIR [VAR=VALUE]: one run of this script in DIR on a fresh copy of the parameter file
    local d=$1; shift
    rm -rf "$d"; mkdir -p "$d"
    bash benches/corner.sh "$corner" "$d" > /dev/null
    for c in $cellist; do cat "blocks/$c.sp"; done > "$d/cells.sp"
    grep -v '^noise_' "$src" > "$d/params.txt"
    local v; v=$(awk -F= '/^\.param vdd=/ { print $2 }' "$d/$corner.spice")
    env "$@" SIGNOFF_HEADER="$d/$corner.spice" SIGNOFF_NETLIST="$d/cells.sp" SIGNOFF_DIR="$d" \
      SIGNOFF_CORNER="$corner" SIGNOFF_VDD="$v" bash benches/loop/noise.sh "$d/params.txt"
  }
  design_run "build/noise/$corner"
  out=doc/results/noise-$corner.txt
  { echo "# noise at $corner, schematic: benches/loop/noise.sh --design $corner $src (design run, outside signoff,"
    echo "# $(date -u +%Y-%m-%d)); free-running L at 1.0 GHz by source, an estimate from the ring's ISF and .noise"
    cat "build/noise/$corner/noise/noise_figures.txt"; } > "$out.tmp"
  if [ "${4:-}" = check ]; then
    echo "# check: each variant doubles one setting; <figure>_<variant> and its change d_<figure>_<variant> (dB, or %)" >> "$out.tmp"
    for v in "kicks64 NOISE_KICKS=64" "held24 NOISE_PHASES=24" "steps400 NOISE_SPC=400" "dq5fc NOISE_DQ=5e-15"; do
      set -- $v; tag=$1; shift
      design_run "build/noise/$corner-$tag" "$@"
      awk -v t="$tag" 'FNR == NR { b[$1] = $3; next }
        $1 ~ /^l_.*_dbc$/ { printf "%s_%s = %s\nd_%s_%s = %.3f\n", $1, t, $3, $1, t, $3 - b[$1] }
        $1 ~ /^(dfdi_mhz_per_ua|dfdi_isf_mhz_per_ua|h_rms_out_rad_per_pc|h_rms_vs_rad_per_pc|h_dc_out_rad_per_pc|h_dc_vs_rad_per_pc)$/ {
          printf "%s_%s = %s\nd_%s_%s_pct = %.3f\n", $1, t, $3, $1, t, ($3 / b[$1] - 1) * 100 }
        $1 ~ /^(sim_s_total|steps_per_cycle_min)$/ { printf "%s_%s = %s\n", $1, t, $3 }' \
        "build/noise/$corner/noise/noise_figures.txt" "build/noise/$corner-$tag/noise/noise_figures.txt" >> "$out.tmp"
    done
  fi
  mv "$out.tmp" "$out"; cat "$out"
  exit 0
fi

# --runs PARAMS: the ngspice runs alone (steps 0 to 4, the ring's .noise the last) and the ISF's
# reading, on PARAMS that hold the ring table and the tap (params.sh's copy of those keys, no
# pfd_reset_s yet); they stay in $SIGNOFF_DIR/noise with the first figures (band, vtune_v, the
# runs' seconds), and their record goes to noise_runs.txt in PARAMS's folder. Nothing is appended
# to a parameter file.
mode=all
if [ "${1:-}" = --runs ]; then mode=runs; shift; fi
params=${1:?usage: noise.sh [--runs] PARAMS}
[ -f "$params" ] || { echo "noise.sh: no parameter file $params" >&2; exit 1; }
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
: "${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}" "${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?needs SIGNOFF_DIR}" "${SIGNOFF_VDD:?needs SIGNOFF_VDD}"
[ -n "${PDK_ROOT:-}" ] || { echo "noise.sh: PDK_ROOT is not set" >&2; exit 1; }
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
hdr=$(cd "$(dirname "$SIGNOFF_HEADER")" && pwd)/$(basename "$SIGNOFF_HEADER")
cells=$(cd "$(dirname "$SIGNOFF_NETLIST")" && pwd)/$(basename "$SIGNOFF_NETLIST")
tailfeed=$root/benches/tailfeed.sp
for f in "$hdr" "$cells" "$tailfeed"; do [ -f "$f" ] || { echo "noise.sh: $f is missing" >&2; exit 1; }; done
work=$SIGNOFF_DIR/noise
mkdir -p "$work"; cd "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2
vdd=$SIGNOFF_VDD
nk=${NOISE_KICKS:-32}; nph=${NOISE_PHASES:-12}; spc=${NOISE_SPC:-200}; dq=${NOISE_DQ:-2.5e-15}
fref=50e6
t_all=$(date +%s)
say() { echo "noise.sh: $*" >&2; }
die() { say "$*"; exit 1; }
fcalc() { awk "BEGIN { printf \"%.10g\", $1 }"; }
figs=noise_figures.txt
fig() { [ -n "$2" ] || die "no value for the figure $1"; echo "$1 = $2" >> "$figs"; }

# a value of the parameter file ("key = v1 v2 ..."); exit 1 when the key is absent
pget() { awk -v k="$1" '{ sub(/#.*/, "") } $1 == k && $2 == "=" { $1 = ""; $2 = ""; sub(/^ +/, ""); print; f = 1 }
                        END { if (!f) exit 1 }' "$params"; }
for k in noise_f noise_vco_ring noise_vco_v2i noise_vco_fixed noise_vco_bias noise_cp_a2hz; do
  if pget "$k" > /dev/null; then die "$params already has $k"; fi
done
[ "$mode" = runs ] || treset=$(pget pfd_reset_s) || die "$params has no pfd_reset_s (the pump's duty in lock)"
# the record of the early runs (--runs) beside the parameter file: with one there, this run reduces
# the runs it names (checked below) and runs no ngspice
record=$(dirname "$params")/noise_runs.txt
if [ "$mode" = all ] && [ -f "$record" ]; then mode=reduce; fi
# the parameter lines that the runs are made from (step 0: the band and vtune of 1.0 GHz)
run_inputs() { grep -E '^(ring_v|ring_bands|ring_f_b[0-9]+|vtap_v) = ' "$params" || true; }

# ngspice run that must end cleanly: exit status, no error in its log, the end marker; at most
# PARAMS_J at a time when params.sh starts this script (its slots, benches/loop/slots.sh)
. "$here/slots.sh"
run() {  # DECK
  local log=${1%.sp}.log
  spice "$1" "$log"
  if grep -qiE '^(error|.*fatal)|timestep too small|no such vector|failed!|could not be simulated|aborted' "$log" ||
     ! grep -q '^deck_end' "$log"; then
    say "ngspice failed on $1 (see $work/$log)"
    grep -iE 'error|fatal|timestep too small|no such vector|failed|could not|aborted' "$log" | head -5 >&2; return 1
  fi
}
logval() { awk -v n="$2" '$1 == n { print $2; f = 1 } END { if (!f) exit 1 }' "$1" || die "$2 missing from $1"; }

isfv() { awk -v k="$1" '$1 == k { print $2; f = 1 } END { if (!f) exit 1 }' noise_isf_out.txt || die "$1 missing from the ISF reading"; }
held_files=$(for m in $(seq 0 $((nph - 1))); do echo "noise_held_$m.raw"; done)

# ==== the runs (steps 0 to 4), unless the early runs' record names them ============================
if [ "$mode" != reduce ]; then
: > "$figs"
# the ring cell with its stage outputs and virtual supplies as ports (ring_k), from the cells
awk -v extra="s1p s1n s2p s2n vs1 vs2 vs3" '
  /^\.subckt ring / { sub(/^\.subckt ring /, ".subckt ring_k "); buf = $0; hdr = 1; next }
  hdr && /^\+/ { buf = buf " " substr($0, 2); next }
  hdr { print buf " " extra; hdr = 0; inside = 1 }
  inside { print; if ($1 == ".ends") { inside = 0; n++ } }
  END { if (n != 1) exit 1 }' "$cells" > ring_k.sp || die "no single .subckt ring in $cells"
for n in s1p s1n s2p s2n vs1 vs2 vs3 op on itail; do
  awk -v n="$n" 'NR > 1 && $1 ~ /^[Xx]/ { for (i = 2; i <= NF; i++) if ($i == n) f = 1 } END { exit !f }' ring_k.sp \
    || die "the ring cell has no node $n (the ISF deck names the stage nodes s1p s1n s2p s2n op on and vs1 vs2 vs3)"
done
# device terminals of the ring: name drain source (for the sign of each device's ISF)
awk 'NR > 1 && /^[Xx][Mm]/ { print tolower($1), $2, $4 }' ring_k.sp > ring_devs.txt

bits() { echo "$(( $1 & 1 )) $(( ($1 >> 1) & 1 )) $(( ($1 >> 2) & 1 )) $(( ($1 >> 3) & 1 ))"; }
# the oscillator in place (as the model bench's ring table: blocks/pll.sp's wire loads, the clk
# gates of the divider and the output stage, the pump's mirror unit); vtune from source Vvt
osc_lines() {  # BAND VTUNE_SOURCE_SPEC
  local x0 x1 x2 x3; read -r x0 x1 x2 x3 <<< "$(bits "$1")"
  echo ".include $hdr"; echo ".include $cells"; echo ".include ring_k.sp"
  echo ".options method=trap"
  echo "Vdd vdds 0 {vdd}"; echo "Rsup vdds vdd 0.5"
  echo "Vpd pd 0 0"; echo "Vset settle 0 0"
  echo "Xbias vdd 0 pd ifix vtap bias"
  echo "Vvt vts 0 $2"; echo "Rvt vts vtune 1k"; echo "Cvt vtune 0 0.21p"
  echo "Xv2i vtune ifix itv settle pd vdd 0 v2i"
  echo "Vit itail itv 0"
  echo "XMcp cpd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u"
  echo "Vcp cpd 0 0.8"
  echo "Vb0 b0 0 $(fcalc "$x0*$vdd")"; echo "Vb1 b1 0 $(fcalc "$x1*$vdd")"
  echo "Vb2 b2 0 $(fcalc "$x2*$vdd")"; echo "Vb3 b3 0 $(fcalc "$x3*$vdd")"
  echo "Xring itail b0 b1 b2 b3 op on vdd 0 s1p s1n s2p s2n vs1 vs2 vs3 ring_k"
  echo "Xd2s op on clk vdd 0 d2s"
  echo "* clk load: the gates that clk drives in the divider and the output stage (benches/osc.sp)"
  echo "XMLp vdd clk vdd vdd sg13_lv_pmos w=8.1u l=0.13u ng=9 ad=1.17p as=1.17p pd=10.2u ps=10.2u"
  echo "XMLn 0 clk 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 ad=1.02p as=1.02p pd=9.1u ps=9.1u"
  echo "* wire loads of blocks/pll.sp"
  echo "Cw_vtune vtune 0 6f"; echo "Cw_itail itail 0 16f"; echo "Cw_ibfix ifix 0 10f"
  echo "Cw_rop op 0 2f"; echo "Cw_ron on 0 2f"; echo "Cw_clk clk 0 8f"
  echo ".ic v(op)=$vdd v(on)=0"
}

# ---- 0. band and vtune of 1.0 GHz ---------------------------------------------------------------
# the band is chosen at the preset, where the band search counts: the parameter file's vtap_v (2/3
# of vdd), or 0.80 V when it has none
vsel=$(pget vtap_v) || vsel=0.80
awk -v v="$vsel" 'BEGIN { exit !(v > 0.6 && v < 1.0) }' || die "preset $vsel V out of 0.6 to 1.0 V"
vsel=$(fcalc "$vsel")
if pget ring_v > /dev/null; then
  rv=$(pget ring_v)
  for b in $(seq 0 15); do pget "ring_f_b$b" > /dev/null || die "$params has ring_v but no ring_f_b$b"; done
  read -r band vt <<< "$(for b in $(seq 0 15); do echo "$b $(pget "ring_f_b$b")"; done | awk -v g="$rv" -v vs="$vsel" '
    BEGIN { n = split(g, v, " "); best = -1 }
    { b = $1; if (NF - 1 != n) exit 1
      for (i = 1; i <= n; i++) f[b, i] = $(i + 1)
      for (i = 1; i < n; i++) if (v[i] <= vs && v[i + 1] >= vs) f8 = f[b, i] + (f[b, i + 1] - f[b, i]) * (vs - v[i]) / (v[i + 1] - v[i])
      d = f8 - 1e9; if (d < 0) d = -d
      if (best < 0 || d < dbest) { best = b; dbest = d } }
    END { if (best < 0) exit 1
      for (i = 1; i < n; i++) if (v[i] >= 0.6 && v[i + 1] <= 1.0 && (f[best, i] - 1e9) * (f[best, i + 1] - 1e9) <= 0) {
        printf "%d %.5f\n", best, v[i] + (v[i + 1] - v[i]) * (1e9 - f[best, i]) / (f[best, i + 1] - f[best, i]); exit 0 }
      exit 1 }')" || die "no band reaches 1.0 GHz between 0.60 and 1.00 V in the ring tables of $params"
  [ -n "${vt:-}" ] || die "no band reaches 1.0 GHz between 0.60 and 1.00 V in the ring tables of $params"
  src="the parameter file's ring tables"
else
  # no tables: a SAR over the bands at the preset for the slowest band at or above 1.0 GHz, the nearer
  # of it and its slower neighbour, then a second vtune for the slope (12 ns a run from its
  # operating point, 75 steps a cycle, read from 4 ns)
  probe() {  # BAND VTUNE -> F (Hz)
    local d=noise_probe_b$1_v${2/./}
    { echo "* noise: ring at band $1, vtune $2 V (benches/loop/noise.sh, step 0)"
      osc_lines "$1" "dc $2"
      echo ".control"; echo "set num_threads=1"; echo "save v(s1p) v(s1n)"
      echo "tran 20p 12n 0 10p"; echo "wrdata $d.txt v(s1p) v(s1n)"
      echo "echo deck_end"; echo ".endc"; echo ".end"; } > "$d.sp"
    run "$d.sp" || exit 1
    F=$(awk '{ d = $2 - $4 } n && pd < 0 && d >= 0 && $1 > 4e-9 { c = pt + (0 - pd) * ($1 - pt) / (d - pd); if (!k++) c0 = c; c1 = c }
             { pt = $1; pd = d; n++ } END { if (k < 3) exit 1; printf "%.8g", (k - 1) / (c1 - c0) }' "$d.txt") \
      || die "the ring did not oscillate at band $1, vtune $2 V ($d)"
  }
  declare -A f08
  band=0
  for bit in 8 4 2 1; do
    try=$((band + bit)); probe "$try" "$vsel"; f08[$try]=$F
    if awk "BEGIN { exit !($F >= 1e9) }"; then band=$try; fi
  done
  [ -n "${f08[$band]:-}" ] || { probe "$band" "$vsel"; f08[$band]=$F; }
  if [ "$band" -lt 15 ]; then
    [ -n "${f08[$((band + 1))]:-}" ] || { probe $((band + 1)) "$vsel"; f08[$((band + 1))]=$F; }
    if awk "BEGIN { exit !(1e9 - ${f08[$((band + 1))]} < ${f08[$band]} - 1e9) }"; then band=$((band + 1)); fi
  fi
  fa=${f08[$band]}; v2=$(awk -v f="$fa" -v v="$vsel" 'BEGIN { printf "%.3f", (f > 1e9 ? v - 0.05 : v + 0.05) }')
  probe "$band" "$v2"
  vt=$(awk -v fa="$fa" -v fb="$F" -v vb="$v2" -v va="$vsel" 'BEGIN { s = log(fb / fa) / (vb - va); v = va + log(1e9 / fa) / s
         if (!(s > 0) || v < 0.6 || v > 1.0) exit 1; printf "%.5f", v }') || die "no vtune of 1.0 GHz near $vsel V in band $band"
  src="the search"
fi
fig band "$band"; fig vtune_v "$vt"
say "band $band, vtune $vt V (from $src)"

# ---- 1. ISF transient (background) and 4. the pump's .noise (beside it) -------------------------
# kicks: nk/2 into s1p, nk/2 into vs1, alternating K = 4 cycles apart plus 1/nk of a cycle, so that
# each kind's phases step by 2/nk of a cycle; placed from the period measured in the same run
# (cycles 12 to 22) and switched off before the vtune step; the band and vtune give about 1.0 GHz
[ $((nk % 2)) = 0 ] && [ "$nk" -ge 8 ] || die "NOISE_KICKS must be even and 8 or more"
T=1e-9; K=4; nhalf=$((nk / 2)); tset=$(fcalc "25*$T")
tend=$(fcalc "$tset + (2*$K*$nhalf + 22)*$T*1.06"); tmax=$(fcalc "$T/($spc*1.1)")
{ echo "* noise: the ring's impulse sensitivity function from charge kicks (benches/loop/noise.sh, step 1)"
  osc_lines "$band" "pwl(0 $vt 1 $vt)"
  echo "* kicks: triangles of charge dq (placed by the control section)"
  echo "Ik0 0 s1p pulse(0 0 1 1p 1p 1p 2)"; echo "Ik1 0 vs1 pulse(0 0 1 1p 1p 1p 2)"
  echo ".control"; echo "set num_threads=1"
  echo "save v(s1p) v(s1n) v(s2p) v(s2n) v(op) v(on) v(vs1) v(vs2) v(vs3) i(vit)"
  echo "stop when time > $tset"
  echo "tran $(fcalc "$tmax/4") $tend 0 $tmax"
  cat <<CTL
meas tran ta when v(s1p)=v(s1n) rise=12
meas tran tb when v(s1p)=v(s1n) rise=22
let tm = (tb - ta) / 10
let tw = tm / 100
let pw = tw / 100
let ipk = $dq / (1.01 * tw)
let per = (2 * $K + 1 / $nhalf) * tm
let td0 = $tset + 1.3 * tm
let td1 = td0 + ($K + 0.5 / $nhalf) * tm
let tv = td0 + $nhalf * per
let toff = tv - 0.5 * tm
let tv1 = tv + 100e-12
let vt1 = $vt + 0.01
echo "isfplan \$&tm \$&td0 \$&td1 \$&per \$&tv"
alter @ik0[pulse] = [ 0 \$&ipk \$&td0 \$&tw \$&tw \$&pw \$&per ]
alter @ik1[pulse] = [ 0 \$&ipk \$&td1 \$&tw \$&tw \$&pw \$&per ]
delete all
stop when time > \$&toff
resume
alter @ik0[pulse] = [ 0 0 1 1e-12 1e-12 1e-12 2 ]
alter @ik1[pulse] = [ 0 0 1 1e-12 1e-12 1e-12 2 ]
alter @vvt[pwl] = [ 0 $vt \$&tv $vt \$&tv1 \$&vt1 ]
delete all
resume
CTL
  echo "wrdata noise_isf.txt v(s1p) v(s1n) v(s2p) v(s2n) v(op) v(on) v(vs1) v(vs2) v(vs3) i(vit)"
  echo "echo deck_end"; echo ".endc"; echo ".end"; } > noise_isf.sp
t1=$(date +%s)
run noise_isf.sp & pid_isf=$!
trap 'kill "$pid_isf" 2>/dev/null || true' EXIT

# the pump in lock's two states, vctrl held at vtune, iref from the tail line at vtune
{ echo "* noise: the pump's output current noise, UP and DN on, then off (benches/loop/noise.sh, step 4)"
  echo ".include $hdr"; echo ".include $cells"; echo ".include $tailfeed"
  echo "Vdd vdd 0 {vdd}"
  echo "Vtn vtn 0 $vt"
  echo "Xtf vtn itail vdd 0 tailfeed"
  echo "Vup up 0 $vdd"; echo "Vupb upb 0 0"; echo "Vdn dn 0 $vdd"; echo "Vdnb dnb 0 0"
  echo "Xcp up upb dn dnb vctrl itail vdd 0 cp"
  echo "* vctrl held at vtune (the loop filter's C2 holds it in lock); its current is the output"
  echo "Vh vctrl 0 dc $vt ac 1"
  echo "Hs o 0 Vh 1"
  echo ".control"; echo "set num_threads=1"; echo "set filetype=ascii"
  echo "noise v(o) vh dec 10 1k 1g 1"; echo "setplot noise1"; echo "write noise_cp_on.raw all"
  echo "alter vup dc = 0"; echo "alter vupb dc = $vdd"; echo "alter vdn dc = 0"; echo "alter vdnb dc = $vdd"
  echo "noise v(o) vh dec 10 1k 1g 1"; echo "setplot noise3"; echo "write noise_cp_off.raw all"
  echo "echo deck_end"; echo ".endc"; echo ".end"; } > noise_cp.sp
t4=$(date +%s)
run noise_cp.sp || die "the pump's .noise failed"
fig sim_s_cp "$(( $(date +%s) - t4 ))"
wait "$pid_isf" || die "the ISF transient failed"
trap - EXIT
fig sim_s_isf "$(( $(date +%s) - t1 ))"
read -r tm td0 td1 per tv <<< "$(awk '$1 == "isfplan" { print $2, $3, $4, $5, $6; f = 1 } END { if (!f) exit 1 }' noise_isf.log)" \
  || die "the ISF run printed no kick plan (noise_isf.log)"
awk -v tm="$tm" -v td0="$td0" -v td1="$td1" -v per="$per" -v tv="$tv" -v n="$nhalf" -v dq="$dq" 'BEGIN {
    printf "T %.9e\ntset %.9e\ntv %.9e\ndq %.6e\n", tm, td0, tv, dq
    for (i = 0; i < n; i++) printf "kick %d 0 %.9e\nkick %d 1 %.9e\n", 2 * i, td0 + i * per, 2 * i + 1, td1 + i * per }' > noise_plan.txt

# ---- ISF: kicks to h(x); f, I and df/dI; the stage delays; the held points ----------------------
isf_read "$nph" noise_plan.txt noise_isf.txt > noise_isf_out.txt || die "the ISF transient's reading failed (noise_isf.txt)"
f0=$(isfv f0); dfdi=$(isfv dfdi); spcmin=$(isfv spc_min)
awk -v s="$spcmin" -v r="$spc" 'BEGIN { exit !(s >= 0.9 * r) }' || die "only $spcmin steps in a cycle (asked $spc)"
awk -v d="$dfdi" 'BEGIN { exit !(d > 0) }' || die "df/dI_tail is not positive ($dfdi Hz/A)"

# h of each held node at each held point: outputs take the s1p kicks' h, virtual supplies the vs1
# kicks', each shifted by its stage's delay (s1n and the other n outputs by half a cycle more);
# periodic linear interpolation between the kicks' phases. Held nodes, in this order:
held="s1p s1n s2p s2n op on vs1 vs2 vs3"
d2=$(isfv delay2); d3=$(isfv delay3)
isf_weights "$nph" "$d2" "$d3" noise_isf_out.txt > noise_weights.txt || die "too few kicks of each kind to interpolate the ISF"

# ---- 2. and 3. .noise of the ring held at its bias points, and of its tail line ---------------
{ echo "* noise: the ring's devices at the cycle's bias points, and its tail line (benches/loop/noise.sh, steps 2 and 3)"
  echo ".include $hdr"; echo ".include $cells"; echo ".include ring_k.sp"
  echo "Vdd vdd 0 {vdd}"
  echo "Vpd pd 0 0"; echo "Vset settle 0 0"
  echo "Xbias vdd 0 pd ifix vtap bias"
  echo "Vvt vtune 0 $vt"
  echo "Xv2i vtune ifix itail settle pd vdd 0 v2i"
  echo "XMcp cpd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u"
  echo "Vcp cpd 0 0.8"
  read -r x0 x1 x2 x3 <<< "$(bits "$band")"
  echo "Vb0 b0 0 $(fcalc "$x0*$vdd")"; echo "Vb1 b1 0 $(fcalc "$x1*$vdd")"
  echo "Vb2 b2 0 $(fcalc "$x2*$vdd")"; echo "Vb3 b3 0 $(fcalc "$x3*$vdd")"
  echo "Xring itail b0 b1 b2 b3 op on vdd 0 s1p s1n s2p s2n vs1 vs2 vs3 ring_k"
  echo "Cw_itail itail 0 16f"; echo "Cw_ibfix ifix 0 10f"
  echo "* the held nodes (their sources' currents are the devices' noise into them) and the weights"
  k=0; for n in $held; do k=$((k + 1)); echo "Vh$k $n 0 0"; echo "Vg$k g$k 0 0"; done
  echo -n "Bw w 0 V = 0"; for k in 1 2 3 4 5 6 7 8 9; do echo -n " + v(g$k)*i(vh$k)"; done; echo
  echo "* test current into the tail line (the .noise input; its gain to v(itail) is the line's impedance)"
  echo "Iin 0 itail dc 0 ac 1"
  echo ".control"; echo "set num_threads=1"; echo "set filetype=ascii"
  for m in $(seq 0 $((nph - 1))); do
    awk -v m="$m" '$1 == "held" && $2 == m { for (k = 1; k <= 9; k++) printf "alter vh%d dc = %s\n", k, $(k + 2) }
                   $1 == "w" && $2 == m { for (k = 1; k <= 9; k++) printf "alter vg%d dc = %s\n", k, $(k + 2) }' \
      noise_isf_out.txt noise_weights.txt
    echo "noise v(w) iin dec 10 1k 1g 1"; echo "setplot noise$((2 * m + 1))"; echo "write noise_held_$m.raw all"
    echo "destroy noise$((2 * m + 1))"
  done
  echo "noise v(itail) iin dec 10 1k 1g 1"; echo "setplot noise$((2 * nph + 1))"; echo "write noise_line.raw all"
  echo "* the same with the fixed share's filter shorted (settle = 1, as at start-up): design review R9"
  echo "alter vset dc = $vdd"
  echo "noise v(itail) iin dec 10 1k 1g 1"; echo "setplot noise$((2 * nph + 3))"; echo "write noise_line_unf.raw all"
  echo "echo deck_end"; echo ".endc"; echo ".end"; } > noise_held.sp
t2=$(date +%s)
run noise_held.sp || die "the ring's .noise failed"
fig sim_s_held "$(( $(date +%s) - t2 ))"
if [ "$mode" = runs ]; then
  { echo "# the noise lines' ngspice runs (benches/loop/noise.sh --runs) for the parameter file beside this"
    echo "# record, made in the folder below from the lines below; noise.sh on that file reduces them"
    echo "work $work"; echo "band $band"; echo "vtune $vt"; echo "settings $nk $nph $spc $dq"
    echo "header $hdr"; echo "cells $cells"; echo "wall_s $(( $(date +%s) - t_all ))"
    run_inputs | sed 's/^/input /'; } > "$record.tmp"
  mv "$record.tmp" "$record"
  say "runs done (--runs: their outputs in $work, their record $record; nothing appended)"; exit 0
fi
t_runs=0
else
# ==== the reduction of the early runs: the record must name this folder, these settings and the
# same lines of the parameter file, and every output must be there ====================================
recv() { awk -v k="$1" '$1 == k { $1 = ""; sub(/^ /, ""); print; f = 1 } END { if (!f) exit 1 }' "$record" || die "$record has no $1"; }
[ "$(recv work)" = "$work" ] || die "the early noise runs of $record are in $(recv work), not in this run's folder $work"
[ "$(recv settings)" = "$nk $nph $spc $dq" ] || die "the early noise runs of $record were made with settings $(recv settings), not $nk $nph $spc $dq"
[ "$(recv header)" = "$hdr" ] && [ "$(recv cells)" = "$cells" ] || die "the early noise runs of $record were made on another header or netlist"
diff <(run_inputs) <(sed -n 's/^input //p' "$record") > /dev/null \
  || die "the early noise runs of $record were made from other ring or tap lines than those of $params"
band=$(recv band); vt=$(recv vtune); t_runs=$(recv wall_s)
for f in ring_devs.txt noise_isf_out.txt noise_weights.txt $held_files noise_line.raw noise_line_unf.raw noise_cp_on.raw noise_cp_off.raw; do
  [ -s "$f" ] || die "the early noise runs left no $f in $work"
done
grep -q '^band = ' "$figs" || die "the early noise runs left no figures in $work/$figs"
f0=$(isfv f0); dfdi=$(isfv dfdi); spcmin=$(isfv spc_min); d2=$(isfv delay2)
say "band $band, vtune $vt V; the runs made early (record $record, log $work/noise_runs.log): their reduction"
fi

# ---- reduction: the .noise outputs (ascii rawfiles, per-device densities in V/sqrt(Hz)) to the
# sources' L(f) on the grid, and the pump's S(f) ------------------------------------------------
# rawfile reader shared by the three readings below: per file, name[i] (tab-separated, names may
# hold blanks), val[pt, i]; total[i] = 1 for a device's total (a name that no shorter name
# extends by "_..."), fl[i] = 1 for a flicker generator
rawlib='
  function rawreset() { delete name; delete idx; delete val; delete total; delete fl; nv = 0; npt = 0; vmode = 0; pmode = 0 }
  function rawline(   a, k, nm) {
    if ($0 ~ /^Variables:/) { vmode = 1; return }
    if ($0 ~ /^Values:/) { vmode = 0; pmode = 1; rawclass(); return }
    if (vmode) { split($0, a, "\t"); name[a[2] + 0] = a[3]; idx[a[3]] = a[2] + 0; nv++; return }
    if (pmode) { if (NF == 2) { pt = $1 + 0; j = 0; val[pt, 0] = $2; if (pt + 1 > npt) npt = pt + 1 } else { j++; val[pt, j] = $1 } }
  }
  function rawclass(   i, k, nm) { for (i = 0; i < nv; i++) { nm = name[i]; total[i] = (nm ~ /^onoise_n\./)
      for (k = length(nm); k > 9; k--) if (substr(nm, k, 1) == "_" && (substr(nm, 1, k - 1) in idx)) { total[i] = 0; break }
      fl[i] = (!total[i] && (nm ~ /_flicker$/ || nm ~ /1\/f/)) } }
  function owner(i,   nm, k) { nm = name[i]; if (!total[i]) for (k = length(nm); k > 9; k--) if (substr(nm, k, 1) == "_" && (substr(nm, 1, k - 1) in idx)) { nm = substr(nm, 1, k - 1); k = length(nm) + 1; if (total[idx[nm]]) return idx[nm] }
    return i }
'
awk -v nph="$nph" -v f0="$f0" -v dfdi="$dfdi" "$rawlib"'
  FILENAME == "ring_devs.txt" { dD[$1] = $2; dS[$1] = $3; next }
  FILENAME == "noise_weights.txt" { if ($1 == "w") for (k = 1; k <= 9; k++) W8[$2, k] = $(k + 2); next }
  FNR == 1 { if (cur != "") finish(); cur = FILENAME; rawreset() }
  { rawline() }
  function finish(   i, p, g, dev, k, m, s) {
    if (npt < 2) { print "no data in " cur > "/dev/stderr"; bad = 1; return }
    nf = npt; for (p = 0; p < nf; p++) fr[p] = val[p, 0]
    if (cur ~ /^noise_held_/) { m = cur; sub(/^noise_held_/, "", m); sub(/\.raw$/, "", m); m += 0; seen[m] = 1
      for (i = 0; i < nv; i++) if (total[i] && name[i] ~ /^onoise_n\.xring\./) { dev = name[i]; sub(/^onoise_n\.xring\./, "", dev); sub(/\..*/, "", dev)
          if (dev == "xmd") continue                         # the tail diode: a tail-line source (step 3)
          devs[dev] = 1; for (p = 0; p < nf; p++) T2[m, dev, p] += val[p, i]^2 }
      for (i = 0; i < nv; i++) if (fl[i]) { g = owner(i); if (name[g] !~ /^onoise_n\.xring\./) continue
          dev = name[g]; sub(/^onoise_n\.xring\./, "", dev); sub(/\..*/, "", dev); if (dev == "xmd") continue
          for (p = 0; p < nf; p++) F2[m, dev, p] += val[p, i]^2 } }
    else if (cur == "noise_line.raw" || cur == "noise_line_unf.raw") { iz = idx["inoise_spectrum"]; oz = idx["onoise_spectrum"]
      u = (cur == "noise_line.raw") ? "" : "u"
      for (i = 0; i < nv; i++) if (total[i]) { nm = name[i]
          grp = (nm ~ /^onoise_n\.xv2i\.(xmin|xrdeg)\./) ? "v2i" : (nm ~ /^onoise_n\.xv2i\./) ? "fixed" : (nm ~ /^onoise_n\.xbias\./) ? "bias" : (nm ~ /^onoise_n\.xring\.xmd\./) ? "diode" : ""
          if (grp != "") for (p = 0; p < nf; p++) SI[u grp, p] += (val[p, i] * val[p, iz] / val[p, oz])^2 }
      if (u == "") { zline = val[0, oz] / val[0, iz]; linedone = 1 } else linedoneu = 1 }
    else if (cur == "noise_cp_on.raw" || cur == "noise_cp_off.raw") { oz = idx["onoise_spectrum"]; st = (cur == "noise_cp_on.raw") ? "on" : "off"
      for (p = 0; p < nf; p++) CP[st, p] = val[p, oz]^2
      for (i = 0; i < nv; i++) if (fl[i]) for (p = 0; p < nf; p++) CF[st, p] += val[p, i]^2
      cpdone[st] = 1 }
  }
  function son(f,   p) { if (f >= fr[nf - 1]) return CP["on", nf - 1]
    for (p = 0; p < nf - 1 && fr[p + 1] < f; p++); return exp(log(CP["on", p]) + log(CP["on", p + 1] / CP["on", p]) * log(f / fr[p]) / log(fr[p + 1] / fr[p])) }
  END { finish(); if (bad) exit 1
    for (m = 0; m < nph; m++) if (!seen[m]) { print "no .noise at held point " m > "/dev/stderr"; exit 1 }
    if (!linedone || !linedoneu || !cpdone["on"] || !cpdone["off"]) { print "a .noise output is missing" > "/dev/stderr"; exit 1 }
    nd = 0; for (dev in devs) { nd++; if (!(dev in dD)) { print "ring device " dev " not in the cell" > "/dev/stderr"; exit 1 } }
    if (nd < 20) { print "only " nd " ring devices in the .noise" > "/dev/stderr"; exit 1 }
    split("s1p s1n s2p s2n op on vs1 vs2 vs3", hn, " "); for (k = 1; k <= 9; k++) hk[hn[k]] = k
    pw = nf - 1; if (fr[pw] < 0.9e9) { print "no white point at 1 GHz" > "/dev/stderr"; exit 1 }
    # white: mean over the held points of the white densities at 1 GHz of every device, ISF-weighted
    wsum = 0; for (m = 0; m < nph; m++) for (dev in devs) wsum += T2[m, dev, pw] - F2[m, dev, pw]
    wsum /= nph
    # flicker: per device, the mean over the held points of its signed flicker amplitude, squared
    for (dev in devs) for (m = 0; m < nph; m++) { gd = (dD[dev] in hk) ? W8[m, hk[dD[dev]]] : 0; gs = (dS[dev] in hk) ? W8[m, hk[dS[dev]]] : 0
        sg[dev, m] = (gs - gd >= 0) ? 1 : -1 }
    pi2 = 2 * 3.14159265358979; sc = (1e9 / f0)^2
    # the pump: its on-state noise S_on seen through a window of duty d = pfd_reset_s fref each reference
    # cycle: S(f) = sum_n |W_n|^2 S_on(f - n fref), |W_n|^2 = d^2 sinc^2(pi n d); for f < fref/2 the
    # terms n != 0 take S_on at n fref (log-log between the grid points, flat above 1 GHz)
    d = treset * fref; if (!(d > 0 && d < 0.5)) { print "pump duty " d " out of range" > "/dev/stderr"; exit 1 }
    side = 0; for (n = 1; n <= 50 / d; n++) { fn = n * fref; x = 3.14159265358979 * n * d
      side += 2 * d * d * (sin(x) / x)^2 * son(fn) }
    for (p = 0; p < nf; p++) { f = fr[p]; if (f > 1.01e8) break
      fsum = 0; for (dev in devs) { a = 0; for (m = 0; m < nph; m++) a += sg[dev, m] * sqrt(F2[m, dev, p] > 0 ? F2[m, dev, p] : 0); a /= nph; fsum += a * a }
      den = 2 * (pi2 * f)^2
      lw = wsum * 1e24 / den * sc; lf = fsum * 1e24 / den * sc
      kf = dfdi^2 / (2 * f * f) * sc
      ld = SI["diode", p] * kf
      lr = lw + lf + ld
      scp = d * d * CP["on", p] + side + (1 - d) * CP["off", p]
      printf "row %.6g %.4f %.4f %.4f %.4f %.6e %.4f %.4f %.4f %.4f %.4f\n", f, 10 * log(lr) / log(10), 10 * log(SI["v2i", p] * kf) / log(10),
        10 * log(SI["fixed", p] * kf) / log(10), 10 * log(SI["bias", p] * kf) / log(10), scp,
        10 * log(lw) / log(10), 10 * log(lf) / log(10), 10 * log(ld) / log(10),
        10 * log(SI["ufixed", p] * kf) / log(10), 10 * log(SI["ubias", p] * kf) / log(10) }
    printf "ring_devices %d\nline_z_ohm %.6g\n", nd, zline
  }' treset="$treset" fref="$fref" ring_devs.txt noise_weights.txt $held_files noise_line.raw noise_line_unf.raw noise_cp_on.raw noise_cp_off.raw \
  > noise_table.txt || die "the .noise reading failed"

# ---- the parameter file's keys and the figures ----------------------------------------------------
awk '$1 == "row" { for (i = 2; i <= 7; i++) if ($i !~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/) exit 1 }' noise_table.txt \
  || die "a noise table holds a value that is not a number (noise_table.txt)"
col() { awk -v c="$1" '$1 == "row" { printf "%s%s", (n++ ? " " : ""), $c }' noise_table.txt; }
corner=${SIGNOFF_CORNER:-unnamed}
{ echo "# noise at $corner: benches/loop/noise.sh (ISF from $nk kicks at $spc steps a cycle, .noise at $nph bias points;"
  echo "# band $band, vtune $vt V, free-running at $(fcalc "$f0/1e6") MHz, scaled to 1.0 GHz; schematic; an estimate"
  echo "# from simulated sensitivities and device noise, not a measured random jitter)"
  echo "noise_f = $(col 2)"
  echo "noise_vco_ring = $(col 3)"
  echo "noise_vco_v2i = $(col 4)"
  echo "noise_vco_fixed = $(col 5)"
  echo "noise_vco_bias = $(col 6)"
  echo "noise_cp_a2hz = $(col 7)"; } >> "$params"

at() {  # COLUMN F: the table's value at offset F (the grid holds it)
  awk -v c="$1" -v f="$2" '$1 == "row" && $2 / f > 0.999 && $2 / f < 1.001 { print $c; x = 1 } END { if (!x) exit 1 }' noise_table.txt \
    || die "no grid point at $2 Hz"; }
hv() { awk -v k="$1" '$1 == k { print $2; f = 1 } END { if (!f) exit 1 }' noise_weights.txt || die "$1 missing"; }
fig f0_mhz "$(fcalc "$f0/1e6")"
fig dfdi_mhz_per_ua "$(fcalc "$dfdi/1e12")"
# the ISF's check against the measured df/dI: a slow current dI into the line moves each stage's
# tail by 2 dI (54 over 27 mirror units): df = 3 x 2 x h_dc(vs) dI / (2 pi)
fig dfdi_isf_mhz_per_ua "$(fcalc "6*$(hv hdc1)*1e12/(2*3.14159265358979)/1e12")"
fig h_rms_out_rad_per_pc "$(hv hrms0)"; fig h_dc_out_rad_per_pc "$(hv hdc0)"
fig h_rms_vs_rad_per_pc "$(hv hrms1)"; fig h_dc_vs_rad_per_pc "$(hv hdc1)"
fig stage_delay_cycles "$d2"
fig steps_per_cycle_min "$spcmin"
fig kicks "$nk"; fig held_points "$nph"
for f in 1e5 1e6; do
  tag=$(awk -v f="$f" 'BEGIN { print (f == 1e5 ? "100k" : "1m") }')
  fig "l_${tag}_ring_dbc" "$(at 3 "$f")"; fig "l_${tag}_v2i_dbc" "$(at 4 "$f")"
  fig "l_${tag}_fixed_dbc" "$(at 5 "$f")"; fig "l_${tag}_bias_dbc" "$(at 6 "$f")"
  fig "l_${tag}_ring_white_dbc" "$(at 8 "$f")"; fig "l_${tag}_ring_flicker_dbc" "$(at 9 "$f")"
  fig "l_${tag}_ring_diode_dbc" "$(at 10 "$f")"
  fig "l_${tag}_fixed_unfiltered_dbc" "$(at 11 "$f")"; fig "l_${tag}_bias_unfiltered_dbc" "$(at 12 "$f")"
  fig "s_cp_${tag}_a2hz" "$(at 7 "$f")"
done
fig cp_duty "$(fcalc "$treset*$fref")"
fig ring_devices "$(awk '$1 == "ring_devices" { print $2 }' noise_table.txt)"
# wall seconds of the runs and the reduction (two parts when the runs were made early: their record's)
fig sim_s_total "$(( $(date +%s) - t_all + t_runs ))"
# the waveform and rawfiles (about 70 MB a run) go once every figure is read, unless NOISE_KEEP=1
[ "${NOISE_KEEP:-0}" = 1 ] || rm -f noise_isf.txt noise_held_*.raw noise_line.raw noise_line_unf.raw noise_cp_on.raw \
  noise_cp_off.raw noise_probe_*.txt
say "appended noise_f, noise_vco_{ring,v2i,fixed,bias} and noise_cp_a2hz to $params; figures in $work/$figs"
