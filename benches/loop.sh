#!/usr/bin/env bash
# loop.sh [loop|model|stress] - the whole-loop bench, the model bench and the device-voltage bench
# (signoff command benches `loop`, `model` and `stress`; the mode from the argument, else
# $LOOP_MODE, else loop).
#
# Mode stress: step 1 below (the band search and the fit), then every block on transistors from
# the preset, its vtune set so that clk starts on the target, for six reference cycles (the
# section "mode stress"): dev_vmax_v, the largest
# |Vgs|, |Vgd|, |Vgb|, |Vds|, |Vdb| or |Vsb| of any MOS device over the last two cycles
# (benches/loop/stress.py; stress_devices.txt in the run folder names the devices nearest the
# limit), with clk_mhz_window and offset_max_ps_window to show the loop in lock there.
#
# Mode model: the loop model's parameters measured on the cells at the corner (benches/loop/
# params.sh: ring table of the 16 bands over 0 V to vdd, tail current, the pump's Iup(v) and
# Idn(v) at the loop's current and its net charge in lock, the PFD's reset pulse, pwin's window,
# the divider's latency, the filter's values, the tap and the preset's switches), the noise lines
# (benches/loop/noise.sh), both into $SIGNOFF_DIR/model/params.txt; then the model's sweep
# (build/model/surfclock_model sweep): bw_min_mhz, bw_max_mhz, pm_min_deg, lock_us, jitter_ps,
# vtune_lock_min_v, vtune_lock_max_v and its other figures, model.
#
# Mode loop: the specification's two-run form (The check: a settling run with behavioural
# oscillator and divider, then reference cycles on transistors alone, started in lock), and the
# model against the transistors' 1 ns step (model_error_pct).
# At the corner that signoff gives ($SIGNOFF_HEADER: models, .temp, .param vdd, seed;
# $SIGNOFF_NETLIST: the leaf cells as transistors), N x 50 MHz (N from $LOOP_N, 10 to 20, default
# 20: 1.0 GHz; the row's run; design runs may set the band with $LOOP_BAND, no search), in
# $SIGNOFF_DIR:
#   0. the model's parameters (mode model's runs without the noise lines, the ring table in the
#      band in use alone, one ngspice process at a time), in the background beside steps a and b,
#      from the moment step 1 has picked the band;
#   1. ring: the oscillator with its loads (bias, v2i, ring and d2s, the d2s loaded by the gates
#      that clk drives in the divider and the output stage as in the osc bench, the pump's mirror
#      unit on the tail line, blocks/pll.sp's wire loads; the whole blocks/pll.sp with its PFD,
#      pwin and output stage had no operating point at band 4, tt, with any solver recipe, once
#      the v2i had its power-down switches), vtune through 100 ohm, 16 ns a run from
#      a kick, measured from 8 ns: a four-step SAR band search at vtune 0.80 V for the slowest band
#      still at or above the target N x 50 MHz, then its slower neighbour, keeping the band nearest
#      the target; in that band frequency and the current the v2i sinks from the ring's tail line
#      at 0.70, 0.80, 0.90 V and 0.75 or 0.85 V (the side where the target lies); the v2i's input
#      capacitance by a 1 MHz AC run of bias, v2i and ring. vtune_preset_v = the target's vtune;
#   a. run (a), settling: PFD, pump, filter, preset, bias and pwin as transistors (the cells),
#      oscillator and divider behavioural (benches/loop/osc_fit.sp), from the preset band and
#      voltages (vctrl, C1 and vtune at vtune_preset_v). A first short run of the same deck with
#      the PFD off finds fb's first edge; the reference is then placed so that the next fb edge,
#      the first compared, lands 0.5 ns behind its reference edge. The run stops every 5
#      reference cycles from cycle 25 and checks the two rules below (ngspice measures in the
#      deck). At the first check that meets the lock rule (or the settling rule, should that
#      hold first) the deck writes the fork: the voltages of the filter's nodes, vtune and the
#      pump's capacitor nodes (fork_a_snap.txt), ref and fb so far (fork_a.txt), then the marker
#      fork_a.ready; the script waits for the marker, takes the offset at the fork from pllmeas
#      lock over the last 20 edges and starts run (b) from it, while run (a) carries on until the
#      settling rule holds, up to 300 cycles (a run that met neither rule forks at its end, and
#      run (b) starts from there, as before the fork; one whose deck ends without the marker
#      fails the bench). Its figures then come from pllmeas on the whole run, at its end: locked_a
#      (the settling rule), static_phase_error_ps, mean_offset_ps_a, ref_spur_dbc; and at the
#      fork: cycles_fork, locked_fork (the lock rule), static_phase_error_fork_ps,
#      mean_offset_fork_ps, vtune_fork_v. Maximum step 100 ps (d_osc and the reference's corners
#      add their own time points; at tt 20 ps gave the same figures within 1 ps). Run (a) runs in
#      the background through its solver recipes; should a recipe fail after its fork, run (b)
#      runs again from the fork of the recipe that ran run (a) through;
#   b. run (b), transistors: every block (blocks/pll.sp on the cells), started from run (a)'s
#      voltages at the fork on the filter and on the pump's capacitor nodes (held for the
#      operating point, which starts from a first one with the filter's alone), the ring kicked,
#      the divider released at 10 ns and the PFD off; once the first fb edge is seen, the
#      reference is placed so that the second fb edge, the first compared, lands 0.2 ns behind
#      run (a)'s offset at the fork and the PFD is enabled. One run (one ngspice process) from
#      that operating point: the reference steps by 1 ns one cycle after the start (its edges
#      from the second compared one on come 1 ns later), and 0.4 us of the response is recorded
#      (step_response.txt: "t_ref offset" lines of pllmeas phase --list, from the first compared
#      edge: one edge before the step, 20 after it). Its ten reference cycles after the step show
#      the count and the correction (count_ok: N clk edges in every fb cycle of the run;
#      correction_ok: vctrl moves the right way on the first compare, from the 0.2 ns start, and
#      on the first stepped compare, and the deviation from the offset at the fork has halved ten
#      edges after the step), and power_mw is the supply's over its last ten reference cycles.
#      The count and the correction were read from a run of their own before (b1: ten cycles
#      from the 0.2 ns start, beside this one, from the same start; its power over those ten
#      cycles): 5.2 to 5.6 minutes of ngspice a corner in CI. Earlier still both were one run,
#      the step after b1's ten cycles; the stimulus is the same in form (a 0.2 ns start deviation
#      and a 1 ns step, from the same start), the step lands one cycle after the start, on a loop
#      still correcting its 0.2 ns, and the model gets the same. On that stimulus model_error_pct
#      read 7.5 / 8.5 / 10.1 % at tt / ss_hot / ff_cold, against 11.2 / 11.8 / 10.7 % with the
#      step after the ten cycles (design runs, extracted pump);
#   m. the model against b2's step (surfclock_model compare, --start-offset-ns 0.2 and
#      --step-edge 1: the model starts as b2 does, its reference moved 0.2 ns at the first
#      recorded edge and by the 1 ns step after it; each response measured from its first edge):
#      the parameters of step 0's background runs, with the ring's frequencies in the band in use
#      at 0.70, 0.80 and 0.90 V taken from step 1 (in place, at the loop deck's time step: design
#      review R8). Figure: model_error_pct.
# Progress: each step's start and end, with its minutes, on stderr (signoff keeps it in the run
# folder's command.log; make loop and make model show that file while the bench runs): the fork,
# b's operating point, run (b) and the end of run (a)'s continuation each with the minutes from the
# bench's start. The bench runs three ngspice processes at most (run (a)'s continuation, run (b)
# and step 0's background job), two of them at full priority.
# `locked` = 1 only when run (a) settled (locked_a) and run (b) shows the count and the correction.
# Behavioural parts (run (a) only; benches/loop/osc_fit.sp): v2i as the fitted tail current
# (cubic in vtune through the four points) sunk from the ring's real tail diode (27 units of
# sg13_lv_pmos 4u/0.5u, so that the pump mirrors Icp from it as in the circuit, with the stage
# tails' gates as its load) and the measured input capacitance at vtune; ring, d2s and divider
# as an XSPICE d_osc at f(vtune)/20 (ln f cubic through the four points, tabulated in 10 mV
# steps) driving a stand-in for the divider's output flop and then the divider's own output
# chain, taken from the cells (benches/loop/fb_chain.awk); an analog integral of
# f(vtune) - 1 GHz gives the output's phase for the spur. The output stage is left out of run (a)
# (it loads ref by a few fF only).
# Lock rule (the fork; pllmeas lock --cycles 20 --drift 5e-12): the last 20 reference edges, every
# fb within 0.3 ns and the mean offset of the second ten within 5 ps of the first ten's.
# Settling rule (run (a)'s stop and locked_a; pllmeas lock --cycles 40 --drift 1.25e-12): the last
# 40 reference edges, every fb within 0.3 ns and the mean offset of the last 20 within 1.25 ps of
# the 20 before. static_phase_error_ps is |mean offset| of the last 20 at run (a)'s end (pllmeas
# lock --cycles 20; mean_offset_ps_a with its sign); a run that ends at 300 cycles unsettled
# still prints it, with locked_a = 0 and locked = 0. The deck reads each offset as one meas
# trig/targ difference: meas keeps a result to 7 digits, so two crossing times read apart lose up
# to 0.5 ps each from 1 us on. The lock rule alone stopped the drawn pump's run at 75 cycles with
# 50.1 ps at ss_hot and 15.4 at tt, where the offset settles to 32.1 and 5.0 ps (run (a) carried
# on to 600 and 195 cycles, benches/loop/spe.sh long, design runs; doc/results/spe-ss_hot.md):
# near lock the drawn pump moves 17 to 27 % of Icp a picosecond of offset at ss_hot, and the last
# picoseconds settle over 100 cycles and more; at ff_cold it read -0.95 ps where the offset
# settles to +5.05. The settling rule stops within 0.8 ps of the settled figure at the three
# corners (the same runs, the rule replayed on their offsets), at cycle 180 (ss_hot), 140 (tt)
# and 110 (ff_cold); run (a) to the settling rule at ss_hot took 10.9 minutes of ngspice against
# 5.3 to the lock rule (design run, on the same shared machine), which the fork hides behind
# run (b): with the fork and the split run (b), the bench took 13.3 / 11.6 / 11.5 minutes at
# tt / ss_hot / ff_cold (run (a) 9.0 / 10.1 / 5.9 minutes to 140 / 180 / 105 cycles, forked at
# 4.4 / 4.3 / 3.7 minutes, cycles 75 / 75 / 65; run (b) 8.5 / 6.9 / 7.2, of which b1 5.0 / 4.0 /
# 3.8 and b2 8.2 / 6.8 / 7.0 side by side, before b1 went), against 17.0 minutes at tt with the lock rule's stop
# and run (b) in one (run (a) 5.4, run (b) 11.1) (design runs, signoff sim, extracted pump, on a
# shared machine with a load of 4 to 10); static_phase_error_ps 5.72 / 32.82 / 4.44 ps at the
# settled end, 15.38 / 50.09 / 0.95 at the fork.
# Judged figures: locked, static_phase_error_ps and ref_spur_dbc (run (a) at its end, behavioural
# oscillator and divider), power_mw (b, transistors), model_error_pct (m, model against b).
# Printed, unjudged: band, vtune_preset_v, vtune_settled_v, cycles_a (reference cycles run (a)
# ran), the fork's figures, the run figures with suffixes _a and _b, and the minutes of each
# step: sim_minutes_ring, sim_minutes_a (ngspice time of run (a), on one core),
# sim_minutes_a_fork (from run (a)'s start to its fork), sim_minutes_a_wall (to its end),
# sim_minutes_b_op, sim_minutes_b2 (ngspice time of each), sim_minutes_b (step b's wall time:
# the operating point and the run), sim_minutes (the whole bench).
# Controls that the logic will drive are levels through 200 ohm (pd and bypass, static, directly);
# the reference enters through 50 ohm with 100 ps edges; the supply through 0.5 ohm. Exits non-zero when a simulation or a
# measurement fails, or N is outside 10 to 20 (before any simulation).
set -euo pipefail

mode=${1:-${LOOP_MODE:-loop}}
case $mode in loop|model|stress) ;; *) echo "loop.sh: mode '$mode' is not loop, model or stress" >&2; exit 2 ;; esac
nd=${LOOP_N:-20}
if [ -n "${LOOP_BAND:-}" ] && ! [[ "$LOOP_BAND" =~ ^([0-9]|1[0-5])$ ]]; then
  echo "loop.sh: LOOP_BAND = '$LOOP_BAND' is not a band (0 to 15): no simulation run" >&2; exit 2
fi
if ! [[ "$nd" =~ ^[0-9]+$ ]] || [ "$nd" -lt 10 ] || [ "$nd" -gt 20 ]; then
  echo "loop.sh: N = '$nd' is outside 10 to 20 (LOOP_N): no simulation run" >&2; exit 2
fi
ftg=$((nd * 50))          # the output's target, MHz

: "${SIGNOFF_HEADER:?needs SIGNOFF_HEADER}" "${SIGNOFF_NETLIST:?needs SIGNOFF_NETLIST}"
: "${SIGNOFF_DIR:?needs SIGNOFF_DIR}" "${SIGNOFF_VDD:?needs SIGNOFF_VDD}"
root=$PWD
meas=$root/build/meas/pllmeas
pll=$root/blocks/pll.sp
oscfit=$root/benches/loop/osc_fit.sp
model_bin=$root/build/model/surfclock_model
noise_sh=$root/benches/loop/noise.sh
needs="$meas $pll $SIGNOFF_HEADER $SIGNOFF_NETLIST"
[ "$mode" = stress ] || needs="$needs $oscfit $model_bin $noise_sh"
for f in $needs; do
  [ -e "$f" ] || { echo "loop.sh: $f is missing (make meas builds pllmeas, make model-build the model)" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "loop.sh: PDK_ROOT is not set" >&2; exit 1; }
cd "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
export PDK=ihp-sg13g2
vdd=$SIGNOFF_VDD
t_start=$(date +%s)
# progress on stderr: STEP starts / ends with its minutes
step_t0=$t_start
progress() { echo "loop.sh: [$(date -u +%H:%M:%S), $(awk -v a="$t_start" -v b="$(date +%s)" 'BEGIN { printf "%.1f", (b - a) / 60 }') min] $*" >&2; }

# the model's parameters and noise lines into DIR/params.txt (PARAMS_J: ngspice processes)
# Both run at a lower CPU priority (nice NICE): the model bench's runs and the loop bench's
# background job yield to the loop bench's own steps, the longest of a CI run, where they share cores
params_run() {  # DIR NICE [nonoise]: nonoise leaves the noise lines out (the loop's comparison reads none)
  mkdir -p "$1"
  ( cd "$1" && cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" . &&
    PARAMS_N=$nd nice -n "$2" bash "$root/benches/loop/params.sh" params.txt > params_figures.txt ) || return 1
  [ "${3:-}" = nonoise ] && return 0
  ( nice -n "$2" bash "$noise_sh" "$1/params.txt" ) > "$1/noise.log" 2>&1 || { echo "loop.sh: benches/loop/noise.sh failed (see $1/noise.log)" >&2; tail -5 "$1/noise.log" >&2; return 1; }
}
# print the "name = number" lines of a file, each name once (the first), optionally prefixed
figlines() { awk -v p="${2:-}" '/^[a-z_][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ && !seen[$1]++ { print p $0 }' "$1"; }

fcalc() { awk "BEGIN { printf \"%.10g\", $1 }"; }
half=$(fcalc "$vdd/2")
tref=20e-9

# solver options: source stepping first (the divider's dynamic nodes defeat gmin stepping),
# 1 Tohm from every node to ground (1 pA at 1 V) against singular low source steps, and KLU
# unless the deck holds XSPICE parts, whose bridged nodes it refuses
opts_a="noopiter gminsteps=-1 rshunt=1e12"
opts=$opts_a
grep -qiE '^[[:space:]]*a' "$SIGNOFF_NETLIST" || opts="$opts klu"

# ngspice run that must finish cleanly: exit status, the log's errors, and (for the decks that
# stop and resume, where ngspice reports "simulation interrupted" on purpose) the end marker.
# spice_op DECK exits on any failure but the operating point's, for which it returns 2 (the
# caller then tries its next recipe)
spice_s=0
spice_op() {
  local deck=$1 log=${1%.sp}.log t0; t0=$(date +%s)
  ngspice -b "$deck" > "$log" 2>&1 || true
  spice_s=$((spice_s + $(date +%s) - t0))
  if grep -qiE 'operating point could not be simulated|transient op started' "$log"; then return 2; fi
  # a transient that stopped on its time step, where the caller allows one more try (STEP_RETRY)
  if [ -n "${STEP_RETRY:-}" ] && grep -qi 'timestep too small' "$log" && grep -qi 'tran:' "$log"; then return 3; fi
  if grep -qiE '^(error|.*fatal)|timestep too small|no such vector|failed!' "$log" ||
     ! grep -q '^deck_end' "$log"; then
    echo "loop.sh: ngspice reported an error on $deck (see $SIGNOFF_DIR/$log)" >&2
    grep -iE 'error|fatal|timestep too small|no such vector|failed' "$log" | head -5 >&2; exit 1
  fi
}
# solver recipes for the operating point of the whole deck, tried in turn when one fails (each
# failed at some band and corner where another converged: ring runs, tt and ff_cold):
#   A  source stepping from zero (noopiter, no gmin stepping)
#   B  Newton from a node set (the operating point of an earlier run), then source stepping
#   C  ngspice's default order (Newton, gmin stepping, source stepping)
#   D  as A with 10 Gohm to ground on every node instead of 1 Tohm (100 pA at 1 V: 0.2 ps a
#      filter node in the loop; it converged at band 3, tt, where A, B and C did not)
#   E  as C without KLU (ngspice's own sparse solver): at band 4, tt, with the v2i's power-down
#      switches, A to D failed on singular matrices (PFD and pwin nodes), B sat over 5 minutes in
#      the transient operating point, and E converged by source stepping (818 MHz at 0.80 V, as
#      the model bench's table)
#   G<X> as X with gear integration in place of trap: run (a) (below); a run with trap whose
#      transient stops on its time step is run once more as G<X> (STEP_RETRY)
# A run whose operating point came from ngspice's last resort (a transient from zero, 10 us by
# default: minutes of a ring) counts as failed (spice_op): that start leaves the v2i's 2 ms
# fixed-share filter empty. Recipes A, B and D bound it to 2 ns (the optran command, whose first
# three flags are the recipe's first iteration, gmin and source stepping) and C to 2 ns too (run
# (b)'s operating point at ff_cold sat over 20 minutes in C's unbounded transient start, where E
# converged by source stepping in 41 s: run (b) tries E before C); E leaves ngspice's default (with
# the command, E failed at band 4, tt, where it converges without it)
optline() {  # RECIPE BASE_OPTIONS [NODESETFILE]; a recipe G<X> is X with gear integration
  integ=trap
  case $1 in G?) integ=gear; set -- "${1#G}" "${@:2}" ;; esac
  case $1 in
    A) echo ".options $2"; oflags="0 0 1" ;;
    B) echo ".include $3"; echo ".options ${2/noopiter /}"; oflags="1 0 1" ;;
    C) echo ".options ${2/noopiter gminsteps=-1 /}"; oflags="1 1 1" ;;
    D) echo ".options ${2/rshunt=1e12/rshunt=1e10}"; oflags="0 0 1" ;;
    E) local o=${2/noopiter gminsteps=-1 /}; echo ".options ${o/ klu/}"; oflags="" ;;
  esac
}
oflags=""
# NAME RECIPES GEN ARGS...: "GEN RECIPE ARGS..." writes NAME.sp; the recipes are tried in turn
solved=""   # the recipe of the last solve() that converged
# WORDS... each once, in their first order: a converged recipe put before the default order
first_once() { echo "$@" | awk '{ for (i = 1; i <= NF; i++) if (!s[$i]++) printf "%s ", $i }'; }
solve() {
  local name=$1 recipes=$2 gen=$3 r rc; shift 3
  for r in $recipes; do
    "$gen" "$r" "$@" > "$name.sp"
    rc=0; spice_op "$name.sp" || rc=$?
    [ "$rc" = 0 ] && { solved=$r; return 0; }
    mv "$name.log" "$name.$r.log"
    if [ "$rc" = 3 ] && [ "${r#G}" = "$r" ]; then
      # the transient stopped on its time step: the same recipe once more with gear integration
      echo "loop.sh: note: $name: the transient stopped on its time step with recipe $r; again with gear" >&2
      "$gen" "G$r" "$@" > "$name.sp"
      rc=0; STEP_RETRY= spice_op "$name.sp" || rc=$?
      [ "$rc" = 0 ] && { solved=$r; return 0; }
      mv "$name.log" "$name.G$r.log"
      continue
    fi
    echo "loop.sh: note: $name: no operating point with recipe $r" >&2
  done
  echo "loop.sh: $name: no operating point with any recipe ($recipes)" >&2; exit 1
}
# node set from the first time point of an ascii rawfile (node voltages only)
raw2nodeset() {
  awk '/^Variables:/ { v = 1; next } /^Values:/ { v = 0; p = 1; next }
       v { name[$1] = $2; type[$1] = $3; next }
       p { if (NF == 2) { if ($1 != 0) exit; i = 0; x = $2 } else { i++; x = $1 }
           if (type[i] == "voltage" && name[i] !~ /#/) { print ".nodeset " name[i] "=" x; n++ } }
       END { if (!n) exit 1 }' "$1" || { echo "loop.sh: no operating point in $1" >&2; exit 1; }
}
# figure NAME from a "name = number" file
get() { awk -F' = ' -v n="$2" '$1 == n { print $2; f = 1 } END { if (!f) exit 1 }' "$1" \
        || { echo "loop.sh: $2 missing from $1" >&2; exit 1; }; }
# "tag value" line from a log
logval() { awk -v n="$2" '$1 == n { print $2; f = 1 } END { if (!f) exit 1 }' "$1" \
           || { echo "loop.sh: $2 missing from $1" >&2; exit 1; }; }
minutes() { fcalc "$1/60"; }
out=figures.txt; : > "$out"
skip=" ${LOOP_SKIP:-} "     # design runs only: "b" leaves run (b) and the comparison out
fig() { echo "$1 = $2" >> "$out"; }

# ---- mode model: the parameters, the noise lines and the model's sweep --------------------------
if [ "$mode" = model ]; then
  progress "model: parameters at ${SIGNOFF_CORNER:-this corner} (benches/loop/params.sh, ${LOOP_PARAMS_J:-4} ngspice process(es); LOOP_PARAMS_J) and noise lines (benches/loop/noise.sh) start"
  PARAMS_J=${LOOP_PARAMS_J:-4} params_run "$SIGNOFF_DIR/model" 5 || { echo "loop.sh: the model's parameters failed" >&2; exit 1; }
  progress "model: parameters and noise lines done; the model's sweep starts"
  rc=0; "$model_bin" sweep model/params.txt > model_sweep.txt 2> model_sweep.err || rc=$?
  if [ "$rc" != 0 ]; then
    echo "loop.sh: surfclock_model sweep failed ($rc):" >&2; cat model_sweep.err >&2; exit 1
  fi
  grep '^#' model_sweep.txt >&2 || true
  figlines model/params_figures.txt
  [ -f noise/noise_figures.txt ] && figlines noise/noise_figures.txt noise_
  figlines model_sweep.txt
  for k in bw_min_mhz bw_max_mhz pm_min_deg lock_us jitter_ps vtune_lock_min_v vtune_lock_max_v; do
    grep -q "^$k = " model_sweep.txt || { echo "loop.sh: the model's sweep printed no $k" >&2; exit 1; }
  done
  echo "sim_minutes = $(fcalc "($(date +%s) - $t_start)/60")"
  progress "model: done"
  exit 0
fi

# nets of blocks/pll.sp: field FIELD (1 = instance name) of instance INST
net() { awk -v i="$1" -v f="$2" '$1 == i { print $f; n++ } END { if (n != 1) exit 1 }' "$pll" \
        || { echo "loop.sh: blocks/pll.sp has no single instance $1" >&2; exit 1; }; }
n_vtune=$(net Xv2i 2); n_ifix=$(net Xv2i 3); n_itail=$(net Xv2i 4)
n_op=$(net Xring 7); n_on=$(net Xring 8); n_clk=$(net Xd2s 4); n_fb=$(net Xdiv 9)
n_vctrl=$(net Xlf 2); n_vc1=$(net Xlf 3)
n_vdd=$(net Xdiv 10); n_vss=$(net Xdiv 11)

# pll.sp turned into subckt NEW: drop instances matching DROP (regex on the name, "" = none),
# add ports EXTRA to the header, apply the awk statement EDIT to instance lines, add line ADD
pll_variant() {  # NEW DROP EXTRA EDIT ADD
  awk -v new="$1" -v drop="$2" -v extra="$3" -v add="$5" '
    /^\.subckt pll / { sub(/^\.subckt pll /, ".subckt " new " "); hdr = 1; buf = $0; next }
    hdr && /^\+/ { print buf; buf = $0; next }
    hdr { print buf (extra == "" ? "" : " " extra); hdr = 0 }
    drop != "" && $1 ~ ("^(" drop ")$") { dropped++; next }
    /^\.ends/ { if (add != "") print add; ends++ }
    /^X/ { '"$4"' }
    { print }
    END { if (ends != 1) exit 1; if (drop != "" && dropped != split(drop, d, "|")) exit 1 }' "$pll"
}

bits() { local b=$1; echo "$(( b & 1 )) $(( (b >> 1) & 1 )) $(( (b >> 2) & 1 )) $(( (b >> 3) & 1 ))"; }
# the static controls of the whole deck: band, N in binary (n4 the MSB), no power-down, no bypass
# (pd and bypass driven directly: through 200 ohm the operating point failed at band 8, tt)
controls() {  # band
  local x0 x1 x2 x3 i; read -r x0 x1 x2 x3 <<< "$(bits "$1")"
  echo "Vb0 b0 0 $(fcalc "$x0*$vdd")"; echo "Vb1 b1 0 $(fcalc "$x1*$vdd")"
  echo "Vb2 b2 0 $(fcalc "$x2*$vdd")"; echo "Vb3 b3 0 $(fcalc "$x3*$vdd")"
  for i in 0 1 2 3 4; do echo "Vn$i n$i 0 $(fcalc "$(( (nd >> i) & 1 ))*$vdd")"; done
  echo "Vpd pd 0 0"; echo "Vbyp bypass 0 0"
  echo "Vpreset preset_en_s 0 0"; echo "Rpreset preset_en_s preset_en 200"
  echo "Vout_en out_en_s 0 $vdd"; echo "Rout_en out_en_s out_en 200"
}
ports="ref clk_out pd pfd_en preset_en b0 b1 b2 b3 n0 n1 n2 n3 n4 div_rst out_en bypass"
ports="$ports out_of_window fb vdd 0"
ctl_head() {
  echo ".control"; echo "set num_threads=1"; echo "set numdgt=12"; echo "option method=${integ:-trap}"
  [ -z "$oflags" ] || echo "optran $oflags 100p 2n 0"
  integ=trap
}

# ---- 0. the model's parameters (background) ----------------------------------------------------
# One background job beside steps a and b (it shares nothing with them): the model's parameters
# without noise lines (params_run, one ngspice process at a time: params.sh with PARAMS_J=1), its
# ring table in the band in use alone (PARAMS_BANDS: the comparison runs in that band), so it
# starts once step 1 has written band_in_use.txt. The bench runs three ngspice processes at most
# (this job's, run (a)'s continuation and run (b)). The job leaves its exit status in model.rc;
# model_collect waits for it, and a failure still fails the bench. (The pump's 2 us pulsed run, benches/pump_pulse.sp, is a design run, make pump-pulse:
# run (a) below is the pump pulsing in lock at the corner, with its static phase error and spur.)
rm -f model.rc band_in_use.txt
bg2_pid=""
if [ "$mode" != stress ]; then
(
  while [ ! -s band_in_use.txt ]; do sleep 2; done
  rc=0; PARAMS_J=1 PARAMS_BANDS=$(cat band_in_use.txt) params_run "$SIGNOFF_DIR/model" 10 nonoise || rc=$?; echo "$rc" > model.rc
  echo "loop.sh: [$(date -u +%H:%M:%S)] 0: the model's parameters ended ($rc)" >&2
) &
bg2_pid=$!
fi
# on exit, the background job's process tree is ended; the bench's own exit status stands (a kill
# of a job that has already ended must not turn a clean exit into a failure under set -e)
killtree() { local c; for c in $(ps -o pid= --ppid "$1" 2>/dev/null || true); do killtree "$c"; done; kill "$1" 2>/dev/null || true; }
trap 'rc=$?; for p in ${bg2_pid:-} ${a_pid:-} ${b2_pid:-}; do killtree "$p"; done; exit $rc' EXIT
[ "$mode" = stress ] || progress "0: the model's parameters wait in the background for the band in use"
waitfile() {  # FILE PID: waits until that background job wrote FILE (or ended without it)
  while [ ! -s "$1" ] && kill -0 "$2" 2>/dev/null; do sleep 5; done
  [ -s "$1" ] || { echo "loop.sh: the background job ended without $1" >&2; exit 1; }
}
model_collect() {  # waits for the model's parameters; fails when they failed
  waitfile model.rc "$bg2_pid"
  [ "$(cat model.rc)" = 0 ] || { echo "loop.sh: the model's parameters failed (see $SIGNOFF_DIR/model/)" >&2; exit 1; }
  wait "$bg2_pid" 2>/dev/null || true; bg2_pid=""
}

# ---- 1. the ring at this corner -------------------------------------------------------------
t0=$(date +%s); spice_s=0
progress "1: the ring in place, band search for $ftg MHz (N = $nd) starts"

ring_deck() {  # NAME BAND VTUNE RECIPE MODE: run = 16 ns from a kick; op = its operating point
  echo "* ring with its loads, band $2, vtune $3 V (loop bench, step 1)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "Vdd vdds 0 {vdd}"; echo "Rsup vdds vdd 0.5"
  echo "Vpd pd 0 0"; echo "Vset settle 0 0"
  echo "Xbias vdd 0 pd ifix vtap bias"
  echo "Xv2i vtune ifix itv settle pd vdd 0 v2i"
  echo "Vit itail itv 0"
  echo "* the pump's mirror unit on the tail line (its iref input), drain held"
  echo "XMcp cpd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u"
  echo "Vcp cpd 0 0.8"
  local x0 x1 x2 x3; read -r x0 x1 x2 x3 <<< "$(bits "$2")"
  echo "Vb0 b0 0 $(fcalc "$x0*$vdd")"; echo "Vb1 b1 0 $(fcalc "$x1*$vdd")"
  echo "Vb2 b2 0 $(fcalc "$x2*$vdd")"; echo "Vb3 b3 0 $(fcalc "$x3*$vdd")"
  echo "Xring itail b0 b1 b2 b3 op on vdd 0 ring"
  echo "Xd2s op on clk vdd 0 d2s"
  echo "* clk load: the gates that clk drives in the divider and the output stage (benches/osc.sp)"
  echo "XMLp vdd clk vdd vdd sg13_lv_pmos w=8.1u l=0.13u ng=9 ad=1.17p as=1.17p pd=10.2u ps=10.2u"
  echo "XMLn 0 clk 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 ad=1.02p as=1.02p pd=9.1u ps=9.1u"
  echo "* wire loads of blocks/pll.sp"
  echo "Cw_vtune vtune 0 6f"; echo "Cw_itail itail 0 16f"; echo "Cw_ibfix ifix 0 10f"
  echo "Cw_rop op 0 2f"; echo "Cw_ron on 0 2f"; echo "Cw_clk clk 0 8f"
  echo "Vtn vtn_s 0 $3"; echo "Rtn vtn_s vtune 100"
  echo ".ic v(op)=$vdd v(on)=0"
  optline "$4" "$opts" nodeset_ring.sp
  ctl_head
  if [ "$5" = op ]; then
    echo "set filetype=ascii"; echo "tran 20p 20p 0 20p"; echo "write $1.raw all"
  else
    echo "save v(clk) i(vit)"
    echo "tran 20p 16n 0 20p"
    echo "wrdata $1.txt v(clk) i(vit)"
  fi
  echo "echo deck_end"
  echo ".endc"; echo ".end"
}
ring_ok=""   # band and vtune of a run whose operating point converged, and its recipe
ring_nodeset() {  # nodeset_ring.sp from that run's operating point, once
  [ -s nodeset_ring.sp ] && return 0
  [ -n "$ring_ok" ] || return 1
  local b v r; read -r b v r <<< "$ring_ok"
  ring_deck ring_op "$b" "$v" "$r" op > ring_op.sp
  spice_op ring_op.sp || return 1
  raw2nodeset ring_op.raw > nodeset_ring.sp
}
ring_last=""  # the recipe that last converged: tried first (neighbouring bands converge alike)
ring_run() {  # NAME BAND VTUNE: 16 ns from a kick, the PFD off, the divider running
  local name=$1 r rc
  for r in $(first_once $ring_last A D B E C); do
    if [ "$r" = B ] && ! ring_nodeset; then continue; fi
    ring_deck "$name" "$2" "$3" "$r" run > "$name.sp"
    rc=0; spice_op "$name.sp" || rc=$?
    [ "$rc" = 0 ] && break
    mv "$name.log" "$name.$r.log"
    echo "loop.sh: note: $name: no operating point with recipe $r, next recipe" >&2
  done
  [ "$rc" = 0 ] || { echo "loop.sh: $name: no operating point with any recipe" >&2; exit 1; }
  [ -n "$ring_ok" ] || ring_ok="$2 $3 $r"
  ring_last=$r
  # frequency from the clk edges from 8 to 16 ns, and the mean tail current over whole cycles
  "$meas" edges "$name.txt" 1 "$half" rise > "$name.e"
  local e0 e1; e0=$(awk '$1 >= 8e-9 { print; exit }' "$name.e"); e1=$(awk '$1 <= 16e-9 { t = $1 } END { print t }' "$name.e")
  [ -n "$e0" ] && [ -n "$e1" ] || { echo "loop.sh: no clk edges in $name" >&2; exit 1; }
  RF=$("$meas" freq "$name.txt" 1 "$half" 8e-9 16e-9 | awk -F' = ' '$1 == "freq_mhz" { print $2 }')
  RI=$("$meas" power "$name.txt" 2 1 "$e0" "$e1" | awk -F' = ' '$1 == "power_mw" { print $2 / 1000 }')
  [ -n "$RF" ] && [ -n "$RI" ] || { echo "loop.sh: no frequency or current in $name" >&2; exit 1; }
  echo "ring band $2 at $3 V ($r): $RF MHz, tail current $RI A" >> ring.txt
}

declare -A fb080 ib080
probe() {  # F = f(band $1, 0.80 V) in MHz, one run a band
  local b=$1
  if [ -z "${fb080[$b]:-}" ]; then ring_run "ring_b$b" "$b" 0.80; fb080[$b]=$RF; ib080[$b]=$RI; fi
  F=${fb080[$b]}
}
: > ring.txt
band=0
if [ -n "${LOOP_BAND:-}" ]; then
  # design runs only (make r10-loop): the band override, no search; the target must still lie
  # within 0.65 to 0.95 V in that band (the fit below)
  band=$LOOP_BAND
  echo "loop.sh: LOOP_BAND: band $band, no band search" >&2
else
for bit in 8 4 2 1; do
  try=$((band + bit)); probe "$try"
  if awk "BEGIN { exit !($F >= $ftg) }"; then band=$try; fi
done
if [ "$band" -lt 15 ]; then
  probe "$band"; f0=$F; probe $((band + 1)); f1=$F
  if awk "BEGIN { exit !($ftg - $f1 < $f0 - $ftg) }"; then band=$((band + 1)); fi
fi
fi
probe "$band"
# the fit's points: 0.70, 0.80 (the probe), 0.90 and 0.75 or 0.85 on the side of the target
side=$(awk -v f="$F" -v g="$ftg" 'BEGIN { print (f > g ? "0.75" : "0.85") }')
pts="0.80 ${fb080[$band]} ${ib080[$band]}"
for v in 0.70 "$side" 0.90; do
  ring_run "ring_fit_${v/./}" "$band" "$v"; pts="$pts $v $RF $RI"
done
echo "fit points (vtune MHz A): $pts" >> ring.txt
# cubic in x = v - 0.80 by least squares (exact through four points): ln f (Hz) and I (A)
cubic() {  # COL (2 = ln f, 3 = I) then the points
  local col=$1; shift
  echo "$@" | awk -v col="$col" '{
    n = NF / 3
    for (i = 0; i < n; i++) { x = $(3*i+1) - 0.80; y = (col == 2) ? log($(3*i+2) * 1e6) : $(3*i+3)
      p[0] = 1; for (k = 1; k < 7; k++) p[k] = p[k-1] * x
      for (r = 0; r < 4; r++) { b[r] += p[r] * y; for (c = 0; c < 4; c++) a[r, c] += p[r+c] } }
    for (r = 0; r < 4; r++) {                      # Gauss-Jordan with partial pivoting
      m = r; for (q = r + 1; q < 4; q++) if ((a[q, r] < 0 ? -a[q, r] : a[q, r]) > (a[m, r] < 0 ? -a[m, r] : a[m, r])) m = q
      for (c = 0; c < 4; c++) { t = a[r, c]; a[r, c] = a[m, c]; a[m, c] = t } t = b[r]; b[r] = b[m]; b[m] = t
      if (a[r, r] == 0) exit 1
      for (q = 0; q < 4; q++) if (q != r) { g = a[q, r] / a[r, r]
        for (c = 0; c < 4; c++) a[q, c] -= g * a[r, c]; b[q] -= g * b[r] } }
    printf "%.12g %.12g %.12g %.12g\n", b[0]/a[0,0], b[1]/a[1,1], b[2]/a[2,2], b[3]/a[3,3] }'
}
read -r lf0 lf1 lf2 lf3 <<< "$(cubic 2 $pts)" || { echo "loop.sh: frequency fit failed" >&2; exit 1; }
read -r it0 it1 it2 it3 <<< "$(cubic 3 $pts)" || { echo "loop.sh: current fit failed" >&2; exit 1; }
# vtune of the target on the fit (bisection, 40 halvings of 0.65 to 0.95 V)
vt=$(awk -v a="$lf0" -v b="$lf1" -v c="$lf2" -v d="$lf3" -v g0="$ftg" 'function g(v, x) { x = v - 0.8
       return a + b*x + c*x*x + d*x*x*x - log(g0 * 1e6) }
     BEGIN { lo = 0.65; hi = 0.95; if (g(lo) * g(hi) > 0) exit 1
       for (i = 0; i < 40; i++) { m = (lo + hi) / 2; if (g(lo) * g(m) <= 0) hi = m; else lo = m }
       printf "%.5f", (lo + hi) / 2 }') \
  || { echo "loop.sh: $ftg MHz out of reach in band $band between 0.65 and 0.95 V" >&2; exit 1; }
kappa=$(fcalc "$lf1 + 2*$lf2*($vt - 0.8) + 3*$lf3*($vt - 0.8)^2")
echo "preset: band $band, vtune $vt V, Kvco/f $kappa /V" >> ring.txt

# the v2i's input capacitance at the preset vtune: bias, v2i and ring, 1 MHz AC
cin_deck() {  # RECIPE
  echo "* v2i input capacitance (loop bench, step 1)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo "Vdd vdd 0 {vdd}"
  echo "Xbias vdd 0 0 ifix vtap bias"
  echo "Xv2i vtune ifix itail 0 0 vdd 0 v2i"
  read -r x0 x1 x2 x3 <<< "$(bits "$band")"
  echo "Xring itail $(fcalc "$x0*$vdd") $(fcalc "$x1*$vdd") $(fcalc "$x2*$vdd") $(fcalc "$x3*$vdd") op on vdd 0 ring" \
    | awk '{ for (i = 3; i <= 6; i++) { printf "Vb%d b%d 0 %s\n", i-3, i-3, $i; $i = "b" (i-3) } print }'
  echo "Vtn vtune 0 dc $vt ac 1"
  optline "$1" "$opts"
  ctl_head
  echo "ac lin 1 1meg 1meg"
  echo "let cin = abs(imag(i(vtn)))/(2*pi*1e6)"
  echo "echo cin \$&cin"
  echo "echo deck_end"
  echo ".endc"; echo ".end"
}
solve v2i_cin "A D C E" cin_deck
cin=$(logval v2i_cin.log cin)
echo "v2i input capacitance at $vt V: $cin F" >> ring.txt
echo "$band" > band_in_use.txt
fig band "$band"
fig vtune_preset_v "$vt"
fig kvco_per_f "$kappa"
fig v2i_cin_ff "$(fcalc "$cin*1e15")"
fig sim_minutes_ring "$(minutes $spice_s)"
fig n_div "$nd"
progress "1: ring done (band $band, vtune $vt V), $(minutes $spice_s) min of ngspice"

# ---- b. transistors, started in lock --------------------------------------------------------
# One run from the fork's operating point: the 1 ns step one cycle after the start, 0.4 us of its
# response (its part name b2, its files run_b2.*). Mode stress runs the same deck as part st: from
# the preset's voltages, no step, st_cycles reference cycles, every MOS node saved (below)
trst=10e-9
tbound=$(fcalc "$trst + 3*$tref + 11*$tref + 1e-9 + 0.4e-6 + 5e-9")
st_cycles=6
run_b_deck() {  # RECIPE MODE [PART]: op (the operating point with the filter's voltages alone), or run b2 / st
  if [ "${3:-}" = st ]; then echo "* every block on transistors, started from the preset's voltages (loop bench, mode stress)"
  else echo "* run (b): every block on transistors, started from run (a)'s voltages at the fork (loop bench)${3:+, part $3}"; fi
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $pll"
  echo "Vdd vdds 0 {vdd}"; echo "Rsup vdds vdd 0.5"
  echo "Xpll $ports pll"
  echo "Cload clk_out 0 100f"
  # reference: rising edges at v(tph) + k tref (none before), 100 ps edges, 10 ns high; in the
  # run the edges after the first compared one (from 0.75 tref, in the low phase) 1 ns later: the
  # step (the operating point has no edge yet)
  echo "Vtph tph 0 1"
  echo ".func refu(t) {t/$tref - floor(t/$tref)}"
  echo ".func refd(u) {u < 0.25 ? u : (u < 0.75 ? 0.5 - u : u - 1)}"
  if [ "${3:-}" = b2 ]; then echo ".func reft(t) {t > 0.75*$tref ? t - 1e-9 : t}"
  else echo ".func reft(t) {t}"; fi
  echo "Bref ref_s 0 V = (time - v(tph) < -0.25*$tref) ? 0 : $vdd*min(1, max(0, 0.5 + refd(refu(reft(time - v(tph))))*$tref/100e-12))"
  echo "Rref ref_s ref 50"
  echo "Vten ten 0 1"
  echo "Bpfd_en pfd_en_s 0 V = $vdd*min(1, max(0, 0.5 + (time - v(ten))/100e-12))"
  echo "Rpfd_en pfd_en_s pfd_en 200"
  echo "Vdiv_rst div_rst_s 0 pwl(0 $vdd $(fcalc "$trst - 50e-12") $vdd $(fcalc "$trst + 50e-12") 0)"
  echo "Rdiv_rst div_rst_s div_rst 200"
  controls "$band"
  echo -n ".ic v(xpll.$n_op)=$vdd v(xpll.$n_on)=0"
  if [ "$2" = op ]; then
    awk -v f="xpll.$n_vctrl xpll.$n_vc1 xpll.$n_vtune" 'BEGIN { split(f, a, " "); for (i in a) keep[a[i]] = 1 }
      $1 == "snap" && keep[$2] { printf " v(%s)=%s", $2, $3 }' fork/snap.txt; echo
    optline "$1" "$opts"
    ctl_head
    # part st: the expanded netlist, for every MOS device's nodes (benches/loop/stress.py)
    [ "${3:-}" != st ] || echo "listing e > listing.txt"
    echo "set filetype=ascii"
    echo "tran 20p 20p 0 20p"
    echo "write run_b_op.raw all"
  else
    awk '$1 == "snap" { printf " v(%s)=%s", $2, $3 }' fork/snap.txt; echo
    optline "$1" "$opts" nodeset_b.sp
    ctl_head
    echo "save v(ref) v(fb) v(xpll.$n_clk) i(vdd) v(xpll.$n_vctrl)"
    [ "${3:-}" != st ] || cat st_saves.txt
    echo "let tref = $tref"
    echo "let hv = $half"
    echo "stop when v(fb) > $half"
    case ${3:-} in
      st|stc) echo "tran 20p $(fcalc "$trst + 3*$tref + ($st_cycles + 1)*$tref + 5e-9") 0 20p" ;;
      *) echo "tran 20p $tbound 0 20p" ;;
    esac
    echo "meas tran fb1 when v(fb)=$half rise=1"
    # nine clk rising edges before fb1: 10.5 of the target's clk periods back (the run stops at fb1)
    echo "let tf = fb1 - $(fcalc "10.5e-9*1000/$ftg")"
    cat <<'CTL'
meas tran c1 when v(xpll.CLK)=$&hv rise=1 from=$&tf
meas tran c9 when v(xpll.CLK)=$&hv rise=9 from=$&tf
let tclk = (c9 - c1)/8
CTL
    if [ "${3:-}" = stc ]; then
      # part stc: clk's period before fb1 alone (the preset's frequency in this deck)
      echo 'echo "tclk_b $&tclk"'
    elif [ "${3:-}" = st ]; then
      # part st: the first compared fb edge on its reference edge, st_cycles cycles
      echo "let t0b = fb1 + $nd*tclk"
      echo "let tenb = fb1 + 3e-9"
      echo "let tend = t0b + $st_cycles*tref"
    else
      echo "let t0b = fb1 + $nd*tclk - ($s_ps*1e-12 + 0.2e-9)"
      echo "let tenb = fb1 + 3e-9"
      # the first stepped edge and 0.4 us
      echo "let tend = t0b + tref + 1e-9 + 0.4e-6"
    fi
    [ "${3:-}" = stc ] || cat <<'CTL'
alter vtph dc = $&t0b
alter vten dc = $&tenb
delete all
stop when time > $&tend
resume
echo "fb1_b $&fb1"
echo "tclk_b $&tclk"
echo "t0_b $&t0b"
echo "t_end_b $&tend"
CTL
    [ "${3:-}" = stc ] || echo "wrdata run_$3.txt v(ref) v(fb) v(xpll.$n_clk) i(vdd) v(xpll.$n_vctrl)"
    if [ "${3:-}" = st ]; then echo "set filetype=binary"; echo "write stress.raw"; fi
  fi
  echo "echo deck_end"
  echo ".endc"; echo ".end"
}
run_b_gen() { run_b_deck "$@" | sed "s/xpll\.CLK/xpll.$n_clk/g"; }

# ---- mode stress: every MOS device's terminal voltages in lock ----------------------------------
# Run (b)'s deck (every block on transistors) from the preset: the band just searched, vctrl, C1
# and vtune at vtune_preset_v (the fit's vtune for the target, where run (a) starts), moved by the
# fit's slope to the target as a first run of the deck reads clk (vtune_st_v), the first compared
# fb edge placed on its reference edge, no step, st_cycles reference cycles. Every node
# of every sg13_lv device (ngspice's expanded listing) is saved; benches/loop/stress.py reads the
# six terminal voltages of each over the last two cycles (the figures) and the two before (the
# _early figures: the same where the run has settled). The clk frequency and the offsets over
# the last two cycles show that the loop is in lock there.
if [ "$mode" = stress ]; then
  t0=$(date +%s); spice_s=0
  progress "stress: every block on transistors from the preset (band $band, vtune $vt V): the operating point"
  rm -rf fork; mkdir fork
  st_snap() { { echo "recipe preset"; for n in $n_vctrl $n_vc1 $n_vtune; do echo "snap xpll.$n $1"; done; } > fork/snap.txt; }
  st_snap "$vt"
  s_ps=0
  rm -f listing.txt
  solve run_b_op "A D E C" run_b_deck op st
  raw2nodeset run_b_op.raw > nodeset_b.sp
  [ -s listing.txt ] || { echo "loop.sh: the operating point's deck wrote no expanded listing" >&2; exit 1; }
  # the preset's frequency in this deck (the fit's ring had stand-in loads): clk's period up to
  # fb1 with the PFD off (part stc), and vtune moved by the fit's slope so that the run starts on
  # the target (at 125 C, ff, the fit's vtune alone left clk 0.16 % slow and fb 0.35 ns behind after
  # six cycles, still pulling in: design run of 2026-12-25)
  solve run_stc "B A D E C" run_b_gen run stc
  tclk0=$(logval run_stc.log tclk_b)
  vt_st=$(fcalc "$vt + ($tclk0*$ftg*1e6 - 1)/$kappa")
  awk -v a="$vt_st" -v b="$vt" 'BEGIN { d = a - b; exit !(d < 0.03 && d > -0.03) }' \
    || { echo "loop.sh: the stress run's vtune $vt_st V is more than 30 mV off the preset $vt V" >&2; exit 1; }
  st_snap "$vt_st"
  solve run_b_op "A D E C" run_b_deck op
  raw2nodeset run_b_op.raw > nodeset_b.sp
  python3 "$root/benches/loop/stress.py" --saves listing.txt --prefix xpll. > st_saves.txt
  progress "stress: operating point done, $(minutes $spice_s) min of ngspice; the run ($st_cycles reference cycles, $(grep -o 'v(' st_saves.txt | wc -l) nodes saved) starts"
  solve run_st "B A D E C" run_b_gen run st
  t0s=$(logval run_st.log t0_b); t1s=$(logval run_st.log t_end_b)
  w0=$(fcalc "$t1s - 2*$tref"); e0=$(fcalc "$t1s - 4*$tref")
  python3 "$root/benches/loop/stress.py" listing.txt stress.raw "$w0" "$t1s" --early "$e0" "$w0" \
    --prefix xpll. --report stress_devices.txt > stress_figures.txt \
    || { echo "loop.sh: benches/loop/stress.py failed on the run" >&2; exit 1; }
  [ -n "${LOOP_KEEP_RAW:-}" ] || rm -f stress.raw
  figlines stress_figures.txt >> "$out"
  # in lock over the window: the output's frequency and fb's offsets from ref
  "$meas" edges run_st.txt 1 "$half" rise > ref_st.e
  "$meas" edges run_st.txt 2 "$half" rise > fb_st.e
  fclk=$("$meas" freq run_st.txt 3 "$half" "$w0" "$t1s" | awk -F' = ' '$1 == "freq_mhz" { print $2 }')
  [ -n "$fclk" ] || { echo "loop.sh: no clk frequency in the stress run's window" >&2; exit 1; }
  fig clk_mhz_window "$fclk"
  "$meas" phase ref_st.e fb_st.e "$(fcalc "$w0 - 0.5*$tref")" "$t1s" --list > offsets_st.txt
  awk '{ o = $2 * 1e12; if (o < 0) o = -o; if (o > m) m = o; n++ } END { if (!n) exit 1; printf "offset_max_ps_window = %.3f\n", m }' offsets_st.txt >> "$out" \
    || { echo "loop.sh: no compared edge in the stress run's window" >&2; exit 1; }
  fig clk_mhz_preset "$(fcalc "1e-6/$tclk0")"
  fig vtune_st_v "$vt_st"
  fig sim_minutes_st "$(minutes $spice_s)"
  fig sim_minutes "$(minutes $(( $(date +%s) - t_start )))"
  progress "stress: done, $(minutes $spice_s) min of ngspice"
  cat "$out"
  exit 0
fi

# ---- a. settling run: behavioural oscillator and divider ------------------------------------
t0=$(date +%s); t0a=$t0; spice_s=0
progress "a: the settling run (behavioural oscillator and divider) starts"
kmax=${LOOP_KMAX:-300}      # most reference cycles run (a) may run
kfirst=25                   # first check after 25 compared edges
ip=108                      # d_osc's first rising edge at 4 ns (0.2 of its cycle)
pll_variant pll_a "Xv2i|Xring|Xd2s|Xdiv|Xout" "" "" \
  "Xosc $n_vtune $n_ifix $n_itail $n_op $n_on $n_clk $n_fb $n_vdd $n_vss osc_fit lf0=$lf0 lf1=$lf1 lf2=$lf2 lf3=$lf3 it0=$it0 it1=$it1 it2=$it2 it3=$it3 cin=$cin nd=$nd" \
  > pll_a.sp || { echo "loop.sh: blocks/pll.sp did not turn into run (a)'s deck" >&2; exit 1; }
# d_osc table: f(v)/N in 10 mV steps from 0.60 to 1.00 V, the same cubic, clamped as osc_fit;
# tfb_a = its period at the preset vtune (d_osc interpolates the table linearly)
tab=$(awk -v a="$lf0" -v b="$lf1" -v c="$lf2" -v d="$lf3" -v vt="$vt" -v nd="$nd" 'BEGIN {
  for (i = 0; i <= 40; i++) { v = 0.60 + 0.01 * i; x = (v < 0.65 ? 0.65 : (v > 0.95 ? 0.95 : v)) - 0.8
    f[i] = exp(a + b*x + c*x*x + d*x*x*x) / nd
    cv = cv sprintf(" %.3f", v); fv = fv sprintf(" %.9e", f[i]) }
  i = int((vt - 0.60) / 0.01); r = (vt - 0.60 - 0.01 * i) / 0.01
  printf "%.12e|%s|%s\n", 1 / (f[i] + r * (f[i+1] - f[i])), cv, fv }')
tfb_a=${tab%%|*}; tab=${tab#*|}
# the divider's output chain from the cells (fb_chain.awk); the stand-in flop stage adds one
# inversion, and the bridge inverts when the total is odd
if ! awk -f "$root/benches/loop/fb_chain.awk" "$SIGNOFF_NETLIST" > osc_fit_out.sp 2> fb_chain.err; then
  echo "loop.sh: no gate drives the divider's fb in the cells: run (a)'s fb leaves through one inverter" >&2
  { echo ".subckt osc_fit_out in out vdd vss"
    echo "XMn out in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u"
    echo "XMp out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u"
    echo ".ends osc_fit_out"; echo "* inversions 1"; } > osc_fit_out.sp
fi
inv=$(awk '$2 == "inversions" { print ($3 + 1) % 2 }' osc_fit_out.sp)
[ -n "$inv" ] || { echo "loop.sh: no inversion count in osc_fit_out.sp" >&2; exit 1; }
{ echo ".model osc_fit_vco d_osc(cntl_array=[${tab%%|*} ] freq_array=[${tab#*|} ]"
  echo "+ duty_cycle=0.5 init_phase=$ip rise_delay=1e-12 fall_delay=1e-12)"
  if [ "$inv" = 1 ]; then lo=$vdd; hi=0; else lo=0; hi=$vdd; fi
  echo ".model osc_fit_dac dac_bridge(out_low=$lo out_high=$hi t_rise=50p t_fall=50p)"
  cat osc_fit_out.sp
} > osc_fit_models.sp
# the pump's capacitor nodes (each internal node of cp on a cap_cmim): their voltages carry over
cpnodes=$(awk '/^\.subckt cp /{ inside = 1; for (i = 3; i <= NF; i++) port[$i] = 1; next }
  inside && /^\.ends/ { exit }
  inside && /^X/ && /cap_cmim/ { for (i = 2; i <= 3; i++) if (!port[$i] && !seen[$i]++) printf "%s ", $i }' "$SIGNOFF_NETLIST")
cpinst=$(awk '/^X/ && $NF == "cp" { print tolower($1); n++ } END { if (n != 1) exit 1 }' "$pll") \
  || { echo "loop.sh: blocks/pll.sp has no single pump instance" >&2; exit 1; }
[ -n "$cpnodes" ] || echo "loop.sh: the pump in the cells has no cap_cmim node: only the filter's voltages carry over to run (b)" >&2
snap="$n_vctrl $n_vc1 $n_vtune"
for n in $cpnodes; do snap="$snap $cpinst.$n"; done
# the servo's output vbp and the replica node x, recorded through run (a): the pump pulsing in lock
# (architecture, Pump: both within 10 mV of their DC values while pulsing); nets of the cell's netlist
servo=""
for n in vbp x; do
  awk -v n="$n" '/^\.subckt cp /{ inside = 1; next } inside && /^\.ends/ { exit }
    inside && /^[XxMm]/ { for (i = 2; i < NF; i++) if ($i == n) f = 1 } END { exit !f }' "$SIGNOFF_NETLIST" \
    && servo="$servo $cpinst.$n"
done
[ "$(echo $servo | wc -w)" = 2 ] || echo "loop.sh: note: the pump in the cells has no nets vbp and x: no servo figures from run (a)" >&2

# the fork's lines of run (a)'s deck (RECIPE INDENT): the snapshot that run (b) starts from (the
# filter's and the pump's capacitor nodes, vtune) into fork_a_snap.txt, ref and fb so far into
# fork_a.txt, then fork_a.ready ("fork RECIPE K T_FORK LOCKED_BY_THE_SETTLING_RULE") last: the
# script waits for that file. The run then carries on
fork_lines() {
  local n i=$2
  echo "${i}let nl = length(time) - 1"
  echo "${i}echo \"recipe $1\" > fork_a_snap.txt"
  for n in $snap; do
    echo "${i}let snapv = v(xpll.$n)[nl]"; echo "${i}echo \"snap xpll.$n \$&snapv\" >> fork_a_snap.txt"
  done
  echo "${i}wrdata fork_a.txt v(ref) v(fb)"
  echo "${i}echo \"fork $1 \$&k \$&tnext \$&locked\" > fork_a.ready"
  echo "${i}echo \"fork_a \$&k \$&tnext\""
}
run_a_deck() {  # RECIPE TR0 TEN TSTOP: reference edges from TR0 (none if TR0 = 0), PFD on at TEN
  local tr0=$2 ten=$3 tstop=$4
  echo "* run (a): loop settling with behavioural oscillator and divider (loop bench)"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include osc_fit_models.sp"
  echo ".include $oscfit"
  echo ".include pll_a.sp"
  echo "Vdd vdds 0 {vdd}"; echo "Rsup vdds vdd 0.5"
  echo "Xpll $ports pll_a"
  echo "Cload clk_out 0 100f"; echo "Rclk_out clk_out 0 1meg"
  if [ "$tr0" = 0 ]; then echo "Vref ref_s 0 0"; else
    awk -v t0="$tr0" -v tr="$tref" -v te="$tstop" -v v="$vdd" 'BEGIN {
      printf "Vref ref_s 0 pwl(0 0"
      for (k = 0; ; k++) { t = t0 + k * tr; if (t - 60e-12 > te) break
        printf "\n+ %.6e 0 %.6e %g %.6e %g %.6e 0", t - 50e-12, t + 50e-12, v, t + tr/2 - 50e-12, v, t + tr/2 + 50e-12 }
      printf ")\n" }'
  fi
  echo "Rref ref_s ref 50"
  if [ "$ten" = 0 ]; then echo "Vpfd_en pfd_en_s 0 0"; else
    echo "Vpfd_en pfd_en_s 0 pwl(0 0 $(fcalc "$ten - 50e-12") 0 $(fcalc "$ten + 50e-12") $vdd)"; fi
  echo "Rpfd_en pfd_en_s pfd_en 200"
  echo "Vdiv_rst div_rst_s 0 0"; echo "Rdiv_rst div_rst_s div_rst 200"
  controls "$band"
  echo ".ic v(xpll.$n_vctrl)=$vt v(xpll.$n_vc1)=$vt v(xpll.$n_vtune)=$vt v(xpll.xosc.th)=0"
  optline "$1" "$opts_a"
  ctl_head
  echo -n "save v(ref) v(fb) v(xpll.xosc.th)"; for n in $snap $servo; do echo -n " v(xpll.$n)"; done; echo
  if [ "$tr0" = 0 ]; then
    echo "tran 20p $tstop 0 ${LOOP_TMAX_A:-100p}"
    echo "meas tran fb1 when v(fb)=$half rise=1"
    echo "echo fb1_cal \$&fb1"
  else
    echo "let tref = $tref"
    echo "let tr0 = $tr0"
    echo "let hv = $half"
    echo "let k = $kfirst"
    echo "let tnext = tr0 + k*tref - 3e-9"
    echo "stop when time > \$&tnext"
    echo "tran 20p $tstop 0 ${LOOP_TMAX_A:-100p}"
    cat <<'CTL'
let locked = 0
let forked = 0
let lockwin = 0.3e-9
let lockdrift = 5e-12
let go = 1
while go > 0
  * offsets of the last 20 reference edges before the stop (fb: first rise after ref - 10 ns),
  * each one trig/targ difference: meas keeps a result to 7 digits, so two crossing times read
  * apart lose up to 0.5 ps each from 1 us on (the settling rule's run stopped at 1.25 ps by this
  * deck's count where pllmeas read 1.29 ps); the difference keeps the simulator's points. A
  * measurement that finds no edge leaves ee = 1 s: outside the window
  * Edges j = 0 to 39 are the last 40 (from 40 compared edges on; the last 20 alone before that):
  * s0 sums the first 20, s1 and s2 the halves of ten of the last 20; mx is the largest of the
  * last 20, mx40 of all read. The lock rule compares s1 and s2, the settling rule the means of
  * the last 20 and of the 20 before
  let j = 20
  if k >= 40
    let j = 0
  end
  let s0 = 0
  let s1 = 0
  let s2 = 0
  let mx = 0
  let mx40 = 0
  while j < 40
    let tk = tr0 + (k - 40 + j)*tref
    let tf = tk - 5e-9
    let tg = tk - 10e-9
    let ee = 1
    meas tran ee trig v(ref) val=$&hv td=$&tf rise=1 targ v(fb) val=$&hv td=$&tg rise=1
    let e = ee
    if j < 20
      let s0 = s0 + e
    else
      if j < 30
        let s1 = s1 + e
      else
        let s2 = s2 + e
      end
      if abs(e) > mx
        let mx = abs(e)
      end
    end
    if abs(e) > mx40
      let mx40 = abs(e)
    end
    let j = j + 1
  end
  let drift = abs(s2 - s1)/10
  let drift40 = 1
  if k >= 40
    let drift40 = abs(s1 + s2 - s0)/20
  end
  echo "check_a $&k $&mx $&drift $&drift40"
  * a run that started 0.5 ns off its reference edge and is still over 5 ns off after 25 compared
  * edges did not start from the preset (a transient operating point, which spice_op refuses):
  * it ends here rather than after all its cycles
  if k = 25
    if mx > 5e-9
      echo "far_off_a $&mx"
      let go = 0
    end
  end
  * the settling rule: the stop
  if mx40 <= 0.3e-9
    if drift40 < 1.25e-12
      let locked = 1
      let go = 0
    end
  end
  * the fork for run (b): at the first check that meets the lock rule (the last 20 edges within
  * lockwin, the halves of ten within lockdrift), or the settling rule if that holds first
  if forked = 0
    let fk = locked
    if mx <= lockwin
      if drift < lockdrift
        let fk = 1
      end
    end
    if fk > 0
CTL
    fork_lines "$1" "      "
    cat <<'CTL'
      let forked = 1
    end
  end
  if go > 0
CTL
    echo "    if k + 5 > $kmax"
    cat <<'CTL'
      let go = 0
    else
      let k = k + 5
      let tnext = tr0 + k*tref - 3e-9
      delete all
      stop when time > $&tnext
      resume
    end
  end
end
* a run that never met either rule forks at its end: run (b) then starts from there, as it did
* before the fork (locked_a is 0 and the bench's locked with it)
if forked = 0
CTL
    fork_lines "$1" "  "
    cat <<'CTL'
end
echo "cycles_a $&k"
echo "locked_in_deck $&locked"
echo "t_end_a $&tnext"
let nl = length(time) - 1
CTL
    for n in $snap; do
      echo "let snapv = v(xpll.$n)[nl]"; echo "echo snap xpll.$n \$&snapv"
    done
    echo -n "wrdata run_a.txt v(ref) v(fb) v(xpll.xosc.th) v(xpll.$n_vctrl) v(xpll.$n_vtune)"
    for n in $servo; do echo -n " v(xpll.$n)"; done; echo
  fi
  echo "echo deck_end"
  echo ".endc"; echo ".end"
}
# the first fb edge with the PFD off, the reference low (the same deck up to the PFD's enable),
# so that the first compared fb edge, the next one, lands 0.5 ns behind its reference edge
solve run_a_cal "A D C" run_a_deck 0 0 8e-9
fb1a=$(logval run_a_cal.log fb1_cal)
tr0=$(fcalc "$fb1a + $tfb_a - 0.5e-9")
tstop_a=$(fcalc "$tr0 + ($kmax + 1)*$tref")
# the calibration run's deck is run (a)'s up to the PFD's enable: its converged recipe goes first
# with gear integration (recipes G<X>): with trap its transient stopped on its time step at ff_cold
# with the drawn pump (1.005 us, the bias's start-up PNP), and gear ran the whole run in 2.7 minutes
# Run (a) runs in the background (its recipes in turn, as solve tries them); the script waits for
# the fork's files (fork_a.ready), measures the fork and starts run (b) from it while run (a)
# carries on to the settling rule. A recipe that fails after its fork has its fork's files removed
# by the next recipe's deck; should run (b) have started from them, it runs again from the fork of
# the recipe that ran run (a) through (below)
run_a_gen() { rm -f fork_a.ready fork_a.txt fork_a_snap.txt; run_a_deck "$@"; }
rm -f run_a.rc run_a.end run_a.recipe run_a.secs fork_a.ready fork_a.txt fork_a_snap.txt
a_recipes=$(first_once G$solved GA GD GC A)
(
  rc=0
  ( STEP_RETRY=1 solve run_a "$a_recipes" run_a_gen "$tr0" "$(fcalc "$fb1a + 3e-9")" "$tstop_a"
    echo "$solved" > run_a.recipe; echo "$spice_s" > run_a.secs ) || rc=$?
  date +%s > run_a.end; echo "$rc" > run_a.rc
) &
a_pid=$!
a_failed() {  # run (a)'s background job ended with a failure (its own message is on stderr)
  [ -s run_a.rc ] && [ "$(cat run_a.rc)" != 0 ]
}
fork_ok() { [ -s fork_a.ready ] && awk 'NF == 5 { f = 1 } END { exit !f }' fork_a.ready; }
while ! fork_ok; do
  if ! kill -0 "$a_pid" 2>/dev/null; then
    fork_ok && break
    a_failed && { echo "loop.sh: run (a) failed before its fork" >&2; exit 1; }
    echo "loop.sh: run (a) ended without the fork's files (fork_a.ready, fork_a_snap.txt, fork_a.txt)" >&2; exit 1
  fi
  sleep 2
done
a_fork_wall=$(( $(date +%s) - t0a ))
# the fork: run (b)'s start (fork/snap.txt) and the lock rule's figures at the fork (fork/lock.txt,
# pllmeas on ref and fb up to the fork); sets fork_recipe, cycles_fork, t_fork, s_ps
fork_read() {
  local r2
  rm -rf fork; mkdir fork
  cp fork_a.ready fork/ready.txt && cp fork_a_snap.txt fork/snap.txt && cp fork_a.txt fork/run.txt \
    || { echo "loop.sh: the fork's files went away while read (run (a)'s recipe failed after its fork?)" >&2; exit 1; }
  read -r _ fork_recipe cycles_fork t_fork _ < fork/ready.txt
  r2=$(awk '$1 == "recipe" { print $2 }' fork/snap.txt)
  [ "$r2" = "$fork_recipe" ] || { echo "loop.sh: the fork's snapshot ($r2) and its marker ($fork_recipe) come from different recipes" >&2; exit 1; }
  "$meas" edges fork/run.txt 1 "$half" rise > fork/ref.e
  "$meas" edges fork/run.txt 2 "$half" rise > fork/fb.e
  "$meas" lock fork/ref.e fork/fb.e "$t_fork" --cycles 20 --window 0.3e-9 --drift 5e-12 > fork/lock.txt
  s_ps=$(get fork/lock.txt mean_offset_ps)
  awk -v n="xpll.$n_vtune" '$1 == "snap" && $2 == n { f = 1 } END { exit !f }' fork/snap.txt \
    || { echo "loop.sh: the fork's snapshot holds no vtune" >&2; exit 1; }
}
fork_read
progress "a: fork at cycle $cycles_fork (recipe $fork_recipe, offset $s_ps ps), $(minutes $a_fork_wall) min; run (a) carries on to the settling rule beside run (b)"

# the whole of run (b) from the fork in fork/: its operating point, then the run in the
# background (its recipes in turn); run (a)'s failure ends the bench meanwhile
run_b_all() {
  t0=$(date +%s); spice_s=0
  progress "b: the transistor run (every block, started at run (a)'s fork) starts: the operating point"
  # the operating point with only the filter's voltages held gives every node's starting guess;
  # with the pump's nodes held too, source stepping from zero failed at ff_cold, so run (b) starts
  # Newton from that guess (recipe B) instead
  solve run_b_op "A D E C" run_b_deck op
  raw2nodeset run_b_op.raw > nodeset_b.sp
  b_op_s=$spice_s
  progress "b: operating point done, $(minutes $spice_s) min of ngspice; the run (the 1 ns step, part b2) starts"
  rm -f run_b2.rc run_b2.secs
  (
    rc=0; tb=$(date +%s)
    ( spice_s=0; solve run_b2 "B A D E C" run_b_gen run b2; echo "$spice_s" > run_b2.secs ) || rc=$?
    echo "$rc" > run_b2.rc
    progress "b2: ended ($rc), $(minutes $(( $(date +%s) - tb ))) min"
  ) &
  b2_pid=$!
  while kill -0 "$b2_pid" 2>/dev/null; do
    a_failed && { echo "loop.sh: run (a) failed after its fork: run (b) ended" >&2; exit 1; }
    sleep 2
  done
  wait "$b2_pid" 2>/dev/null || true; b2_pid=""
  [ "$(cat run_b2.rc 2>/dev/null)" = 0 ] || { echo "loop.sh: run (b) failed (see $SIGNOFF_DIR/run_b2.log)" >&2; exit 1; }
  b_wall=$(( $(date +%s) - t0 ))
}
if [[ "$skip" != *" b "* ]]; then run_b_all; fi

# ---- a. run (a)'s end: the settled figures -----------------------------------------------------
progress "a: waiting for run (a) to settle"
while kill -0 "$a_pid" 2>/dev/null; do sleep 2; done
wait "$a_pid" 2>/dev/null || true; a_pid=""
[ "$(cat run_a.rc 2>/dev/null)" = 0 ] || { echo "loop.sh: run (a) failed" >&2; exit 1; }
a_wall=$(( $(cat run_a.end) - t0a ))
spice_s=$(cat run_a.secs); a_recipe=$(cat run_a.recipe)
if [ "$a_recipe" != "$fork_recipe" ]; then
  # the recipe that forked failed afterwards: run (b) again from the standing run's fork
  echo "loop.sh: note: run (a)'s recipe $fork_recipe failed after its fork; run (b) again from recipe $a_recipe's fork" >&2
  fork_ok || { echo "loop.sh: run (a) ended without the fork's files" >&2; exit 1; }
  fork_read
  [[ "$skip" == *" b "* ]] || run_b_all
fi
cycles_a=$(logval run_a.log cycles_a)
t1a=$(logval run_a.log t_end_a)
"$meas" edges run_a.txt 1 "$half" rise > ref_a.e
"$meas" edges run_a.txt 2 "$half" rise > fb_a.e
# the settling rule (locked_a) over the last 40 edges; the figures from the last 20
"$meas" lock ref_a.e fb_a.e "$t1a" --cycles 40 --window 0.3e-9 --drift 1.25e-12 > settle_a.txt
"$meas" lock ref_a.e fb_a.e "$t1a" --cycles 20 --window 0.3e-9 --drift 5e-12 > lock_a.txt
"$meas" phase ref_a.e fb_a.e 0 "$t1a" --list > phase_a.txt
# the output's edges from its phase (nd fref t + th, in cycles), over the last 20 cycles
w0a=$(fcalc "$t1a - 20*$tref")
awk -v w0="$w0a" -v w1="$t1a" -v fo="$ftg" 'NF >= 6 && $1 >= w0 - 2e-9 && $1 <= w1 + 1e-9 {
    t = $1; p = fo * 1e6 * t + $6
    if (n++) for (c = int(pp) + 1; c <= p; c++) printf "%.15e\n", tp + (c - pp) / (p - pp) * (t - tp)
    tp = t; pp = p }' run_a.txt > out_a.e
"$meas" spur out_a.e 50e6 "$w0a" "$t1a" > spur_a.txt
locked_a=$(get settle_a.txt locked)
spe=$(get lock_a.txt static_phase_error_ps)
s_ps_a=$(get lock_a.txt mean_offset_ps)
spur=$(get spur_a.txt ref_spur_dbc)
e_start=$(awk -v t="$tr0" '$1 > t - 1e-9 { printf "%.3f", $2 * 1e12; exit }' phase_a.txt)
vts=$(awk -v n="xpll.$n_vtune" '$1 == "snap" && $2 == n { print $3 }' run_a.log)
vtf=$(awk -v n="xpll.$n_vtune" '$1 == "snap" && $2 == n { print $3 }' fork/snap.txt)
[ -n "$vts" ] && [ -n "$e_start" ] || { echo "loop.sh: run (a) left no settled vtune or start offset" >&2; exit 1; }
fig locked_a "$locked_a"
fig static_phase_error_ps "$spe"
fig ref_spur_dbc "$spur"
fig mean_offset_ps_a "$s_ps_a"
fig offset_drift_ps_a "$(get lock_a.txt offset_drift_ps)"
fig offset_drift40_ps_a "$(get settle_a.txt offset_drift_ps)"
fig phase_error_start_ps_a "$e_start"
fig cycles_a "$cycles_a"
fig vtune_settled_v "$vts"
# the fork (run (b)'s start): the lock rule's figures there (pllmeas on the run up to the fork)
fig cycles_fork "$cycles_fork"
fig locked_fork "$(get fork/lock.txt locked)"
fig static_phase_error_fork_ps "$(get fork/lock.txt static_phase_error_ps)"
fig mean_offset_fork_ps "$s_ps"
fig offset_drift_fork_ps "$(get fork/lock.txt offset_drift_ps)"
fig vtune_fork_v "$vtf"
# the servo in lock: vbp and x, their change over the last 20 reference cycles and their span over
# the whole run from the PFD's enable (mV)
if [ "$(echo $servo | wc -w)" = 2 ]; then
  awk -v w0="$w0a" -v w1="$t1a" -v ten="$(fcalc "$fb1a + 3e-9")" 'NF >= 14 && $1 >= ten {
      for (c = 0; c < 2; c++) { v = (c == 0) ? $12 : $14
        if (!(c in lo) || v < lo[c]) lo[c] = v; if (!(c in hi) || v > hi[c]) hi[c] = v
        if ($1 <= w0) a[c] = v; if ($1 <= w1) b[c] = v } }
    END { if (!(0 in a) || !(0 in b)) exit 1
          printf "servo_vbp_v_a = %.6f\nservo_vbp_drift20_mv_a = %.4f\nservo_vbp_span_mv_a = %.4f\n", b[0], (b[0] - a[0]) * 1e3, (hi[0] - lo[0]) * 1e3
          printf "servo_x_drift20_mv_a = %.4f\nservo_x_span_mv_a = %.4f\n", (b[1] - a[1]) * 1e3, (hi[1] - lo[1]) * 1e3 }' run_a.txt >> "$out" \
    || { echo "loop.sh: run (a) recorded no servo voltages" >&2; exit 1; }
fi
fig sim_minutes_a "$(minutes $spice_s)"
fig sim_minutes_a_fork "$(minutes $a_fork_wall)"
fig sim_minutes_a_wall "$(minutes $a_wall)"
progress "a: settling run done (locked_a $locked_a after $cycles_a cycles, static phase error $spe ps; at the fork, cycle $cycles_fork: $(get fork/lock.txt static_phase_error_ps) ps), $(minutes $spice_s) min of ngspice; $(minutes $a_wall) min from its start, its continuation $(minutes $(( a_wall - a_fork_wall ))) min after the fork"
if [[ "$skip" == *" b "* ]]; then
  echo "loop.sh: LOOP_SKIP: run (b) left out, no locked, power_mw or model_error_pct" >&2; model_collect; cat "$out"; exit 0
fi

# ---- b's figures: the count, the correction and the power from the stepped run -------------------
t0b=$(logval run_b2.log t0_b); tclk=$(logval run_b2.log tclk_b); t1b=$(logval run_b2.log t_end_b)
"$meas" edges run_b2.txt 1 "$half" rise > ref_b2.e
"$meas" edges run_b2.txt 2 "$half" rise > fb_b2.e
"$meas" edges run_b2.txt 3 "$half" rise > clk_b.e
"$meas" phase ref_b2.e fb_b2.e "$(fcalc "$t0b - $tref/2")" "$t1b" --list > step_response.txt
# the first stepped edge: the reference moves at 0.75 reference periods after t0 (one edge before
# the step: kstep = 1); ten edges after it, the correction's check
kstep=$(awk -v t="$(fcalc "$t0b + 0.75*$tref")" '$1 < t { k++ } END { print k + 0 }' step_response.txt)
nsr=$(wc -l < step_response.txt)
[ "$kstep" = 1 ] && [ "$nsr" -ge 21 ] || { echo "loop.sh: run (b) has $nsr compared edges, $kstep before the step (21 and 1 expected)" >&2; exit 1; }
# power over the run's last ten reference cycles: the step's response moves the offset by about
# 30 ps over them at tt (the ring within 0.02 % of N fref; ten cycles from b1's start read 0.09 %
# more power at tt, design runs)
w1=$(awk -v n="$nsr" 'NR == n { printf "%.15e", $1 }' step_response.txt)
"$meas" power run_b2.txt 4 "$vdd" "$(fcalc "$w1 - 10*$tref")" "$w1" > power_b.txt
pw=$(get power_b.txt power_mw)
# clk edges in each fb cycle (between the fb edges paired with the reference edges), every cycle
read -r cmin cmax <<< "$(awk 'NR == FNR { c[++nc] = $1; next } { f[++nf] = $1 + $2 }
  END { mn = 1e9; mx = -1
        for (k = 1; k < nf; k++) { n = 0; for (i = 1; i <= nc; i++) if (c[i] > f[k] - 0.5e-9 && c[i] <= f[k+1] - 0.5e-9) n++
                                   if (n < mn) mn = n; if (n > mx) mx = n }
        print mn, mx }' clk_b.e step_response.txt)"
count_ok=$(awk -v a="$cmin" -v b="$cmax" -v nd="$nd" 'BEGIN { print (a == nd && b == nd) ? 1 : 0 }')
# correction: vctrl across the first compare against the first deviation's sign (the 0.2 ns
# start), the same across the first stepped compare, and the deviation from run (a)'s offset at
# the fork ten edges after the step less than half of the step's first
dev() { awk -v s="$s_ps" -v k="$1" 'NR == k { printf "%.3f", $2 * 1e12 - s }' step_response.txt; }
d0=$(dev 1); ds=$(dev $((kstep + 1))); d10=$(dev $((kstep + 11)))
vat() {  # vctrl (column 10 of run_b2.txt) at time $1, linear between samples
  awk -v t="$1" '$1 >= t { if (n) printf "%.9g", pv + ($10 - pv) * (t - pt) / ($1 - pt); else printf "%.9g", $10
                           f = 1; exit } { pt = $1; pv = $10; n = 1 } END { if (!f) exit 1 }' run_b2.txt \
    || { echo "loop.sh: no vctrl at $1 s in run (b)" >&2; exit 1; }; }
# a compare's window: from 1 ns before its earlier edge (ref or fb) to 1 ns before the next one's
tcmp() { awk -v k="$1" 'NR == k { t = $1 + ($2 < 0 ? $2 : 0); printf "%.15e", t - 1e-9 }' step_response.txt; }
dv1=$(fcalc "($(vat "$(fcalc "$t0b + $tref - 1e-9")") - $(vat "$(fcalc "$t0b - 1e-9")"))*1e3")
dvs=$(fcalc "($(vat "$(tcmp $((kstep + 2)))") - $(vat "$(tcmp $((kstep + 1)))"))*1e3")
correction_ok=$(awk -v d0="$d0" -v ds="$ds" -v d10="$d10" -v dv="$dv1" -v dvs="$dvs" 'BEGIN {
  a = ds < 0 ? -ds : ds; b = d10 < 0 ? -d10 : d10
  print ((d0 > 0 && dv > 0 || d0 < 0 && dv < 0) && (ds > 0 && dvs > 0 || ds < 0 && dvs < 0) && b < a / 2) ? 1 : 0 }')
fig power_mw "$pw"
fig count_ok "$count_ok"
fig clk_per_fb_min_b "$cmin"
fig clk_per_fb_max_b "$cmax"
fig correction_ok "$correction_ok"
fig offset_first_ps_b "$(awk 'NR == 1 { printf "%.3f", $2 * 1e12 }' step_response.txt)"
fig offset_last_ps_b "$(awk -v n="$nsr" 'NR == n { printf "%.3f", $2 * 1e12 }' step_response.txt)"
fig deviation_first_ps_b "$d0"
fig deviation_step_ps_b "$ds"
fig deviation_step10_ps_b "$d10"
fig dvctrl_first_mv_b "$dv1"
fig dvctrl_step_mv_b "$dvs"
fig ring_inplace_mhz_b "$(fcalc "1e-6/$tclk")"
fig step_time_ns_b "$(fcalc "($t0b + $tref + 1e-9)*1e9")"
fig sim_minutes_b_op "$(minutes $b_op_s)"
fig sim_minutes_b2 "$(minutes "$(cat run_b2.secs)")"
fig sim_minutes_b "$(minutes $b_wall)"
progress "b: transistor run done (count_ok $count_ok, correction_ok $correction_ok), $(minutes $b_wall) min (operating point $(minutes $b_op_s), the run $(minutes "$(cat run_b2.secs)") min of ngspice)"

progress "0: waiting for the background job (the model's parameters)"
model_collect
progress "0: background job done"

# ---- m. the model against run (b)'s step --------------------------------------------------------------
# parameters: step 0's (the band in use alone), with the ring's frequencies at 0.70, 0.80 and 0.90 V
# from step 1 (in place, at the loop deck's time step)
progress "m: the model's comparison starts"
t0=$(date +%s)
read -r -a fp <<< "$(echo "$pts")"      # "v MHz A" triples of step 1
awk -v b="ring_f_b$band" -v pts="$pts" '
  BEGIN { n = split(pts, q, " "); for (i = 1; i + 2 <= n; i += 3) f[sprintf("%.3f", q[i])] = q[i + 1] * 1e6 }
  $1 == "ring_v" { for (i = 3; i <= NF; i++) v[i] = sprintf("%.3f", $i) }
  $1 == b { for (i = 3; i <= NF; i++) if (v[i] in f) { $i = sprintf("%.9e", f[v[i]]); r++ }
            print; print "# " b ": " r " window points from the loop bench step 1 (in place)"; next }
  { print }
  END { if (r != 3) { print "loop.sh: " r " of 0.70, 0.80, 0.90 V replaced in " b > "/dev/stderr"; exit 1 } }'   model/params.txt > params_cmp.txt || { echo "loop.sh: no comparison parameters" >&2; exit 1; }
# the first stepped edge: kstep, from b's figures above
rc=0; "$model_bin" compare params_cmp.txt step_response.txt --band "$band" --n "$nd" --step-edge "$kstep"   --start-offset-ns 0.2 > model_compare.txt 2> model_compare.err || rc=$?
if [ "$rc" != 0 ]; then echo "loop.sh: surfclock_model compare failed ($rc):" >&2; cat model_compare.err >&2; exit 1; fi
grep '^#' model_compare.txt >&2 || true
mep=$(awk -F' = ' '$1 == "model_error_pct" { print $2 }' model_compare.txt)
[ -n "$mep" ] || { echo "loop.sh: the model's comparison printed no model_error_pct" >&2; exit 1; }
fig model_error_pct "$mep"
fig model_step_edge "$kstep"
fig sim_minutes_model_compare "$(minutes $(( $(date +%s) - t0 )))"
progress "m: model_error_pct = $mep"
locked=$(awk -v a="$locked_a" -v c="$count_ok" -v k="$correction_ok" 'BEGIN { print (a == 1 && c == 1 && k == 1) ? 1 : 0 }')
fig locked "$locked"
fig sim_minutes "$(minutes $(( $(date +%s) - t_start )))"
progress "done"
cat "$out"
