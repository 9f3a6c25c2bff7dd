* bias.sp - beta-multiplier reference with start-up, a Vgs/R share, power-down and the 0.80 V tap
* Ports: vdd vss  supply
*        pd       1 = power down: every current zero, vtap pulled to vss; 0 = run (starts by itself)
*        ib_fix   20 uA SOURCED into the v2i's NMOS diode (w=2u l=2u) at this node
*        vtap     preset tap, 0.80 V from a bandgap (supply-independent), through a regulated
*                 rppd divider; Thevenin resistance 1.25 kohm (drives only the preset's switches
*                 into 45 pF: 1% in 0.5 us at ss, 1.14 V, -40 C needs no more)
*
* Core (PTAT share): beta multiplier, M1 one unit, M2 eight units (K = 8) over Rs, 1:1 PMOS
*   mirror; weak/moderate inversion, Ip = (Vgs1 - Vgs2)/Rs ~ n VT ln8 / Rs, rises with T.
* Vgs/R loop (CTAT share): M3 in weak inversion holds its own Vgs across Rc through the
*   follower M5, Ic = Vgs3/Rc, falls with T; a trickle from the core starts it.
* ib_fix = 2 Ip + 2 Ic: the PTAT slope slightly outweighs the CTAT one: +70 ppm/K at tt, +3 at
*   ss_hot, +120 at ff_cold (-40 to 125 C, bias bench).
* Tap: a current-mode bandgap (two pnpMPA, rppd ratios) sets vref = 0.80 V; an amplifier holds
*   the divider's top at 5/4 vref through the header, and the divider (1 : 4 units) gives
*   vtap = vref: 0.793 to 0.808 V over tt, ss_hot and ff_cold, 1.14 to 1.26 V and -40 to 125 C
*   (operating points, schematic). It was 2/3 of vdd (0.759 to 0.841 V), against the window
*   budget's 15 mV of preset error (architecture, Loop).
*
.subckt bias vdd vss pd ib_fix vtap

* --- power-down inverter (pd -> pdb): minimum logic sizes, no static current
XMi1 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMi2 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* --- core, Ip about 5.0 uA a branch at tt
* PMOS units w=2u l=2u: long L for output resistance (supply rejection) and matching; every
* PMOS copy in the block (Mp1..Mp4, Mop, Moc) is this same unit
XMp1 pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMp2 ng pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* M1: W/L = 2 at 5 uA, moderate inversion; L = 2u for matching (8 um2: sigma of Vgs1 - Vgs2
* estimated at 1.5% of its 100 mV, not simulated)
XM1 ng ng vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* M2: eight M1 units (K = 8: Vgs1 - Vgs2 about 100 mV, large against mismatch)
XM2 pg ng ns vss sg13_lv_nmos w=4u l=2u ng=1 m=8 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* Rs: about 20 kohm (w=1u, 4 legs of 18.6u) sets Ip = 5.0 uA at tt
XRs ns vss vss rppd w=1u l=18.6u b=3

* --- Vgs/R loop, Ic about 4.9 uA at tt
XMp3 pg3 pg3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMp4 na pg3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* M5: follower driving Rc; W/L = 4 keeps its Vgs low so Mp4 has headroom at 1.14 V
XM5 pg3 na nb vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* M3: W/L = 10 at 5 uA, weak inversion: Vgs3 about 0.24 V with -0.8 mV/K
XM3 na nb vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* Rc: about 49 kohm (w=1u, 8 legs of 21.9u); its ratio to Rs sets the TC of ib_fix, and with it
* the share of the ring's temperature compensation that the fixed share carries: the ring's
* frequency at 0.80 V drifts least over -40 to 125 C across tt, ss_hot and ff_cold with ib_fix
* rising ~1 % over that range (Rc was 20.4u, Rs 19.6u: ib_fix flat, drift -7.6 % at ff_cold)
XRc nb vss vss rppd w=1u l=21.9u b=7
* Mt: trickle (~0.3 uA) from the core into na: the loop cannot rest at zero current
XMt na pg vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* --- output: 2 Ip + 2 Ic = 20 uA sourced into the v2i diode
XMop ib_fix pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMoc ib_fix pg3 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=2 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* --- start-up: core off (ng = 0): Mx off, the weak Mw holds x high, Msu pulls current from
* the PMOS gate line into the M1 diode. Running: Mx (a quarter of M1, ~1.2 uA) overpowers Mw
* (~0.3 uA), x falls to tens of mV and Msu is off with Vgs = -Vgs1.
* Mw: long and narrow pull-up (l=8u gave 1 uA, more than Mx: see failures); gate on pd so
* pd = 1 removes its current
XMw x pd vdd vdd sg13_lv_pmos w=0.3u l=24u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* Mx: a quarter of M1 sensing the core current, several times Mw
XMx x ng vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* Msu: start-up kick of some uA; short L so it turns on well at low vdd
XMsu pg x ng vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* --- power-down switches: x to vss, both PMOS gate lines to vdd, ng and na to vss
XMpx x pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMpp pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMpp3 pg3 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMpn ng pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMpa na pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* --- preset tap, supply-independent (vtap 0.80 V +-15 mV over corners, supply and -40 to
* 125 C; architecture, bias row): a current-mode bandgap (Banba) makes vref = 0.80 V from rppd
* ratios; amplifier A2 holds the divider's top t0 at vref x 5/4 through the header Mh; the
* divider Ra over Rb (1 : 4 units, Thevenin 1.25 kohm, the drive the preset needs) gives
* vtap = t0 x 4/5 = vref.
* Bandgap: equal PMOS copies (Mba, Mbb, Mbc) into a (Q1 || R1a) and b (R2 + Q2 || R1b); A1 holds
*   a = b, so that I = Vbe1/R1 + VT ln8 / R2 in each branch; R1/R2 sets the TC to zero;
*   vref = I R3 (R3/R1: no resistor corner). Q1 two pnpMPA, Q2 sixteen (ratio 8), ~2 uA in
*   each; I about 5 uA a branch at tt; R1 ~250 k, R2 ~32 k, R3 ~160 k (w=0.5u, 520 ohm/um).
* Both amplifiers: NMOS pair, PMOS mirror load at the current density of the PMOS that the
*   output drives, so that the load's diode and the output sit at the same level at every
*   supply and temperature (no systematic offset; short devices here have Early voltages of ~2 V).
* copies: 8u/2u, weak inversion at ~5 uA, so that a (0.83 V at -40 C) leaves them saturated at
* 1.14 V (4u/2u: vtap moved 12 mV between 1.14 and 1.26 V at -40 C)
XMba a vgb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XMbb b vgb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XMbc vref vgb vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
XQ1 vss vss a pnpMPA m=2
XQ2 vss vss bq pnpMPA m=16
XR1a a vss vss rppd w=0.5u l=60.4u b=7
XR1b b vss vss rppd w=0.5u l=60.4u b=7
* R2 against R1 sets the TC: 69u gave -23 mV, 51.3u +47 mV from -40 to 125 C (tt, 1.14 V)
XR2 b bq vss rppd w=0.5u l=61u b=0
* R3: 0.80 V at the centre of the spread over corners, supply and temperature
XR3 vref vss vss rppd w=0.5u l=55.15u b=5
* A1: NMOS pair (inputs at Vbe, 0.58 to 0.83 V), tail from the core (ng, ~5 uA); 2u/2u inputs
* (a high Vgs keeps Ma2's Vds > 0.2 V at 1.14 V, -40 C); loads 4u/2u at 2.5 uA, the density
* of the copies; Cc1 (1 pF) on the gate line is the dominant pole
XMa1 o1 b t1 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMa2 vgb a t1 vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMa3 o1 o1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMa4 vgb o1 vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMat t1 ng vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCc1 vdd vgb cap_cmim w=25.8u l=25.8u
* start-up: the bandgap can also rest with both PNPs off (a = b = I x R1 for any small I, so A1,
* its pair below its common-mode range, sees no error). A comparator on the PTAT drop across R2
* (b - bq = VT ln8, 42 to 75 mV running at the corners and crossings, zero with the PNPs off)
* holds the start-up on until the PNPs conduct, at any supply: o falls, s rises and Mst pulls the
* bandgap's gate line down.
* Running, o sits within 0.15 V of vdd and s at 0 V.
* pair: Mc2 twice Mc1, so that it trips at b - bq = n VT ln2 (about 15 to 25 mV in weak inversion
* at ~0.6 uA a side, estimated), a third of the running drop; 4u/1u and 8u/1u keep its random
* offset to about 2 mV (estimated from the areas, not simulated)
XMc1 c1 b tc vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMc2 o bq tc vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u
* tail: a quarter of M1 (~1.2 uA at tt)
XMct tc ng vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* mirror load: the core's PMOS unit
XMc3 c1 c1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMc4 o c1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* Mcd: ~0.1 uA from the core (a fortieth of M1's W/L): with b and bq near 0 V, as on leaving
* pd, the pair carries nothing and Mcd pulls o down, so the start-up acts
XMcd o ng vss vss sg13_lv_nmos w=0.3u l=6u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* inverter o -> s: minimum logic sizes; o sits near vdd running (no static current)
XMsp s o vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMsn s o vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* Mst: 0.5u/0.5u, tens of uA with s at vdd (estimated), against the uA at most that A1's starved
* output sources into vgb; off (Vgs = 0) running
XMst vgb s vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* A2: holds sn (t0 x 4/5) at vref; NMOS pair, tail from ng; loads one finger-fifth of Mh (1u/0.2u
* at 2.5 uA against Mh's 5u fingers at ~11 uA); Miller capacitor from Mh's gate to t0
XMb1 o2 sn t2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMb2 vgh vref t2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMb3 o2 o2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMb4 vgh o2 vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMbt t2 ng vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCc2 vgh t0 cap_cmim w=12.9u l=12.9u
* sense divider: five equal units, one over four (as Ra over Rb)
XRs1 t0 sn vss rppd w=0.5u l=38.5u b=0
XRs2 sn s1 vss rppd w=0.5u l=38.5u b=0
XRs3 s1 s2 vss rppd w=0.5u l=38.5u b=0
XRs4 s2 s3 vss rppd w=0.5u l=38.5u b=0
XRs5 s3 vss vss rppd w=0.5u l=38.5u b=0
* header: 12 fingers of 5u; L = 0.2u cuts its off-current at 125 C
XMh t0 vgh vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 ad=5.22p as=6.09p pd=66.6u ps=73.2u
* main divider: five equal units, Ra one over Rb four
XRa t0 vtap vss rppd w=2u l=11.86u b=0
XRb1 vtap r1 vss rppd w=2u l=11.86u b=0
XRb2 r1 r2 vss rppd w=2u l=11.86u b=0
XRb3 r2 r3 vss rppd w=2u l=11.86u b=0
XRb4 r3 vss vss rppd w=2u l=11.86u b=0
* power-down: both gate lines to vdd, the comparator's output to vdd (s at 0 V, Mst off, no
* current through the inverter; the tails stop with ng)
XMq1 vgb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMq2 vgh pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMq3 o pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* --- wire loads (estimate, 0.2 fF per um of route; assumed length beside each)
* pg 40 um, ng 30 um, ns 10 um, x 10 um, pdb 20 um, pg3 30 um, na 15 um, nb 15 um
Cw1 pg vss 8f
Cw2 ng vss 6f
Cw3 ns vss 2f
Cw4 x vss 2f
Cw5 pdb vss 4f
Cw10 pg3 vss 6f
Cw11 na vss 3f
Cw12 nb vss 3f
* t0 20 um, vtap 30 um inside the block, ib_fix 20 um inside the block
Cw6 t0 vss 4f
Cw7 vtap vss 6f
Cw9 ib_fix vss 4f
* tap: a, b 10 um, vgb 20 um (three copies and A1), vref 10 um, vgh 20 um (A2 to Mh), sn 10 um,
* o 10 um
Cw13 a vss 2f
Cw14 b vss 2f
Cw15 vgb vss 4f
Cw16 vref vss 2f
Cw17 vgh vss 4f
Cw18 sn vss 2f
Cw19 o vss 2f
.ends bias
