#!/usr/bin/env bash
# pex.sh - the pump's netlist for simulation, build/extracted/cp_pex.spice: signoff's extraction of
# build/layout/cp.gds (`signoff extract`, Magic, capacitance only, matched against blocks/cp.sp)
# less the capacitance of each rppd's body. The extraction gives every rppd body a node of its own
# that touches nothing but capacitors (signoff ties it to ground through 1e15 ohm, an Rfloat line);
# the kit's rppd model already carries its body's capacitance (r3_cmc areas and perimeters a1, a2,
# p1, p2 to its bn terminal, postsim = 0), so those capacitors count it twice, and the DC-floating
# nodes stopped the operating point of the pump bench at tt, -40 C, 1.14 V (doc/failures.md,
# "floating resistor bodies"). Every such node must lie on an rppd of the layout (checked by its
# name, which carries a corner of it); the script fails otherwise, or if no netlist is made.
set -euo pipefail
mkdir -p build/extracted
# signoff extract hands back the configured netlist (extracted = ...) where one is named, so
# Magic's is asked for through a copy of signoff/cp.toml without that key
grep -v '^extracted *=' signoff/cp.toml > build/extracted/cp_magic.toml
rm -f build/extracted/cp.spice
signoff extract build/extracted/cp_magic.toml cp
src=build/extracted/cp.spice out=build/extracted/cp_pex.spice
grep -q 'extracted by Magic' "$src" || { echo "pex.sh: $src is not Magic's extraction" >&2; exit 1; }
[ -s "$src" ] || { echo "pex.sh: signoff extract wrote no $src" >&2; exit 1; }
# the rppd bodies' lower-left corners in the layout (um), from the GDS: layer PolyRes (128/0)
py=$(mktemp --suffix=.py)
trap 'rm -f "$py"' EXIT
cat > "$py" <<'PY'
import pya
ly = pya.Layout(); ly.read(gds)
r = pya.Region(ly.top_cell().begin_shapes_rec(ly.layer(128, 0))).merged()
for p in r.each():
    b = p.bbox().to_dtype(ly.dbu)
    print("%.2f,%.2f" % (b.left, b.bottom))
PY
corners=$(KLAYOUT_PATH=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/cp.gds -r "$py")
[ -n "$corners" ] || { echo "pex.sh: no rppd body found in build/layout/cp.gds" >&2; exit 1; }
awk -v corners="$corners" '
  # a node net_X_Y (Magic names a node by a corner of its first tile) lies on a body whose
  # lower-left is at x = X and within 0.5 um of y = Y (the lower bends of the serpentine dip below)
  function onbody(name,   f, k, b) {
    if (split(name, f, "_") != 5) return 0
    for (k in bx) if (bx[k] == f[2] "." f[3] && (by[k] - (f[4] "." f[5])) ^ 2 < 0.25) return 1
    return 0 }
  BEGIN { n = split(corners, c, /[ \n]+/); for (k = 1; k <= n; k++) if (c[k] != "") { split(c[k], xy, ","); bx[k] = xy[1]; by[k] = xy[2] } }
  FNR == NR { if ($1 ~ /^Rfloat/) { if (!onbody($2)) { print "pex.sh: floating node " $2 " is no rppd body" > "/dev/stderr"; bad = 1 } float[$2] = 1; nf++ } next }
  { drop = 0; for (k = 2; k <= 3; k++) if ($k in float) drop = 1
    if (drop && $1 ~ /^(C|Rfloat)/) { if ($1 ~ /^C/) { v = $4; sub(/f$/, "e-15", v); cf += v }; nd++; next }
    print }
  END { if (bad) exit 1
        printf "pex.sh: %d rppd body nodes, %d lines (%.1f fF) left out -> %s\n", nf, nd, cf * 1e15, out > "/dev/stderr" }
' out="$out" "$src" "$src" > "$out.tmp"
mv "$out.tmp" "$out"
