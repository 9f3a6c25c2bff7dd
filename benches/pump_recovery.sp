* pump_recovery: vctrl forced to 0.05 V for 5 us, then back to 0.80 V; Iup, Idn and the dump
* node vdm after the return; and the return from 300 ns of DN alone into in-lock pulsing
* A make target, not a signoff bench. The caller gives the corner: this deck holds no models,
* .temp or vdd, so a wrapper replaces this title line with a title and the corner's header and
* points the includes at the repository (make pump-recovery CORNER=..., benches/run_deck.sh).
* Runs 1 and 2: UP alone on, then DN alone on (the PFD's static levels through 50 ohm); vctrl
* 0.80 V, to 0.05 V at 1 us (10 ns ramp), back to 0.80 V at 6 us; read at 7 us.
* Run 3 (design review, P1): vctrl held at 0.80 V; DN alone from 1.0 to 1.3 us, then UP and DN
* together for 200 ps (the PFD's reset pulse) every 20 ns from 1.305 us, 40 cycles; cycle k is
* 1.3025 us + (k-1) 20 ns to 1.3025 us + k 20 ns (its pulse 2.5 ns in; the DN current of the
* 300 ns, which runs on for the drivers' delay after 1.3 us, is not counted in cycle 1).
* Prints: iup_ua, idn_ua (1 us after the return), mismatch_pct (their mismatch), iup0_ua and
* idn0_ua (before the excursion), trec_up_us (last time Iup is more than 1% from iup0, after the
* return);
*   dvdm0_up_mv, dvdm1_up_mv, dvdm0_dn_mv, dvdm1_dn_mv: vdm - vctrl before the excursion (0.9 us)
*     and 1 us after the return (7 us), UP alone and DN alone;
*   trec_vdm_up_us, trec_vdm_dn_us and trec_vdm_us (the longer): last time |vdm - vctrl| > 5 mV
*     after vctrl's return (a run that ends outside 5 mV reads its full 2 us);
*   dvdm_dnalone_mv: vdm - vctrl at the end of the 300 ns of DN alone;
*   qret1_fc, qret2_fc, qret3_fc: net charge into vctrl of cycles 1 to 3 after DN alone;
*   qss_fc: the mean of cycles 31 to 40 (the pulsing's own balance);
*   qret_sum_fc: the sum over cycles 1 to 20 of (cycle's charge - qss_fc), the charge given back;
* all one a line as name = number; itail_unit_ua, the ring's unit current the pump ran at.
* iref comes from the ring's tail line as the loop drives it at this corner (benches/tailfeed.sp:
* bias, v2i, the ring's tail diode; design review F9). Everything runs twice: vtune 0.80 V (the
* ring's current in lock) and vtune = 0 (about 40 % of it: at start-up or with the reference lost,
* the case in which vctrl leaves the window); at vtune = 0 each name ends in _vt0.
* About 3.3 minutes on one core at tt (both vtune).
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

* supply through 1 ohm of source impedance, with the bench's own 10 pF of decoupling
Vdd vdds 0 {vdd}
Rvdd vdds vdd 1
XCdd vdd 0 cap_cmim w=80u l=80u

* iref: the ring's tail line at this corner, vtune set in the control block (0.80 V, then 0)
Vtn vtn 0 dc 0.8
Xtf vtn iref vdd 0 tailfeed

* PFD outputs through 50 ohm (static levels, set per run below); routes 50 um each
Vup  upd  up3 dc 0
Vupb upbd upb3 dc {vdd}
Vdn  dnd  dn3 dc 0
Vdnb dnbd dnb3 dc {vdd}
* run 3's pulses (zero in runs 1 and 2): up and dn 200 ps wide at 50 ps edges, in series with the
* static levels above; dn also high for the 300 ns of DN alone
Vup3  up3  0 pulse(0 0 1.305u 50p 50p 200p 20n)
Vupb3 upb3 0 pulse(0 0 1.305u 50p 50p 200p 20n)
Vdn3  dn3  dn4 pulse(0 0 1.305u 50p 50p 200p 20n)
Vdnb3 dnb3 dnb4 pulse(0 0 1.305u 50p 50p 200p 20n)
Vdn4  dn4  0 pwl(0 0)
Vdnb4 dnb4 0 pwl(0 0)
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
foreach vt 0.80 0
alter vtn dc = $vt
if $vt eq 0
  set vsf = "_vt0"
else
  set vsf = ""
end
* runs 1 and 2's sources and numerics (run 3 of the pass before changes them)
option method=trap xmu=0.45 trtol=7
alter @vctl[pwl] = [ 0 0.8 1u 0.8 1.01u 0.05 6u 0.05 6.01u 0.8 8u 0.8 ]
alter @vup3[pulse] = [ 0 0 1.305u 50p 50p 200p 20n ]
alter @vupb3[pulse] = [ 0 0 1.305u 50p 50p 200p 20n ]
alter @vdn3[pulse] = [ 0 0 1.305u 50p 50p 200p 20n ]
alter @vdnb3[pulse] = [ 0 0 1.305u 50p 50p 200p 20n ]
alter @vdn4[pwl] = [ 0 0 1u 0 ]
alter @vdnb4[pwl] = [ 0 0 1u 0 ]
alter vdn dc = 0
alter vdnb dc = $vddv
op
let iunit = i(v.xtf.vdi)/27*1e6
echo "itail_unit_ua$vsf = $&iunit"
destroy all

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
let evd = (v(xcp.vdm) - v(vcp))*1000
meas tran eu0 find evd at=0.9u
meas tran eu1 find evd at=7u
let aeu = abs(evd)
meas tran tul when aeu=5 cross=last
let tru = (tul - 6.01e-6)*1e6
if tru lt 0
  let tru = 0
end
meas tran eeu find aeu at=7.99u
if eeu gt 5
  let tru = 2
end
set s_ed0up = "$&eu0"
set s_ed1up = "$&eu1"
set s_trup = "$&tru"
destroy all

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
set s_idn0 = "$&idn0u"
set s_idn1 = "$&idn1u"
set s_mm = "$&mm"
let evd = (v(xcp.vdm) - v(vcp))*1000
meas tran ed0 find evd at=0.9u
meas tran ed1 find evd at=7u
let aed = abs(evd)
meas tran tdl when aed=5 cross=last
let trd = (tdl - 6.01e-6)*1e6
if trd lt 0
  let trd = 0
end
meas tran eed find aed at=7.99u
if eed gt 5
  let trd = 2
end
set s_ed0dn = "$&ed0"
set s_ed1dn = "$&ed1"
set s_trdn = "$&trd"
destroy all

* --- run 3: DN alone for 300 ns, then UP and DN pulsing together (vctrl held at 0.80 V) ---
alter @vctl[pwl] = [ 0 0.8 10u 0.8 ]
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = 0
alter vdnb dc = $vddv
alter @vup3[pulse] = [ 0 $vddv 1.305u 50p 50p 200p 20n ]
let mv = -$vddv
alter @vupb3[pulse] = [ 0 $&mv 1.305u 50p 50p 200p 20n ]
alter @vdn3[pulse] = [ 0 $vddv 1.305u 50p 50p 200p 20n ]
alter @vdnb3[pulse] = [ 0 $&mv 1.305u 50p 50p 200p 20n ]
alter @vdn4[pwl] = [ 0 0 1u 0 1.00005u $vddv 1.3u $vddv 1.30005u 0 ]
alter @vdnb4[pwl] = [ 0 0 1u 0 1.00005u $&mv 1.3u $&mv 1.30005u 0 ]
option method=gear trtol=1
tran 5p 2.1u 0 50p

let iq = i(vam)
let evd = (v(xcp.vdm) - v(vcp))*1000
meas tran edna find evd at=1.2999u
set s_edna = "$&edna"
set s_qss = 0
let qs = 0
let k = 31
while k le 40
  let ta = 1.3025e-6 + (k - 1)*20e-9
  let tb = ta + 20e-9
  meas tran qk integ iq from=$&ta to=$&tb
  let qs = qs + qk*1e15
  let k = k + 1
end
let qss = qs/10
set s_qss = "$&qss"
let qsum = 0
let k = 1
while k le 20
  let ta = 1.3025e-6 + (k - 1)*20e-9
  let tb = ta + 20e-9
  meas tran qk integ iq from=$&ta to=$&tb
  let qf = qk*1e15
  if k eq 1
    echo "qret1_fc$vsf = $&qf"
  end
  if k eq 2
    echo "qret2_fc$vsf = $&qf"
  end
  if k eq 3
    echo "qret3_fc$vsf = $&qf"
  end
  let qsum = qsum + qf - qss
  let k = k + 1
end
echo "dvdm_dnalone_mv$vsf = $s_edna"
echo "qss_fc$vsf = $s_qss"
echo "qret_sum_fc$vsf = $&qsum"
echo "iup0_ua$vsf = $s_iup0"
echo "idn0_ua$vsf = $s_idn0"
echo "iup_ua$vsf = $s_iup1"
echo "idn_ua$vsf = $s_idn1"
echo "mismatch_pct$vsf = $s_mm"
echo "trec_up_us$vsf = $s_trec"
echo "dvdm0_up_mv$vsf = $s_ed0up"
echo "dvdm1_up_mv$vsf = $s_ed1up"
echo "dvdm0_dn_mv$vsf = $s_ed0dn"
echo "dvdm1_dn_mv$vsf = $s_ed1dn"
echo "trec_vdm_up_us$vsf = $s_trup"
echo "trec_vdm_dn_us$vsf = $s_trdn"
if $s_trup gt $s_trdn
  echo "trec_vdm_us$vsf = $s_trup"
else
  echo "trec_vdm_us$vsf = $s_trdn"
end
destroy all
end
.endc
.end
