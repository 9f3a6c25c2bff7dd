#!/usr/bin/env bash
# run_deck.sh NAME CORNER - runs the design bench benches/NAME.sp (NAME with '-' as '_') at a
# corner outside signoff, in build/bench/NAME/CORNER/, and writes what it prints as figures
# ("name = number" lines) to doc/results/NAME-CORNER.txt. Fails when ngspice fails or prints
# no figure. DECK_ARGS passes more ngspice arguments (e.g. -D fclk=2.6e9). CP_NETLIST names an
# extracted pump netlist (make pex) to include in place of blocks/cp.sp: the run is then
# NAME-extracted.
set -euo pipefail
name=${1:?bench}; corner=${2:?corner}
root=$PWD
deck=benches/${name//-/_}.sp
case $name in preset-settle) deck=benches/preset.sp ;; esac
[ -f "$deck" ] || { echo "run_deck.sh: no deck $deck" >&2; exit 1; }
view=schematic; tag=$name
if [ -n "${CP_NETLIST:-}" ]; then
  [ -f "$CP_NETLIST" ] || { echo "run_deck.sh: no netlist $CP_NETLIST" >&2; exit 1; }
  view=extracted; tag=$name-extracted
fi
dir=build/bench/$tag/$corner
rm -rf "$dir"; mkdir -p "$dir" doc/results
bash benches/corner.sh "$corner" "$dir"
{ echo "* $name at $corner (written by benches/run_deck.sh)"
  echo ".include $root/$dir/$corner.spice"
  sed -e '1d' -e "s|\.\./blocks/cp\.sp|$root/${CP_NETLIST:-blocks/cp.sp}|" \
      -e "s|\.\./blocks/|$root/blocks/|g" -e "s|\.\./benches/|$root/benches/|g" "$deck"; } > "$dir/run.sp"
export PDK=ihp-sg13g2
( cd "$dir" && ngspice -b ${DECK_ARGS:-} run.sp > run.log 2>&1 ) || { echo "run_deck.sh: ngspice failed, see $dir/run.log" >&2; exit 1; }
if grep -qiE '^error|fatal|timestep too small' "$dir/run.log"; then
  echo "run_deck.sh: ngspice reported an error, see $dir/run.log" >&2; exit 1
fi
out=doc/results/$tag-$corner.txt
{ echo "# $name at $corner, $view; written by benches/run_deck.sh from $deck ${DECK_ARGS:-} on $(date -u +%Y-%m-%d)"
  grep -E '^[a-z_][a-z0-9_]* = ' "$dir/run.log" || { echo "run_deck.sh: $deck printed no figure" >&2; exit 1; }
} > "$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
