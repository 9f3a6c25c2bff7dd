* pump bench: UP alone and DN alone into a held vctrl, servo settled (DC); servo gain
* Prints (judged): mismatch_pct and servo_gain_db at vctrl 0.70, 0.75, 0.80, 0.85, 0.90 V; icp_ua at 0.80 V.
* Prints (unjudged): iup_ua_v<mV> and idn_ua_v<mV> over 0 V to vdd in 50 mV steps (model table,
*   Icp at the loop's own current) and itail_unit_ua, the ring's unit current they were taken at;
*   servo_cl_bw_mhz (closed-loop -3 dB of x following vctrl), power_uw (the pump's own supply).
* iref comes from the ring's tail line as the loop drives it at this corner (benches/tailfeed.sp:
* bias, v2i at vtune 0.80 V, the ring's tail diode), never a fixed current (design review, F9);
* signoff's mismatch run samples the bias and the v2i with the pump (cells of the bench).
* The pump in lock (switching charge, the servo while pulsing) is the pulsed bench's
* (benches/pump_pulse.sp): a short transient here cannot show the rails' drift (design review, F3).
* Models, temperature, seed and vdd come from the caller's header (signoff supplies them).
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

* supply through 1 ohm of source impedance, with the bench's own 10 pF of decoupling
Vdd vdds 0 {vdd}
Rvdd vdds vdd 1
XCdd vdd 0 cap_cmim w=80u l=80u

* iref: the ring's tail line at this corner with vtune at 0.80 V (the gate line's and the route's
* wire loads are in tailfeed.sp)
Vtn vtn 0 dc 0.8
Xtf vtn iref vdd 0 tailfeed

* PFD outputs through 50 ohm: DC levels set per state below
Vup  upd  0 dc 0
Vupb upbd 0 dc {vdd}
Vdn  dnd  0 dc 0
Vdnb dnbd 0 dc {vdd}
Rup  upd  up  50
Rupb upbd upb 50
Rdn  dnd  dn  50
Rdnb dnbd dnb 50
* PFD-to-pump routes, 50 um each
Cwup up 0 10f
Cwupb upb 0 10f
Cwdn dn 0 10f
Cwdnb dnb 0 10f

* vctrl held by a source through 10 ohm, with the real loop filter on it
Vctl vset 0 dc 0.8 ac 0
Rctl vset vctrl 10
Xlf vctrl vc1 vtune 0 lf

* ammeter between the pump and the filter node: i(Vam) > 0 is current the pump sources
Vam vcp vctrl 0
* ammeter in the pump's supply (the tail line draws from vdd directly): i(Vcpdd) > 0 is the pump's
Vcpdd vdd vddcp 0
Xcp up upb dn dnb vcp iref vddcp 0 cp
* AC probe current into the replica node x (no DC): the servo's differential gain with the loop
* intact and vctrl held, v(vbp)/(v(x) - v(vctrl))
Ix 0 xcp.x dc 0 ac 0

.control
set num_threads=1
op
let vddv0 = v(vdds)
let vstop0 = floor(vddv0/0.05 + 1e-6)*0.05 + 1e-3
* the ring's unit current (tail diode's current over its 27 units), PFD idle, vctrl 0.80 V
let iunit = i(v.xtf.vdi)/27*1e6
echo "itail_unit_ua = $&iunit"
set vddv = "$&vddv0"
set vstop = "$&vstop0"

* --- UP alone: up = 1, upb = 0, dn = 0, dnb = 1 ---
alter vup dc = $vddv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vddv
dc vctl 0 $vstop 0.05
let vs = v(vset)
let iupv = i(vam)
* --- DN alone: up = 0, upb = 1, dn = 1, dnb = 0 ---
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = $vddv
alter vdnb dc = 0
dc vctl 0 $vstop 0.05
let idnv = -i(vam)
let iupv = dc1.iupv
let vs = dc1.vs

* table for the model
let k = 0
while k < length(vs)
  let mv = floor(vs[k]*1000 + 0.5)
  let iu = iupv[k]*1e6
  let id = idnv[k]*1e6
  echo "iup_ua_v$&mv = $&iu"
  echo "idn_ua_v$&mv = $&id"
  let k = k + 1
end

* window 0.70 to 0.90 V: grid points 14 to 18
let k = 14
while k < 19
  let mm = abs(iupv[k] - idnv[k])/((iupv[k] + idnv[k])/2)*100
  echo "mismatch_pct = $&mm"
  let k = k + 1
end
let icp = (iupv[16] + idnv[16])/2*1e6
echo "icp_ua = $&icp"

* --- servo gain, idle state (both off), loop intact: v(vbp)/(v(x) - v(vctrl)) ---
* Driven by a current into x with vctrl held (a differential input alone; driving vctrl instead
* mixes in the pair's common-mode response), read at 1 kHz (flat from DC there).
alter ix ac = 1e-9
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = 0
alter vdnb dc = $vddv
foreach vw 0.70 0.75 0.80 0.85 0.90
  alter vctl dc = $vw
  ac lin 1 1k 1k
  let g = real(db(v(xcp.vbp)/(v(xcp.x) - v(vcp))))
  echo "servo_gain_db = $&g"
end
alter vctl dc = 0.8
alter ix ac = 0
alter vctl ac = 1
ac dec 50 1k 100meg
let hx = abs(v(xcp.x)/v(vctrl))
* a servo that does not follow has no -3 dB crossing: the measure then keeps this 0 (a failed
* measure keeps its old value) and the figure is not printed, but said so
let fbw = 0
meas ac fbw when hx=0.7071 fall=last
if fbw > 0
  let bw = fbw/1e6
  echo "servo_cl_bw_mhz = $&bw"
else
  echo "servo_cl_bw: no -3 dB crossing of x against vctrl (servo does not follow)"
end

* --- supply of the pump, idle at 0.80 V, from its own supply pin ---
op
let pcp = i(vcpdd)*v(vdd)*1e6
echo "power_uw = $&pcp"

.endc
.end
