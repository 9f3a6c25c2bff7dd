* pfd bench: PFD and phase window at 50 MHz, loaded as in the loop.
* Prints: up/dn pulse widths vs phase error (-2 ns to +2 ns, with 0, +-10, +-20 ps),
* reset pulse, the outputs' swing in the zero-error pulse (up_max_v, upb_min_v, dn_max_v,
* dnb_min_v), UP/DN skew, up/upb and dn/dnb alignment, en hold and clear,
* pwin window edges, power of pfd and pwin at 50 MHz.
* Load: the pump (blocks/cp.sp) with the loop filter on vctrl near 0.80 V, and pwin; the pump's
* iref from the ring's tail line (benches/tailfeed.sp, vtune 0.80 V).
* Run by benches/run_deck.sh (bash benches/run_deck.sh pfd CORNER), which points the ../blocks/
* and ../benches/ includes at the repository and puts the corner header first.
* Phase error e = t(fb) - t(ref) at the PFD's pins (50% crossings): e > 0, ref leads,
* UP is the longer pulse. Models, .temp and vdd come from the corner header.
.include ../blocks/pfd.sp
.include ../blocks/pwin.sp
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp
* the logic's flip-flop that reads out_of_window on the reference clock (kit cell)
.include sg13g2_stdcell.spice

.param per=20n t0=3n ph=0 ten=0 tdis=1
.option method=trap

* ---- supplies through 1 ohm each; 10 pF of on-chip decoupling each
Vsp vsp 0 {vdd}
Rsp vsp vdd 1
Cdp vdd 0 10p
Vsw vsw 0 {vdd}
Rsw vsw vddw 1
Cdw vddw 0 10p
* bench helpers (fb driver, loads, logic flip-flop) on their own supply
Vsb vsb 0 {vdd}
Rsb vsb vddb 1
Cdb vddb 0 10p

* ---- reference clock through 50 ohm, 100 ps edges
Vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rref refs ref 50
* ---- fb: the divider's output stage (blocks/div.sp, fb = nor(fbs, mr) with mr = 0 in
* counting: 4.8u series PMOS, fbs on the one at the output and mr on the one at vdd, 1.2u
* NMOS), its input (the divider's buffered flop output) driven through 50 ohm with 100 ps
* edges (inverted: fb rises when the source falls)
Vfb fbs 0 pulse({vdd} 0 {t0+ph} 100p 100p {per/2-100p} {per})
Rfb fbs fbi 50
XMfpa fb fbi fbx vddb sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.392p as=1.392p pd=10.18u ps=10.18u
XMfpb fbx 0 vddb vddb sg13_lv_pmos w=4.8u l=0.13u ng=1 ad=1.392p as=1.392p pd=10.18u ps=10.18u
XMfna fb fbi 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMfnb fb 0 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
* fb route from the divider (blocks/pll.sp 8 fF, the divider's own 2 fF), 50 um
Cwfb fb 0 10f
* ---- enable (from the logic, 50 ohm, 100 ps edges): rises at ten, falls at tdis
Ven ens 0 pwl(0 0 {ten+1p} 0 {ten+101p} {vdd} {tdis} {vdd} {tdis+100p} 0)
Ren ens en 50

* ---- devices under test
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xpw up dn en oow vddw 0 pwin

* ---- load: the pump itself (blocks/cp.sp, included, not copied) with the loop filter
* (blocks/lf.sp) on vctrl, as in the circuit (blocks/pll.sp); pwin stays on up and dn above.
* The pump on its own supply through 1 ohm with 10 pF, as in the pump bench
Vsc vsc 0 {vdd}
Rsc vsc vddc 1
Cdc vddc 0 10p
* iref: the ring's tail line as the loop drives it at this corner (benches/tailfeed.sp: the bias,
* the v2i at vtune 0.80 V, the ring's own tail diode and its stage gates, their routes), on the
* pump's supply; no bench current source (design review F9)
Xtf vtn iref vddc 0 tailfeed
Vtn vtn 0 0.8
Xcp up upb dn dnb vctrl iref vddc 0 cp
Xlf vctrl vc1 vtune 0 lf
* vctrl held near 0.80 V: a source through 10 k (the filter's C2 takes each pulse's charge;
* the hold only sets the level over many cycles)
Vctl vset 0 0.8
Rctl vset vctrl 10k
* routes PFD -> pump, 15 um each (blocks/pll.sp)
Cwu up 0 3f
Cwub upb 0 3f
Cwd dn 0 3f
Cwdb dnb 0 3f
* out_of_window: 50 um route to the logic and the logic's reset flip-flop on ref
Cwo oow 0 10f
Xlff lq lqn ref oow vddb vddb 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap
* ---------- 1. pulse widths vs phase error; pwin flag; measured at ref edge 2, t0+20n = 23n;
* the logic flip-flop reads out_of_window at ref edge 3 (43 ns)
let k = 0
foreach pv -2e-9 -1.5e-9 -1e-9 -0.7e-9 -0.5e-9 -0.3e-9 -0.2e-9 -0.1e-9 -50e-12 -20e-12 -10e-12 0 10e-12 20e-12 50e-12 0.1e-9 0.2e-9 0.3e-9 0.5e-9 0.7e-9 1e-9 1.5e-9 2e-9
  let p = $pv
  alterparam ph = $&p
  alterparam ten = 0
  alterparam tdis = 1
  reset
  tran 1p 44n 0 10p
  let vhh = 0.5*v(vsp)[0]
  meas tran tr when v(ref)=$&vhh rise=1 from=21n
  meas tran tf when v(fb)=$&vhh rise=1 from=19n
  meas tran uu when v(up)=$&vhh rise=1 from=19n
  meas tran ud when v(up)=$&vhh fall=1 from=19n
  meas tran du when v(dn)=$&vhh rise=1 from=19n
  meas tran dd when v(dn)=$&vhh fall=1 from=19n
  meas tran ubd when v(upb)=$&vhh fall=1 from=19n
  meas tran ubu when v(upb)=$&vhh rise=1 from=19n
  meas tran dbd when v(dnb)=$&vhh fall=1 from=19n
  meas tran dbu when v(dnb)=$&vhh rise=1 from=19n
  meas tran oo find v(oow) at=28n
  meas tran lqv find v(lq) at=43.6n
  let e = (tf - tr)*1e12
  let wu = (ud - uu)*1e12
  let wd = (dd - du)*1e12
  let net = wu - wd
  let sr = ((du - tf) - (uu - tr))*1e12
  let sf = (dd - ud)*1e12
  let al = (ubd - uu)*1e12
  let ald = (dbd - du)*1e12
  let oob = oo/(2*vhh)
  let lqb = lqv/(2*vhh)
  let pn = p*1e9
  let ne = net - e
  echo "pt $&pn $&e $&wu $&wd $&net $&ne $&sr $&sf $&al $&ald $&oob $&lqb"
  if k eq 11
    * ph = 0: the fb driver's delay, removed in the zero-error run below
    let tfr = tf - tr
    set e0s = "$&tfr"
  end
  if k eq 20
    wrdata pfd_1ns.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(oow) v(xpw.clk) v(lq)
  end
  setplot const
  let k = k + 1
end
* ---------- 1b. zero phase error at the pins: reset pulse, skew, alignment, power
let pz = -$e0s
alterparam ph = $&pz
reset
tran 1p 44n 0 10p
let vhh = 0.5*v(vsp)[0]
meas tran tr when v(ref)=$&vhh rise=1 from=21n
meas tran tf when v(fb)=$&vhh rise=1 from=19n
meas tran uu when v(up)=$&vhh rise=1 from=19n
meas tran ud when v(up)=$&vhh fall=1 from=19n
meas tran du when v(dn)=$&vhh rise=1 from=19n
meas tran dd when v(dn)=$&vhh fall=1 from=19n
meas tran ubd when v(upb)=$&vhh fall=1 from=19n
meas tran ubu when v(upb)=$&vhh rise=1 from=19n
meas tran dbd when v(dnb)=$&vhh fall=1 from=19n
meas tran dbu when v(dnb)=$&vhh rise=1 from=19n
meas tran ip avg i(vsp) from=23n to=43n
meas tran iw avg i(vsw) from=23n to=43n
* swing of each output in the zero-error pulse (the pump's buffers switch near mid-rail)
meas tran upmx max v(up) from=22.5n to=25n
meas tran upbmn min v(upb) from=22.5n to=25n
meas tran dnmx max v(dn) from=22.5n to=25n
meas tran dnbmn min v(dnb) from=22.5n to=25n
let e = (tf - tr)*1e12
let wu = (ud - uu)*1e12
let wd = (dd - du)*1e12
let sr = ((du - tf) - (uu - tr))*1e12
let sf = (dd - ud)*1e12
let a1 = (ubd - uu)*1e12
let a2 = (ubu - ud)*1e12
let a3 = (dbd - du)*1e12
let a4 = (dbu - dd)*1e12
let ppfd = -ip*2*vhh*1e3
let ppw = -iw*2*vhh*1e3
echo "zero_error_ps = $&e"
echo "reset_pulse_up_ps = $&wu"
echo "reset_pulse_dn_ps = $&wd"
echo "skew_rise_ps = $&sr"
echo "skew_fall_ps = $&sf"
echo "up_upb_ps = $&a1 $&a2 (rise, fall)"
echo "dn_dnb_ps = $&a3 $&a4 (rise, fall)"
echo "up_max_v = $&upmx"
echo "upb_min_v = $&upbmn"
echo "dn_max_v = $&dnmx"
echo "dnb_min_v = $&dnbmn"
echo "power_pfd_mw = $&ppfd"
echo "power_pwin_mw = $&ppw"
wrdata pfd_zero.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(oow)
* ---------- 2. window edges by bisection on ph (7 halvings each side: 9 ps);
* loop variables live in the const plot (each tran makes a new current plot)
setplot const
foreach side 1 -1
  let lo = 0.1n
  let hi = 1.3n
  let it = 0
  while it lt 7
    let pm = $side*(lo + hi)/2
    alterparam ph = $&pm
    reset
    tran 1p 29n 0 10p
    let vhh = 0.5*v(vsp)[0]
    meas tran oo find v(oow) at=28n
    let flag = oo gt vhh
    set fl = "$&flag"
    setplot const
    if $fl
      let hi = (lo + hi)/2
    else
      let lo = (lo + hi)/2
    end
    let it = it + 1
  end
  * report the measured phase error at the edge (fb's driver delay removed)
  let pm = $side*(lo + hi)/2
  alterparam ph = $&pm
  reset
  tran 1p 29n 0 10p
  let vhh = 0.5*v(vsp)[0]
  meas tran tr when v(ref)=$&vhh rise=1 from=21n
  meas tran tf when v(fb)=$&vhh rise=1 from=19n
  let edge = (tf - tr)*1e9
  if $side > 0
    echo "window_edge_pos_ns = $&edge"
  else
    echo "window_edge_neg_ns = $&edge"
  end
  setplot const
end
* ---------- 3. enable: en low to 15 ns, ph = 3 ns; en falls at 44 ns inside an UP pulse
alterparam ph = 3n
alterparam ten = 15n
alterparam tdis = 44n
reset
tran 1p 64n 0 10p
let vhh = 0.5*v(vsp)[0]
meas tran upmax0 max v(up) from=0 to=15n
meas tran dnmax0 max v(dn) from=0 to=15n
meas tran oow0 max v(oow) from=0 to=15n
meas tran uw1u when v(up)=$&vhh rise=1 from=15n
meas tran uw1d when v(up)=$&vhh fall=1 from=15n
meas tran ten50 when v(en)=$&vhh fall=1 from=40n
meas tran ucl when v(up)=$&vhh fall=1 from=43.5n
meas tran upmax2 max v(up) from=45n to=64n
meas tran dnmax2 max v(dn) from=45n to=64n
meas tran oow1 find v(oow) at=40n
meas tran oow2 find v(oow) at=46n
let w1 = (uw1d - uw1u)*1e9
let tcl = (ucl - ten50)*1e12
echo "en=0: max up $&upmax0 V, max dn $&dnmax0 V, max oow $&oow0 V (0 to 15 ns)"
echo "en=1: up pulse $&w1 ns at ph = 3 ns; oow at 40 ns = $&oow1 V"
echo "en falls at 44 ns: up clears in $&tcl ps; max up $&upmax2 V, max dn $&dnmax2 V after; oow at 46 ns = $&oow2 V"
wrdata pfd_en.txt v(ref) v(fb) v(en) v(up) v(dn) v(oow)
.endc
.end
