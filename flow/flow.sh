#!/usr/bin/env bash
# flow.sh - the logic (rtl/*.sv, top surfclock_logic) through the kit's stock OpenROAD flow (ORFS,
# $FLOW_HOME) on IHP SG13G2 with flow/config.mk and flow/constraint.sdc, then its routed figures
# (signoff command bench `flow`, no corners; make flow). Work folder: $SIGNOFF_DIR, else
# build/flow (emptied of the last run's results first). Prints, one a line, `name = number`:
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#       worst slack of the routed layout with the flow's extracted parasitics (OpenRCX, the
#       platform's rules), flow/constraint.sdc read afresh (its 5 % derate), clocks propagated;
#       each corner in an OpenROAD session of its own with its own Liberty alone loaded
#   drc_violations      violations left after detailed routing (the router's report)
#   flow_wall_min, flow_cpu_min   the flow's time (CPU: every process that it ran)
#   cell_count, core_area_um2, die_area_um2, utilisation_pct   the routed layout, fillers aside
#   logic_power_typ_uw, logic_leakage_typ_uw   the logic's power in lock at typ (1.20 V, 25 C), fb
#       at 50 MHz, OpenSTA's default input activity (an estimate; the session's report_power)
#   logic_power_pd_typ_uw   the logic's power in power-down at typ (design review F15), activities
#       set per clock (an estimate): fb stopped (its clock removed: the divider is held in pd), the
#       two clock gates shut (their clock arcs disabled, so ref_clk stops at them: in pd their
#       enables are low, rtl/surfclock_logic.sv), every input quiet (no APB access), ref_clk at
#       50 MHz up to the gates; the session's report_power, with the largest instances
# Exits 1 when a tool is missing, the flow fails, or a report or figure is missing or unread.
# Cores: the lesser of nproc and 4 (NUM_CORES overrides).
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.." || exit 1
root=$PWD
die() { echo "flow.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold ORFS's Makefile"
for t in yosys openroad make; do command -v "$t" >/dev/null || die "$t is not on the PATH"; done
rtl=(rtl/*.sv)
for f in flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl "${rtl[@]}"; do
  [ -f "$f" ] || die "$f is missing"
done
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4
cores=${NUM_CORES:-$cores}

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work" || die "cannot make $work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{results,logs,reports,objects}
sub=ihp-sg13g2/surfclock_logic/base
res=$work/results/$sub
rep=$work/reports/$sub

# ---- the flow: synthesis to the final GDS (no DRC, no LVS) -----------------------------------
tf=$(mktemp)
# the CPU seconds of this shell's waited-for children (user and system; `times` run in this shell,
# not in a command substitution's subshell, whose own children are none)
cpu_now() { times > "$tf"; awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/); print u[1]*60 + u[2] + s[1]*60 + s[2] }' "$tf" > "$tf.s"; }
cpu_now; c0=$(cat "$tf.s"); t0=$(date +%s.%N)
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
   NUM_CORES="$cores" finish) > "$work/flow.log" 2>&1
rc=$?
[ $rc = 0 ] || { tail -30 "$work/flow.log" >&2; die "the flow failed (exit $rc; $work/flow.log)"; }
for f in 6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v; do
  [ -s "$res/$f" ] || die "the flow left no $f"
done

# ---- routed timing, one corner at a time ------------------------------------------------------
cat > "$work/corner.tcl" <<'EOF'
read_db $::env(RES)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RES)/6_final.spef
set c $::env(CORNER)
# every driver annotated from the extraction (else the slack is not the routed one), save those
# that drive nothing (the clock tree's balancing loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set lines [split [sta::redirect_string_end] "\n"]
set block [ord::get_db_block]
set bad 0
foreach line $lines {
  if {[regexp {^Found ([0-9]+) partially} $line -> k]} { incr bad $k }
  if {![regexp {^\s+(\S+)$} $line -> p]} continue
  set it [$block findITerm $p]
  if {$it eq "NULL"} { puts "flow.sh: $p is no cell pin"; incr bad; continue }
  set net [$it getNet]
  if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
    puts "flow.sh: $p drives a load with no parasitics"; incr bad
  }
}
if {$bad} { puts "flow.sh: $bad drivers without extracted parasitics at $c"; exit 1 }
# report_power's Total line (total and leakage, W); the report itself goes to the log
proc power_total {what} {
  sta::redirect_string_begin
  report_power
  set rp [sta::redirect_string_end]
  if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $rp -> pi ps pl pt]} {
    puts "flow.sh: no Total line in report_power ($what)"; exit 1
  }
  puts $rp
  return [list $pt $pl]
}
if {$c eq "pd"} {
  delete_clock [get_clocks fb]
  set n 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "sg13g2_lgcp_1"} { set_disable_timing [get_cells [$inst getName]]; incr n }
  }
  if {$n != 2} { puts "flow.sh: $n clock gates in the layout (2 expected)"; exit 1 }
  set_propagated_clock [all_clocks]
  set_power_activity -global -activity 0 -duty 0
  lassign [power_total pd] pt pl
  puts [format "logic_power_pd_typ_uw = %.2f" [expr {$pt * 1e6}]]
  report_power -instances [get_cells *]
  exit 0
}
if {$c eq "typ"} {
  # power only (no slack at typ): the logic in lock, fb at N fref / N = 50 MHz beside the 50 MHz
  # reference (the SDC's 4 ns for fb is the band search's bound, not its rate in lock); OpenSTA's
  # default activity on the inputs; the routed parasitics as above
  create_clock -name fb -period 20 [get_ports fb]
  set_propagated_clock [all_clocks]
  lassign [power_total typ] pt pl
  puts [format "logic_power_typ_uw = %.1f" [expr {$pt * 1e6}]]
  puts [format "logic_leakage_typ_uw = %.3f" [expr {$pl * 1e6}]]
  exit 0
}
foreach {side name} {max setup min hold} {
  set s [sta::worst_slack -$side]
  if {abs($s) > 1e6} { puts "flow.sh: no $name path at $c"; exit 1 }
  puts [format "%s_slack_%s_ns = %.4f" $name $c $s]
}
report_checks -path_delay max -format full_clock_expanded -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -group_path_count 3
if {$c eq "slow"} {
  set um [$block getDbUnitsPerMicron]
  set n 0; set area 0.0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getType] eq "CORE_SPACER"} continue
    incr n
    set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $um / $um}]
  }
  set die [$block getDieArea]; set core [$block getCoreArea]
  set die_a [expr {double([$die dx]) * [$die dy] / $um / $um}]
  set core_a [expr {double([$core dx]) * [$core dy] / $um / $um}]
  puts "cell_count = $n"
  puts [format "core_area_um2 = %.1f" $core_a]
  puts [format "die_area_um2 = %.1f" $die_a]
  puts [format "utilisation_pct = %.1f" [expr {100 * $area / $core_a}]]
}
EOF
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
figs=$work/figures.txt
: > "$figs"
for c in slow fast typ pd; do
  case $c in
    slow) l=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) l=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ|pd) l=$lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  [ -f "$l" ] || die "$l is missing"
  RES=$res LIB=$l SDC=$root/flow/constraint.sdc CORNER=$c \
    openroad -exit -no_init -threads "$cores" "$work/corner.tcl" > "$work/timing_$c.log" 2>&1 \
    || { tail -20 "$work/timing_$c.log" >&2; die "the timing session at $c failed ($work/timing_$c.log)"; }
  grep -E '^[a-z0-9_]+ = -?[0-9.]+$' "$work/timing_$c.log" >> "$figs"
done

# ---- violations after detailed routing ---------------------------------------------------------
# the router writes one 'violation type:' entry a violation into its report (empty when clean) and
# its last count into the log
drc=$rep/5_route_drc.rpt
[ -f "$drc" ] || die "the router's report $drc is missing"
nv=$(grep -c '^ *violation type' "$drc")
last=$(grep -E 'Number of violations = [0-9]+' "$work/logs/$sub/5_2_route.log" | tail -1 | grep -oE '[0-9]+ *\.?$' | tr -dc 0-9)
[ -n "$last" ] || die "no violation count in the router's log"
[ "$last" = "$nv" ] || die "the router's report lists $nv violations and its log $last"
echo "drc_violations = $nv" >> "$figs"

t1=$(date +%s.%N); cpu_now; c1=$(cat "$tf.s"); rm -f "$tf" "$tf.s"
awk -v a="$t0" -v b="$t1" 'BEGIN { printf "flow_wall_min = %.2f\n", (b - a) / 60 }' >> "$figs"
awk -v a="$c0" -v b="$c1" 'BEGIN { printf "flow_cpu_min = %.2f\n", (b - a) / 60 }' >> "$figs"

# every figure once, each a number
for n in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns drc_violations \
         flow_wall_min flow_cpu_min cell_count core_area_um2 die_area_um2 utilisation_pct \
         logic_power_typ_uw logic_leakage_typ_uw logic_power_pd_typ_uw; do
  [ "$(grep -cE "^$n = -?[0-9]+(\.[0-9]+)?$" "$figs")" = 1 ] || die "figure $n is missing or unread ($figs)"
done
echo "flow_cores = $cores"
cat "$figs"
