* cp.sp - current-steering charge pump with an always-on replica and one servo amplifier
*
* Ports: up upb dn dnb  full-swing PFD outputs; up = 1 sources Icp INTO vctrl, dn = 1 sinks it
*        vctrl          loop filter node
*        iref           gate line of the ring's PMOS tail diode (unit 4u/0.5u = 12 uA at 1 GHz, tt)
*        vdd vss
*
* Icp = 12 uA = 4 units of 3 uA. The reference (1/4 of the ring's mirror unit) sets the DN
* sources; the servo sets the UP sources' shared gate vbp so that the replica (one unit of each
* source and one on switch of each kind, node x) balances with x held at vctrl. Each source is
* steered by a source-coupled pair between vctrl and a rail (UP dumps to vss, DN draws from vdd);
* the switch gates swing between vdd and vlp (UP) and between vss and vhn (DN), levels made here
* from switch copies, so the on switch stays saturated and the source's drain sits still.
* Servo: NMOS pair in strong inversion (long L sets its gm), one tail, PMOS mirror load;
* Miller cap cc with nulling resistor rz from its output vbp to x: the output carries the
* dominant pole, x the second (split by cc): unity gain 0.75 to 1.7 MHz, 66 to 75 deg over corners;
* out of saturation (vctrl at a rail) back within 1 us.
* Supply: 24 uA main + 3 uA replica + 3 uA servo + ~6 uA bias = 36 uA (44 uW at 1.2 V, tt).
* Junctions: ad = as = W x 0.29u, pd = ps = 2 (W + 0.29u) per finger (m repeats the unit).
* Wire loads Cw*: 0.2 fF per um of route, length assumed in each comment (estimate until drawn).

.subckt cp up upb dn dnb vctrl iref vdd vss

*** reference: 3 uA from the ring's gate line into the DN unit diode -----------------------
* 1/4 of the ring's unit (w=4u l=0.5u, 12 uA): same L; W 0.88u (not 1u) for the narrow-width
* and Vds difference, so Icp = 12.2 uA at tt
XMpr  vbn iref vdd vdd sg13_lv_pmos w=0.88u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.34u ps=2.34u
* DN unit as diode: W/L = 0.5, 72 um2 for ~0.4% sigma main/replica, Vgs ~0.4 V
XMnr  vbn vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u

*** UP switch low level vlp: nup sits ~0.10 V below vdd (Ra drop), switch copy above vlp -----
* Ra: ~1.3 uA x 80 k = 0.10 V (0.11 V at ss 125 C), the UP source's Vds; 308 squares of rppd
XRa   vdd ma vss rppd w=0.5u l=154u b=0
* switch copy: half a switch unit (4u/0.26u at 3 uA) at 1.5 uA, same current density
XMpsc vlp vlp ma vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* 1.5 uA sink: half a DN unit (same L, half W)
XMnsk vlp vbn vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* rail decoupling for the UP drivers' pull-down (their charge comes from here), 2.4 pF: each
* UP edge dumps ~20 fC of switch-gate charge into vlp, which the 1.5 uA copy restores only in
* ~13 ns; 2.4 pF keeps the bump under 10 mV so the switch turns fully on within a pulse
XCvl  vdd vlp cap_cmim w=40u l=40u

*** DN switch high level vhn: a diode stack that puts ndn at the DN diode's own Vds ---------
* ~1.6 uA from the ring's gate line (quarter width, same L as XMpr's unit)
XMpb  vhn iref vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* switch copy: half a DN switch unit (1u/0.13u at 3 uA)
XMnsc vhn vhn mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* half a DN unit as diode: mb ~ vbn, so the main DN source runs at Vds = Vgs like its diode
XMndc mb mb vss vss sg13_lv_nmos w=3u l=12u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* rail decoupling for the DN drivers' pull-up, 0.22 pF
XCvh  vhn vss cap_cmim w=12u l=12u

*** main UP: source, steering pair, limited-swing drivers ----------------------------------
* UP unit 16u/2u (W/L 8, moderate inversion): at 0.90 V, 1.14 V, ss 125 C it has 0.106 V and its
* switch 0.134 V of the 0.24 V; the replica copies that bias, so Iup stays matched;
* 32 um2 a unit keeps main/replica sigma ~0.45%; 4 units = 12 uA
XMup  nup vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 m=4 ad=4.64p as=4.64p pd=32.58u ps=32.58u
* switch unit 4u/0.26u at 3 uA: weak inversion (W/L 15), least Vdsat; 1 um2 because its Vt
* mismatch moves nup, and the UP source's Vds is short (about 0.45% sigma main/replica)
XMsu  vctrl gsu nup vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMsud vss gsud nup vdd sg13_lv_pmos w=4u l=0.26u ng=1 m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* drivers vdd / vlp: up = 1 pulls gsu to vlp (switch on). The pull-down to vlp (~0.66 V) is a
* PMOS driven by the complement: an NMOS there (first cut) had its source at vlp, so body effect
* left it ~0 V of overdrive and the UP switch never turned on within a PFD pulse; the PMOS keeps
* Vsg 0.66 to 1.2 V. 10u (2 fingers) moves the ~40 fF switch gates in ~150 ps (~94% of Icp's
* charge on 1 and 2 ns pulses at tt)
XMd1p gsu up vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMd1n gsu upb vlp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMd2p gsud upb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMd2n gsud up vlp vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=1.45p pd=10.58u ps=10.58u

*** main DN: source, steering pair, limited-swing drivers ----------------------------------
* DN unit x4 = 12 uA, mirrored from XMnr at equal Vds
XMdn  ndn vbn vss vss sg13_lv_nmos w=6u l=12u ng=1 m=4 ad=1.74p as=1.74p pd=12.58u ps=12.58u
* switch unit 1u/0.13u at 3 uA: weak inversion; min L for least charge
XMsn  vctrl gsn ndn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMsnd vdd gsnd ndn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=4 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* drivers vhn / vss: dn = 1 (dnb = 0) lifts gsn to vhn (switch on)
XMd3p gsn dnb vhn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMd3n gsn dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMd4p gsnd dn vhn vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMd4n gsnd dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

*** replica at 1/4: one unit of each, switches held on at the drivers' on levels -----------
XMupr nupr vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=1 ad=4.64p as=4.64p pd=32.58u ps=32.58u
XMsur x vlp nupr vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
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
* vbn: reference diode to 5 mirror devices, 40 um
Cwvbn vbn vss 8f
* vbp: servo output to 5 UP gates, 40 um
Cwvbp vbp vss 8f
* x: replica to servo input and cc, 20 um
Cwx x vss 4f
* nup, ndn: source to its two switches, 10 um each
Cwnup nup vss 2f
Cwndn ndn vss 2f
* nupr, ndnr: replica source to switch, 5 um each
Cwnupr nupr vss 1f
Cwndnr ndnr vss 1f
* switch gates, driver to switch, 10 um each
Cwgsu gsu vss 2f
Cwgsud gsud vss 2f
Cwgsn gsn vss 2f
Cwgsnd gsnd vss 2f
* drivers' rails, 30 um each
Cwvlp vlp vss 6f
Cwvhn vhn vss 6f
* bias internals, 5 um each
Cwma ma vss 1f
Cwmb mb vss 1f
* servo internals: 10 um each; nz 5 um
Cwna na vss 2f
Cws s vss 2f
Cwnz nz vss 1f
* ports inside the block: vctrl 20 um (two switches, servo input), iref 20 um, PFD inputs 10 um
Cwvctrl vctrl vss 4f
Cwiref iref vss 4f
Cwup up vss 2f
Cwupb upb vss 2f
Cwdn dn vss 2f
Cwdnb dnb vss 2f
.ends cp
