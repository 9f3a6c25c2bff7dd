#!/usr/bin/env bash
# pd.sh CORNER - power-down and wake-up of the whole analog PLL (make pd CORNER=...), a design
# bench outside signoff (design review F8; architecture, Benches, the power-down paragraph).
# Every analog block from blocks/pll.sp on transistors, as the loop drives it: N = 20, the band
# nearest 1.0 GHz at 0.80 V at this corner, the loop started from the preset voltages, the
# reference through 50 ohm with 100 ps edges, the supply through 0.5 ohm, the logic's levels
# through 200 ohm with 100 ps edges, clk_out into 100 fF.
# No operating point (the whole deck's failed at tt, 27 C, with every solver recipe of the loop
# bench): one transient from uic, every node at 0 V and the supply and the logic's levels ramped
# in over 50 ns, a power-up as the logic runs it (the kit's OSDI devices start uncharged under
# uic, so 0 V everywhere is the one consistent start).
# Sequence (reference edges at 2 ns + k 20 ns; the logic's outputs move 1 ns after an edge):
#   0            power-up with the preset closed (settle = 1): bias, vtap, C1 and the fixed share
#   k = 40       preset opens, div_rst falls and pfd_en rises (the logic's release), out_en = 1:
#                the loop runs from the preset voltages (vctrl = vc1 = vtune = vtap)
#   k = 52       preset_en = 1, pfd_en = 0, out_en = 0, div_rst = 1 (the logic's order on pd; the
#                divider samples its reset while clk still runs)
#   k = 55       pd = 1 (three reference cycles later)
#   pd + 1.0 us  bypass = 1 (the reference should reach clk_out), pd + 1.3 us bypass = 0
#   pd + 1.5 us  pd = 0 with the preset still closed (settle = 1): the wake-up, 1.2 us of it
# A second deck takes the operating point in pd (pd = 1, preset closed, reference at 0 V, div_rst
# = 1): the supply current with every node settled on leakage, the limit of a long power-down.
# The divider's dynamic (TSPC) nodes have a DC level there only because its reset holds each at
# a rail (blocks/div.sp); without the holds they leaked to mid-supply and this figure read 20.9 uA
# at tt (make pd, design run, schematic). The transient's window is 0.6 to 1.0 us after pd, with
# the reference running.
# The same meters give each block's average supply current in the run before the logic's pd order
# (i_run_<block>_ua, over i_run's window: the last five reference cycles before k = 52, the loop
# 140 to 240 ns after its release from the preset) and their sum (i_run_blocks_sum_ma, against
# i_run_ma).
# Runs at the corner's temperature, and at tt again at 125 C (same process and supply), the two
# on two cores. Figures (name = number) in doc/results/pd-CORNER.txt; the
# 125 C run's names end in _125c. Exits non-zero when a simulation or a measurement fails.
# Time step: at most 50 ps (20 steps a cycle at 1 GHz): the ring's frequency here only shows that
# it runs (the osc bench measures it); times are read to about 0.1 ns.
set -euo pipefail
corner=${1:?corner}
root=$PWD
meas=$root/build/meas/pllmeas
[ -x "$meas" ] || { echo "pd.sh: $meas is not built (make meas)" >&2; exit 1; }
rundir=$root/build/pd/$corner
rm -rf "$rundir"; mkdir -p "$rundir" "$root/doc/results"
bash "$root/benches/corner.sh" "$corner" "$rundir"
for b in bias preset pfd pwin cp lf v2i ring d2s div outbuf; do cat "$root/blocks/$b.sp"; done > "$rundir/cells.spice"
# blocks/pll.sp with a 0 V meter in each block's supply (vdd_<instance>): the supply current in pd
# block by block; every instance on vdd must get one
blocks=$(awk '/^X/ && / vdd vss / { printf "%s ", $1 }' "$root/blocks/pll.sp")
awk '/^X/ && / vdd vss / { n = $1; sub(/ vdd vss /, " vdd_" n " vss "); print; m = m "Vm_" n " vdd vdd_" n " 0\n"; next }
     /^\.ends pll/ { printf "%s", m } { print }' "$root/blocks/pll.sp" > "$rundir/pll_meter.sp"
[ "$(grep -c '^Vm_X' "$rundir/pll_meter.sp")" = "$(echo $blocks | wc -w)" ] && [ -n "$blocks" ] ||
  { echo "pd.sh: supply meters missing in pll_meter.sp" >&2; exit 1; }
vdd=$(awk -F= '/^\.param vdd=/ { print $2 }' "$rundir/$corner.spice")
[ -n "$vdd" ] || { echo "pd.sh: no vdd in the header" >&2; exit 1; }
fcalc() { awk "BEGIN { printf \"%.6g\", $1 }"; }
# each block's average supply current over FROM to TO from its own meter (v.xpll.vm_<block>),
# printed as FIG <FIG>_<block>_ua; with SUM, also added to that ngspice vector:
#   block_avg VEC_PREFIX FIG FROM TO [SUM]
block_avg() {
  local b l
  for b in $blocks; do
    l=$(echo "$b" | tr 'A-Z' 'a-z')
    echo "meas tran $1_$l avg i(v.xpll.vm_$l) from=$3 to=$4"
    [ -n "${5:-}" ] && echo "let $5 = $5 + $1_$l"
    echo "let y = 1e6 * $1_$l"
    echo "echo \"FIG $2_${l#x}_ua = \$&y\""
  done
}

# band nearest 1.0 GHz at the 0.80 V preset, from the osc bench's design runs
# (doc/results/osc-CORNER.txt, f at 0.80 V)
case $corner in
  tt)      band=2 ;;   # 1038.4 MHz
  ss_hot)  band=0 ;;   # 1080.8 MHz (band 1: 931.5)
  ff_cold) band=5 ;;   # 1002.8 MHz
  *) echo "pd.sh: no band plan for corner $corner" >&2; exit 1 ;;
esac
runs=(r0)
case $corner in tt) runs=(r0 r125) ;; esac

tref=20e-9; t0=2e-9
tk() { fcalc "$t0 + $1*$tref + 1e-9"; }
t_rel=$(tk 40); t_off=$(tk 52); t_pd=$(tk 55)
t_b1=$(fcalc "$t_pd + 1.0e-6"); t_b0=$(fcalc "$t_pd + 1.3e-6")
t_w=$(fcalc "$t_pd + 1.5e-6"); t_end=$(fcalc "$t_w + 1.2e-6")

pwl_level() {  # name, initial level (0 or 1, ramped in with the supply over 50 ns), then
               # "time level" pairs: PWL with 100 ps ramps
  local name=$1 prev; prev=$(fcalc "$2*$vdd"); shift 2
  printf "V%s %s_s 0 pwl(0 0 50n %s" "$name" "$name" "$prev"
  while [ $# -gt 0 ]; do
    local t=$1 l; l=$(fcalc "$2*$vdd"); shift 2
    printf " %s %s %s %s" "$(fcalc "$t-50e-12")" "$prev" "$(fcalc "$t+50e-12")" "$l"
    prev=$l
  done
  printf ")\nR%s %s_s %s 200\n" "$name" "$name" "$name"
}
bits() { local b=$1; echo "$(( b & 1 )) $(( (b >> 1) & 1 )) $(( (b >> 2) & 1 )) $(( (b >> 3) & 1 ))"; }
# solver options as the loop bench's (source stepping first, 1 Tohm from every node, KLU)
opts="noopiter gminsteps=-1 rshunt=1e12 klu"

common() {  # the PLL, its supply ($2: "ramp" from 0 V in 50 ns, or "dc"), band, N, clk_out's load
  echo ".include $1"
  echo ".include $rundir/cells.spice"
  echo ".include $rundir/pll_meter.sp"
  if [ "$2" = ramp ]; then echo "Vdd vdds 0 pwl(0 0 50n {vdd})"; else echo "Vdd vdds 0 {vdd}"; fi
  echo "Rsup vdds vdd 0.5"
  echo "Xpll ref clk_out pd pfd_en preset_en b0 b1 b2 b3 n0 n1 n2 n3 n4 div_rst out_en bypass"
  echo "+ out_of_window fb vdd 0 pll"
  echo "Cload clk_out 0 100f"
  read -r x0 x1 x2 x3 <<< "$(bits "$band")"
  for i in 0 1 2 3; do eval "x=\$x$i"; echo "Vb$i b$i 0 $(fcalc "$x*$vdd")"; done
  echo "Vn0 n0 0 0"; echo "Vn1 n1 0 0"; echo "Vn2 n2 0 $vdd"; echo "Vn3 n3 0 0"; echo "Vn4 n4 0 $vdd"
  echo ".options $opts"
}

tran_deck() {  # $1 header
  {
    echo "* pd bench: the PLL through power-down and wake-up (benches/pd.sh)"
    common "$1" ramp
    awk -v t0="$t0" -v tr="$tref" -v te="$t_end" -v v="$vdd" 'BEGIN {
      printf "Vref refs 0 pwl(0 0"
      for (k = 0; ; k++) {
        t = t0 + k * tr; if (t - 60e-12 > te) break
        printf "\n+ %.5e 0 %.5e %g %.5e %g %.5e 0", t - 50e-12, t + 50e-12, v, t + tr/2 - 50e-12, v, t + tr/2 + 50e-12
      }
      printf ")\n" }'
    echo "Rref refs ref 50"
    pwl_level div_rst 1 "$t_rel" 0 "$t_off" 1 "$t_w" 0
    pwl_level pfd_en 0 "$t_rel" 1 "$t_off" 0
    pwl_level out_en 0 "$t_rel" 1 "$t_off" 0
    pwl_level preset_en 1 "$t_rel" 0 "$t_off" 1
    pwl_level pd 0 "$t_pd" 1 "$t_w" 0
    pwl_level bypass 0 "$t_b1" 1 "$t_b0" 0
    cat <<EOF
.control
set num_threads=1
set numdgt=9
option method=trap
save $(for b in $blocks; do echo -n "i(v.xpll.vm_$(echo $b | tr 'A-Z' 'a-z')) "; done)v(ref) v(xpll.clk) v(clk_out) i(vdd) v(xpll.ib_fix) v(xpll.xv2i.gf) v(xpll.itail) v(xpll.vc1) v(xpll.vtune) v(xpll.vtap) v(xpll.vctrl)
tran 50p $t_end 0 50p uic
wrdata tr.txt v(ref) v(xpll.clk) v(clk_out) i(vdd)
* running, the last five reference cycles before the logic's order
meas tran i_run avg i(vdd) from=$(fcalc "$t_off - 1e-9 - 5*$tref") to=$(fcalc "$t_off - 1e-9")
* in pd: 0.6 to 1.0 us after pd (20 reference cycles, bypass = 0)
meas tran i_pd avg i(vdd) from=$(fcalc "$t_pd + 0.6e-6") to=$(fcalc "$t_pd + 1.0e-6")
* in pd with bypass = 1: the output stage drives the reference into 100 fF
meas tran i_pd_byp avg i(vdd) from=$(fcalc "$t_b1 + 0.1e-6") to=$(fcalc "$t_b1 + 0.3e-6")
$(block_avg ib i_pd "$(fcalc "$t_pd + 0.6e-6")" "$(fcalc "$t_pd + 1.0e-6")")
* running, block by block over the same window as i_run (the loop 140 to 240 ns after its release
* from the preset, near lock: not the settled lock of the loop bench's power row), and their sum
* against i_run (every instance on vdd has its meter: the sum is the supply current)
let irsum = 0
$(block_avg ir i_run "$(fcalc "$t_off - 1e-9 - 5*$tref")" "$(fcalc "$t_off - 1e-9")" irsum)
let y = 1e3 * irsum
echo "FIG i_run_blocks_sum_ma = \$&y"
meas tran clkout_max max v(clk_out) from=$(fcalc "$t_pd + 0.1e-6") to=$(fcalc "$t_b1")
meas tran clkout_hi max v(clk_out) from=$(fcalc "$t_b1 + 0.1e-6") to=$(fcalc "$t_b0")
meas tran itail_pd find v(xpll.itail) at=$(fcalc "$t_w - 1e-9")
meas tran gf_pd find v(xpll.xv2i.gf) at=$(fcalc "$t_w - 1e-9")
meas tran vtap_pd find v(xpll.vtap) at=$(fcalc "$t_w - 1e-9")
meas tran vc1_pd find v(xpll.vc1) at=$(fcalc "$t_w - 1e-9")
meas tran vtune_pd find v(xpll.vtune) at=$(fcalc "$t_w - 1e-9")
* before pd (running) and at the end of the wake-up
meas tran ibf_run avg v(xpll.ib_fix) from=$(fcalc "$t_off - 50e-9") to=$(fcalc "$t_off")
meas tran gf_run avg v(xpll.xv2i.gf) from=$(fcalc "$t_off - 50e-9") to=$(fcalc "$t_off")
meas tran ibf_end avg v(xpll.ib_fix) from=$(fcalc "$t_end - 20e-9") to=$(fcalc "$t_end")
meas tran gf_end avg v(xpll.xv2i.gf) from=$(fcalc "$t_end - 20e-9") to=$(fcalc "$t_end")
meas tran vtap_end avg v(xpll.vtap) from=$(fcalc "$t_end - 20e-9") to=$(fcalc "$t_end")
meas tran i_end avg i(vdd) from=$(fcalc "$t_end - 100e-9") to=$(fcalc "$t_end")
meas tran vtap_run avg v(xpll.vtap) from=$(fcalc "$t_off - 50e-9") to=$(fcalc "$t_off")
* wake-up: the last time each is more than 0.5 mV (about 1 % of its current) from its value before
* pd (vtap: 1 %); a figure is only a settling time if the end value is inside too (printed below)
let eb = abs(v(xpll.ib_fix) - ibf_run)
let eg = abs(v(xpll.xv2i.gf) - gf_run)
let et = abs(v(xpll.vtap) - vtap_run) / vtap_run
meas tran tb when eb=0.5e-3 fall=last from=$t_w to=$t_end
meas tran tg when eg=0.5e-3 fall=last from=$t_w to=$t_end
meas tran tt when et=0.01 fall=last from=$t_w to=$t_end
let t_bias_ns = 1e9 * (tb - $t_w)
let t_fix_ns = 1e9 * (tg - $t_w)
let t_vtap_ns = 1e9 * (tt - $t_w)
let x1 = -1e3 * i_run
let x2 = -1e6 * i_pd
let x3 = -1e6 * i_pd_byp
let x4 = 1e3 * clkout_max
let x5 = -1e3 * i_end
let x6 = 1e3 * (gf_end - gf_run)
let x7 = 1e3 * (ibf_end - ibf_run)
echo "FIG i_run_ma = \$&x1"
echo "FIG i_pd_ua = \$&x2"
echo "FIG i_pd_bypass_ua = \$&x3"
echo "FIG clk_out_max_pd_mv = \$&x4"
echo "FIG clk_out_high_bypass_v = \$&clkout_hi"
echo "FIG itail_pd_v = \$&itail_pd"
echo "FIG gf_pd_v = \$&gf_pd"
echo "FIG vtap_pd_v = \$&vtap_pd"
echo "FIG vc1_pd_v = \$&vc1_pd"
echo "FIG vtune_pd_v = \$&vtune_pd"
echo "FIG wake_bias_ns = \$&t_bias_ns"
echo "FIG wake_fixed_share_ns = \$&t_fix_ns"
echo "FIG wake_vtap_ns = \$&t_vtap_ns"
echo "FIG i_wake_end_ma = \$&x5"
echo "FIG gf_end_minus_run_mv = \$&x6"
echo "FIG ib_fix_end_minus_run_mv = \$&x7"
let x8 = 1e3 * (vtap_end - vtap_run)
echo "FIG vtap_end_minus_run_mv = \$&x8"
echo "FIG vtap_run_v = \$&vtap_run"
.endc
.end
EOF
  } > "$2"
}

op_deck() {  # $1 header: the operating point in pd, every node settled
  {
    echo "* pd bench: operating point in power-down (benches/pd.sh)"
    common "$1" dc
    echo "Vref ref 0 0"
    local n l
    for n in div_rst:1 pfd_en:0 out_en:0 preset_en:1 pd:1 bypass:0; do
      l=${n#*:}; n=${n%:*}; echo "V$n $n 0 $(fcalc "$l*$vdd")"
    done
    cat <<'EOF'
.control
set num_threads=1
op
let x = -1e6 * i(vdd)
echo "FIG i_pd_settled_ua = $&x"
let y = v(xpll.itail)
echo "FIG itail_pd_settled_v = $&y"
EOF
    for b in $blocks; do l=$(echo "$b" | tr 'A-Z' 'a-z'); echo "let y = 1e6 * i(v.xpll.vm_$l)"; echo "echo \"FIG i_pd_settled_${l#x}_ua = \$&y\""; done
    echo ".endc"; echo ".end"
  } > "$2"
}

cd "$rundir"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2
for r in "${runs[@]}"; do
  h=$corner.spice
  if [ "$r" = r125 ]; then sed 's/^\.temp .*/.temp 125/' "$corner.spice" > "${corner}_125.spice"; h=${corner}_125.spice; fi
  tran_deck "$rundir/$h" "tran_$r.sp"
  op_deck "$rundir/$h" "op_$r.sp"
done
# ngspice on deck $1 with log $2; when the operating point alone fails, the deck is retried with
# the loop bench's next solver recipes: 10 Gohm instead of 1 Tohm on every node, then ngspice's
# default order
spice() {
  local deck=$1 log=$2 r
  for r in A D C; do
    case $r in
      D) sed -i 's/rshunt=1e12/rshunt=1e10/' "$deck" ;;
      C) sed -i 's/rshunt=1e10/rshunt=1e12/; s/noopiter gminsteps=-1 //' "$deck" ;;
    esac
    ngspice -b "$deck" > "$log" 2>&1 || true
    grep -q 'operating point could not be simulated' "$log" || break
    mv "$log" "${log%.log}.$r.log"
    echo "pd.sh: note: $deck: no operating point with recipe $r" >&2
  done
  grep -q 'No. of Data Rows' "$log"
}
# the transients on two cores (PD_JOBS=1: one after the other), then the operating points
pids=(); rc=0
for r in "${runs[@]}"; do
  ( mkdir -p "$r" && cd "$r" && cp ../.spiceinit . && spice "../tran_$r.sp" tran.log ) & pids+=($!)
  if [ "${PD_JOBS:-2}" = 1 ]; then wait "$!" || rc=1; fi
done
for p in "${pids[@]}"; do wait "$p" || rc=1; done
for r in "${runs[@]}"; do ( cd "$r" && spice "../op_$r.sp" op.log ) || rc=1; done
[ $rc = 0 ] || { echo "pd.sh: ngspice failed (see $rundir/*/)" >&2; exit 1; }

check() {
  if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|no such vector|no convergence' "$1" ||
     grep -qE '^FIG .* = *$' "$1"; then
    echo "pd.sh: ngspice reported an error in $1" >&2; grep -iE 'error|fatal|interrupted|timestep|no such|convergence' "$1" | head -5 >&2; exit 1
  fi
}
half=$(fcalc "$vdd/2")
figs() {  # $1 run folder, $2 name suffix
  local d=$1 sfx=$2
  check "$d/tran.log"; check "$d/op.log"
  sed -n 's/^FIG \([a-z0-9_]*\) = \(.*\)$/\1\t\2/p' "$d/tran.log" "$d/op.log" |
    awk -F'\t' -v s="$sfx" '{ printf "%s%s = %s\n", $1, s, $2 }'
  "$meas" edges "$d/tr.txt" 1 "$half" rise > "$d/ref.e"
  "$meas" edges "$d/tr.txt" 2 "$half" rise > "$d/clk.e"
  "$meas" edges "$d/tr.txt" 3 "$half" rise > "$d/out.e"
  awk -v s="$sfx" -v toff="$t_off" -v tpd="$t_pd" -v tb1="$t_b1" -v tb0="$t_b0" -v tw="$t_w" -v te="$t_end" '
    FILENAME ~ /clk.e$/ { c[++nc] = $1 }
    FILENAME ~ /ref.e$/ { r[++nr] = $1 }
    FILENAME ~ /out.e$/ { o[++no] = $1 }
    END {
      # running: mean frequency over the last 100 ns before the order
      n = 0; for (i = 1; i <= nc; i++) if (c[i] > toff - 101e-9 && c[i] <= toff) { if (!n) a = c[i]; b = c[i]; n++ }
      if (n < 10) { print "pd.sh: the ring was not running before pd" > "/dev/stderr"; exit 1 }
      printf "f_run_mhz%s = %.2f\n", s, (n - 1) / (b - a) / 1e6
      # the ring stops: last clk edge after pd rises; clk edges later in pd
      last = tpd; late = 0
      for (i = 1; i <= nc; i++) { if (c[i] > tpd && c[i] < tw) last = c[i]; if (c[i] > tpd + 0.2e-6 && c[i] < tw) late++ }
      printf "ring_stop_ns%s = %.2f\n", s, (last - tpd) * 1e9
      printf "clk_edges_in_pd%s = %d\n", s, late
      # bypass = 1 in pd: every reference edge reaches clk_out (window from 0.1 us after the switch)
      nref = 0; nout = 0; dmax = 0
      for (i = 1; i <= nr; i++) if (r[i] > tb1 + 0.1e-6 && r[i] < tb0 - 1e-9) {
        nref++; best = 1
        for (j = 1; j <= no; j++) { d = o[j] - r[i]; if (d >= 0 && d < 5e-9 && d < best) best = d }
        if (best < 1) { nout++; if (best > dmax) dmax = best }
      }
      printf "bypass_ref_edges%s = %d\n", s, nref
      printf "bypass_missed_edges%s = %d\n", s, nref - nout
      printf "bypass_delay_ns%s = %.3f\n", s, dmax * 1e9
      # clk_out in pd with bypass = 0: no edge
      k = 0; for (j = 1; j <= no; j++) if (o[j] > tpd + 0.1e-6 && o[j] < tb1) k++
      printf "clk_out_edges_pd%s = %d\n", s, k
      # wake-up: first clk edge, and the last period outside 1 % of the mean of the last 50 ns
      first = 0; for (i = 1; i <= nc; i++) if (c[i] > tw) { first = c[i]; break }
      if (!first) { print "pd.sh: the ring did not restart" > "/dev/stderr"; exit 1 }
      printf "wake_first_clk_ns%s = %.2f\n", s, (first - tw) * 1e9
      n = 0; for (i = 1; i <= nc; i++) if (c[i] > te - 50e-9) { if (!n) a = c[i]; b = c[i]; n++ }
      if (n < 10) { print "pd.sh: the ring is not running at the end" > "/dev/stderr"; exit 1 }
      p = (b - a) / (n - 1); printf "f_wake_end_mhz%s = %.2f\n", s, 1e-6 / p
      tl = first
      for (i = 2; i <= nc; i++) if (c[i] > tw && c[i - 1] > tw) { q = c[i] - c[i - 1]; if (q > 1.01 * p || q < 0.99 * p) tl = c[i] }
      printf "wake_ring_ns%s = %.2f\n", s, (tl - tw) * 1e9
    }' "$d/clk.e" "$d/ref.e" "$d/out.e"
}
res=$root/doc/results/pd-$corner.txt
{
  echo "# pd at $corner, schematic (every analog block of blocks/pll.sp); written by benches/pd.sh on $(date -u +%Y-%m-%d)"
  echo "# band $band, N = 20, from the preset (vtap); runs: r0 at the corner's temperature$([ ${#runs[@]} = 2 ] && echo ', _125c at 125 C (same process and supply)')"
  for r in "${runs[@]}"; do
    sfx=""; [ "$r" = r125 ] && sfx=_125c
    figs "$r" "$sfx"
  done
} > "$rundir/figures.txt"
cp "$rundir/figures.txt" "$res"
cat "$res"
