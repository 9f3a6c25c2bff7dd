* pump_pulse: the PFD drives the pump in lock (zero phase error, 50 MHz), 2 us at each vctrl
* What it shows (design review, F1 to F3): the net charge a reference cycle from every switching
* transient of UP against DN at the PFD's real reset pulse, and the servo's state while pulsing.
* Models, .temp, the seed and vdd come from the caller's header (benches/run_deck.sh, or the loop
* bench, which also removes the first line and every ".include ../blocks/" line of this deck).
* Circuit: ref and fb, each through 50 ohm with 100 ps edges, into the PFD (en low at the DC point,
* high from 2 ns); the PFD into the pump and the phase window (its other load); vctrl held at
* 0.70, 0.80 and 0.90 V through 10 ohm with the loop filter on it and a zero-volt ammeter between
* the pump and the filter; iref from the ring's tail line as the loop drives it at this corner
* (benches/tailfeed.sp: bias, v2i at vtune 0.80 V, the ring's tail diode; design review F9), never
* a fixed current; supply through 1 ohm.
* Each vctrl: two 12 ns runs with ref (then fb) 5 ns ahead give Icp = (Iup + Idn)/2 there; then a
* 2 us run from the DC point with the PFD idle: 100 reference cycles (edges at 5 ns + k 20 ns).
* Prints, per point (suffix _v0700, _v0800, _v0900) and the worst over the three (no suffix):
*   qnet_fc  mean net charge a reference cycle over the last ten cycles (1.8 to 2.0 us), > 0 into vctrl
*   qnet_ps  qnet over Icp (the static phase error it would leave in the loop)
*   dvbp_mv, dx_mv  the servo output vbp and the replica node x at 2 us against the DC point
*   icp_ua (per point only); itail_unit_ua, the ring's unit current the pump ran at (DC point)
*   reset_up_ps, reset_dn_ps  the PFD's UP and DN pulse widths at 50 % of vdd in the last cycle at
*            0.80 V (the reset width this run saw)
*   pump_uw  the pump's supply power (its own supply pin, Vcpdd) averaged over 1.8 to 2.0 us: the
*            pump in lock; the worst (highest) over the three without a suffix
* Not judged by any row. 7 to 11 min on one core of a shared machine (run_deck.sh, 421 to 681 s
* measured at tt, ss_hot, ff_cold and the crossings); the 2 us of fine steps a point set it.
* Numerics: gear, trtol=1, 250 ps longest step. Default step control (1 ns, trtol 7) misread the
* gate charge that the drivers move into the rails (the regulated rails then sat ~10 mV off) and
* the net charge by up to 1 fC a cycle; 1 ns steps also lost Newton convergence ~1 ns after some
* reset pulses. The guide source Vstep (not connected to the circuit) puts a breakpoint every
* 12.5 ps from 5.3 to 8.3 ns of each of the last 11 cycles, so the steps there are a few ps (the
* charge is a difference of two ~2.4 fC pulses). A run that stops short is repeated once with
* 50 ps steps; a point that still fails prints an error and no figure.
.include ../blocks/pfd.sp
.include ../blocks/pwin.sp
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

.param per=20n t0=5n

* supply through 1 ohm of source impedance, with 10 pF of decoupling (PFD, pwin and pump share
* it) and 10 pF for the supply grid and wells of the blocks around (estimate)
Vdd vdds 0 {vdd}
Rvdd vdds vdd 1
XCdd vdd 0 cap_cmim w=80u l=80u
Cgrid vdd 0 10p

* iref: the ring's tail line at this corner with vtune at 0.80 V (its wire loads, the ring's gate
* line and the 80 um route to the pump, are in tailfeed.sp)
Vtn vtn 0 dc 0.8
Xtf vtn iref vdd 0 tailfeed

* reference and divider clocks through 50 ohm, 100 ps edges, in phase (rising at t0 + k per)
Vref refs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rref refs ref 50
Vfb fbs 0 pulse(0 {vdd} {t0} 100p 100p {per/2-100p} {per})
Rfb fbs fb 50
* enable: low at the DC point (the PFD cleared, UP = DN = 0), high from 2 ns
Ven ens 0 pwl(0 0 2n 0 2.1n {vdd})
Ren ens en 50
* routes (as in the top level): ref 50 um, fb 40 um, PFD to pump 15 um each
Cwref ref 0 10f
Cwfb fb 0 8f
Cwup up 0 3f
Cwupb upb 0 3f
Cwdn dn 0 3f
Cwdnb dnb 0 3f

Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xpw up dn en oow vdd 0 pwin
Cwoow oow 0 4f

* vctrl held by a source through 10 ohm, with the real loop filter on it
Vctl vset 0 dc 0.8
Rctl vset vctrl 10
Xlf vctrl vc1 vtune 0 lf
* ammeter between the pump and the filter node: i(Vam) > 0 is charge into vctrl
Vam vcp vctrl 0
* ammeter in the pump's supply (the PFD and pwin draw from vdd directly): i(Vcpdd) > 0 is the
* pump's supply current
Vcpdd vdd vddcp 0
Xcp up upb dn dnb vcp iref vddcp 0 cp

* step guide (see Numerics): a breakpoint every 12.5 ps, 5.3 to 8.3 ns of each cycle from 1.78 us
Vstep step 0 pwl(0 0 5.3n 0 5.3125n 1 5.325n 0 5.3375n 1 5.35n 0 5.3625n 1 5.375n 0 5.3875n 1 
+ 5.4n 0 5.4125n 1 5.425n 0 5.4375n 1 5.45n 0 5.4625n 1 5.475n 0 5.4875n 1 5.5n 0 5.5125n 1 5.525n 0 
+ 5.5375n 1 5.55n 0 5.5625n 1 5.575n 0 5.5875n 1 5.6n 0 5.6125n 1 5.625n 0 5.6375n 1 5.65n 0 
+ 5.6625n 1 5.675n 0 5.6875n 1 5.7n 0 5.7125n 1 5.725n 0 5.7375n 1 5.75n 0 5.7625n 1 5.775n 0 
+ 5.7875n 1 5.8n 0 5.8125n 1 5.825n 0 5.8375n 1 5.85n 0 5.8625n 1 5.875n 0 5.8875n 1 5.9n 0 5.9125n 1 
+ 5.925n 0 5.9375n 1 5.95n 0 5.9625n 1 5.975n 0 5.9875n 1 6n 0 6.0125n 1 6.025n 0 6.0375n 1 6.05n 0 
+ 6.0625n 1 6.075n 0 6.0875n 1 6.1n 0 6.1125n 1 6.125n 0 6.1375n 1 6.15n 0 6.1625n 1 6.175n 0 
+ 6.1875n 1 6.2n 0 6.2125n 1 6.225n 0 6.2375n 1 6.25n 0 6.2625n 1 6.275n 0 6.2875n 1 6.3n 0 6.3125n 1 
+ 6.325n 0 6.3375n 1 6.35n 0 6.3625n 1 6.375n 0 6.3875n 1 6.4n 0 6.4125n 1 6.425n 0 6.4375n 1 
+ 6.45n 0 6.4625n 1 6.475n 0 6.4875n 1 6.5n 0 6.5125n 1 6.525n 0 6.5375n 1 6.55n 0 6.5625n 1 
+ 6.575n 0 6.5875n 1 6.6n 0 6.6125n 1 6.625n 0 6.6375n 1 6.65n 0 6.6625n 1 6.675n 0 6.6875n 1 
+ 6.7n 0 6.7125n 1 6.725n 0 6.7375n 1 6.75n 0 6.7625n 1 6.775n 0 6.7875n 1 6.8n 0 6.8125n 1 6.825n 0 
+ 6.8375n 1 6.85n 0 6.8625n 1 6.875n 0 6.8875n 1 6.9n 0 6.9125n 1 6.925n 0 6.9375n 1 6.95n 0 
+ 6.9625n 1 6.975n 0 6.9875n 1 7n 0 7.0125n 1 7.025n 0 7.0375n 1 7.05n 0 7.0625n 1 7.075n 0 7.0875n 1 
+ 7.1n 0 7.1125n 1 7.125n 0 7.1375n 1 7.15n 0 7.1625n 1 7.175n 0 7.1875n 1 7.2n 0 7.2125n 1 7.225n 0 
+ 7.2375n 1 7.25n 0 7.2625n 1 7.275n 0 7.2875n 1 7.3n 0 7.3125n 1 7.325n 0 7.3375n 1 7.35n 0 
+ 7.3625n 1 7.375n 0 7.3875n 1 7.4n 0 7.4125n 1 7.425n 0 7.4375n 1 7.45n 0 7.4625n 1 7.475n 0 
+ 7.4875n 1 7.5n 0 7.5125n 1 7.525n 0 7.5375n 1 7.55n 0 7.5625n 1 7.575n 0 7.5875n 1 7.6n 0 7.6125n 1 
+ 7.625n 0 7.6375n 1 7.65n 0 7.6625n 1 7.675n 0 7.6875n 1 7.7n 0 7.7125n 1 7.725n 0 7.7375n 1 
+ 7.75n 0 7.7625n 1 7.775n 0 7.7875n 1 7.8n 0 7.8125n 1 7.825n 0 7.8375n 1 7.85n 0 7.8625n 1 
+ 7.875n 0 7.8875n 1 7.9n 0 7.9125n 1 7.925n 0 7.9375n 1 7.95n 0 7.9625n 1 7.975n 0 7.9875n 1 
+ 8n 0 8.0125n 1 8.025n 0 8.0375n 1 8.05n 0 8.0625n 1 8.075n 0 8.0875n 1 8.1n 0 8.1125n 1 8.125n 0 
+ 8.1375n 1 8.15n 0 8.1625n 1 8.175n 0 8.1875n 1 8.2n 0 8.2125n 1 8.225n 0 8.2375n 1 8.25n 0 
+ 8.2625n 1 8.275n 0 8.2875n 1 8.3n 0 20n 0 ) td=1.78u r=0
Rstep step 0 1meg

.control
set num_threads=1
option method=gear trtol=1
op
let vddv0 = v(vdds)
set vddv = "$&vddv0"
let iunit = i(v.xtf.vdi)/27*1e6
echo "itail_unit_ua = $&iunit"
set s_wq = 0
set s_wqp = 0
set s_wvb = 0
set s_wx = 0
set s_fail = 0
set s_wp = 0
save i(vam) i(vcpdd) vdd xcp.vbp xcp.x up dn
foreach vc 0.70 0.80 0.90
  alter vctl dc = $vc
  let mvv = floor($vc*1000 + 0.5)
  set sfx = "_v0$&mvv"
  * --- Icp at this vctrl: ref 5 ns ahead of fb (UP alone), then fb 5 ns ahead (DN alone) ---
  alter @vfb[pulse] = [ 0 $vddv 10n 100p 100p 9.9n 20n ]
  tran 5p 12n 0 50p
  meas tran iupm avg i(vam) from=7.5n to=9.5n
  set s_iup = "$&iupm"
  alter @vfb[pulse] = [ 0 $vddv 5n 100p 100p 9.9n 20n ]
  alter @vref[pulse] = [ 0 $vddv 10n 100p 100p 9.9n 20n ]
  tran 5p 12n 0 50p
  meas tran idnm avg i(vam) from=7.5n to=9.5n
  alter @vref[pulse] = [ 0 $vddv 5n 100p 100p 9.9n 20n ]
  let icp = ($s_iup - idnm)/2
  set s_icp = "$&icp"
  destroy all
  * --- 100 reference cycles at zero phase error from the DC point ---
  tran 5p 2.0u 0 250p
  let tl = time[length(time) - 1]
  if tl lt 1.9999e-6
    echo "note: run at $vc V stopped at $&tl s; repeated with 50 ps steps"
    destroy all
    tran 5p 2.0u 0 50p
    let tl = time[length(time) - 1]
  end
  if tl lt 1.9999e-6
    echo "error: pulsed run at vctrl $vc V stopped at $&tl s"
    set s_fail = 1
  else
    let ictl = i(vam)
    meas tran qsum integ ictl from=1.8u to=2.0u
    meas tran vbp0 find v(xcp.vbp) at=0
    meas tran vbp1 find v(xcp.vbp) at=2.0u
    meas tran x0 find v(xcp.x) at=0
    meas tran x1 find v(xcp.x) at=2.0u
    let pcp = i(vcpdd)*v(vdd)
    meas tran pavg avg pcp from=1.8u to=2.0u
    let puw = pavg*1e6
    let q = qsum/10*1e15
    let qp = qsum/10/$s_icp*1e12
    let dvb = (vbp1 - vbp0)*1000
    let dx = (x1 - x0)*1000
    let icpu = $s_icp*1e6
    echo "qnet_fc$sfx = $&q"
    echo "qnet_ps$sfx = $&qp"
    echo "dvbp_mv$sfx = $&dvb"
    echo "dx_mv$sfx = $&dx"
    echo "icp_ua$sfx = $&icpu"
    echo "pump_uw$sfx = $&puw"
    if $vc eq 0.80
      * the PFD's reset pulse in the last cycle (rising edges 5 ns after 1.98 us)
      let hv = $vddv/2
      meas tran tur when v(up)=hv rise=1 from=1.98u
      meas tran tuf when v(up)=hv fall=1 from=1.98u
      meas tran tdr when v(dn)=hv rise=1 from=1.98u
      meas tran tdf when v(dn)=hv fall=1 from=1.98u
      let wu = (tuf - tur)*1e12
      let wd = (tdf - tdr)*1e12
      set s_wu = "$&wu"
      set s_wd = "$&wd"
    end
    if puw gt $s_wp
      set s_wp = "$&puw"
    end
    if abs(q) gt abs($s_wq)
      set s_wq = "$&q"
      set s_wqp = "$&qp"
    end
    if abs(dvb) gt abs($s_wvb)
      set s_wvb = "$&dvb"
    end
    if abs(dx) gt abs($s_wx)
      set s_wx = "$&dx"
    end
  end
  destroy all
end
if $s_fail eq 0
  echo "qnet_fc = $s_wq"
  echo "qnet_ps = $s_wqp"
  echo "dvbp_mv = $s_wvb"
  echo "dx_mv = $s_wx"
  echo "pump_uw = $s_wp"
  echo "reset_up_ps = $s_wu"
  echo "reset_dn_ps = $s_wd"
else
  echo "error: a pulsed run failed; no worst-case figures"
end
.endc
.end
