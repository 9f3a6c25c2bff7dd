#!/usr/bin/env bash
# params.sh OUT - the loop model's parameter file at one corner, measured on the cells (schematic):
# the `model` bench's measurements (benches/loop.sh, mode model; the loop bench runs it beside its
# own steps for the model's comparison). Keys and units: the model's parameter-file contract
# (model/params.md). Every value comes from a short ngspice run of the cells in $SIGNOFF_NETLIST
# at the corner of $SIGNOFF_HEADER, in the current folder; none is typed in.
#
#   ring   ring_v, ring_f_b0..15: bias, v2i, ring and d2s (the d2s loaded by the clk gates of the
#          divider and the output stage, as in the osc bench; the pump's mirror unit and the wire
#          loads of blocks/pll.sp on their nets), one transient a band with vtune stepped through
#          the grid below through 100 ohm; each point held 6 ns to settle (the tail line's time
#          constant is about 1 ns; 6 ns leave about 1 % of a step) and then read over four periods
#          or more (the mean period of the clk rising edges). PARAMS_J chains at a time, the
#          bands dealt out slowest first, each band timed from the one before it in its chain
#          (the first from an anchor run of band 15 at 0.80 V): the hold from its periods, the
#          longest time step from 1.35 x its frequency at 0.90 V, so that every
#          window point gets 50 steps a cycle or more (the check prints the least); above 0.90 V
#          the steps a cycle fall to about 35 in band 0.
#   tail   tail_v, tail_i_a: DC sweep of vtune, 0 V to vdd in 25 mV, of the ring's tail line as
#          the loop drives it (benches/tailfeed.sp: bias, v2i, the ring's tail diode), the
#          diode's current through the stand-in's own ammeter.
#   pump   pump_v, pump_iup_a, pump_idn_a, pump_tail_i_a: the pump (UP alone, DN alone) into
#          vctrl held 0 V to vdd in 25 mV (the grid must reach vdd - 20 mV: 50 mV steps end at
#          1.10 V at 1.14 V), the filter on it, iref from the tail line at vtune
#          0.80 V (design review F9); the pump's output capacitance (idle, 10 MHz) for c2.
#   pulse  pump_qnet_c, pfd_reset_s, pwin_tw_s: the PFD driving the pump and pwin (iref as
#          above, vctrl held at 0.80 V through 10 ohm with the filter): 20 reference cycles at
#          zero phase error (the net charge a cycle over the last five; the reset pulse, both UP
#          and DN high, at the PFD's outputs), then fb's period 20 ps longer than ref's (6 ns)
#          so that the phase error sweeps -1.0 to +1.0 ns: the window's edges are the phase
#          errors where out_of_window, read before each next ref edge, changes. Short: the
#          pump's 2 us pulsed run (benches/pump_pulse.sp) is a design run (make pump-pulse).
#   div    div_latency_s: the divider at N x 50 MHz (clk through 50 ohm, 100 ps edges), fb loaded
#          by the PFD and its route; rst released in clk's low phase: the first fb rising edge
#          (the only one in the run) less the last clk edge that sampled rst high, less N clk
#          periods (blocks/div.sp: the first fb comes N periods after that edge, plus the delay).
#   lf     r1, c1, c2, r3, c3: a 1 MHz AC run of the lf cell in place (each port driven alone):
#          r1 from vc1's admittance, r3 from vtune's, each capacitance from its port's
#          susceptance; c2 with the pump's output capacitance and the wire on vctrl, c3 with the
#          v2i's input (tail line as the loop drives it, vtune 0.80 V) and the wire on vtune,
#          c1 with the wire on vc1 (blocks/pll.sp's estimated loads).
#   preset preset_r_ohm, vtap_v, vtap_r_ohm: the bias and the preset (the bias's 20 uA into the
#          v2i's diode): vtap open, then loaded by 1 uA; the preset closed with vctrl and vc1
#          held 20 mV below the tap: each gate's resistance (preset_r_ohm is gate B's, vtap to
#          C1, which sets the preset's settling; gate A's is printed beside it).
# Environment: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP; PARAMS_N (divide
# ratio for the divider's run, default 20); PARAMS_J (ngspice processes at a time, 1 to 4: 4 in
# the bench model, 1 when the loop bench runs this beside its own steps); PARAMS_BANDS (the ring
# table's bands, default all sixteen; the loop bench's comparison gives the band in use alone, and
# the file then says ring_bands); PARAMS_STEPS (design runs only: a subset of "ring tail pump
# pulse div lf preset"). Prints its figures ("name = number") on stdout and its progress on stderr; exits non-zero when a run or a reading fails.
#
# Order: with PARAMS_J = 1 the steps run one after another in the order above (the loop bench's
# background job: the band in use alone, no noise lines). With 2 or more (the bench model) at most
# PARAMS_J ngspice processes run at a time (slots, benches/loop/slots.sh): tail, preset and the
# ring's anchor first (one process: the anchor's estimate needs the tail, the noise lines the tap);
# then the ring's chains, one a slot; the short steps (the pulse's two runs, div, pump, lf) on
# PARAMS_J - 1 workers that take the slots as the chains end; once the table is whole, the noise
# lines' ngspice runs (benches/loop/noise.sh --runs: they need the ring table and the tap alone) on
# the slot that the workers leave, in the bench run's own noise folder $SIGNOFF_DIR/noise; this
# script waits for them before it writes the parameter file, and the noise.sh run that the bench
# model makes next finds them there and only reduces them. Why: the critical path is the ring
# table and then the noise lines' ISF transient; the short steps fit beside the ISF run. In the
# bench model at tt (LOOP_PARAMS_J=2, schematic, extracted pump; design run of signoff sim, 199 s
# wall, 365 s CPU, against 285 s and 420 s for the steps one after another): tail, preset and
# anchor 0 to 4 s, the chains 4 to 90 s, the ISF run 90 to 165 s and the ring's .noise to 172 s
# beside the workers' steps 90 to 192 s, the parameter file at 197 s. PARAMS_NOISE_EARLY=0 leaves
# the noise runs to noise.sh (as PARAMS_J = 1 and a table of fewer bands do). Each step writes its
# own part of the parameter file and of the figures, so both read the same in either order.
set -euo pipefail
out=${1:?params.sh OUT}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_TEMP:?}"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd); root=$(cd "$here/../.." && pwd)
meas=$root/build/meas/pllmeas
tailfeed=$root/benches/tailfeed.sp
for f in "$meas" "$tailfeed"; do [ -e "$f" ] || { echo "params.sh: $f is missing" >&2; exit 1; }; done
# the stand-in's ammeter in the tail diode's source (its current over 27 is the ring's unit)
grep -qE '^Vdi +vdd +sdi +0' "$tailfeed" || { echo "params.sh: benches/tailfeed.sp has no ammeter Vdi in the diode's source" >&2; exit 1; }
vdd=$SIGNOFF_VDD
nd=${PARAMS_N:-20}
pj=${PARAMS_J:-2}        # ngspice processes at a time, 1 to 4 (the ring's chains; the pulse's two runs at 2 or more)
case $pj in 1|2|3|4) ;; *) echo "params.sh: PARAMS_J must be 1 to 4" >&2; exit 2 ;; esac
steps=" ${PARAMS_STEPS:-ring tail pump pulse div lf preset} "
bands=${PARAMS_BANDS:-$(seq -s ' ' 0 15)}
for b in $bands; do [[ "$b" =~ ^([0-9]|1[0-5])$ ]] || { echo "params.sh: PARAMS_BANDS: '$b' is not a band (0 to 15)" >&2; exit 2; }; done
nbands=$(echo $bands | wc -w)
fcalc() { awk "BEGIN { printf \"%.10g\", $1 }"; }
half=$(fcalc "$vdd/2")
say() { echo "params.sh: $*" >&2; }
t_all=$(date +%s); spice_s=0
# the slots: at most PARAMS_J ngspice processes at a time (benches/loop/slots.sh)
. "$here/slots.sh"
unset SLOTS_DIR SLOT_HOLD

# ngspice run that must end cleanly (exit status, no error in its log, the end marker)
run() {  # DECK
  local deck=$1 log=${1%.sp}.log
  spice "$deck" "$log"
  spice_s=$((spice_s + SPICE_S))
  if grep -qiE '^(error|.*fatal)|timestep too small|no such vector|failed!|could not be simulated|transient op started' "$log" ||
     ! grep -q '^deck_end' "$log"; then
    # its log is not echoed: signoff reads an ngspice error line in the bench's output as a failed
    # bench, also when the next solver recipe then succeeds
    say "$deck: no clean ngspice run (see $PWD/$log: $(grep -ciE 'error|fatal|timestep too small|no such vector|failed|could not' "$log") lines of complaint)"; return 1
  fi
}
# "tag value" from a log
logval() { awk -v n="$2" '$1 == n { print $2; f = 1 } END { if (!f) exit 1 }' "$1" \
           || { say "$2 missing from $1"; exit 1; }; }
# one deck's head: title, header, cells, the supply through 0.5 ohm
head_lines() {
  echo "* $1 (model bench, benches/loop/params.sh)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "Vdd vdds 0 {vdd}"; echo "Rsup vdds vdd 0.5"
}
# the control block's head. optran: ngspice's last resort for an operating point (a transient from
# zero) would run 10 us by default (over 1.5 minutes of a ring, from a start that leaves the fixed
# share's 2 ms filter empty: a wrong bias point); bounded here to 2 ns, and any run that needed it
# is a failure (run() above), so that the next solver recipe is tried. Its first three entries set
# the first iteration, gmin stepping and source stepping (OPTRAN, default 1 1 1)
ctl() { echo ".control"; echo "set num_threads=1"; echo "set numdgt=12"; echo "optran ${OPTRAN:-1 1 1} 100p 2n 0"; }
# each step writes its keys and figures to its own pair of files (sec NAME), put together in the
# steps' order at the end, so that the file reads the same whichever step ends first
sec() { kf=params_$1.keys; ff=params_$1.figs; : > "$kf"; : > "$ff"; }
key() { echo "$1 = $2" >> "$kf"; }
fig() { echo "$1 = $2" >> "$ff"; }

# ---- tail: the ring's tail current against vtune (DC) -----------------------------------------
step_tail() {
  sec tail
  t0=$(date +%s); spice_s=0; say "tail current (DC) ..."
  { head_lines "tail current against vtune"
    echo ".include $tailfeed"
    echo "Xtf vtune itail vdd 0 tailfeed"
    echo "Vtn vtune 0 0"
    echo ".options rshunt=1e12"
    ctl
    echo "dc vtn 0 $(fcalc "$vdd + 0.001") 0.025"
    echo "let it = abs(i(v.xtf.vdi))"
    echo "wrdata tail.txt it"
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > tail.sp
  run tail.sp
  awk 'NF >= 2 { printf "%.4f %.9e\n", $1, $2 }' tail.txt > tail.tab
  [ "$(wc -l < tail.tab)" -ge 40 ] || { say "tail: too few points in tail.txt"; exit 1; }
  awk '$2 <= 0 { exit 1 }' tail.tab || { say "tail: a tail current <= 0"; exit 1; }
  key tail_v "$(awk '{ printf "%s ", $1 }' tail.tab)"
  key tail_i_a "$(awk '{ printf "%s ", $2 }' tail.tab)"
  fig tail_ua_v0800 "$(awk '$1 + 0 == 0.8 { printf "%.3f", $2 * 1e6 }' tail.tab)"
  fig sim_minutes_params_tail "$(fcalc "$spice_s/60")"
}

# ---- ring: the band table ---------------------------------------------------------------------
grid="0 0.45 0.6 0.7 0.8 0.9 1.0 $vdd"
grid_l="0 0.45 0.6"                 # run L: below the window, 30 steps a cycle
grid_h="0.7 0.8 0.9 1.0 $vdd"       # run H: the window at 50 steps a cycle or more, then above it
settle=5e-9
start=6e-9           # the first point's start-up from the kick
ring_deck() {  # BAND POINTS HOLDS TMAX RECIPE: POINTS and HOLDS (s) one a point; HOLDS "anchor":
  local b=$1 pts=$2 holds=$3 tmax=$4 r=$5   # vtune at 0.80 V alone
  head_lines "ring table, band $b"
  echo "Vpd pd 0 0"; echo "Vset settle 0 0"
  echo "Xbias vdd 0 pd ifix vtap bias"
  echo "Xv2i vtune ifix itail settle pd vdd 0 v2i"
  echo "* the pump's mirror unit on the tail line (its iref input), drain held"
  echo "XMcp cpd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u"
  echo "Vcp cpd 0 0.8"
  local i; for i in 0 1 2 3; do echo "Vb$i b$i 0 $(( (b >> i) & 1 ))"; done | awk -v v="$vdd" '{ $4 = ($4 == 1) ? v : 0; print }'
  echo "Xring itail b0 b1 b2 b3 op on vdd 0 ring"
  echo "Xd2s op on clk vdd 0 d2s"
  echo "* clk load: the gates that clk drives in the divider and the output stage (benches/osc.sp)"
  echo "XMLp vdd clk vdd vdd sg13_lv_pmos w=8.1u l=0.13u ng=9 ad=1.17p as=1.17p pd=10.2u ps=10.2u"
  echo "XMLn 0 clk 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 ad=1.02p as=1.02p pd=9.1u ps=9.1u"
  echo "* wire loads of blocks/pll.sp"
  echo "Cw_vtune vtune 0 6f"; echo "Cw_itail itail 0 16f"; echo "Cw_ibfix ifix 0 10f"
  echo "Cw_rop op 0 2f"; echo "Cw_ron on 0 2f"; echo "Cw_clk clk 0 8f"
  # vtune through 100 ohm: each point from its start, 100 ps ramps
  if [ "$holds" = anchor ]; then echo "Vtn vts 0 0.8"; echo "* end 40e-9"; else
    echo "$pts" | awk -v h="$holds" -v st="$start" '{ split(h, hh, " "); t = st
      printf "Vtn vts 0 pwl(0 %s", $1
      for (i = 1; i <= NF; i++) { if (i > 1) printf "\n+ %.6e %s", t + 100e-12, $i; t += hh[i]; printf " %.6e %s", t, $i }
      printf ")\n* end %.6e\n", t }'
  fi
  echo "Rtn vts vtune 100"
  echo ".ic v(op)=$vdd v(on)=0"
  case $r in
    A) echo ".options noopiter gminsteps=-1 rshunt=1e12 klu" ;;
    D) echo ".options noopiter gminsteps=-1 rshunt=1e10 klu" ;;
    C) echo ".options rshunt=1e12 klu" ;;
    E) echo ".options rshunt=1e12" ;;
  esac
  case $r in C|E) ctl ;; *) OPTRAN="0 0 1" ctl ;; esac
  echo "option method=trap"
  echo "save v(clk)"
  echo "tran 20p TEND 0 $tmax"
  echo "wrdata $6.txt v(clk)"; echo "echo deck_end"; echo ".endc"; echo ".end"
}
# solver recipes in turn, the one that last converged in this chain first: neighbouring bands
# converge alike, and a refused recipe costs its whole run (its transient runs on from ngspice's
# transient start before run() refuses it: 24 of them at ff_cold with the fixed order)
last_r=""
recipes() { echo "$last_r A D C E" | awk '{ for (i = 1; i <= NF; i++) if (!s[$i]++) printf "%s ", $i }'; }
# one run: NAME BAND POINTS EST(file "v f") NSTEPS -> NAME.f ("v f steps-a-cycle"); the points'
# hold: settle + 4.2 periods at 0.9 x the estimate (at least 6.5 ns); the longest step: NSTEPS a
# cycle at 1.03 x the estimate of the fastest point of the window (0.90 V) or of run L (0.60 V)
ring_run() {
  local name=$1 b=$2 pts=$3 est=$4 n=$5 r ok=0 holds tmax try tend
  for try in 1 2; do
    holds=$(for v in $pts; do awk -v v="$v" -v s="$settle" -v k="$try" '$1 + 0 == v + 0 {
              h = s + 4.2 * k / (0.9 * $2); if (h < 6.5e-9) h = 6.5e-9; printf "%.4e ", h }' "$est"; done)
    tmax=$(awk -v n="$n" -v p="$pts" 'BEGIN { split(p, q, " ") } $1 + 0 == (q[1] + 0 >= 0.69 ? 0.9 : 0.6) {
              printf "%.4e", 1 / (n * 1.03 * $2) }' "$est")
    [ -n "$tmax" ] && [ "$(echo $holds | wc -w)" = "$(echo $pts | wc -w)" ] || { say "$name: no estimate"; return 1; }
    ok=0
    for r in $(recipes); do
      ring_deck "$b" "$pts" "$holds" "$tmax" "$r" "$name" > "$name.sp"
      tend=$(awk '$1 == "*" && $2 == "end" { print $3 }' "$name.sp")
      sed -i "s/ TEND / $tend /" "$name.sp"
      if run "$name.sp"; then ok=1; last_r=$r; break; fi
      grep -qiE 'could not be simulated|singular|gmin|source stepping|transient op' "$name.log" || return 1
      say "$name: no operating point with recipe $r, next recipe"
    done
    [ "$ok" = 1 ] || return 1
    "$meas" edges "$name.txt" 1 "$half" rise > "$name.e" || return 1
    if echo "$pts" | awk -v h="$holds" -v st="$start" -v s="$settle" -v ef="$name.e" -v df="$name.txt" '
      BEGIN { while ((getline l < ef) > 0) e[ne++] = l + 0; while ((getline l < df) > 0) { split(l, x, " "); tt[nt++] = x[1] + 0 } }
      { split(h, hh, " "); t = st
        for (i = 1; i <= NF; i++) { a = t + s; t += hh[i]; c = 0; f0 = -1
          for (k = 0; k < ne; k++) if (e[k] >= a && e[k] <= t) { if (f0 < 0) f0 = e[k]; l0 = e[k]; c++ }
          if (c < 4) { printf "%d rising edges at %s V (%.4g to %.4g s)\n", c, $i, a, t > "/dev/stderr"; exit 1 }
          rows = 0; for (k = 0; k < nt; k++) if (tt[k] >= f0 && tt[k] < l0) rows++
          printf "%s %.9e %.1f\n", $i, (c - 1) / (l0 - f0), rows / (c - 1) } }' > "$name.f"; then
      return 0
    fi
    say "$name: too few edges in a reading window; again with longer holds"
  done
  return 1
}
# estimate of band B from band B2: the band plan's load ratio (1 + 0.16 B2)/(1 + 0.16 B)
scale_est() {  # FILE B2 B
  awk -v a="$2" -v b="$3" '{ printf "%s %.6e\n", $1, $2 * (1 + 0.16 * a) / (1 + 0.16 * b) }' "$1"
}
ring_chain() {  # BANDS... slowest first; the first estimated from the anchor (band 15 at 0.80 V)
  local b prev=""
  for b in "$@"; do
    if [ -z "$prev" ]; then scale_est ring_anchor.est 15 "$b" > "ring_b$b.est"
    else scale_est "ring_b$prev.f" "$prev" "$b" > "ring_b$b.est"; fi
    ring_run "ring_b${b}_l" "$b" "$grid_l" "ring_b$b.est" 30 || { say "ring band $b (run L) failed"; return 1; }
    ring_run "ring_b${b}_h" "$b" "$grid_h" "ring_b$b.est" 50 || { say "ring band $b (run H) failed"; return 1; }
    cat "ring_b${b}_l.f" "ring_b${b}_h.f" > "ring_b$b.f"
    prev=$b
  done
}
# the ring table in three parts: the anchor (with the estimate it gives), the chains (beside other
# steps when PARAMS_J is 2 or more, each chain holding one slot), then the keys
step_ring_anchor() {
  sec ring
  t_ring=$(date +%s); spice_s=0; say "ring table: anchor, then $nbands band(s) ($pj ngspice process(es)) ..."
  # anchor: band 15 at 0.80 V, 25 ns from the kick (read from 12 ns); the estimate of every
  # other point follows the tail current, f ~ I^0.82 (the v2i's note: d ln f / d ln I)
  ok=0
  for r in A D C E; do
    ring_deck 15 0.8 anchor 20e-12 "$r" ring_anchor | sed "s/ TEND / 25e-9 /" > ring_anchor.sp
    if run ring_anchor.sp; then ok=1; last_r=$r; break; fi
    grep -qiE 'could not be simulated|singular|gmin|source stepping|transient op' ring_anchor.log || exit 1
    say "ring_anchor: no operating point with recipe $r, next recipe"
  done
  [ "$ok" = 1 ] || { say "ring anchor: no operating point with any recipe"; exit 1; }
  fa=$("$meas" freq ring_anchor.txt 1 "$half" 12e-9 25e-9 | awk -F' = ' '$1 == "freq_mhz" { print $2 * 1e6 }')
  [ -n "$fa" ] || { say "ring anchor: no frequency"; exit 1; }
  i08=$(awk '$1 + 0 == 0.8 { print $2 }' tail.tab)
  echo "$grid" | awk -v fa="$fa" -v i08="$i08" -v tf=tail.tab '
    BEGIN { while ((getline l < tf) > 0) { split(l, x, " "); tv[n] = x[1] + 0; ti[n++] = x[2] + 0 } }
    { for (i = 1; i <= NF; i++) { v = $i + 0; for (k = 1; k < n - 1 && tv[k] < v; k++); 
        r = (v - tv[k-1]) / (tv[k] - tv[k-1]); it = ti[k-1] + r * (ti[k] - ti[k-1])
        printf "%s %.6e\n", $i, fa * (it / i08) ^ 0.82 } }' > ring_anchor.est
}
# PJ chains, each from its slowest band up: the bands, slowest first, dealt out in turn; with two
# or more, each chain runs in the background on its own slot (taken here, before any other step
# can take it), and ring_pids holds them
ring_chains() {
  local c ch
  nch=$(( pj < nbands ? pj : nbands ))
  ring_pids=(); rcr=0
  for c in $(seq 0 $((nch - 1))); do
    ch=$(echo $bands | tr ' ' '\n' | sort -rn | awk -v c="$c" -v n="$nch" '(NR - 1) % n == c' | tr '\n' ' ')
    if [ "$nch" = 1 ]; then ring_chain $ch > "ring_chain_$c.log" 2>&1 || rcr=1
    else
      slot_take "$c"
      ( SLOT_HOLD=1; ring_chain $ch ) > "ring_chain_$c.log" 2>&1 & ring_pids+=($!)
      slot_close
    fi
  done
}
step_ring_keys() {
  local p
  kf=params_ring.keys; ff=params_ring.figs
  for p in "${ring_pids[@]}"; do wait "$p" || rcr=1; done
  cat ring_chain_*.log >&2
  [ "$rcr" = 0 ] || { say "the ring table failed"; exit 1; }
  key ring_v "$grid"
  [ "$nbands" = 16 ] || key ring_bands "$bands"
  for b in $bands; do key "ring_f_b$b" "$(awk '{ printf "%s ", $2 }' "ring_b$b.f")"; done
  # least steps a cycle at the window points (0.70 to 0.90 V); the window's corners
  bf=$(for b in $bands; do echo "ring_b$b.f"; done)
  fig ring_steps_per_cycle_min "$(cat $bf | awk '$1 >= 0.69 && $1 <= 0.91 { if (m == "" || $3 < m) m = $3 } END { print m }')"
  fig ring_steps_per_cycle_min_outside "$(cat $bf | awk '$1 < 0.69 || $1 > 0.91 { if (m == "" || $3 < m) m = $3 } END { print m }')"
  [ ! -f ring_b0.f ] || fig ring_b0_v0900_mhz "$(awk '$1 == 0.9 { printf "%.3f", $2 / 1e6 }' ring_b0.f)"
  [ ! -f ring_b15.f ] || fig ring_b15_v0700_mhz "$(awk '$1 == 0.7 { printf "%.3f", $2 / 1e6 }' ring_b15.f)"
  rows=$(cat ring_b*_[lh].txt | wc -l)
  fig ring_time_points "$rows"
  fig sim_minutes_params_ring "$(fcalc "($(date +%s) - $t_ring)/60")"
  say "ring table done ($(fcalc "($(date +%s) - $t_ring)/60") min wall, $pj process(es), $rows time points)"
}

# common lines: the tail line as the loop drives it (vtune_tf at 0.80 V), the PFD-to-pump routes
feed_lines() {
  echo ".include $tailfeed"
  echo "Xtf vtf itail vdd 0 tailfeed"
  echo "Vtf vtf 0 0.8"
  echo "Cw_itail itail 0 16f"
}
pump_in_lines() {  # the pump's inputs as DC levels through 50 ohm (idle: both off)
  echo "Vup upd 0 0"; echo "Vupb upbd 0 $vdd"; echo "Vdn dnd 0 0"; echo "Vdnb dnbd 0 $vdd"
  echo "Rup upd up 50"; echo "Rupb upbd upb 50"; echo "Rdn dnd dn 50"; echo "Rdnb dnbd dnb 50"
  echo "Cw_up up 0 3f"; echo "Cw_upb upb 0 3f"; echo "Cw_dn dn 0 3f"; echo "Cw_dnb dnb 0 3f"
}

# ---- pump: Iup(v), Idn(v) at the loop's current ------------------------------------------------
step_pump() {
  sec pump
  t0=$(date +%s); spice_s=0; say "pump currents (DC) ..."
  { head_lines "pump: UP alone and DN alone over vctrl 0 V to vdd, iref from the tail line"
    feed_lines; pump_in_lines
    echo "Vctl vset 0 0.8"; echo "Rctl vset vctrl 10"
    echo "Xlf vctrl vc1 vtune 0 lf"
    echo "* ammeter between the pump and the filter: i(vam) > 0 is current the pump sources"
    echo "Vam vcp vctrl 0"
    echo "Xcp up upb dn dnb vcp itail vdd 0 cp"
    echo ".options rshunt=1e12"
    ctl
    echo "op"
    echo "let it = abs(i(v.xtf.vdi))"
    echo "echo pump_tail \$&it"
    echo "alter vup dc = $vdd"; echo "alter vupb dc = 0"
    echo "dc vctl 0 $(fcalc "$vdd + 0.001") 0.025"
    echo "let iu = i(vam)"; echo "let vs = v(vset)"
    echo "alter vup dc = 0"; echo "alter vupb dc = $vdd"; echo "alter vdn dc = $vdd"; echo "alter vdnb dc = 0"
    echo "dc vctl 0 $(fcalc "$vdd + 0.001") 0.025"
    echo "let id = -i(vam)"; echo "let iu = dc1.iu"; echo "let vs = dc1.vs"
    echo "wrdata pump.txt iu id"
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > pump.sp
  run pump.sp
  awk 'NF >= 4 { printf "%.4f %.9e %.9e\n", $1, ($2 < 0 ? 0 : $2), ($4 < 0 ? 0 : $4) }' pump.txt > pump.tab
  [ "$(wc -l < pump.tab)" -ge 40 ] || { say "pump: too few points"; exit 1; }
  key pump_v "$(awk '{ printf "%s ", $1 }' pump.tab)"
  key pump_iup_a "$(awk '{ printf "%s ", $2 }' pump.tab)"
  key pump_idn_a "$(awk '{ printf "%s ", $3 }' pump.tab)"
  key pump_tail_i_a "$(logval pump.log pump_tail)"
  fig pump_iup_ua_v0800 "$(awk '$1 + 0 == 0.8 { printf "%.4f", $2 * 1e6 }' pump.tab)"
  fig pump_idn_ua_v0800 "$(awk '$1 + 0 == 0.8 { printf "%.4f", $3 * 1e6 }' pump.tab)"
  fig pump_tail_ua "$(fcalc "$(logval pump.log pump_tail)*1e6")"
  fig sim_minutes_params_pump "$(fcalc "$spice_s/60")"
}

# ---- pulse: the PFD driving the pump and pwin: net charge, reset width, window ---------------
pfd_lines() {  # SOURCES-FILE: ref and fb from the file's lines, the PFD, pwin, the pump on vctrl
  feed_lines
  grep -v '^\*' "$1"
  echo "Rref refs ref 50"; echo "Rfb fbs fb 50"
  echo "Cw_ref ref 0 10f"; echo "Cw_fb fb 0 8f"
  echo "* enable: low at the DC point, high from 2 ns"
  echo "Ven ens 0 pwl(0 0 2n 0 2.1n $vdd)"; echo "Ren ens en 200"
  echo "Xpfd ref fb en up upb dn dnb vdd 0 pfd"
  echo "Xpw up dn en oow vdd 0 pwin"
  echo "Cw_up up 0 3f"; echo "Cw_upb upb 0 3f"; echo "Cw_dn dn 0 3f"; echo "Cw_dnb dnb 0 3f"; echo "Cw_oow oow 0 4f"
  echo "* vctrl held at 0.80 V through 10 ohm with the filter on it; ammeter between pump and filter"
  echo "Vctl vset 0 0.8"; echo "Rctl vset vctrl 10"
  echo "Xlf vctrl vc1 vtune 0 lf"
  echo "Vam vcp vctrl 0"
  echo "Xcp up upb dn dnb vcp itail vdd 0 cp"
  echo ".options rshunt=1e12"
}
clocks() {  # "t_ref t_fb high" lines on stdin -> the two PWL sources and "* tend" (100 ps edges)
  awk -v v="$vdd" '{ r[n] = $1; f[n] = $2; w[n] = $3; n++ }
    END { for (s = 0; s < 2; s++) { printf (s == 0 ? "Vref refs 0 pwl(0 0" : "Vfb fbs 0 pwl(0 0")
            for (k = 0; k < n; k++) { t = (s == 0 ? r[k] : f[k]); printf "\n+ %.6e 0 %.6e %g %.6e %g %.6e 0", t - 50e-12, t + 50e-12, v, t + w[k] - 50e-12, v, t + w[k] + 50e-12 }
            printf ")\n" }
          printf "* tend %.6e\n", r[n - 1] + 2 * w[n - 1] }'
}
# run 1, in lock: k1 reference cycles at zero phase error (edges at 5 ns + k 20 ns); the net
# charge a cycle over the last kq (gear, trtol 1, 250 ps longest step and a breakpoint every
# 25 ps from 0.3 to 3.3 ns after each of those edges, as benches/pump_pulse.sp); the reset
# pulse over the same cycles
k1=12; kq=4; t1=5e-9; per=20e-9
# run 2, the window: period 5 ns, the phase error stepped each cycle from -1.0 to -0.2 ns
# and from +0.2 to +1.0 ns in 40 ps (two cycles at zero error first); out_of_window read
# 0.1 ns before the next cycle's first edge
tp=5e-9; t2=5e-9
# the two runs are steps of their own (beside each other and the ring table when PARAMS_J allows);
# step_pulse reads them
step_lock() {
  spice_s=0; say "PFD, pump and pwin: in lock (run 1 of 2) ..."
  awk -v k1="$k1" -v t1="$t1" -v per="$per" 'BEGIN { for (k = 0; k < k1; k++) print t1 + k * per, t1 + k * per, per / 2 }' | clocks > lock_src.txt
  { head_lines "PFD -> pump and pwin in lock (zero phase error), iref from the tail line"
    pfd_lines lock_src.txt
    awk -v k1="$k1" -v kq="$kq" -v t1="$t1" -v per="$per" 'BEGIN { printf "Vstep step 0 pwl(0 0"; c = 0
      for (k = k1 - kq; k < k1; k++) for (u = 0.3e-9; u <= 3.3e-9 + 1e-15; u += 25e-12) {
        printf (c % 6 == 0 ? "\n+ %.7e %d" : " %.7e %d"), t1 + k * per + u, c % 2; c++ }
      printf ")\n" }'
    echo "Rstep step 0 1meg"
    ctl; echo "option method=gear trtol=1"
    echo "save v(up) v(dn) i(vam)"
    echo "tran 5p $(fcalc "$t1 + $k1*$per - 1e-9") 0 250p"
    echo "let ictl = i(vam)"
    echo "meas tran qsum integ ictl from=$(fcalc "$t1 + ($k1 - $kq)*$per - 2e-9") to=$(fcalc "$t1 + $k1*$per - 2e-9")"
    echo "let q = qsum/$kq"
    echo "echo qnet_c \$&q"
    echo "wrdata lock.txt v(up) v(dn)"
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > lock.sp
  run lock.sp || { say "pulse: the run in lock failed"; exit 1; }
  echo "$spice_s" > pulse_lock.s
}
step_win() {
  spice_s=0; say "PFD, pump and pwin: the phase sweep (run 2 of 2) ..."
  awk -v tp="$tp" -v t2="$t2" 'BEGIN { n = 0; e[n++] = 0; e[n++] = 0
      for (x = -1.0e-9; x <= -0.2e-9 + 1e-15; x += 40e-12) e[n++] = x
      for (x = 0.2e-9; x <= 1.0e-9 + 1e-15; x += 40e-12) e[n++] = x
      e[n] = 0
      for (j = 0; j < n; j++) { r = t2 + j * tp; print r, r + e[j], tp / 2
        rn = r + tp; fn = rn + e[j + 1]; printf "* read %.6e %.6e\n", e[j], (fn < rn ? fn : rn) - 100e-12 > "win_reads.txt" } }' \
    | clocks > win_src.txt
  { head_lines "PFD -> pump and pwin: the phase error swept cycle by cycle"
    pfd_lines win_src.txt
    ctl; echo "option method=trap"
    echo "save v(oow)"
    echo "tran 5p $(awk '$2 == "tend" { print $3 }' win_src.txt) 0 50p"
    echo "wrdata win.txt v(oow)"
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > win.sp
  run win.sp || { say "pulse: the window run failed"; exit 1; }
  echo "$spice_s" > pulse_win.s
}
step_pulse() {
  sec pulse
  qn=$(logval lock.log qnet_c)
  # reset width: both UP and DN high (at half of each output's swing), min(fall) - max(rise) in
  # each of the last kq cycles, averaged
  rw=$(awk -v k1="$k1" -v kq="$kq" -v t1="$t1" -v per="$per" '
    { t[n] = $1; u[n] = $2; d[n] = $4; n++ }
    END { for (k = k1 - kq; k < k1; k++) { a = t1 + k * per - 1e-9; b = a + per / 2
            uh = -1e9; ul = 1e9; dh = -1e9; dl = 1e9
            for (i = 0; i < n; i++) if (t[i] >= a && t[i] <= b) { if (u[i] > uh) uh = u[i]; if (u[i] < ul) ul = u[i]; if (d[i] > dh) dh = d[i]; if (d[i] < dl) dl = d[i] }
            hu = (uh + ul) / 2; hd = (dh + dl) / 2; ur = uf = dr = df = -1
            for (i = 1; i < n; i++) if (t[i] >= a && t[i] <= b) {
              if (ur < 0 && u[i-1] < hu && u[i] >= hu) ur = t[i-1] + (hu - u[i-1]) / (u[i] - u[i-1]) * (t[i] - t[i-1])
              if (ur >= 0 && uf < 0 && u[i-1] >= hu && u[i] < hu) uf = t[i-1] + (u[i-1] - hu) / (u[i-1] - u[i]) * (t[i] - t[i-1])
              if (dr < 0 && d[i-1] < hd && d[i] >= hd) dr = t[i-1] + (hd - d[i-1]) / (d[i] - d[i-1]) * (t[i] - t[i-1])
              if (dr >= 0 && df < 0 && d[i-1] >= hd && d[i] < hd) df = t[i-1] + (d[i-1] - hd) / (d[i-1] - d[i]) * (t[i] - t[i-1]) }
            if (ur < 0 || uf < 0 || dr < 0 || df < 0) { print "no UP or DN pulse in cycle " k > "/dev/stderr"; exit 1 }
            w = (uf < df ? uf : df) - (ur > dr ? ur : dr); s += w; m++ }
          printf "%.6e\n", s / m }' lock.txt) || { say "pulse: no reset pulse"; exit 1; }
  # window: the clear run of cycles around zero phase error; its edges halfway to the flagged
  # neighbours; no clear cycle outside it, no flagged one inside
  win=$(awk -v hv="$half" 'NR == FNR { re[++nr] = $3; rt[nr] = $4; next }
    { t[n] = $1; o[n] = $2; n++ }
    END { i = 0
          for (j = 1; j <= nr; j++) { while (i < n - 1 && t[i + 1] <= rt[j]) i++; f[j] = (o[i] > hv) ? 1 : 0 }
          if (f[1] || f[2]) { print "flagged at zero phase error" > "/dev/stderr"; exit 1 }
          # negative errors (ascending from -1.0 ns): flagged, then clear from the window edge on
          for (j = 3; j <= nr && re[j] < 0; j++) if (!f[j] && lo == "") lo = j; else if (lo != "" && f[j]) bad = re[j]
          p0 = j
          # positive errors (ascending from +0.2 ns): clear, then flagged from the window edge on
          for (j = p0; j <= nr; j++) if (f[j] && h1 == "") h1 = j; else if (h1 != "" && !f[j]) bad = re[j]
          if (lo == "" || lo == 3 || h1 == "" || h1 == p0) { print "a window edge is outside the sweep" > "/dev/stderr"; exit 1 }
          for (j = 3; j < lo; j++) if (!f[j]) bad = re[j]
          if (bad != "") { print "the flag is not monotone in the phase error (at " bad " s)" > "/dev/stderr"; exit 1 }
          printf "%.6e %.6e\n", (re[lo] + re[lo - 1]) / 2, (re[h1] + re[h1 - 1]) / 2 }' win_reads.txt win.txt) \
    || { say "pulse: no phase window read"; exit 1; }
  read -r wlo whi <<< "$win"
  key pump_qnet_c "$qn"
  key pfd_reset_s "$rw"
  key pwin_tw_s "$(fcalc "($whi - $wlo)/2")"
  fig pump_qnet_fc "$(fcalc "$qn*1e15")"
  fig pfd_reset_ps "$(fcalc "$rw*1e12")"
  fig pwin_edge_lo_ns "$(fcalc "$wlo*1e9")"
  fig pwin_edge_hi_ns "$(fcalc "$whi*1e9")"
  fig sim_minutes_params_pulse "$(fcalc "($(cat pulse_lock.s) + $(cat pulse_win.s))/60")"
}

# ---- div: the divider's latency at N x 50 MHz --------------------------------------------------
step_div() {
  sec div
  t0=$(date +%s); spice_s=0; say "divider latency at N = $nd ..."
  tc=$(fcalc "1/($nd*50e6)"); trel=$(fcalc "1e-9 + 8.75*$tc")
  # solver recipes for its operating point, in turn (source stepping met a singular matrix at tt,
  # -40 C): source stepping with 1 Tohm on every node; the same with 10 Gohm; ngspice's default order
  div_ok=0
  for dopt in "noopiter gminsteps=-1 rshunt=1e12 klu" "noopiter gminsteps=-1 rshunt=1e10 klu" "rshunt=1e12 klu"; do
  { head_lines "divider: latency from the count's last clk edge to fb at the PFD, N = $nd"
    echo "Vclk clks 0 pulse(0 $vdd 1n 100p 100p $(fcalc "$tc/2 - 100e-12") $tc)"; echo "Rclk clks clk 50"
    echo "Cw_clk clk 0 8f"
    for i in 0 1 2 3 4; do echo "Vn$i n$i 0 $(( (nd >> i) & 1 ))"; done | awk -v v="$vdd" '{ $4 = ($4 == 1) ? v : 0; print }'
    echo "Vrst rsts 0 pwl(0 $vdd $(fcalc "$trel - 50e-12") $vdd $(fcalc "$trel + 50e-12") 0)"; echo "Rrst rsts rst 200"
    echo "Xdiv clk n0 n1 n2 n3 n4 rst fb vdd 0 div"
    echo "* fb's load: the PFD (disabled, reference low) and the route"
    echo "Cw_fb fb 0 8f"; echo "Xpfd 0 fb 0 up upb dn dnb vdd 0 pfd"
    echo ".options $dopt"
    OPTRAN="0 0 1" ctl; echo "option method=trap"
    echo "save v(clk) v(fb)"
    echo "tran 10p $(fcalc "$trel + $nd*$tc + 2e-9") 0 20p"
    echo "wrdata div.txt v(clk) v(fb)"
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > div.sp
  if run div.sp; then div_ok=1; break; fi
  say "div: no clean run with options '$dopt', next recipe"
  done
  [ "$div_ok" = 1 ] || { say "div: no clean run with any recipe"; exit 1; }
  "$meas" edges div.txt 1 "$half" rise > div_clk.e
  "$meas" edges div.txt 2 "$half" rise > div_fb.e
  lat=$(awk -v tr="$trel" -v nd="$nd" -v tc="$tc" 'NR == FNR { c[n++] = $1; next } { f[m++] = $1 }
    END { for (i = 0; i < n; i++) if (c[i] < tr) cl = c[i]
          if (m != 1) { printf "%d fb edges, not one\n", m > "/dev/stderr"; exit 1 }
          l = f[0] - cl - nd * tc; if (l < 0) { print "negative latency" > "/dev/stderr"; exit 1 }
          printf "%.6e\n", l }' div_clk.e div_fb.e) || { say "div: no latency read"; exit 1; }
  key div_latency_s "$lat"
  fig div_latency_ps "$(fcalc "$lat*1e12")"
  fig sim_minutes_params_div "$(fcalc "$spice_s/60")"
}

# ---- lf: the filter's values in place (1 MHz AC) ---------------------------------------------
step_lf() {
  sec lf
  t0=$(date +%s); spice_s=0; say "loop filter (AC) ..."
  { head_lines "loop filter in place: each port driven alone at 1 MHz"
    echo ".include $tailfeed"
    echo "* the v2i's input on vtune (the tail line as the loop drives it), the pump idle on vctrl"
    echo "Xtf vtune itail vdd 0 tailfeed"
    echo "Cw_itail itail 0 16f"
    pump_in_lines
    echo "Xcp up upb dn dnb vctrl itail vdd 0 cp"
    echo "Xlf vctrl vc1 vtune 0 lf"
    echo "* wire loads of blocks/pll.sp on the three nets"
    echo "Cw_vctrl vctrl 0 10f"; echo "Cw_vc1 vc1 0 6f"; echo "Cw_vtune vtune 0 6f"
    echo "Vc vctrl 0 dc 0.8 ac 0"; echo "Vc1 vc1 0 dc 0.8 ac 0"; echo "Vt vtune 0 dc 0.8 ac 0"
    echo ".options rshunt=1e12"
    ctl
    echo "let w = 2*pi*1e6"
    echo "alter vc1 ac = 1"; echo "ac lin 1 1meg 1meg"; echo "let y1 = -i(vc1)"
    echo "alter vc1 ac = 0"; echo "alter vc ac = 1"; echo "ac lin 1 1meg 1meg"; echo "let y2 = -i(vc)"
    echo "alter vc ac = 0"; echo "alter vt ac = 1"; echo "ac lin 1 1meg 1meg"; echo "let y3 = -i(vt)"
    echo "let r1 = 1/real(ac1.y1)"; echo "let c1 = imag(ac1.y1)/w"
    echo "let c2 = imag(ac2.y2)/w"; echo "let g2 = real(ac2.y2)"
    echo "let r3 = 1/real(y3)"; echo "let c3 = imag(y3)/w"
    for k in r1 c1 c2 g2 r3 c3; do echo "echo lf_$k \$&$k"; done
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > lf.sp
  run lf.sp
  for k in r1 c1 c2 r3 c3; do
    v=$(logval lf.log "lf_$k"); awk -v x="$v" 'BEGIN { exit !(x > 0) }' || { say "lf: $k = $v is not positive"; exit 1; }
    key "$k" "$v"
  done
  g2=$(logval lf.log lf_g2)
  fig lf_r1_kohm "$(fcalc "$(logval lf.log lf_r1)/1e3")"; fig lf_r3_kohm "$(fcalc "$(logval lf.log lf_r3)/1e3")"
  fig lf_c1_pf "$(fcalc "$(logval lf.log lf_c1)*1e12")"; fig lf_c2_pf "$(fcalc "$(logval lf.log lf_c2)*1e12")"
  fig lf_c3_pf "$(fcalc "$(logval lf.log lf_c3)*1e12")"
  # vctrl's conductance less 1/R1 and 1/R3: the idle pump's output conductance at 1 MHz (printed)
  fig pump_g_out_ns "$(fcalc "($g2 - 1/$(logval lf.log lf_r1) - 1/$(logval lf.log lf_r3))*1e9")"
  fig sim_minutes_params_lf "$(fcalc "$spice_s/60")"
}

# ---- preset: the tap and the switches ----------------------------------------------------------
step_preset() {
  sec preset
  t0=$(date +%s); spice_s=0; say "bias tap and preset switches (DC) ..."
  { head_lines "bias tap and preset switches"
    echo "Xbias vdd 0 0 ifix vtap bias"
    echo "* the bias's 20 uA into the v2i's diode (blocks/v2i.sp, XMd), its route"
    echo "XMd ifix ifix 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u"
    echo "Cw_ibfix ifix 0 10f"; echo "Cw_vtap vtap 0 6f"
    echo "Ild vtap 0 0"
    echo "Vpe pes 0 0"; echo "Rpe pes pe 200"
    echo "Xpre vtap vctrl vc1 pe vdd 0 preset"
    echo "Vc vctrl 0 0.78"; echo "Vc1 vc1 0 0.78"
    echo ".options rshunt=1e12"
    ctl
    echo "op"; echo "let vt0 = v(vtap)"; echo "set svt0 = \"\$&vt0\""
    echo "echo pre_vt0 \$&vt0"
    echo "alter ild dc = 1e-6"; echo "op"; echo "let rout = (\$svt0 - v(vtap))/1e-6"; echo "echo pre_rout \$&rout"
    echo "alter ild dc = 0"; echo "alter vpe dc = $vdd"
    echo "let vs = \$svt0 - 0.02"; echo "alter vc dc = \$&vs"; echo "alter vc1 dc = \$&vs"
    echo "op"
    echo "let ra = (v(vtap) - v(vctrl))/abs(i(vc))"; echo "let rb = (v(vtap) - v(vc1))/abs(i(vc1))"
    for k in ra rb; do echo "echo pre_$k \$&$k"; done
    echo "echo deck_end"; echo ".endc"; echo ".end"; } > preset.sp
  run preset.sp
  key preset_r_ohm "$(logval preset.log pre_rb)"
  key vtap_v "$(logval preset.log pre_vt0)"
  key vtap_r_ohm "$(logval preset.log pre_rout)"
  fig vtap_v "$(logval preset.log pre_vt0)"
  fig vtap_rout_ohm "$(logval preset.log pre_rout)"
  fig preset_ra_ohm "$(logval preset.log pre_ra)"
  fig preset_rb_ohm "$(logval preset.log pre_rb)"
  fig sim_minutes_params_preset "$(fcalc "$spice_s/60")"
}

# ---- the steps: in the file's order with one process; beside each other with two or more --------
want() { [[ "$steps" == *" $1 "* ]]; }
rm -f params_*.keys params_*.figs pulse_lock.s pulse_win.s
# the record of the noise lines' early runs (benches/loop/noise.sh --runs) beside the parameter
# file: this run's alone, written below when they end cleanly, never one of an earlier run
odir=$(cd "$(dirname "$out")" && pwd)
rm -f "$odir/noise_runs.txt" "$odir/noise_runs_params.txt"
sec head
echo "# surf-clock loop model parameters at corner ${SIGNOFF_CORNER:-?} (schematic), written by" >> "$kf"
echo "# benches/loop/params.sh from short ngspice runs of the cells on $(date -u +%Y-%m-%d)" >> "$kf"
key vdd "$vdd"; key temp "$SIGNOFF_TEMP"; key fref 50e6
if [ "$pj" = 1 ]; then
  if want tail || want ring; then step_tail; fi
  if want ring; then step_ring_anchor; ring_chains; step_ring_keys; fi
  if want pump; then step_pump; fi
  if want pulse; then step_lock; step_win; step_pulse; fi
  if want div; then step_div; fi
  if want lf; then step_lf; fi
  if want preset; then step_preset; fi
else
  # PARAMS_J slots (benches/loop/slots.sh): the tail, the tap and the ring's anchor first (one
  # process; the anchor needs the tail, the noise lines the tap), then the ring's chains on a slot
  # each; the short steps on PARAMS_J - 1 workers in the background, which take the slots that the
  # chains give up as they end; once the table is whole, the noise lines' runs start on the slot
  # that the workers leave (below)
  export SLOTS_DIR=$PWD/params_slots SLOTS_N=$pj
  rm -rf "$SLOTS_DIR"; mkdir -p "$SLOTS_DIR"
  declare -A bgpid=()
  killtree() { local c; for c in $(ps -o pid= --ppid "$1" 2>/dev/null || true); do killtree "$c"; done; kill "$1" 2>/dev/null || true; }
  trap 'rc=$?; for p in "${bgpid[@]}" "${ring_pids[@]}"; do killtree "$p"; done; exit $rc' EXIT
  # a worker: its steps one after another, each in its own subshell (a step's exit ends it alone)
  worker() { local st; for st in "$@"; do ( "step_$st" ) & wait $! || { say "step $st failed"; return 1; }; done; }
  ring_pids=()
  if want tail || want ring; then step_tail; fi
  if want preset; then step_preset; fi
  if want ring; then step_ring_anchor; ring_chains; fi
  # the short steps, longest first (the pulse's two runs, div, pump, lf: about 65 s of one core at
  # tt), dealt out in turn to PARAMS_J - 1 workers: never more than PARAMS_J - 1 slots, so that one
  # is free for the noise lines' long ISF run when the last chain ends
  short=""; for st in win lock div pump lf; do
    case $st in win|lock) want pulse && short+="$st " || true ;; *) want "$st" && short+="$st " || true ;; esac; done
  nw=$((pj - 1))
  for w in $(seq 0 $((nw - 1))); do
    mine=$(echo $short | tr ' ' '\n' | awk -v w="$w" -v n="$nw" '(NR - 1) % n == w' | tr '\n' ' ')
    [ -z "$mine" ] || { worker $mine & bgpid[w$w]=$!; }
  done
  if want ring; then step_ring_keys; fi
  # the noise lines' ngspice runs (benches/loop/noise.sh --runs) need the ring table and the tap
  # alone: started here on a copy of those keys (noise_runs_params.txt), in the bench run's own
  # noise folder ($SIGNOFF_DIR/noise, where noise.sh works), they leave their outputs there and
  # their record in noise_runs.txt beside it; the noise.sh run on the parameter file that follows
  # this script in the same bench run finds that record and reduces those outputs. Only for the
  # whole table (the noise lines need all sixteen bands); PARAMS_NOISE_EARLY=0 leaves them out
  if want ring && want preset && [ "$nbands" = 16 ] && [ -n "${SIGNOFF_DIR:-}" ] && [ "${PARAMS_NOISE_EARLY:-1}" != 0 ]; then
    cat params_head.keys params_ring.keys params_preset.keys > "$odir/noise_runs_params.txt"
    say "noise lines' runs start beside the other steps (benches/loop/noise.sh --runs in $SIGNOFF_DIR/noise, log noise_runs.log there)"
    mkdir -p "$SIGNOFF_DIR/noise"
    bash "$here/noise.sh" --runs "$odir/noise_runs_params.txt" > "$SIGNOFF_DIR/noise/noise_runs.log" 2>&1 &
    bgpid[noise]=$!
  fi
  rcb=0
  for w in $(seq 0 $((nw - 1))); do
    [ -n "${bgpid[w$w]:-}" ] || continue
    wait "${bgpid[w$w]}" || rcb=1
  done
  [ "$rcb" = 0 ] || exit 1
  if want pulse; then step_pulse; fi
  if [ -n "${bgpid[noise]:-}" ]; then
    # a failed noise run fails this script, as it fails the noise.sh run that would make it
    wait "${bgpid[noise]}" || { say "the noise lines' runs failed (benches/loop/noise.sh --runs; see $SIGNOFF_DIR/noise/noise_runs.log)"
      tail -3 "$SIGNOFF_DIR/noise/noise_runs.log" >&2; exit 1; }
    [ -s "$odir/noise_runs.txt" ] || { say "the noise lines' runs left no record ($odir/noise_runs.txt)"; exit 1; }
    say "noise lines' runs done"
  fi
  bgpid=(); ring_pids=()
fi

{ for st in head tail ring pump pulse div lf preset; do [ ! -f "params_$st.keys" ] || cat "params_$st.keys"; done; } > "$out.tmp"
figs=figures_params.txt
{ for st in tail ring pump pulse div lf preset; do [ ! -f "params_$st.figs" ] || cat "params_$st.figs"; done
  echo "sim_minutes_params = $(fcalc "($(date +%s) - $t_all)/60")"; } > "$figs"
mv "$out.tmp" "$out"
cat "$figs"
