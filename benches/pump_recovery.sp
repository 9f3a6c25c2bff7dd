* pump_recovery: vctrl forced to 0.05 V for 5 us, then back to 0.80 V; Iup and Idn 1 us later
* A make target, not a signoff bench. The caller gives the corner: this deck holds no models,
* .temp or vdd, so a wrapper replaces this title line with a title and the corner's header and
* points the includes at the repository, for example (from the repository's root, corner tt):
*   mkdir -p build/pump_recovery && cp build/hdr/.spiceinit build/pump_recovery/
*   { echo "* pump_recovery tt"; echo ".include $PWD/build/hdr/tt.spice";
*     sed -e 1d -e "s#\.\./blocks/#$PWD/blocks/#" benches/pump_recovery.sp; } > build/pump_recovery/tt.sp
*   cd build/pump_recovery && PDK=ihp-sg13g2 ngspice -b tt.sp
* Two transients: UP alone on, then DN alone on (the PFD's static levels through 50 ohm).
* vctrl: 0.80 V, to 0.05 V at 1 us (10 ns ramp), back to 0.80 V at 6 us; read at 7 us.
* Prints: iup_ua, idn_ua (1 us after the return), mismatch_pct (their mismatch), iup0_ua and
* idn0_ua (before the excursion), trec_up_us (last time Iup is more than 1% from iup0, after the
* return), all one a line as name = number.
.include ../blocks/cp.sp
.include ../blocks/lf.sp

* supply through 1 ohm of source impedance, with the bench's own 10 pF of decoupling
Vdd vdds 0 {vdd}
Rvdd vdds vdd 1
XCdd vdd 0 cap_cmim w=80u l=80u

* stand-in for the ring's tail diode: 200 mirror units (sg13_lv_pmos 4u/0.5u, 12 uA each at
* 1 GHz, tt) fed by a bench current source of 200 x 12 uA with 20 k of output resistance
XMtail iref iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=200 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Itail iref 0 2.4m
Rtail iref 0 20k
Cwiref iref 0 40f

* PFD outputs through 50 ohm (static levels, set per run below); routes 50 um each
Vup  upd  0 dc 0
Vupb upbd 0 dc {vdd}
Vdn  dnd  0 dc 0
Vdnb dnbd 0 dc {vdd}
Rup  upd  up  50
Rupb upbd upb 50
Rdn  dnd  dn  50
Rdnb dnbd dnb 50
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f

* vctrl forced through 10 ohm with the real loop filter on it
Vctl vset 0 pwl(0 0.8 1u 0.8 1.01u 0.05 6u 0.05 6.01u 0.8 8u 0.8)
Rctl vset vctrl 10
Xlf vctrl vc1 vtune 0 lf

* ammeter between the pump and the filter node: i(Vam) > 0 is current the pump sources
Vam vcp vctrl 0
Xcp up upb dn dnb vcp iref vdd 0 cp

.control
set num_threads=1
* trap integration, lightly damped (xmu 0.45) against its point-to-point ringing on the pump current
option method=trap xmu=0.45
op
let vddv0 = v(vdds)
set vddv = "$&vddv0"

* --- UP alone ---
alter vup dc = $vddv
alter vupb dc = 0
tran 1n 8u 0 5n
let iu = i(vam)
meas tran iup0 find iu at=0.9u
meas tran iup1 find iu at=7u
let err = abs(iu/iup0 - 1)*100
meas tran tlast when err=1 cross=last
let trec = (tlast - 6.01e-6)*1e6
let iup0u = iup0*1e6
let iup1u = iup1*1e6
set s_iup0 = "$&iup0u"
set s_iup1 = "$&iup1u"
set s_trec = "$&trec"
set s_iup1raw = "$&iup1"

* --- DN alone ---
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = $vddv
alter vdnb dc = 0
tran 1n 8u 0 5n
let id = -i(vam)
meas tran idn0 find id at=0.9u
meas tran idn1 find id at=7u
let idn0u = idn0*1e6
let idn1u = idn1*1e6
let iup1u = $s_iup1
let mm = abs(iup1u - idn1u)/((iup1u + idn1u)/2)*100

echo "iup0_ua = $s_iup0"
echo "idn0_ua = $&idn0u"
echo "iup_ua = $s_iup1"
echo "idn_ua = $&idn1u"
echo "mismatch_pct = $&mm"
echo "trec_up_us = $s_trec"
.endc
.end
