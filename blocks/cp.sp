* cp.sp - current-steering charge pump with an always-on replica, one servo amplifier, a shared
* dump node held at vctrl, and regulated switch-driver rails
*
* Ports: up upb dn dnb  full-swing PFD outputs; up = 1 sources Icp INTO vctrl, dn = 1 sinks it
*        vctrl          loop filter node
*        iref           gate line of the ring's PMOS tail diode (unit 4u/0.5u: 12.1 / 9.3 / 15.4 uA
*                       at tt / ss_hot / ff_cold with vtune 0.80 V, about 40 % of it at vtune = 0)
*        vdd vss
*
* Icp = 4 units of a quarter of the ring's unit: 12.1 / 9.2 / 16.1 uA at tt / ss_hot / ff_cold
* (pump bench, iref from the ring's tail line; the loop gain follows it, design review F9). The
* reference (1/4 of the ring's mirror unit) sets the DN sources; the servo sets the UP sources' shared gate vbp so that the replica (one unit of each
* source and one on switch of each kind, node x) balances with x held at vctrl.
* Steering: each source feeds a source-coupled pair. The on switch goes to vctrl; the dump switch
* goes to vdm, the node where both dumps meet (UP current in, DN current out), held at vctrl by a
* class-AB amplifier. Main and dump switches therefore see the same drain voltage, so nup and ndn sit
* at the same level whichever switch is on (no charge sharing, no level step with vctrl), and in
* idle the UP current flows through vdm into the DN source (12 uA, not 24 uA, from the supply).
* Switch gates swing between vdd and vlp (UP) and between vss and vhn (DN). vlp and vhn are made
* from switch copies (vlr, vhr) and held by shunt regulators that carry the drivers' switching
* charge (two gate swings a reference cycle, about 2 uA into vlp and 2 uA out of vhn at 50 MHz)
* with the rails' MIMs taking each edge's charge (about 5 mV a pulse on vlp).
* Drivers: each PFD output enters through two inverters (the PFD sees 3 um of gate an output),
* then one driver inverter a switch gate, between vdd and vlp (UP) or vss and vhn (DN). The main
* switch's driver takes the PFD output, the dump switch's the PFD's complement, through the same
* buffers and the same driver: on each edge of the pulse one switch turns on and the other off at
* the same moment, each pulse's charge window is the pulse's own width, and the UP and DN windows
* differ only by the small difference of their drivers' delays (design review F13). The gates
* cross within ~10 ps, too short for nup or ndn to move the sources off their operating point
* (nup moves 14 mV, ndn 55 mV over a pulse at ss_hot; overlap trials, schematic). The earlier
* drivers let the switch that turns off go through a series pair gated by a delayed copy (make
* before break): ~215 ps an edge at ss_hot, as long as the PFD's reset pulse itself, so that the
* charge was a nonlinear function of the pulse's width (design review F13).
* Switching is the one dynamic cost at 50 MHz: the buffers charging the drivers' gates (most of
* it) and the switch gates' charge through the rails.
* Servo: NMOS pair in strong inversion (long L sets its gm), one tail, PMOS mirror load;
* Miller cap cc with nulling resistor rz from its output vbp to x: the output carries the
* dominant pole, x the second (split by cc): unity gain 0.76 to 3.5 MHz at vtune 0.80 V and 0.42
* to 1.05 MHz at vtune = 0, >= 65.8 deg at tt, ss_hot, ff_cold (pump_loops design runs); out of
* saturation (vctrl at a rail) back within 0.96 / 1.42 / 0.67 us at tt / ss_hot / ff_cold
* (pump_recovery design runs; 1 us is the target, open at ss_hot).
* UP and DN together for 150 / 200 / 250 ps every 20 ns (overlap bench, vctrl 0.80 V, design runs):
* net charge a cycle -0.024 / -0.122 / -0.157 fC at tt, +0.059 / -0.012 / -0.125 at ss_hot,
* +0.015 / -0.033 / -0.048 at ff_cold on the schematic; +0.051 / +0.029 / -0.059, +0.014 / +0.190 /
* +0.206 and +0.083 / -0.016 / +0.013 drawn (extracted) (budget 0.3 fC). Near lock (UP 15 and 30 ps
* longer than DN at 200 ps) the net charge moves 1.06 to 1.13 x Icp a ps on the schematic and 1.06
* to 1.46 x Icp drawn at tt, ss_hot, ff_cold (the earlier drivers: 0.17 to 0.27 x Icp drawn).
* In lock (pulsed bench, the PFD at zero phase error, 2 us, 0.70 to 0.90 V, iref from the ring's
* tail line): net charge -0.453 to -0.434 fC a cycle at tt, -0.359 to -0.345 at ss_hot, -0.309 to
* -0.306 at ff_cold on the schematic (budget 0.3 fC: missed; the earlier drivers gave -0.180 to
* +0.231); drawn, at 0.80 V, -0.044 / +0.208 / -0.060 fC at tt / ss_hot / ff_cold (design runs);
* vbp within 3.6 mV and x within 0.9 mV of their DC values (schematic).
* Supply (idle, tt): 12 uA main + 3 replica + 2.25 servo + 3 reference + 1.8 switch copies + 4.9
* regulators and the dump node's hold = 25 uA (30.5 uW idle, pump bench); 49.5 uW in lock at
* 50 MHz at tt (38.3 uW at ss_hot, 64.9 uW at ff_cold; pulsed bench, pump_uw, schematic); drawn
* 55.8 uW at tt (pulsed bench at 0.80 V, extracted): over the architecture's 50 uW.
* Junctions: ad = as = W x 0.29u, pd = ps = 2 (W + 0.29u) per finger (m repeats the unit); the UP
* source's two fingers share their drain, and each switch pair shares its source.
* Drawn: layout/cp.py (the wire loads that stood here as estimates are now the extraction's).

.subckt cp up upb dn dnb vctrl iref vdd vss

*** reference: 3 uA from the ring's gate line into the DN unit diode -----------------------
* 1/4 of the ring's unit (w=4u l=0.5u): same L; W 0.88u (not 1u) for the narrow-width and Vds
* difference, so Icp = 4 x the ring's unit / 4 (12.09 uA at the ring's 12.05 uA at tt)
XMpr  vbn iref vdd vdd sg13_lv_pmos w=0.88u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.34u ps=2.34u
* DN unit as diode: W/L = 0.5, 72 um2 for ~0.4% sigma main/replica, Vgs ~0.4 V
XMnr  vbn vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

*** UP switch on level: vlr = nup's target (0.11 to 0.13 V below vdd, Ra drop) less a switch copy's Vsg
* Ra: ~0.6 uA x 229 k = 0.13 V at tt, the UP source's Vds; 880 squares of rppd. The drop follows
* the ring's current (9.3 / 12.1 / 15.4 uA a unit at ss_hot / tt / ff_cold, vtune 0.80 V) while the
* UP source's Vdsat does not: with 676 squares (0.086 V at ss_hot's 9.3 uA) the source neared its
* triode edge and the net charge in lock rose to +0.44 fC at ss_hot; with 880 squares (0.106 V
* there) ss_hot's +0.15 to +0.23 fC and tt's -0.18 to -0.14 fC sit about the middle (pulsed runs
* at the ring's own current); the ~0.35 fC between them does not move with Ra
XRa   vdd ma vss rppd w=0.5u l=440u b=0
* switch copy: a quarter of a switch unit (4u/0.13u at 3 uA) at ~0.7 uA, same current density
XMpsc vlr vlr ma vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* ~0.7 uA sink: a quarter of a DN unit (same L, quarter W)
XMnsk vlr vbn vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* reference filter, 0.22 pF
XCvr  vdd vlr cap_cmim w=12u l=12u

*** vlp regulator: holds the UP drivers' low rail at vlr while it takes their switching charge ---
* PMOS pair (inputs at 0.53 to 0.75 V: a PMOS pair keeps its tail in saturation at ss -40 C,
* 1.14 V), 0.5 uA tail (0.5u/1.5u from the ring's gate line), NMOS mirror load; output rd drives
* the shunt. Weak inversion pair: gm ~7 uS; with the 2.6 pF Miller cap rd-vlp the loop crosses at
* 0.3 to 2.9 MHz (ss_hot to ff_cold, vtune 0.80 V), 0.08 to 0.47 MHz at vtune = 0 (the ring's
* current at 40 %); the shunt's pole gm_sh/Cvl (its 0.25 uA standing current idle, ~2 uA more in
* lock) is taken back by the nulling resistor's zero (below). Every gm here follows the ring's
* current, the zero does not: with 1 pF and 468 k the loop had 45 deg at ss_hot, vtune = 0
XMrt  rt iref vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMra  rd vlr rt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMrb  rdb vlp rt vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMrn1 rdb rdb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrn2 rd rdb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* shunt: sinks the standing 0.25 uA plus the drivers' average charge (~2 uA in lock); sized for
* 20 uA at its gate's full range
XMsh  vlp rd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XCrc  rdz vlp cap_cmim w=42u l=42u
* nulling resistor 562 k (2160 squares) in series with the Miller MIM: the zero near the shunt's
* pole gm_sh/Cvl at its idle 0.25 uA (the loop had 43 to 64 deg with no resistor and 1.6 uA); 2x
* the resistor put a second crossing at tt and ff_cold (57 and 59 deg: above the zero the gain
* flattens at ~gm_pair x Rz), so the MIM grew instead; >= 68.9 deg at vtune 0.80 V and >= 70.1 deg
* at vtune = 0 at tt, ss_hot, ff_cold and x_ss_bcs (pump_loops design runs)
XRrz  rd rdz vss rppd w=0.5u l=1080u b=0
* standing current into vlp (keeps the shunt's gm up when the PFD is idle), 0.25 uA; in lock the
* drivers' charge adds ~2 uA (was 1.6 uA: 1.6 uW of the pump's supply)
XMpu  vlp iref vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* rail MIM 4.8 pF (two 40u x 40u): ~20 fC of gate charge an edge moves vlp ~4 mV
XCvl  vdd vlp cap_cmim w=40u l=40u m=2

*** DN switch on level: vhr = a DN switch copy's Vgs above a DN unit diode (ndn at the DN
* diode's own Vds) ---------------------------------------------------------------------------
* ~0.5 uA from the ring's gate line (0.5u/1.5u, as XMrt)
XMpb  vhr iref vdd vdd sg13_lv_pmos w=0.5u l=1.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* switch copy: a fifth of a DN switch unit (1u/0.13u at 3 uA), about its density; narrow, so its
* Vgs sits ~30 mV above the switch's at equal density (taken back by XMndc below)
XMnsc vhr vhr mb vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.046p as=0.046p pd=0.9u ps=0.9u
* a quarter DN unit as diode at ~0.5 uA: mb a little under vbn, so ndn stays within -10 to
* +15 mV of its level with the half-unit copy (operating points, four corners) and the main DN
* source runs at about Vds = Vgs like its diode
XMndc mb mb vss vss sg13_lv_nmos w=1.5u l=12u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XCvhr vhr vss cap_cmim w=12u l=12u

*** vhn regulator: holds the DN drivers' high rail at vhr while it supplies their charge -----
* NMOS pair (inputs at 0.76 to 1.04 V), 0.5 uA tail (1/6 of a DN unit), PMOS mirror load; output
* hd drives a PMOS shunt from vdd; 1.0 pF Miller cap hd-vhn with a nulling resistor (0.49 pF left
* 45.6 deg at ss_hot with vtune = 0; 1.0 pF: >= 61.7 deg there, >= 71.8 deg at vtune 0.80 V)
XMht  ht vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMha  hd vhr ht vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMhb  hdb vhn ht vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMhp1 hdb hdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMhp2 hd hdb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMshp vhn hd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XChc  hdz vhn cap_cmim w=26u l=26u
* nulling resistor 468 k (1800 squares), as XRrz on vlp: 43 -> >= 66 deg over the seven corners
XRhz  hd hdz vss rppd w=0.5u l=900u b=0
* standing sink 0.5 uA (1/6 of a DN unit; was 1.5 uA)
XMhs  vhn vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* rail MIM 2.4 pF: ~9 fC of gate charge an edge moves vhn ~4 mV
XCvh  vhn vss cap_cmim w=40u l=40u

*** dump node vdm: both dumps meet here, held at vctrl from both sides (class AB) -----------
* In idle vdm carries only the main UP/DN difference (well under 1 uA); with UP alone on the DN
* dump draws 12 uA from it (the PMOS shunt sources it), with DN alone on the UP dump pushes 12 uA
* into it (the NMOS shunt sinks it). A one-sided hold let vdm run to vdd with DN alone (the UP
* source left with 9 mV, 18 fC given back over 13 cycles on the return) and sag 86 to 216 mV with
* UP alone at 0.90 V (design review, P1 and P3).
* Amplifier: NMOS pair (vctrl 0.70 to 0.90 V), PMOS mirror 1:2, output md. Both shunts' gates
* are tied by a floating PMOS/NMOS pair (XMfp, XMfn) in the mirror's output branch, biased from a
* diode stack at each rail (Monticelli's floating class-AB control): around the loop vdd - XMmsh
* - XMfp - XMbp2 - XMbp1 - vdd (and vss - XMmsn - XMfn - XMbn2 - XMbn1 - vss) the gate-source
* drops cancel, so the shunts' standing (crossover) current is set by device ratios and the bias
* currents, not by vdd less gate drops (an NMOS follower did that and its crossover grew to 10 to
* 16 uA at ff_cold and x_ff_hot). Standing current 0.6 to 1.1 uA in each shunt over the corners
* (the 1.5 uA standing sink it replaces is gone): the hold's idle supply within -0.1 to +0.45 uW
* of the one-sided hold's at every corner. vdm - vctrl over idle, UP alone, DN alone and both at
* 0.70 to 0.90 V: -3.3 to +2.8 mV at tt, -5.4 to +5.6 mV at ss_hot and x_ss_bcs, -2.5 to +1.5 mV
* at ff_cold and x_ff_wcs, -2.3 to +2.2 mV at x_ss_cold, -8.1 to +7.7 mV at x_ff_hot, where the
* single stage's gain (~25 dB) is the limit (operating points, schematic). Large steps are slow:
* after 300 ns of DN alone vdm ends 18 / 54 / 5 mV high (tt / ss_hot / ff_cold), and after vctrl's
* return from 0.05 V it is within 5 mV after 1.5 / >2 / 1.1 us (recovery bench)
* tail: two series pairs of 1u/12u DN-unit strips in parallel (0.37 uA); the pair's own sink
* XMfk/XMfk2 is one of the same series pairs, so the mirror's 1:2 leaves exactly the sink's
* current for the floating pair at balance (no systematic offset from a current ratio)
XMmt  mt vbn mt2 vss sg13_lv_nmos w=1u l=12u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMmt2 mt2 vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 m=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* input pair 2u/4u (W/L 0.5: Vgs high enough that mt sits ~0.3 V under vctrl, so XMma keeps its
* Vds with md down to 0.75 V; 8 um2, ~1.5 mV sigma offset). Its gate capacitance is the path by
* which the hold's large swings reach vctrl: with 4u/8u the first cycle after 300 ns of DN alone
* gave -3.3 fC (the tail node mt moving under XMma's gate), with 2u/4u -0.9 fC, with 1u/2u
* -0.3 fC but ~3 mV sigma offset (recovery bench, tt)
XMma  md vctrl mt vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMmb  mdb vdm mt vss sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* mirror 8u/2u (W/L 4, weak inversion): mdb sits near md's idle level (~0.1 V under vdd less
* the shunt's small Vsg), so the 1:2 copy sees about its diode's Vds (idle offset within 1.7 mV)
XMmp1 mdb mdb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u
XMmp2 md mdb vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 ad=2.32p as=2.32p pd=16.58u ps=16.58u
* floating pair, 1u/0.5u each; XMfp in its own n-well tied to its source md (as XMbp2), so the
* two PMOS of the loop see the same body bias
XMfp  mn vbfp md md sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMfn  md vbfn mn vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMfk  mn vbn fk vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMfk2 fk vbn vss vss sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* PMOS shunt 48u/0.5u (six 8u fingers; a single finger wider than about 16u models far weaker):
* 13.5 uA with UP alone at 0.90 V, 1.14 V, ss 125 C with its gate 0.38 V under vdd (Vsd 0.24 V)
XMmsh vdm md vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 ad=6.96p as=9.28p pd=49.74u ps=66.32u
* NMOS shunt 1u/2u (W/L 0.5): its idle Vgs keeps mn (and so XMfk's drain) above 0.17 V at
* x_ff_hot; 12 uA with DN alone at mn 0.6 to 0.7 V
XMmsn vdm mn vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* PMOS stack: XMbp1 = 2/3 of the shunt (four 8u fingers), XMbp2 = XMfp (own well), fed 0.2 uA
XMbp1 bp1 bp1 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=4.64p as=6.96p pd=33.16u ps=49.74u
XMbp2 vbfp vbfp bp1 bp1 sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbps vbfp vbn vss vss sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* NMOS stack: XMbn1 = 2 x the shunt, XMbn2 = XMfn, fed ~0.25 uA from the ring's gate line
XMbn1 bn1 bn1 vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMbn2 vbfn vbfn bn1 vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbns vbfn iref vdd vdd sg13_lv_pmos w=0.5u l=3u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* Compensation: a Miller MIM from each shunt's gate to vdm, each with a nulling resistor: md's
* (0.73 pF, 156 k) carries the loop while XMfp's side leads (idle, UP alone), mn's (0.22 pF,
* 312 k) when md is held by XMfp's source (DN alone; with md's alone the loop rang at ~8 MHz,
* +-150 mV, once DN alone turned on). mn's is the smaller: a fast rise of vdm kicks mn up through
* it, and only XMfk's 0.19 uA pulls mn back (with 0.49 pF there vdm was still 100 mV off 1 us
* after vctrl's return from 0.05 V at ss_hot). Phase margin >= 65 deg idle, >= 82 with UP or DN
* alone over the seven corners (pump_loops design runs); the old hold had 38 to 56 deg with one
* 0.49 pF MIM and no resistor
XCmc  mz vdm cap_cmim w=22u l=22u
XRmz  md mz vss rppd w=0.5u l=300u b=0
XCmn  mnz vdm cap_cmim w=12u l=12u
XRmn  mn mnz vss rppd w=0.5u l=600u b=0
* 1.9 pF on vdm for the dump switches' gate kicks
XCdm  vdm vss cap_cmim w=36u l=36u

*** input buffers: two inverters on each PFD output, alike for up/upb and for dn/dnb, tapered
* ~3x a stage to the drivers' ~20 um of gate: first 1u/2u (the PFD sees 3 um), second 3u/6u.
* With 0.5u/1u and 1.5u/3u a 150 ps overlap at ss_hot left the PFD's pulse 74 ps wide at upi (a
* runt: the DN gates never reached mid-swing) and the pulse at the gates grew 1.4 ps a ps of the
* PFD's width, so that near lock the pump moved 1.5 to 3.2 x Icp a ps of skew; with the second
* stage alone 3u/6u the 0.5u/1u first stage (9 um of load) kept that; with both: up to the
* switch gates 159 ps at ss_hot (was 200), and 30 ps of skew moves the gates' pulse 32 ps
* (overlap trials cut to 0.4 us, ss_hot, 200 ps, schematic)
XMb1n upx1 up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb1p upx1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb2n upi upx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb2p upi upx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XMb3n upbx1 upb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb3p upbx1 upb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb4n upbi upbx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb4p upbi upbx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XMb5n dnx1 dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb5p dnx1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb6n dni dnx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb6p dni dnx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u
XMb7n dnbx1 dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb7p dnbx1 dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMb8n dnbi dnbx1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMb8p dnbi dnbx1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=1.74p pd=6.58u ps=13.16u

*** main UP: source, steering pair, drivers ------------------------------------------------
* UP unit 16u/2u (W/L 8, moderate inversion), two fingers sharing the drain: at 0.90 V, 1.14 V,
* ss 125 C (the ring's 9.3 uA) it has 0.106 V and its switch 0.134 V of the 0.24 V; the replica copies that bias, so
* Iup stays matched; 32 um2 a unit keeps main/replica sigma ~0.45%; 4 units = 12 uA
XMup  nup vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 m=4 ad=2.32p as=4.64p pd=16.58u ps=33.16u
* switch unit 4u/0.13u at 3 uA: weak inversion (W/L 31), least Vdsat and half the gate charge
* of 4u/0.26u (the drivers' speed and the rail's charge); 0.5 um2 keeps main/replica sigma ~0.6%
XMsu  vctrl gsu nup vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=0.58p pd=8.58u ps=4.29u
XMsud vdm gsud nup vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=4 ad=1.16p as=0.58p pd=8.58u ps=4.29u
* gsu on (low, vlp) when upi = 1; gsud, the dump's, is the same inverter on upbi. Pull-down to
* vlp: PMOS 8u with its well on the gate node (no body effect: it is always its highest terminal)
* and NMOS 8u in parallel: the PMOS carries the fast corners (vlp high), the NMOS the slow ones
* (vlp low, ss -40 C); their gate overlaps on upi and upbi cancel each other's kick. Pull-up: one
* 4u PMOS from vdd on the same input, so each gate starts to let go as the other starts to pull
* in; at ss_hot, 200 ps, gsu falls 36 ps after upi and gsud rises 46 ps after upbi (the main
* switch on 9 ps before the dump is half off: nup moves 14 mV; overlap trial, schematic). Was a 4u
* pair in series with the second gated by a delayed copy: gsud rose 160 ps after gsu fell
XMd1p gsu upi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd1n gsu upbi vlp gsu sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd1m gsu upi vlp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd2p gsud upbi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd2n gsud upi vlp gsud sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd2m gsud upbi vlp vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u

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
* -0.46, -0.19, +0.11 fC (ss_hot) at 0.80 V with the first drivers; 14u with the present ones
* (lighter UP buffers, one-inverter delays, the class-AB dump node): -0.04 fC at tt, 0.80 V
* (1 us pulsed trial), about +0.07 fC a 2u step (those trials with the earlier drivers). With the
* present drivers 20u and 30u moved the schematic's pulsed net charge at 0.80 V by +0.11 and +0.26
* fC at tt (-0.44 to -0.34 and -0.19) but the 150 ps overlap's by +0.33 fC at tt and ss_hot (30u:
* +0.31 and +0.39, over the budget) (pulsed and overlap trials, schematic); kept at 14u. Pull-down:
* one 2u NMOS from vss on the complementary input (gate dnbi; gsnd's on dni), as the UP pull-up:
* at ss_hot, 200 ps, gsn rises 27 ps after dni and gsnd falls 27 ps after dnbi (overlap trial,
* schematic). Was 2u in series with 2u gated by a delayed copy
XMd3p gsn dnbi vhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd3a gsn dni vhn vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.03p as=4.06p pd=14.58u ps=29.16u
XMd3n gsn dnbi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMd4p gsnd dni vhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMd4a gsnd dnbi vhn vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.03p as=4.06p pd=14.58u ps=29.16u
XMd4n gsnd dni vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

*** replica at 1/4: one unit of each, switches held on at the drivers' on levels -----------
XMupr nupr vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u
XMsur x vlp nupr vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=0.58p pd=8.58u ps=4.29u
XMsnr x vhn ndnr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMdnr ndnr vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

*** servo amplifier: x on the mirror's diode side (non-inverting), vctrl on the output side --
* input pair 1u/8u at 1.1 uA each, strong inversion: gm ~9 uS sets the unity gain with cc without
* a degeneration resistor, and its Vgs (~0.5 V with body effect) keeps XM2 saturated at 0.90 V
* with vbp down to 0.64 V (ss -40 C, 1.14 V); L = 8u for gain
XM1   na x s vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM2   vbp vctrl s vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* tail: 3/4 of a DN unit, 2.25 uA (was 3 uA: 0.9 uW; at 1.5 uA the servo's recovery took 1.04 us
* at ss_hot); has 0.18 to 0.24 V at 0.70 V (edge of saturation: the window's floor)
XMt   s vbn vss vss sg13_lv_nmos w=4.5u l=12u ng=1 ad=1.3p as=1.3p pd=9.58u ps=9.58u
* mirror load at the UP unit's current density (9u/3u at 1.1 uA): vbp sits near the load's
* own Vsg, so both sides see about equal Vds (little systematic offset); L = 3u for gain
XM3   na na vdd vdd sg13_lv_pmos w=9u l=3u ng=1 ad=2.61p as=2.61p pd=18.58u ps=18.58u
XM4   vbp na vdd vdd sg13_lv_pmos w=9u l=3u ng=1 ad=2.61p as=2.61p pd=18.58u ps=18.58u
* Miller compensation vbp -> x: 1.1 pF for 0.8 to 1.8 MHz over corners (gm ~9 uS); 2.25 uA into
* cc and the UP gates (~1.6 pF) slews vbp ~0.8 V/us, the bulk of the recovery (0.61 us at tt,
* 0.90 us at ss_hot after vctrl at 0.05 V)
XCc   nz x cap_cmim w=27u l=27u
* nulling resistor 96 k, ~1.7/gm of the replica UP source at the ring's current at vtune = 0
* (~18 uS at 1.1 uA): the zero stays in the left half plane down to 40 % of the current. 32 k
* (1.5/gm at 12 uA a unit) gave 53 deg at tt and ss_hot with vtune = 0; 96 k: >= 65.8 deg there,
* 60.3 at x_ss_bcs; unity gain 0.42 to 3.5 MHz over corners and both vtune (pump_loops design runs)
XRz   vbp nz vss rppd w=0.5u l=186u b=0

.ends cp
