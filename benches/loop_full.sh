#!/usr/bin/env bash
# loop_full.sh CORNER - the whole loop settled on transistors alone (make loop-full CORNER=...),
# outside signoff: the loop bench's earlier one-run form, kept because the two-run signoff bench
# (benches/loop.sh) settles on a behavioural oscillator and divider. It takes about 29 minutes
# of one core at tt and over an hour at ff_cold (CI does not run it).
# Builds its header (benches/corner.sh) and netlist (the blocks as they are in blocks/) in
# build/loop_full/CORNER, runs there, and writes its figures to doc/results/loop-full-CORNER.txt
# (schematic, whole-transistor settle), failures too.
#
# The run, at N = 20 and 1.0 GHz:
#   1. measures the ring with its real loads (bias, v2i, ring, d2s, divider, output stage) at
#      vtune 0.80 V in the bands of a SAR search, picks the band nearest 1.0 GHz, and finds the
#      vtune that gives 1.0 GHz in it (three points, interpolated in log f);
#   2. a short run of the whole transistor deck with the PFD off measures the ring in place (the
#      preset is corrected to it) and the divider's latency from its reset's fall to the first
#      fb edge;
#   3. the whole transistor deck from that vtune, the divider released so that the first fb edge
#      lags its reference edge by 0.5 ns, runs 1.6 us (LOOP_TLOCK); then the reference steps by
#      1 ns and 0.4 us of the response is recorded (step_response.txt).
# Prints locked, static_phase_error_ps, ref_spur_dbc, power_mw over the last 20 reference cycles
# before the step (pllmeas lock: 20 cycles, window 0.3 ns, drift 5 ps), and band,
# vtune_preset_v, sim_minutes.
# Controls that the logic will drive are driven levels through 200 ohm; the reference enters
# through 50 ohm with 100 ps edges; the supply through 0.5 ohm.
# Exits non-zero when a simulation or a measurement fails.
set -euo pipefail
corner=${1:?corner}
root=$PWD
rundir=$root/build/loop_full/$corner
rm -rf "$rundir"; mkdir -p "$rundir" "$root/doc/results"
bash "$root/benches/corner.sh" "$corner" "$rundir"
for b in bias preset pfd pwin cp lf v2i ring d2s div outbuf; do cat "$root/blocks/$b.sp"; done > "$rundir/cells.spice"
SIGNOFF_HEADER=$rundir/$corner.spice
SIGNOFF_NETLIST=$rundir/cells.spice
SIGNOFF_DIR=$rundir
SIGNOFF_VDD=$(awk -F= '/^\.param vdd=/ { print $2 }' "$SIGNOFF_HEADER")
[ -n "$SIGNOFF_VDD" ] || { echo "loop_full.sh: no vdd in $SIGNOFF_HEADER" >&2; exit 1; }
res=$root/doc/results/loop-full-$corner.txt
# the blocks as this run read them: the tree's commit, and whether blocks/ differed from it
blocks_at="commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo unknown)"
[ -z "$(git -C "$root" status --porcelain -- blocks/ 2>/dev/null)" ] || blocks_at="$blocks_at with blocks/ changed from it"
stamp="# loop-full at $corner: whole loop settled on transistors (schematic), one run; every block as in blocks/ at $blocks_at; written by benches/loop_full.sh on $(date -u +%Y-%m-%d)"
# a failed run is recorded too
trap 'rc=$?; if [ $rc -ne 0 ]; then { echo "$stamp"; echo "# failed (exit $rc); see build/loop_full/$corner"; } > "$res"; fi' EXIT
main() {

meas=$root/build/meas/pllmeas
[ -x "$meas" ] || { echo "loop_full.sh: $meas is not built (make meas)" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "loop_full.sh: PDK_ROOT is not set" >&2; exit 1; }
cd "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2
vdd=$SIGNOFF_VDD
t_start=$(date +%s)

fcalc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# solver options: source stepping first (the divider's dynamic nodes defeat gmin stepping),
# 1 Tohm from every node to ground (1 pA at 1 V) against singular low source steps, and KLU
# unless the cells hold XSPICE parts (behavioural stand-ins), whose bridged nodes it refuses
opts="noopiter gminsteps=-1 rshunt=1e12"
grep -qiE '^[[:space:]]*a' "$SIGNOFF_NETLIST" || opts="$opts klu"

# ngspice run that must finish cleanly: exit status, then the log's errors
# when the operating point alone fails, the deck is retried with the next solver recipe (as in
# benches/loop.sh): 10 Gohm instead of 1 Tohm to ground on every node, then ngspice's default order
spice() {
  local deck=$1 log=${1%.sp}.log r
  for r in A D C; do
    case $r in
      D) sed -i 's/rshunt=1e12/rshunt=1e10/' "$deck" ;;
      C) sed -i 's/rshunt=1e10/rshunt=1e12/; s/noopiter gminsteps=-1 //' "$deck" ;;
    esac
    ngspice -b "$deck" > "$log" 2>&1 || true
    grep -q 'operating point could not be simulated' "$log" || break
    mv "$log" "${log%.log}.$r.log"
    echo "loop_full.sh: note: $deck: no operating point with recipe $r" >&2
  done
  if grep -qiE '^(error|.*fatal)|simulation interrupted|timestep too small|no such vector' "$log" ||
     ! grep -q '^No. of Data Rows' "$log"; then
    echo "loop_full.sh: ngspice reported an error on $deck (see $SIGNOFF_DIR/$log)" >&2
    grep -iE 'error|fatal|interrupted|timestep too small|no such vector' "$log" | head -5 >&2; exit 1
  fi
}

# ---- 1. the ring at this corner -------------------------------------------------------------
# band bits of band b as "v0 v1 v2 v3"
bits() { local b=$1; echo "$(( b & 1 )) $(( (b >> 1) & 1 )) $(( (b >> 2) & 1 )) $(( (b >> 3) & 1 ))"; }

ring_deck() {  # $1 deck name, then pairs "band vtune" ...
  local deck=$1; shift
  {
    echo "* ring at this corner with its real loads (loop bench, step 1)"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    cat <<'DECK'
Vdd vdds 0 {vdd}
Rsup vdds vdd 0.5
Vpd pd 0 0
Vten vtset 0 0.8
Rten vtset vctrl 100
Xlf vctrl vc1 vtune 0 lf
Xbias vdd 0 pd ib_fix vtap bias
Xv2i vtune ib_fix itail 0 pd vdd 0 v2i
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xring itail b0 b1 b2 b3 rop ron vdd 0 ring
Xd2s rop ron clk vdd 0 d2s
* loads: the divider running at N = 20 and the output stage into 100 fF
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 {vdd}
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vdr drst 0 0
Xdiv clk n0 n1 n2 n3 n4 drst fb vdd 0 div
Vref refs 0 0
Rref refs ref 50
Vbyp byp 0 0
Ven en 0 {vdd}
Xout clk ref byp en clk_out vdd 0 outbuf
Cload clk_out 0 100f
* kick the ring so that it starts at once
.ic v(rop)={vdd} v(ron)=0
DECK
    echo ".options $opts"
    cat <<'DECK'
.control
set num_threads=1
set numdgt=12
option method=trap
DECK
    local i=0
    while [ $# -gt 0 ]; do
      local b=$1 v=$2; shift 2
      read -r x0 x1 x2 x3 <<< "$(bits "$b")"
      echo "alter vb0 dc = $(fcalc "$x0*$vdd")"
      echo "alter vb1 dc = $(fcalc "$x1*$vdd")"
      echo "alter vb2 dc = $(fcalc "$x2*$vdd")"
      echo "alter vb3 dc = $(fcalc "$x3*$vdd")"
      echo "alter vten dc = $v"
      echo "tran 10p 40n 0 10p"
      echo "wrdata ring_$i.txt v(clk)"
      echo "destroy all"
      echo "reset"
      i=$((i + 1))
    done
    echo ".endc"
    echo ".end"
  } > "$deck"
}

ring_freq() {  # frequency in MHz of run $1, from 20 ns to 40 ns (the tail line settled)
  "$meas" freq "ring_$1.txt" 1 "$(fcalc "$vdd/2")" 20e-9 40e-9 | awk -F' = ' '$1=="freq_mhz"{print $2}'
}

# band search as the logic will do it: four SAR steps for the slowest band still at or above
# 1.0 GHz at 0.80 V, then its slower neighbour; keep the band nearest 1.0 GHz
declare -A fb080
probe() {  # sets F to f(band $1, 0.80 V) in MHz, one run a band
  local b=$1
  if [ -z "${fb080[$b]:-}" ]; then
    ring_deck "ring_b$b.sp" "$b" 0.80; spice "ring_b$b.sp"; mv ring_0.txt "ring_b$b.txt"
    fb080[$b]=$("$meas" freq "ring_b$b.txt" 1 "$(fcalc "$vdd/2")" 20e-9 40e-9 | awk -F' = ' '$1=="freq_mhz"{print $2}')
    [ -n "${fb080[$b]}" ] || { echo "loop_full.sh: no frequency for band $b" >&2; exit 1; }
    echo "ring band $b at 0.80 V: ${fb080[$b]} MHz" >> ring.txt
  fi
  F=${fb080[$b]}
}
band=0
for bit in 8 4 2 1; do
  try=$((band + bit)); probe "$try"
  if awk "BEGIN { exit !($F >= 1000) }"; then band=$try; fi
done
if [ "$band" -lt 15 ]; then
  probe "$band"; f0=$F; probe $((band + 1)); f1=$F
  if awk "BEGIN { exit !(1000 - $f1 < $f0 - 1000) }"; then band=$((band + 1)); fi
fi
ring_deck ring_tune.sp "$band" 0.75 "$band" 0.80 "$band" 0.85
spice ring_tune.sp
f75=$(ring_freq 0); f80=$(ring_freq 1); f85=$(ring_freq 2)
echo "ring band $band: 0.75 V $f75, 0.80 V $f80, 0.85 V $f85 MHz" >> ring.txt
# vtune for 1000 MHz: ln f is close to linear in vtune (Kvco proportional to f)
vt=$(awk -v a="$f75" -v b="$f80" -v c="$f85" 'BEGIN {
  la = log(a); lb = log(b); lc = log(c); t = log(1000)
  if (t <= lb) v = 0.75 + 0.05 * (t - la) / (lb - la); else v = 0.80 + 0.05 * (t - lb) / (lc - lb)
  printf "%.4f", v }')
awk -v v="$vt" 'BEGIN { exit !(v > 0.5 && v < 1.1) }' || { echo "loop_full.sh: vtune for 1 GHz out of reach ($vt V in band $band)" >&2; exit 1; }
echo "preset: band $band, vtune $vt V" >> ring.txt

# ---- 2 and 3. the whole transistor deck ----------------------------------------------------
tref=20e-9
t0=2e-9                      # first reference edge (50% point)
kfirst=3                     # the first compared reference edge
tlock=${LOOP_TLOCK:-1.6e-6}    # settling time before the step (LOOP_TLOCK: shorter design runs)
trec=${LOOP_TREC:-0.4e-6}      # response recorded after the step (LOOP_TREC)

pwl_level() {  # name, initial level (0 or 1), then "time level" pairs: PWL with 100 ps ramps
  local name=$1 prev; prev=$(fcalc "$2*$vdd"); shift 2
  printf "V%s %s_s 0 pwl(0 %s" "$name" "$name" "$prev"
  while [ $# -gt 0 ]; do
    local t=$1 l; l=$(fcalc "$2*$vdd"); shift 2
    printf " %s %s %s %s" "$(fcalc "$t-50e-12")" "$prev" "$(fcalc "$t+50e-12")" "$l"
    prev=$l
  done
  printf ")\nR%s %s_s %s 200\n" "$name" "$name" "$name"
}

top_deck() {  # $1 deck, $2 div_rst fall, $3 pfd_en rise (or "never"), $4 step time, $5 stop
  local deck=$1 trst=$2 ten=$3 tstep=$4 tstop=$5
  {
    echo "* whole loop on transistors at N = 20 (loop bench)"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/blocks/pll.sp"
    echo "Vdd vdds 0 {vdd}"
    echo "Rsup vdds vdd 0.5"
    echo "Xpll ref clk_out pd pfd_en preset_en b0 b1 b2 b3 n0 n1 n2 n3 n4 div_rst out_en bypass"
    echo "+ out_of_window fb vdd 0 pll"
    echo "Cload clk_out 0 100f"
    # reference: 50% points at t0 + k tref, delayed by 1 ns from the first edge after tstep
    awk -v t0="$t0" -v tr="$tref" -v ts="$tstep" -v te="$tstop" -v v="$vdd" 'BEGIN {
      printf "Vref refs 0 pwl(0 0"
      for (k = 0; ; k++) {
        t = t0 + k * tr; if (t > ts) t += 1e-9
        if (t - 60e-12 > te) break
        printf "\n+ %.5e 0 %.5e %g %.5e %g %.5e 0", t - 50e-12, t + 50e-12, v, t + tr/2 - 50e-12, v, t + tr/2 + 50e-12
      }
      printf ")\n" }'
    echo "Rref refs ref 50"
    read -r x0 x1 x2 x3 <<< "$(bits "$band")"
    for i in 0 1 2 3; do eval "x=\$x$i"; echo "Vb$i b$i 0 $(fcalc "$x*$vdd")"; done
    # N = 20 = 10100b
    echo "Vn0 n0 0 0"; echo "Vn1 n1 0 0"; echo "Vn2 n2 0 $vdd"; echo "Vn3 n3 0 0"; echo "Vn4 n4 0 $vdd"
    echo "Vpd pd 0 0"
    echo "Vbyp bypass 0 0"
    pwl_level div_rst 1 "$trst" 0
    if [ "$ten" = never ]; then echo "Vpfd_en pfd_en 0 0"; else pwl_level pfd_en 0 "$ten" 1; fi
    echo "Vpreset preset_en_s 0 0"; echo "Rpreset preset_en_s preset_en 200"
    echo "Vout_en out_en_s 0 $vdd"; echo "Rout_en out_en_s out_en 200"
    echo ".options $opts"
    echo ".ic v(xpll.vctrl)=$vt v(xpll.vc1)=$vt v(xpll.vtune)=$vt v(xpll.rop)=$vdd v(xpll.ron)=0"
    echo ".control"
    echo "set num_threads=1"
    echo "set numdgt=12"
    echo "option method=trap"
    echo "save v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vctrl)"
    echo "tran 20p $tstop 0 20p"
    echo "wrdata ${deck%.sp}.txt v(ref) v(fb) v(clk_out) i(vdd) v(xpll.vctrl)"
    echo ".endc"
    echo ".end"
  } > "$deck"
}

half=$(fcalc "$vdd/2")
# 2. the whole deck with the PFD off: the ring's frequency in place (clk_out, 60 to 160 ns) corrects
# the preset, and the divider's latency from its reset's fall to the first fb edge is measured
trst0=40e-9
top_deck latency.sp "$trst0" never 1 160e-9
spice latency.sp
"$meas" edges latency.txt 2 "$half" rise > latency_fb.e
fb1=$(awk -v t="$trst0" '$1 > t { print $1; exit }' latency_fb.e)
[ -n "$fb1" ] || { echo "loop_full.sh: no fb edge after the divider's release" >&2; exit 1; }
fin=$("$meas" freq latency.txt 3 "$half" 60e-9 160e-9 | awk -F' = ' '$1=="freq_mhz"{print $2}')
[ -n "$fin" ] || { echo "loop_full.sh: no output frequency in the open-loop run" >&2; exit 1; }
kappa=$(fcalc "log($f85/$f75)/0.1")
vt1=$vt
vt=$(awk -v v="$vt" -v f="$fin" -v k="$kappa" 'BEGIN { printf "%.4f", v + log(1000/f)/k }')
# latency at 1.0 GHz: N periods at the corrected frequency plus the divider's own delay
lat=$(fcalc "$fb1 - $trst0 + 20e-9 - 20/($fin*1e6)")
echo "open loop in place at $vt1 V: $fin MHz; kappa $kappa /V; preset corrected to $vt V" >> ring.txt
echo "divider latency from reset to first fb at 1.0 GHz: $lat s" >> ring.txt

# 3. release so that the first fb edge lags reference edge kfirst by 0.5 ns
tk=$(fcalc "$t0 + $kfirst*$tref")
trst=$(fcalc "$tk + 0.5e-9 - $lat")
ten=$(fcalc "$tk - 10e-9")
tstep=$(fcalc "$tk + $tlock + $tref/2")
tstop=$(fcalc "$tstep + $trec")
top_deck loop.sp "$trst" "$ten" "$tstep" "$tstop"
spice loop.sp

"$meas" edges loop.txt 1 "$half" rise > ref.e
"$meas" edges loop.txt 2 "$half" rise > fb.e
"$meas" edges loop.txt 3 "$half" rise > out.e
w0=$(fcalc "$tstep - 20*$tref")
"$meas" lock ref.e fb.e "$tstep" --cycles 20 --window 0.3e-9 --drift 5e-12 > lock.txt
"$meas" spur out.e 50e6 "$w0" "$tstep" > spur.txt
"$meas" power loop.txt 4 "$vdd" "$w0" "$tstep" > power.txt
"$meas" phase ref.e fb.e "$(fcalc "$tk - $tref/2")" "$tstop" --list > step_response.txt

get() { awk -F' = ' -v n="$2" '$1 == n { print $2; f = 1 } END { if (!f) exit 1 }' "$1" \
        || { echo "loop_full.sh: $2 missing from $1" >&2; exit 1; }; }
locked=$(get lock.txt locked)
spe=$(get lock.txt static_phase_error_ps)
spur=$(get spur.txt ref_spur_dbc)
pw=$(get power.txt power_mw)
t_end=$(date +%s)
echo "locked = $locked"
echo "static_phase_error_ps = $spe"
echo "ref_spur_dbc = $spur"
echo "power_mw = $pw"
echo "band = $band"
echo "vtune_preset_v = $vt"
echo "sim_minutes = $(fcalc "($t_end - $t_start)/60")"
}
main > "$rundir/figures.txt"
{ echo "$stamp"; cat "$rundir/figures.txt"; } > "$res"
cat "$res"
