* cp.sp - current-steering charge pump with an always-on replica, one servo amplifier, a shared
* dump node held at vctrl, and regulated switch-driver rails
*
* Ports: up upb dn dnb  full-swing PFD outputs; up = 1 sources Icp INTO vctrl, dn = 1 sinks it
*        vctrl          loop filter node
*        iref           gate line of the ring's PMOS tail diode (unit 4u/0.5u = 12 uA at 1 GHz, tt)
*        vdd vss
*
* Icp = 12 uA = 4 units of 3 uA. The reference (1/4 of the ring's mirror unit) sets the DN
* sources; the servo sets the UP sources' shared gate vbp so that the replica (one unit of each
* source and one on switch of each kind, node x) balances with x held at vctrl.
* Steering: each source feeds a source-coupled pair. The on switch goes to vctrl; the dump switch
* goes to vdm, the node where both dumps meet (UP current in, DN current out), held at vctrl by a
* small amplifier. Main and dump switches therefore see the same drain voltage, so nup and ndn sit
* at the same level whichever switch is on (no charge sharing, no level step with vctrl), and in
* idle the UP current flows through vdm into the DN source (12 uA, not 24 uA, from the supply).
* Switch gates swing between vdd and vlp (UP) and between vss and vhn (DN). vlp and vhn are made
* from switch copies (vlr, vhr) and held by shunt regulators that carry the drivers' switching
* charge (two gate swings a reference cycle, about 3 uA into vlp and 1 uA out of vhn at 50 MHz)
* with the rails' MIMs taking each edge's charge (about 5 mV a pulse on vlp).
* Drivers: each PFD output enters through two inverters (the PFD sees ~1.5 um of gate; with the
* drivers on its outputs the later one at zero phase error did not finish its swing at ss_hot).
* The switch that turns on is pulled hard to its on level at once; the switch that turns off lets
* go through a series pair whose second gate is a delayed copy (two inverters), so the pair makes
* before it breaks (the UP source, with about 0.1 V of Vds, loses charge whenever nup rises).
* Both edges of a pair are mirror images (on at X_b falling, off at X falling), so each charge
* window follows the PFD's pulse. Switching is the one dynamic cost: ~10 uW at 50 MHz.
* Servo: NMOS pair in strong inversion (long L sets its gm), one tail, PMOS mirror load;
* Miller cap cc with nulling resistor rz from its output vbp to x: the output carries the
* dominant pole, x the second (split by cc): unity gain 0.75 to 1.7 MHz, 66 to 75 deg over corners;
* out of saturation (vctrl at a rail) back within 1 us.
* Supply (idle, tt): 12 uA main + 3 replica + 3 servo + 3 reference + 3.1 switch copies + 6.6
* regulators = 31 uA (37 uW idle); buffers and drivers add ~10 uW at 50 MHz.
* Junctions: ad = as = W x 0.29u, pd = ps = 2 (W + 0.29u) per finger (m repeats the unit); the UP
* source's two fingers share their drain, and each switch pair shares its source.
* Wire loads Cw*: 0.2 fF per um of route, length assumed in each comment (estimate until drawn).

.subckt cp up upb dn dnb vctrl iref vdd vss

*** reference: 3 uA from the ring's gate line into the DN unit diode -----------------------
* 1/4 of the ring's unit (w=4u l=0.5u, 12 uA): same L; W 0.88u (not 1u) for the narrow-width
* and Vds difference, so Icp = 12.2 uA at tt
XMpr  vbn iref vdd vdd sg13_lv_pmos w=0.88u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.34u ps=2.34u
* DN unit as diode: W/L = 0.5, 72 um2 for ~0.4% sigma main/replica, Vgs ~0.4 V
XMnr  vbn vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

*** UP switch on level: vlr = nup's target (~0.10 V below vdd, Ra drop) less a switch copy's Vsg
* Ra: ~1.3 uA x 80 k = 0.10 V (0.11 V at ss 125 C), the UP source's Vds; 308 squares of rppd
XRa   vdd ma vss rppd w=0.5u l=154u b=0
* switch copy: half a switch unit (4u/0.13u at 3 uA) at 1.5 uA, same current density
XMpsc vlr vlr ma vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 1.5 uA sink: half a DN unit (same L, half W)
XMnsk vlr vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* reference filter, 0.22 pF
XCvr  vdd vlr cap_cmim w=12u l=12u

*** vlp regulator: holds the UP drivers' low rail at vlr while it takes their switching charge ---
* PMOS pair (inputs at 0.53 to 0.75 V: a PMOS pair keeps its tail in saturation at ss -40 C,
* 1.14 V), 0.5 uA tail (0.5u/1.5u from the ring's gate line), NMOS mirror load; output rd drives
* the shunt. Weak inversion pair: gm ~7 uS; with the 1 pF Miller cap rd-vlp the loop crosses at
* ~1 MHz, below the shunt's pole gm_sh/Cvl (~2 to 4 MHz over its 1.6 to 5 uA): 55 to 75 deg
XMrt  rt iref vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMra  rd vlr rt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMrb  rdb vlp rt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMrn1 rdb rdb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrn2 rd rdb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* shunt: sinks the standing 1.6 uA plus the drivers' average charge (~3 uA in lock); sized for
* 20 uA at its gate's full range
XMsh  vlp rd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCrc  rd vlp cap_cmim w=26u l=26u
* standing current into vlp (keeps the shunt's gm up when the PFD is idle), 1.6 uA
XMpu  vlp iref vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* rail MIM 4.8 pF (two 40u x 40u): ~20 fC of gate charge an edge moves vlp ~4 mV
XCvl  vdd vlp cap_cmim w=40u l=40u m=2

*** DN switch on level: vhr = a DN switch copy's Vgs above a DN unit diode (ndn at the DN
* diode's own Vds) ---------------------------------------------------------------------------
* ~1.6 uA from the ring's gate line (quarter width, same L as XMpr's unit)
XMpb  vhr iref vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* switch copy: half a DN switch unit (1u/0.13u at 3 uA)
XMnsc vhr vhr mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* half a DN unit as diode: mb ~ vbn, so the main DN source runs at Vds = Vgs like its diode
XMndc mb mb vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCvhr vhr vss cap_cmim w=12u l=12u

*** vhn regulator: holds the DN drivers' high rail at vhr while it supplies their charge -----
* NMOS pair (inputs at 0.76 to 1.04 V), 0.5 uA tail (1/6 of a DN unit), PMOS mirror load; output
* hd drives a PMOS shunt from vdd; 0.49 pF Miller cap hd-vhn
XMht  ht vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMha  hd vhr ht vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMhb  hdb vhn ht vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMhp1 hdb hdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMhp2 hd hdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshp vhn hd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XChc  hd vhn cap_cmim w=18u l=18u
* standing sink 1.5 uA (half a DN unit)
XMhs  vhn vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* rail MIM 2.4 pF: ~9 fC of gate charge an edge moves vhn ~4 mV
XCvh  vhn vss cap_cmim w=40u l=40u

*** dump node vdm: both dumps meet here, held at vctrl ----------------------------------------
* In idle it carries only the main UP/DN difference (mismatch, well under 1 uA); with UP alone on
* the DN dump draws 12 uA from it, which the PMOS shunt supplies. NMOS pair (vctrl 0.70 to
* 0.90 V), 0.5 uA tail, PMOS mirror; output md drives a PMOS shunt from vdd; standing sink 1.5 uA.
* 0.49 pF Miller cap md-vdm; 1.9 pF on vdm for the dump switches' gate kicks
XMmt  mt vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMma  md vctrl mt vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMmb  mdb vdm mt vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMmp1 mdb mdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMmp2 md mdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMmsh vdm md vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCmc  md vdm cap_cmim w=18u l=18u
XMmsk vdm vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XCdm  vdm vss cap_cmim w=36u l=36u

*** input buffers: two inverters on each PFD output, alike for up/upb and for dn/dnb, so the PFD
* sees ~2 um of gate an output and the drivers get sharp edges
XMb1n upx1 up vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMb1p upx1 up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb2n upi upx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb2p upi upx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb3n upbx1 upb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMb3p upbx1 upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb4n upbi upbx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb4p upbi upbx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb5n dnx1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMb5p dnx1 dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb6n dni dnx1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb6p dni dnx1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb7n dnbx1 dnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMb7p dnbx1 dnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb8n dnbi dnbx1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb8p dnbi dnbx1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u

*** main UP: source, steering pair, drivers ------------------------------------------------
* UP unit 16u/2u (W/L 8, moderate inversion), two fingers sharing the drain: at 0.90 V, 1.14 V,
* ss 125 C it has 0.106 V and its switch 0.134 V of the 0.24 V; the replica copies that bias, so
* Iup stays matched; 32 um2 a unit keeps main/replica sigma ~0.45%; 4 units = 12 uA
XMup  nup vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=4 ad=2.32p as=4.64p pd=16.58u ps=33.16u
* switch unit 4u/0.13u at 3 uA: weak inversion (W/L 31), least Vdsat and half the gate charge
* of 4u/0.26u (the drivers' speed and the rail's charge); 0.5 um2 keeps main/replica sigma ~0.6%
XMsu  vctrl gsu nup vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=0.58p pd=8.58u ps=4.29u
XMsud vdm gsud nup vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=0.58p pd=8.58u ps=4.29u
* gsu on (low, vlp) when upi = 1. Pull-down to vlp: PMOS 10u with its well on gsu (no body effect:
* gsu is always its highest terminal) and NMOS 10u in parallel: the PMOS carries the fast
* corners (vlp high), the NMOS the slow ones (vlp low, ss -40 C); together ~0.6 to 3 mS near vlp,
* the ~45 fF gate node settles within a PFD pulse. Their gate overlaps on upi and upbi cancel
* each other's kick. Pull-up: 4u PMOS at gsu (gate upi, lets go at once) in series with 4u PMOS
* gated by the delayed copy upd
XMd1p gsu upi pu1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd1q pu1 upd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd1n gsu upbi vlp gsu sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMd1m gsu upi vlp vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMd2p gsud upbi pu2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd2q pu2 upbd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd2n gsud upi vlp gsud sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMd2m gsud upbi vlp vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u

*** main DN: source, steering pair, drivers ------------------------------------------------
* DN unit x4 = 12 uA, mirrored from XMnr at equal Vds
XMdn  ndn vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 m=4 ad=1.74p as=1.74p pd=12.58u ps=12.58u
* switch unit 1u/0.13u at 3 uA: weak inversion; min L for least charge
XMsn  vctrl gsn ndn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsnd vdm gsnd ndn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* gsn on (high, vhn) when dni = 1: 4u PMOS pull-up from vhn (~1 mS near vhn at every corner, the
* small gate node in ~15 ps) and a 20u NMOS from vhn on the complementary input. The NMOS balances
* the gate overlaps on the gate node (with the PMOS alone each dn edge kicked the dump's gate
* ~0.25 V past vhn and ndn ~0.2 V up: -0.4 fC a cycle at every corner) and starts the edge; its
* width sets the UP/DN balance that the drivers leave: 6u -0.41, 12u -0.25, 20u -0.08 fC (tt) and
* -0.46, -0.19, +0.11 fC (ss_hot) at 0.80 V. Pull-down: 2u NMOS at gsn (gate dnbi, lets go at once)
* in series with 2u NMOS gated by the delayed copy dnbd
XMd3p gsn dnbi vhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd3a gsn dni vhn vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u
XMd3n gsn dnbi pd3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd3m pd3 dnbd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd4p gsnd dni vhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd4a gsnd dnbi vhn vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u
XMd4n gsnd dni pd4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd4m pd4 dnd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

*** delayed copies of the PFD outputs (two minimum inverters each, ~40 ps at tt) -----------
* they hold off the letting-go switch until the other one's gate has arrived (make before break)
XMe1n upx upi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe1p upx upi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe2n upd upx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe2p upd upx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe3n upbx upbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe3p upbx upbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe4n upbd upbx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe4p upbd upbx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe5n dnx dni vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe5p dnx dni vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe6n dnd dnx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe6p dnd dnx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe7n dnbx dnbi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe7p dnbx dnbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMe8n dnbd dnbx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMe8p dnbd dnbx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

*** replica at 1/4: one unit of each, switches held on at the drivers' on levels -----------
XMupr nupr vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u
XMsur x vlp nupr vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=0.58p pd=8.58u ps=4.29u
XMsnr x vhn ndnr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdnr ndnr vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

*** servo amplifier: x on the mirror's diode side (non-inverting), vctrl on the output side --
* input pair 1u/8u at 1.5 uA each, strong inversion: gm ~11 uS sets the unity gain with cc without
* a degeneration resistor, and its Vgs (~0.5 V with body effect) keeps XM2 saturated at 0.90 V
* with vbp down to 0.64 V (ss -40 C, 1.14 V); L = 8u for gain
XM1   na x s vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM2   vbp vctrl s vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* tail: one DN unit, 3 uA; has 0.18 to 0.24 V at 0.70 V (edge of saturation: the window's floor)
XMt   s vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u
* mirror load at the UP unit's current density (12u/3u at 1.5 uA): vbp sits near the load's
* own Vsg, so both sides see about equal Vds (little systematic offset); L = 3u for gain
XM3   na na vdd vdd sg13_lv_pmos w=12u l=3u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
XM4   vbp na vdd vdd sg13_lv_pmos w=12u l=3u ng=1 ad=3.48p as=3.48p pd=24.58u ps=24.58u
* Miller compensation vbp -> x: 1.35 pF for 0.75 to 1.7 MHz over corners (gm ~11 uS); 3 uA into
* cc and the UP gates (~1.6 pF) slews vbp ~1 V/us, the bulk of the 1 us recovery
XCc   nz x cap_cmim w=30u l=30u
* nulling resistor 32 k, ~1.5/gm of the replica UP source (~45 uS): the zero moves to the left
* half plane at every corner (phase margin >= 66 deg, ff 125 C the least)
XRz   vbp nz vss rppd w=0.5u l=62u b=0

*** wire loads (estimates, 0.2 fF/um) ------------------------------------------------------
* vbn: reference diode to 9 mirror devices, 60 um
Cwvbn vbn vss 12f
* vbp: servo output to 5 UP gates, 40 um
Cwvbp vbp vss 8f
* x: replica to servo input and cc, 20 um
Cwx x vss 4f
* nup, ndn: source to its two switches, 10 um each; vdm: four dump switches and its amplifier, 30 um
Cwnup nup vss 2f
Cwndn ndn vss 2f
Cwvdm vdm vss 6f
* nupr, ndnr: replica source to switch, 5 um each
Cwnupr nupr vss 1f
Cwndnr ndnr vss 1f
* switch gates, driver to switch, 10 um each
Cwgsu gsu vss 2f
Cwgsud gsud vss 2f
Cwgsn gsn vss 2f
Cwgsnd gsnd vss 2f
* drivers' rails, 30 um each; references 10 um
Cwvlp vlp vss 6f
Cwvhn vhn vss 6f
Cwvlr vlr vss 2f
Cwvhr vhr vss 2f
* delayed copies and series nodes, 5 um each
Cwupd upd vss 1f
Cwupbd upbd vss 1f
Cwdnd dnd vss 1f
Cwdnbd dnbd vss 1f
Cwupx upx vss 1f
Cwupbx upbx vss 1f
Cwdnx dnx vss 1f
Cwdnbx dnbx vss 1f
Cwpu1 pu1 vss 0.5f
Cwpu2 pu2 vss 0.5f
Cwpd3 pd3 vss 0.5f
Cwpd4 pd4 vss 0.5f
* bias internals, 5 um each
Cwma ma vss 1f
Cwmb mb vss 1f
* amplifier internals: 10 um each; nz 5 um
Cwna na vss 2f
Cws s vss 2f
Cwnz nz vss 1f
Cwrd rd vss 2f
Cwrdb rdb vss 2f
Cwrt rt vss 2f
Cwhd hd vss 2f
Cwhdb hdb vss 2f
Cwht ht vss 2f
Cwmd md vss 2f
Cwmdb mdb vss 2f
Cwmt mt vss 2f
* ports inside the block: vctrl 20 um (two switches, servo and dump amplifier inputs), iref 30 um,
* PFD inputs 15 um (drivers and delay copies)
Cwvctrl vctrl vss 4f
Cwiref iref vss 6f
Cwup up vss 3f
Cwupb upb vss 3f
Cwdn dn vss 3f
Cwdnb dnb vss 3f
.ends cp
