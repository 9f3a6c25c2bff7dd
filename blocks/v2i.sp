* v2i.sp - voltage-to-current stage of the ring: degenerated NMOS share plus a filtered fixed share
* Ports: vtune   loop filter output (C3 node); gate of the tuning NMOS only (input cap in datasheet)
*        ifix    20 uA SOURCED by the bias into this block's NMOS diode
*        iout    the ring's itail (PMOS tail diode); both shares SINK the ring's current here
*        settle  1 = short the fixed share's filter resistor (start-up), 0 = filtered (run)
*        pd      1 = power-down: both shares cut and iout clamped to vdd (the ring stops)
* Kvco/f = 0.82 (ring's d ln f / d ln I) x gm_v2i / I_ring: the tuning share is ~2/3 of I_ring.
* At tt, 1.0 GHz (band 2, vtune 0.80 V): I_ring 326 uA = 125 uA fixed + ~200 uA tuning; Kvco/f
* 1.48 to 1.70 /V over the bands (osc bench). Input capacitance at vtune 41 fF (0.70 to 0.90 V,
* tt): the loop filter's C3 counts it.
* Temperature: the ring runs ~20 % faster at a fixed current from -40 to 125 C; the tuning NMOS
* runs at a high current density (Vgs ~ 0.75 V, above its zero-TC point) so that its share FALLS
* about a third over that range, which holds the ring frequency at a fixed vtune.
* Power-down (design review F8): pd = 1 opens the tuning device's gate from vtune (a transmission
* gate) and grounds it, grounds the fixed share's filtered gate, and clamps iout to vdd: no share
* sinks current, the ring's tails, the pump's mirrors and with them the d2s and divider stop,
* whatever charge C1 still holds. Running (pd = 0) the switches carry no DC current, so the shares'
* currents are those of the cell without them; the gate switch adds ~1.5 kohm in series with the
* tuning gate (a pole near 2 GHz, far above the loop) and a few fF of junction at vtune (the
* input capacitance above is the earlier figure; the loop bench measures it at each run). Ring
* frequency with and without the switches in one deck (same time steps): -0.004 to -0.006 % in
* bands 0, 2, 4, 8 at 0.70 to 0.90 V (tt, schematic, 60 to 150 ns after start).
.subckt v2i vtune ifix iout settle pd vdd vss
* tuning share: W/L sets the current density (and so the share's TC); L = 1u for flicker
XMin iout vg sdeg vss sg13_lv_nmos w=5.4u l=1u ng=2 ad=0.78p as=1.57p pd=6u ps=12u
* gate switch vtune -> vg, a transmission gate closed while pd = 0. At vtune 0.70 to 0.90 V the
* PMOS carries it (Vsg = vtune, gate at 0 V): 4u in two fingers gives ~1.5 k (the shared middle
* diffusion on vtune: the smaller junction on the filter node),
* against R3's 24 k of series resistance (about 6 % more thermal noise power at the gate than R3
* alone; the pole with the ~40 fF gate is near 2 GHz). Its well is at vdd: the reverse-biased
* diffusions leak well under 1 nA into vtune at 125 C. The NMOS (1u) helps near 0 V, at the
* start of a preset from an empty C1.
XMgp vtune pd vg vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
XMgn vtune pdb vg vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* gate ground in pd: long L (1u) so that, off, it leaks only pA from vg (and through the closed
* switch, from vtune) at 125 C; it discharges the ~40 fF gate in under 1 ns
XMgd vg pd vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cwvg vg vss 1f   $ wire: 5 um
* degeneration: rppd, ~0.3 k (~60 mV at 200 uA); below the device's own 1/gm, it trims
* the slope and the share's TC (rppd +2.8 % from -40 to 125 C)
XRdeg sdeg vss vss rppd w=2u l=2.2u b=0
Cwdeg sdeg vss 1f   $ wire: 5 um
* fixed share: diode for the bias's 20 uA, w=2u l=2u (the bias's test load); long channel for
* matching and flicker
XMd ifix ifix vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Cwfix ifix vss 10f   $ wire: 50 um from the bias
* gate filter: 400 k x 5 pF -> 80 kHz (98 kHz at res/cap bcs); removes the bias's noise
XRf ifix gf vss rppd w=0.5u l=96u b=7
XCf gf vss cap_cmim w=58u l=58u
Cwgf gf vss 2f   $ wire: 10 um
* settle switch across the filter resistor, a transmission gate: ifix and gf sit at 0.55 to 0.7 V,
* where an NMOS alone (gate at vdd) has no overdrive at ss, -40 C, 1.14 V once its body effect is
* counted (it was the first cut: gf still 6 mV short 2 us after the bias started there). The PMOS
* sits in its own n-well tied to ifix (no body effect: Vsg = V(ifix) against |Vtp| of 0.4 to 0.5 V);
* the well's junction to the substrate loads ifix, which the bias drives. Open (settle = 0) both
* devices see about 0 V across them, so they pass no offset to gf. With settle = 1, gf is within
* 0.3 mV of its final value 0.5 us (tt, ff) to 0.7 us (ss) after the supply comes up, and within
* 0.01 mV at 1.0 us (bias + v2i from 0 V; tt, ss_hot and ff_cold processes at -40 and 125 C).
XMsw ifix settle gf vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMswp ifix settleb gf ifix sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u
* settleb: minimum inverter on the v2i's supply
XMi1 settleb settle vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMi2 settleb settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cwsb settleb vss 1f   $ wire: 5 um
* fixed share: 6 x the diode -> 125 uA at tt (~38 % of the ring's current at vtune 0.80 V)
XMf iout gf vss vss sg13_lv_nmos w=2u l=2u ng=1 m=6 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* --- power-down
* pdb: minimum inverter on the v2i's supply (no static current either way)
XMi3 pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMi4 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cwpdb pdb vss 2f   $ wire: 10 um
* fixed share's gate ground: gf holds 5 pF behind 400 k (2 ms alone); W/L = 0.3/1 pulls it to
* 0 V in ~0.1 us. Off, its leakage drops pA x 400 k = well under 0.1 mV across the filter resistor
XMfd gf pd vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* tail-line clamp: pulls the ring's diode line to vdd once both shares are cut, so every tail and
* the pump's mirror unit see Vsg = 0. Only leakage and the line's ~3 pF to move: 2u at Lmin
* (~0.1 us); off, it leaks nA into a line of ~330 uA
XMcl iout pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Cwout iout vss 4f   $ wire: 20 um to the ring's itail line
Cwset settle vss 2f   $ wire: 10 um from the logic
Cwpd pd vss 2f   $ wire: 10 um from the logic
.ends v2i
