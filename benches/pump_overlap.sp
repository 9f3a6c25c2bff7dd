* pump_overlap: UP and DN driven together for a set overlap every reference cycle, 2 us at each vctrl
* What it shows (design review, F13): the net charge a reference cycle that the pump leaves when UP
* and DN are both high for any reset pulse inside the PFD's budget (150 to 250 ps at every corner),
* not only for the pulse that the corner's own PFD gives (benches/pump_pulse.sp).
* Models, .temp, the seed and vdd come from the caller's header (benches/pump_overlap.sh).
* Parameters (ngspice -D): overlap  the time UP and DN are both high, at 50 % of vdd (default 250p)
*                         vlist    vctrl points in mV, comma-separated (default 800; e.g. 700,800,900)
*                         probe    1: keep the pump's inner nodes and write them to the raw file probe-v<mV>
*                         skew     UP rises this much before DN (default 0): UP is high overlap + skew,
*                                  DN overlap, both fall together, so (Q(skew) - Q(0)) / skew is the
*                                  pump's gain near lock (Icp for an ideal pump; design review F13)
* Circuit: up, upb, dn and dnb from pulse sources with 100 ps edges, each through 700 ohm (the PFD's
* last inverter, 2.5u/5u, at half swing: 0.6 V / 0.83 to 0.96 mA at tt) with 3 fF of route; up and
* dn rise together at 5.3 ns + k 20 ns (upb and dnb their complements, aligned), 50 MHz; vctrl held
* through 10 ohm with the loop filter on it and a zero-volt ammeter between the pump and the filter;
* iref from the ring's tail line as the loop drives it at this corner (benches/tailfeed.sp; design
* review F9); supply through 1 ohm with 20 pF of decoupling, as in the pulsed bench.
* Each vctrl: two 12 ns runs with UP alone, then DN alone, give Icp = (Iup + Idn)/2 there; then a
* 2 us run from the DC point with both low: 100 reference cycles of the overlap.
* Prints, per point (suffix _v0700, _v0800, _v0900) and the worst over the points (no suffix):
*   qnet_fc  mean net charge a reference cycle over the last ten cycles (1.8 to 2.0 us), > 0 into vctrl
*   qnet_ps  qnet over Icp (the static phase error it would leave in the loop)
*   dvbp_mv, dx_mv  the servo output vbp and the replica node x at 2 us against the DC point
*   icp_ua (per point only); itail_unit_ua, the ring's unit current the pump ran at (DC point)
*   overlap_ps  UP's and DN's common high time at 50 % of vdd in the last cycle at the first point
*   skew_ps     UP's rise before DN's at 50 % of vdd in that cycle (0 unless skew is set)
*   pump_uw  the pump's supply power (its own supply pin, Vcpdd) averaged over 1.8 to 2.0 us
* Not judged by any row. About 3 to 4 min a vctrl point on one core.
* Numerics as in the pulsed bench: gear, trtol=1, 250 ps longest step, a breakpoint every 12.5 ps
* from 5.3 to 8.3 ns of each of the last 11 cycles (Vstep, not connected to the circuit); a run
* that stops short is repeated once with 50 ps steps; a point that still fails prints an error
* and no figure.
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

.param per=20n t0=5.3n tr=100p ovl=250p

* supply through 1 ohm, 10 pF of decoupling and 10 pF for the grid and wells around (estimate)
Vdd vdds 0 {vdd}
Rvdd vdds vdd 1
XCdd vdd 0 cap_cmim w=80u l=80u
Cgrid vdd 0 10p

* iref: the ring's tail line at this corner with vtune at 0.80 V
Vtn vtn 0 dc 0.8
Xtf vtn iref vdd 0 tailfeed

* the PFD's outputs: 100 ps edges through the last inverter's resistance; the pulse's top lasts
* the overlap less one edge, so that its width at half swing is the overlap
Vup  ups  0 pulse(0 {vdd} {t0} {tr} {tr} {ovl-tr} {per})
Vupb upbs 0 pulse({vdd} 0 {t0} {tr} {tr} {ovl-tr} {per})
Vdn  dns  0 pulse(0 {vdd} {t0} {tr} {tr} {ovl-tr} {per})
Vdnb dnbs 0 pulse({vdd} 0 {t0} {tr} {tr} {ovl-tr} {per})
Rup  ups  up  700
Rupb upbs upb 700
Rdn  dns  dn  700
Rdnb dnbs dnb 700
Cwup up 0 3f
Cwupb upb 0 3f
Cwdn dn 0 3f
Cwdnb dnb 0 3f

* vctrl held by a source through 10 ohm, with the real loop filter on it
Vctl vset 0 dc 0.8
Rctl vset vctrl 10
Xlf vctrl vc1 vtune 0 lf
* ammeter between the pump and the filter node: i(Vam) > 0 is charge into vctrl
Vam vcp vctrl 0
* ammeter in the pump's supply: i(Vcpdd) > 0 is the pump's supply current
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
if $?overlap
  alterparam ovl = $overlap
  reset
end
if $?vlist = 0
  set vlist = 800
end
* skew: UP starts skew earlier and is skew longer (tu0, twu below)
let skv = 0
if $?skew
  let skv = $skew
end
* vlist "700,800,900" -> the words 700 800 900
set vpts = ( )
set rest = "$vlist,"
repeat 5
  strstr k "$rest" ","
  if $k ge 0
    strslice w "$rest" 0 $k
    let k1 = $k + 1
    strslice rest "$rest" $&k1 100
    set vpts = ( $vpts $w )
  end
end
op
let pv = @vup[pulse]
let tw = pv[5]
set s_tw = "$&tw"
let tu0 = 5.3e-9 - skv
let twu = tw + skv
set s_tu0 = "$&tu0"
set s_twu = "$&twu"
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
set s_first = 1
if $?probe
  save i(vam) i(vcpdd) vdd up dn upb dnb xcp.vbp xcp.x xcp.vdm xcp.vlp xcp.vhn xcp.nup xcp.ndn
  + xcp.gsu xcp.gsud xcp.gsn xcp.gsnd xcp.upi xcp.upbi xcp.dni xcp.dnbi xcp.upx1 xcp.upbx1
  + xcp.dnx1 xcp.dnbx1 xcp.md xcp.mn xcp.rd xcp.hd
else
  save i(vam) i(vcpdd) vdd xcp.vbp xcp.x up dn
end
foreach mv $vpts
  let vcv = $mv/1000
  alter vctl dc = $&vcv
  set sfx = "_v0$mv"
  * --- Icp at this vctrl: UP alone for 5 ns, then DN alone ---
  alter @vdn[pulse] = [ 0 0 5n 100p 100p 5n 20n ]
  alter @vdnb[pulse] = [ $vddv $vddv 5n 100p 100p 5n 20n ]
  alter @vup[pulse] = [ 0 $vddv 5n 100p 100p 5n 20n ]
  alter @vupb[pulse] = [ $vddv 0 5n 100p 100p 5n 20n ]
  tran 5p 12n 0 50p
  meas tran iupm avg i(vam) from=7.5n to=9.5n
  set s_iup = "$&iupm"
  alter @vup[pulse] = [ 0 0 5n 100p 100p 5n 20n ]
  alter @vupb[pulse] = [ $vddv $vddv 5n 100p 100p 5n 20n ]
  alter @vdn[pulse] = [ 0 $vddv 5n 100p 100p 5n 20n ]
  alter @vdnb[pulse] = [ $vddv 0 5n 100p 100p 5n 20n ]
  tran 5p 12n 0 50p
  meas tran idnm avg i(vam) from=7.5n to=9.5n
  let icp = ($s_iup - idnm)/2
  set s_icp = "$&icp"
  destroy all
  * --- 100 reference cycles of the overlap from the DC point ---
  alter @vup[pulse] = [ 0 $vddv $s_tu0 100p 100p $s_twu 20n ]
  alter @vupb[pulse] = [ $vddv 0 $s_tu0 100p 100p $s_twu 20n ]
  alter @vdn[pulse] = [ 0 $vddv 5.3n 100p 100p $s_tw 20n ]
  alter @vdnb[pulse] = [ $vddv 0 5.3n 100p 100p $s_tw 20n ]
  tran 5p 2.0u 0 250p
  let tl = time[length(time) - 1]
  if tl lt 1.9999e-6
    echo "note: run at $mv mV stopped at $&tl s; repeated with 50 ps steps"
    destroy all
    tran 5p 2.0u 0 50p
    let tl = time[length(time) - 1]
  end
  if tl lt 1.9999e-6
    echo "error: overlap run at vctrl $mv mV stopped at $&tl s"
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
    if $s_first eq 1
      let hv = $vddv/2
      meas tran tur when v(up)=hv rise=1 from=1.98u
      meas tran tuf when v(up)=hv fall=1 from=1.98u
      meas tran tdr when v(dn)=hv rise=1 from=1.98u
      meas tran tdf when v(dn)=hv fall=1 from=1.98u
      let ta = tur
      if tdr gt tur
        let ta = tdr
      end
      let tb = tuf
      if tdf lt tuf
        let tb = tdf
      end
      let ovp = (tb - ta)*1e12
      set s_ov = "$&ovp"
      let skp = (tdr - tur)*1e12
      set s_sk = "$&skp"
      set s_first = 0
    end
    if $?probe
      write probe-v0$mv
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
  echo "overlap_ps = $s_ov"
  echo "skew_ps = $s_sk"
else
  echo "error: an overlap run failed; no worst-case figures"
end
.endc
.end
