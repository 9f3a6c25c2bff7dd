#!/usr/bin/env bash
# corner.sh CORNER DIR - writes DIR/CORNER.spice (models, .temp, .param vdd) and the kit's
# .spiceinit into DIR, for the design benches that run outside signoff (make targets).
# The corners are the specification's: tt, ss_hot, ff_cold. The crossings (design runs only, not
# signoff corners) are the other ends that the specification's ranges allow:
#   x_ss_cold  ss devices at -40 C and 1.26 V (res/cap wcs)
#   x_ff_hot   ff devices at 125 C and 1.14 V (res/cap bcs)
#   x_ss_bcs   ss devices with res/cap bcs (125 C, 1.14 V)
#   x_ff_wcs   ff devices with res/cap wcs (-40 C, 1.26 V)
#   x_ss_lo    ss devices at -40 C and 1.14 V (res/cap wcs): the slow, cold, low-supply end
set -euo pipefail
corner=${1:?corner}; dir=${2:?folder}
: "${PDK_ROOT:?PDK_ROOT is not set}"
case $corner in
  tt)      mos=tt; rc=typ; temp=27;  vdd=1.20 ;;
  ss_hot)  mos=ss; rc=wcs; temp=125; vdd=1.14 ;;
  ff_cold) mos=ff; rc=bcs; temp=-40; vdd=1.26 ;;
  x_ss_cold) mos=ss; rc=wcs; temp=-40; vdd=1.26 ;;
  x_ff_hot)  mos=ff; rc=bcs; temp=125; vdd=1.14 ;;
  x_ss_bcs)  mos=ss; rc=bcs; temp=125; vdd=1.14 ;;
  x_ff_wcs)  mos=ff; rc=wcs; temp=-40; vdd=1.26 ;;
  x_ss_lo)   mos=ss; rc=wcs; temp=-40; vdd=1.14 ;;
  *) echo "corner.sh: unknown corner $corner" >&2; exit 1 ;;
esac
m=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
[ -d "$m" ] || { echo "corner.sh: no models in $m" >&2; exit 1; }
mkdir -p "$dir"
cat > "$dir/$corner.spice" <<HDR
* $corner (written by benches/corner.sh)
.lib $m/cornerMOSlv.lib mos_$mos
.lib $m/cornerMOShv.lib mos_$mos
.lib $m/cornerRES.lib res_$rc
.lib $m/cornerCAP.lib cap_$rc
.lib $m/cornerHBT.lib hbt_$rc
.lib $m/cornerDIO.lib dio_$mos
.option seed=1
.temp $temp
.param vdd=$vdd
HDR
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
