#!/usr/bin/env bash
# pump_overlap.sh OVERLAP CORNER - runs benches/pump_overlap.sp (UP and DN high together for
# OVERLAP, e.g. 150p, 200p, 250p, every 20 ns for 2 us) at a corner outside signoff, in
# build/bench/pump-overlap/OVERLAP-CORNER/, and writes its figures to
# doc/results/pump-overlap-OVERLAP-CORNER.txt, as benches/run_deck.sh does for the other design
# benches (each overlap and corner in a folder of its own, so that runs can go side by side).
# CP_NETLIST names an extracted pump netlist (make pex) to include in place of blocks/cp.sp: the
# run is then pump-overlap-extracted. VLIST sets the vctrl points in mV (default 800, e.g.
# VLIST=700,800,900); SKEW (e.g. 15p) starts UP that much before DN, its pulse that much longer
# (the near-lock gain, (Q(SKEW) - Q(0)) / SKEW; the run and its figures' file then carry -sSKEW);
# PROBE=1 keeps the pump's inner nodes (a raw file probe-v<mV> in the run folder).
# RUN_DIR and RESULT move the run folder and the figures' file (scratch runs).
set -euo pipefail
ovl=${1:?overlap, e.g. 250p}; corner=${2:?corner}
root=$PWD
deck=benches/pump_overlap.sp
view=schematic; tag=pump-overlap; named=
if [ -n "${CP_NETLIST:-}" ]; then
  [ -f "$CP_NETLIST" ] || { echo "pump_overlap.sh: no netlist $CP_NETLIST" >&2; exit 1; }
  named=$CP_NETLIST
  case $CP_NETLIST in /*) ;; *) CP_NETLIST=$root/$CP_NETLIST ;; esac
  view=extracted; tag=pump-overlap-extracted
fi
sk=${SKEW:+-s$SKEW}
dir=${RUN_DIR:-build/bench/$tag/$ovl$sk-$corner}
out=${RESULT:-doc/results/$tag-$ovl$sk-$corner.txt}
rm -rf "$dir"; mkdir -p "$dir" "$(dirname "$out")"
bash benches/corner.sh "$corner" "$dir"
{ echo "* pump-overlap $ovl at $corner (written by benches/pump_overlap.sh)"
  echo ".include $root/$dir/$corner.spice"
  sed -e '1d' -e "s|\.\./blocks/cp\.sp|${CP_NETLIST:-$root/blocks/cp.sp}|" \
      -e "s|\.\./blocks/|$root/blocks/|g" -e "s|\.\./benches/|$root/benches/|g" "$deck"; } > "$dir/run.sp"
args=(-D "overlap=$ovl" -D "vlist=${VLIST:-800}")
[ -n "${SKEW:-}" ] && args+=(-D "skew=$SKEW")
[ -n "${PROBE:-}" ] && args+=(-D probe=1)
export PDK=ihp-sg13g2
( cd "$dir" && ngspice -b "${args[@]}" run.sp > run.log 2>&1 ) || { echo "pump_overlap.sh: ngspice failed, see $dir/run.log" >&2; exit 1; }
if grep -qiE '^error|fatal|timestep too small' "$dir/run.log"; then
  echo "pump_overlap.sh: ngspice reported an error, see $dir/run.log" >&2; exit 1
fi
{ echo "# pump-overlap, overlap $ovl${SKEW:+, UP $SKEW early}, vctrl ${VLIST:-800} mV, at $corner, $view${named:+ ($named)}; written by benches/pump_overlap.sh from $deck on $(date -u +%Y-%m-%d)"
  grep -E '^[a-z_][a-z0-9_]* = ' "$dir/run.log" || { echo "pump_overlap.sh: $deck printed no figure" >&2; exit 1; }
} > "$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
