* pump_loops: loop gain of the pump's four local loops (servo, vdm hold, vlp and vhn regulators)
* A make target (make pump-loops CORNER=...), not a signoff bench. Models, .temp, the seed and vdd
* come from the caller's header (benches/run_deck.sh). The pump is included as a loop-break copy
* of blocks/cp.sp that the make target writes to build/pump_loops/cp_loops.sp: the same netlist
* with the feedback gate of each amplifier on its own net (XM1's gate x -> bk_x, XMmb's vdm ->
* bk_vdm, XMrb's vlp -> bk_vlp, XMhb's vhn -> bk_vhn); nothing else changes. Here each break is
* closed for DC by 1 GH from the node to its gate net, and the gate net is driven through 1 F
* from an AC source (the gate is a MOS gate, so the break does not load either side). A loop
* under test has its source at 1 V AC; the other three are closed for AC too (1 fH, 1e-24 F).
* Loop gain T = -v(node)/v(gate net); phase margin = 180 deg + phase(T) at |T| = 1.
* Operating points: PFD idle, UP alone and DN alone (static levels through 50 ohm; the dump node's
* class-AB hold works through its other shunt in each), vctrl 0.70, 0.80, 0.90 V through 10 ohm
* with the loop filter on it, iref from the ring's tail line as the loop drives it at this corner
* (benches/tailfeed.sp: bias, v2i, the ring's tail diode; design review F9), supply through 1 ohm.
* Each is run twice: vtune 0.80 V (the ring's current in lock) and vtune = 0 (about 40 % of it: at
* start-up or with the reference lost), where every bias of the pump, mirrored from iref, is low.
* Prints per vctrl point with the PFD idle (suffix _v0700, _v0800, _v0900), the worst over the
* three PFD states and three vctrl points (no suffix), and the worst over vctrl with UP alone
* (suffix _up) and DN alone (suffix _dn):
*   pm_LOOP_deg (least), ugf_LOOP_mhz (highest), a0_LOOP_db (gain at 1 kHz, least);
*   LOOP = servo, vdm, vlp, vhn; at vtune = 0 each name ends in _vt0 (pm_servo_deg_vt0,
*   pm_servo_deg_v0800_vt0, ...); itail_unit_ua and itail_unit_ua_vt0, the ring's unit current.
*   About 1 minute on one core at tt (both vtune).
.include ../blocks/../build/pump_loops/cp_loops.sp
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

* PFD outputs idle through 50 ohm; routes 50 um each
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

* vctrl held through 10 ohm with the real loop filter on it
Vctl vset 0 dc 0.8
Rctl vset vctrl 10
Xlf vctrl vc1 vtune 0 lf
Xcp up upb dn dnb vctrl iref vdd 0 cp

* loop breaks: node -> gate net by L (DC), AC source -> gate net by C
Lbx   xcp.x   xcp.bk_x   1e9
Cbx   xcp.bk_x   injx   1
Vinjx injx 0 dc 0 ac 0
Lbm   xcp.vdm xcp.bk_vdm 1e9
Cbm   xcp.bk_vdm injm   1
Vinjm injm 0 dc 0 ac 0
Lbl   xcp.vlp xcp.bk_vlp 1e9
Cbl   xcp.bk_vlp injl   1
Vinjl injl 0 dc 0 ac 0
Lbh   xcp.vhn xcp.bk_vhn 1e9
Cbh   xcp.bk_vhn injh   1
Vinjh injh 0 dc 0 ac 0

.control
set num_threads=1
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
alter vctl dc = 0.8
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = 0
alter vdnb dc = $vddv
op
let iunit = i(v.xtf.vdi)/27*1e6
echo "itail_unit_ua$vsf = $&iunit"
destroy all
set w_pm_servo = 999
set w_ugf_servo = 0
set w_a0_servo = 999
set w_pm_servo_up = 999
set w_ugf_servo_up = 0
set w_a0_servo_up = 999
set w_pm_servo_dn = 999
set w_ugf_servo_dn = 0
set w_a0_servo_dn = 999
set w_pm_vdm = 999
set w_ugf_vdm = 0
set w_a0_vdm = 999
set w_pm_vdm_up = 999
set w_ugf_vdm_up = 0
set w_a0_vdm_up = 999
set w_pm_vdm_dn = 999
set w_ugf_vdm_dn = 0
set w_a0_vdm_dn = 999
set w_pm_vlp = 999
set w_ugf_vlp = 0
set w_a0_vlp = 999
set w_pm_vlp_up = 999
set w_ugf_vlp_up = 0
set w_a0_vlp_up = 999
set w_pm_vlp_dn = 999
set w_ugf_vlp_dn = 0
set w_a0_vlp_dn = 999
set w_pm_vhn = 999
set w_ugf_vhn = 0
set w_a0_vhn = 999
set w_pm_vhn_up = 999
set w_ugf_vhn_up = 0
set w_a0_vhn_up = 999
set w_pm_vhn_dn = 999
set w_ugf_vhn_dn = 0
set w_a0_vhn_dn = 999
foreach st 0 1 2
  * PFD state: 0 idle, 1 UP alone, 2 DN alone (static levels)
  alter vup dc = 0
  alter vupb dc = $vddv
  alter vdn dc = 0
  alter vdnb dc = $vddv
  if $st eq 1
    alter vup dc = $vddv
    alter vupb dc = 0
  end
  if $st eq 2
    alter vdn dc = $vddv
    alter vdnb dc = 0
  end
foreach vc 0.70 0.80 0.90
  alter vctl dc = $vc
  let mvv = floor($vc*1000 + 0.5)
  set sfx = "_v0$&mvv$vsf"
  foreach lp 1 2 3 4
    * the loop under test open for AC, the others closed
    alter lbx = 1e-15
    alter cbx = 1e-24
    alter vinjx ac = 0
    alter lbm = 1e-15
    alter cbm = 1e-24
    alter vinjm ac = 0
    alter lbl = 1e-15
    alter cbl = 1e-24
    alter vinjl ac = 0
    alter lbh = 1e-15
    alter cbh = 1e-24
    alter vinjh ac = 0
    if $lp eq 1
      alter lbx = 1e9
      alter cbx = 1
      alter vinjx ac = 1
    end
    if $lp eq 2
      alter lbm = 1e9
      alter cbm = 1
      alter vinjm ac = 1
    end
    if $lp eq 3
      alter lbl = 1e9
      alter cbl = 1
      alter vinjl ac = 1
    end
    if $lp eq 4
      alter lbh = 1e9
      alter cbh = 1
      alter vinjh ac = 1
    end
    ac dec 40 1k 1g
    if $lp eq 1
      let tl = -v(xcp.x)/v(xcp.bk_x)
    end
    if $lp eq 2
      let tl = -v(xcp.vdm)/v(xcp.bk_vdm)
    end
    if $lp eq 3
      let tl = -v(xcp.vlp)/v(xcp.bk_vlp)
    end
    if $lp eq 4
      let tl = -v(xcp.vhn)/v(xcp.bk_vhn)
    end
    let tdb = db(tl)
    let tph = cph(tl)*180/pi
    * unwrap to 0 deg at the lowest frequency (negative feedback: T > 0 at DC)
    let tph = tph - 360*floor((tph[0] + 180)/360)
    meas ac ugf when tdb=0 fall=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    let f = ugf/1e6
    let a0 = tdb[0]
    if $lp eq 1
    if $st eq 0
      echo "pm_servo_deg$sfx = $&pm"
      echo "ugf_servo_mhz$sfx = $&f"
      echo "a0_servo_db$sfx = $&a0"
      if pm lt $w_pm_servo
        set w_pm_servo = "$&pm"
      end
      if f gt $w_ugf_servo
        set w_ugf_servo = "$&f"
      end
      if a0 lt $w_a0_servo
        set w_a0_servo = "$&a0"
      end
    end
    end
    if $lp eq 2
    if $st eq 0
      echo "pm_vdm_deg$sfx = $&pm"
      echo "ugf_vdm_mhz$sfx = $&f"
      echo "a0_vdm_db$sfx = $&a0"
      if pm lt $w_pm_vdm
        set w_pm_vdm = "$&pm"
      end
      if f gt $w_ugf_vdm
        set w_ugf_vdm = "$&f"
      end
      if a0 lt $w_a0_vdm
        set w_a0_vdm = "$&a0"
      end
    end
    end
    if $lp eq 3
    if $st eq 0
      echo "pm_vlp_deg$sfx = $&pm"
      echo "ugf_vlp_mhz$sfx = $&f"
      echo "a0_vlp_db$sfx = $&a0"
      if pm lt $w_pm_vlp
        set w_pm_vlp = "$&pm"
      end
      if f gt $w_ugf_vlp
        set w_ugf_vlp = "$&f"
      end
      if a0 lt $w_a0_vlp
        set w_a0_vlp = "$&a0"
      end
    end
    end
    if $lp eq 4
    if $st eq 0
      echo "pm_vhn_deg$sfx = $&pm"
      echo "ugf_vhn_mhz$sfx = $&f"
      echo "a0_vhn_db$sfx = $&a0"
      if pm lt $w_pm_vhn
        set w_pm_vhn = "$&pm"
      end
      if f gt $w_ugf_vhn
        set w_ugf_vhn = "$&f"
      end
      if a0 lt $w_a0_vhn
        set w_a0_vhn = "$&a0"
      end
    end
    end
    if $lp eq 1
    if $st eq 1
      if pm lt $w_pm_servo
        set w_pm_servo = "$&pm"
      end
      if f gt $w_ugf_servo
        set w_ugf_servo = "$&f"
      end
      if a0 lt $w_a0_servo
        set w_a0_servo = "$&a0"
      end
      if pm lt $w_pm_servo_up
        set w_pm_servo_up = "$&pm"
      end
      if f gt $w_ugf_servo_up
        set w_ugf_servo_up = "$&f"
      end
      if a0 lt $w_a0_servo_up
        set w_a0_servo_up = "$&a0"
      end
    end
    end
    if $lp eq 2
    if $st eq 1
      if pm lt $w_pm_vdm
        set w_pm_vdm = "$&pm"
      end
      if f gt $w_ugf_vdm
        set w_ugf_vdm = "$&f"
      end
      if a0 lt $w_a0_vdm
        set w_a0_vdm = "$&a0"
      end
      if pm lt $w_pm_vdm_up
        set w_pm_vdm_up = "$&pm"
      end
      if f gt $w_ugf_vdm_up
        set w_ugf_vdm_up = "$&f"
      end
      if a0 lt $w_a0_vdm_up
        set w_a0_vdm_up = "$&a0"
      end
    end
    end
    if $lp eq 3
    if $st eq 1
      if pm lt $w_pm_vlp
        set w_pm_vlp = "$&pm"
      end
      if f gt $w_ugf_vlp
        set w_ugf_vlp = "$&f"
      end
      if a0 lt $w_a0_vlp
        set w_a0_vlp = "$&a0"
      end
      if pm lt $w_pm_vlp_up
        set w_pm_vlp_up = "$&pm"
      end
      if f gt $w_ugf_vlp_up
        set w_ugf_vlp_up = "$&f"
      end
      if a0 lt $w_a0_vlp_up
        set w_a0_vlp_up = "$&a0"
      end
    end
    end
    if $lp eq 4
    if $st eq 1
      if pm lt $w_pm_vhn
        set w_pm_vhn = "$&pm"
      end
      if f gt $w_ugf_vhn
        set w_ugf_vhn = "$&f"
      end
      if a0 lt $w_a0_vhn
        set w_a0_vhn = "$&a0"
      end
      if pm lt $w_pm_vhn_up
        set w_pm_vhn_up = "$&pm"
      end
      if f gt $w_ugf_vhn_up
        set w_ugf_vhn_up = "$&f"
      end
      if a0 lt $w_a0_vhn_up
        set w_a0_vhn_up = "$&a0"
      end
    end
    end
    if $lp eq 1
    if $st eq 2
      if pm lt $w_pm_servo
        set w_pm_servo = "$&pm"
      end
      if f gt $w_ugf_servo
        set w_ugf_servo = "$&f"
      end
      if a0 lt $w_a0_servo
        set w_a0_servo = "$&a0"
      end
      if pm lt $w_pm_servo_dn
        set w_pm_servo_dn = "$&pm"
      end
      if f gt $w_ugf_servo_dn
        set w_ugf_servo_dn = "$&f"
      end
      if a0 lt $w_a0_servo_dn
        set w_a0_servo_dn = "$&a0"
      end
    end
    end
    if $lp eq 2
    if $st eq 2
      if pm lt $w_pm_vdm
        set w_pm_vdm = "$&pm"
      end
      if f gt $w_ugf_vdm
        set w_ugf_vdm = "$&f"
      end
      if a0 lt $w_a0_vdm
        set w_a0_vdm = "$&a0"
      end
      if pm lt $w_pm_vdm_dn
        set w_pm_vdm_dn = "$&pm"
      end
      if f gt $w_ugf_vdm_dn
        set w_ugf_vdm_dn = "$&f"
      end
      if a0 lt $w_a0_vdm_dn
        set w_a0_vdm_dn = "$&a0"
      end
    end
    end
    if $lp eq 3
    if $st eq 2
      if pm lt $w_pm_vlp
        set w_pm_vlp = "$&pm"
      end
      if f gt $w_ugf_vlp
        set w_ugf_vlp = "$&f"
      end
      if a0 lt $w_a0_vlp
        set w_a0_vlp = "$&a0"
      end
      if pm lt $w_pm_vlp_dn
        set w_pm_vlp_dn = "$&pm"
      end
      if f gt $w_ugf_vlp_dn
        set w_ugf_vlp_dn = "$&f"
      end
      if a0 lt $w_a0_vlp_dn
        set w_a0_vlp_dn = "$&a0"
      end
    end
    end
    if $lp eq 4
    if $st eq 2
      if pm lt $w_pm_vhn
        set w_pm_vhn = "$&pm"
      end
      if f gt $w_ugf_vhn
        set w_ugf_vhn = "$&f"
      end
      if a0 lt $w_a0_vhn
        set w_a0_vhn = "$&a0"
      end
      if pm lt $w_pm_vhn_dn
        set w_pm_vhn_dn = "$&pm"
      end
      if f gt $w_ugf_vhn_dn
        set w_ugf_vhn_dn = "$&f"
      end
      if a0 lt $w_a0_vhn_dn
        set w_a0_vhn_dn = "$&a0"
      end
    end
    end
    destroy all
  end
end
end
echo "pm_servo_deg$vsf = $w_pm_servo"
echo "ugf_servo_mhz$vsf = $w_ugf_servo"
echo "a0_servo_db$vsf = $w_a0_servo"
echo "pm_servo_deg_up$vsf = $w_pm_servo_up"
echo "ugf_servo_mhz_up$vsf = $w_ugf_servo_up"
echo "a0_servo_db_up$vsf = $w_a0_servo_up"
echo "pm_servo_deg_dn$vsf = $w_pm_servo_dn"
echo "ugf_servo_mhz_dn$vsf = $w_ugf_servo_dn"
echo "a0_servo_db_dn$vsf = $w_a0_servo_dn"
echo "pm_vdm_deg$vsf = $w_pm_vdm"
echo "ugf_vdm_mhz$vsf = $w_ugf_vdm"
echo "a0_vdm_db$vsf = $w_a0_vdm"
echo "pm_vdm_deg_up$vsf = $w_pm_vdm_up"
echo "ugf_vdm_mhz_up$vsf = $w_ugf_vdm_up"
echo "a0_vdm_db_up$vsf = $w_a0_vdm_up"
echo "pm_vdm_deg_dn$vsf = $w_pm_vdm_dn"
echo "ugf_vdm_mhz_dn$vsf = $w_ugf_vdm_dn"
echo "a0_vdm_db_dn$vsf = $w_a0_vdm_dn"
echo "pm_vlp_deg$vsf = $w_pm_vlp"
echo "ugf_vlp_mhz$vsf = $w_ugf_vlp"
echo "a0_vlp_db$vsf = $w_a0_vlp"
echo "pm_vlp_deg_up$vsf = $w_pm_vlp_up"
echo "ugf_vlp_mhz_up$vsf = $w_ugf_vlp_up"
echo "a0_vlp_db_up$vsf = $w_a0_vlp_up"
echo "pm_vlp_deg_dn$vsf = $w_pm_vlp_dn"
echo "ugf_vlp_mhz_dn$vsf = $w_ugf_vlp_dn"
echo "a0_vlp_db_dn$vsf = $w_a0_vlp_dn"
echo "pm_vhn_deg$vsf = $w_pm_vhn"
echo "ugf_vhn_mhz$vsf = $w_ugf_vhn"
echo "a0_vhn_db$vsf = $w_a0_vhn"
echo "pm_vhn_deg_up$vsf = $w_pm_vhn_up"
echo "ugf_vhn_mhz_up$vsf = $w_ugf_vhn_up"
echo "a0_vhn_db_up$vsf = $w_a0_vhn_up"
echo "pm_vhn_deg_dn$vsf = $w_pm_vhn_dn"
echo "ugf_vhn_mhz_dn$vsf = $w_ugf_vhn_dn"
echo "a0_vhn_db_dn$vsf = $w_a0_vhn_dn"
end
.endc
.end
