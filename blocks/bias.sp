* bias.sp - beta-multiplier reference with start-up, a Vgs/R share, power-down and the 0.80 V tap
* Ports: vdd vss  supply
*        pd       1 = power down: every current zero, vtap pulled to vss; 0 = run (starts by itself)
*        ib_fix   20 uA SOURCED into the v2i's NMOS diode (w=2u l=2u) at this node
*        vtap     preset tap, 2/3 of vdd (0.80 V at 1.20 V) from an rppd divider; Thevenin
*                 resistance 1.25 kohm (drives only the preset's switches into 45 pF:
*                 1% in 0.5 us at ss, 1.14 V, -40 C needs no more)
*
* Core (PTAT share): beta multiplier, M1 one unit, M2 eight units (K = 8) over Rs, 1:1 PMOS
*   mirror; weak/moderate inversion, Ip = (Vgs1 - Vgs2)/Rs ~ n VT ln8 / Rs, rises with T.
* Vgs/R loop (CTAT share): M3 in weak inversion holds its own Vgs across Rc through the
*   follower M5, Ic = Vgs3/Rc, falls with T; a trickle from the core starts it.
* ib_fix = 2 Ip + 2 Ic: the PTAT slope slightly outweighs the CTAT one: +70 ppm/K at tt, +3 at
*   ss_hot, +120 at ff_cold (-40 to 125 C, bias bench).
* Tap: one rppd unit above two identical units: ratio only, no resistor-corner or
*   temperature term; it follows vdd x 2/3 (no supply rejection, see the datasheet).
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

* --- preset tap: header switch, then Ra over Rb1 + Rb2 (213 uA at 1.20 V, 85% of the power)
* Mh: 12 fingers of 5u, Ron about 50 ohm; L=0.2u cuts its off-current at 125 C; gate on pd
* (pd = 1 opens the divider and Rb pulls vtap to vss)
XMh t0 pd vdd vdd sg13_lv_pmos w=60u l=0.2u ng=12 ad=5.22p as=6.09p pd=66.6u ps=73.2u
* Rb units: w=2u (107 uA/um, low mismatch), 1.875 kohm each
* Ra: one unit shortened by Mh's Ron (14.23u -> 13.85u) so that vtap = 2/3 vdd at tt
XRa t0 vtap vss rppd w=2u l=13.85u b=0
XRb1 vtap tb vss rppd w=2u l=14.23u b=0
XRb2 tb vss vss rppd w=2u l=14.23u b=0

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
* t0 20 um, vtap 30 um inside the block, tb 10 um, ib_fix 20 um inside the block
Cw6 t0 vss 4f
Cw7 vtap vss 6f
Cw8 tb vss 2f
Cw9 ib_fix vss 4f
.ends bias
