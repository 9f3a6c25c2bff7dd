* osc bench - every band's frequency at vtune 0.70, 0.80, 0.90 V; window figures and drift
* Circuit: bias (ifix) -> v2i -> ring -> d2s, the d2s loaded by the clk inputs of the divider and
* the output stage (their gates on clk, see "clk load" below). vtune from a source through the
* loop filter's R3 (24 k) with C3 (0.25 pF less the v2i's own ~0.04 pF); the pump's mirror unit on
* itail as a stand-in load.
* Prints (judged): fmin_mhz (band 15 at 0.70 V), fmax_mhz (band 0 at 0.90 V), overlap_min_pct,
* drift_pct (largest change of any band at 0.80 V between -40 and 125 C at the header's process and
* supply). Not judged: f_b<BB>_v<mV> at the three window points, kvco_f_b<BB> at 0.80 V,
* i_unit_ua_b<BB> (the pump's mirror unit on itail) and p_osc_mw_b<BB> (the group bias + v2i + ring
* supply) at 0.80 V, drift_signed_pct_b<BB>, and the bench's own checks (last lines). A run at
* no corner's own condition (see Conditions) prints neither the 0.80 V figures nor the drift ones.
* Conditions: the drift row is read at each corner's own process, temperature and supply (tt 27 C
* 1.20 V, ss_hot 125 C 1.14 V, ff_cold -40 C 1.26 V; the process told by the resistor corner's
* sheet resistance that the header's corner library sets, rsh_rppd 260 / 286 / 234 ohm/sq), the
* range and overlap rows there and at the temperature and supply ends, where they read the 0.70
* and 0.90 V points alone. So a run at any other condition (10 of the 12 ends: tt's four, three of
* ss_hot's and of ff_cold's; the other two are their corner's own condition) runs the 0.70 and
* 0.90 V points and no drift transients: about 45 % of an own run's time. ngspice -D
* osc_every_point=1 runs every point anywhere (a design run at a crossing: DECK_ARGS).
* No operating point: each temperature is one transient from uic with .ic, in this order:
*   A. start-up (1 us or more): the bench clamp (XMhold) holds the tail line at vdd, so the ring is
*      stopped and the time steps are long, while the bias starts and the fixed share's filter
*      settles with settle = 1 (until its gate moves < 20 uV in 100 ns);
*   B. settle = 0 (the locked state: the fixed share filtered), the clk load powered (vdig ramped
*      in over 2 ns), the clamp released with vtune held through 100 ohm for
*      10 ns (the tail line falls 0.5 V in about 5 ns and kicks vtune through the tuning device's
*      Cgd), then R3 = 24 k;
*   C. the points: band bits stepped 0 -> 15 at each window point; between window points the clamp
*      stops the ring (vdig ramped down) for 100 ns while vtune moves through 100 ohm and the band
*      bank's plates settle (the keepers' time constant is up to 11 ns), then releases it as in B.
*   After each step the ring runs (the tail line recovers for several ns after a kick; a bit
*   switched off needs its plate recharged by the keeper) until the three overlapping two-period
*   averages over its last four periods agree within 0.04 % at 0.80 V, 0.1 % at 0.70 and 0.90 V
*   (two averages alone once passed a point 0.3 % short of its settled value); the tolerance
*   widens after four rounds of two periods (with the whole divider as the load, its 20-cycle
*   pattern left about 0.03 % on a two-period average). The frequency is the mean of the last four
*   periods (with the whole divider, clk's period alternated by up to 0.5 % with its prescaler).
*   Under uic the kit's OSDI devices start uncharged whatever .ic says, so each transient starts
*   from 0 V everywhere with the supplies ramped in over 50 ns (a power-up; starting at vdd with
*   the devices uncharged ended in 'timestep too small' at tt, 125 C), and phase A brings the bias
*   up as at power-up.
* Time steps: eight isolated sine sources (Vp1..Vp8, phases 22.5 deg apart, into 1 pF each; no
* connection to the circuit) pace the integrator, aimed at 56 steps a ring cycle, their frequency
* set from the expected ring frequency at each point and corrected from the last point's count;
* each point's steps a cycle are counted over the last two periods it reads (>= 50 required, else
* the point is read again with faster pacing). The count is not that of the aim: the sines bind
* above about 8 of their periods a ring cycle (7 to 8 steps each), below it mostly the ring's own
* step control sets about 42 steps a cycle; read counts run 50 to 110, mean 69, and about one
* point in four is read again (tt, design run, schematic).
* Run time (tt, one core, schematic): 182 to 200 s for 80 points, the points 90 % of it (about
* 2 s each: 9.7 ring cycles from the step to the last period read, 22 % of the steps rejected at
* the ring's edges, 3.6 Newton iterations a step, the kit's device evaluations 92 % of the
* analysis); start-ups 2 %, releases 7 %, clamps 0.5 %. Pacing kept in the sines' range (12
* rereads against 21) left the Newton iterations of the header's 48 points at 154.9k against
* 153.9k, and the ring on its own steps costs 0.19 s a cycle against 0.21 paced (band 8 at
* 0.80 V): the step count is not where the time can go. The runs at no corner's own condition
* (Conditions) take 56 to 72 s against 147 to 166 s before (tt's four ends and ss_hot's at -40 C
* 1.26 V, one core each; 104.7k Newton iterations against 230.0k at tt, 125 C, 1.26 V and 109.5k
* against 254.9k at ss_hot, -40 C, 1.26 V): their 0.70 V points unchanged to the last digit, their
* 0.90 V points within the bench's own spread below (up to 0.38 %; fmax up to 0.13 %,
* overlap_min_pct within 0.09 points). Runs at a corner's own condition print the same figures to
* the last digit as before (tt, ss_hot, ff_cold); on this shared machine one such run took 146 s
* and 181 s. Spread: ngspice keeps a meas result to 7 digits, so each edge time read at 1
* to 3 us is rounded to 1 ps (up to 0.04 % of a four-period reading at 1.5 GHz), and where the
* settling test passes moves with it: a 1 % change of the pacing's start (5.3 to 5.35) moves 18
* of the 48 frequencies by more than 0.05 %, the largest 0.38 %; against a reference read to
* 0.004 % agreement (about 100 steps a cycle, up to 94 cycles a point) the bench's figures lie
* within 0.26 % (mean 0.065 %, fmax 0.21 % low, drift_pct 3.273 against 3.162) (tt, design runs,
* schematic).
* Temperatures: the header's, then -40 and 125 C (a run whose header is at -40 or 125 C reuses its
* own 0.80 V points for that end), at a corner's own condition only. The header's vdd and process
* throughout.
* Bench-only parts: XMhold (sg13_lv_pmos 40u/0.5u; off it leaks < 0.05 uA at ff 125 C into a line
* of ~330 uA), Btp (reads the temperature), the rppd probe, Vp1..Vp8, and the clk load (the
* divider's and output stage's gates on clk). The bias, v2i, ring and d2s are the IP's cells.
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../blocks/ring.sp
.include ../blocks/d2s.sp

.options method=trap

* supplies: each group through 1 ohm (package and grid) with 20 pF of local decoupling; the
* oscillator's and the d2s's ramp in over 50 ns from 0 V (a power-up: see the initial conditions)
Vosc vosc_s 0 pwl(0 0 50n {vdd})
Rosc vosc_s vosc 1
Cosc vosc 0 20p
Vd2s vd2s_s 0 pwl(0 0 50n {vdd})
Rd2s vd2s_s vd2s 1
Cd2s vd2s 0 20p
* the clk load's supply (vdig) is on only while the ring runs, as the whole divider and output
* stage need when they stand in its place (benches/osc_loadcheck.sh): with clk stopped their
* dynamic (TSPC) nodes drift on leakage and, at long steps, ended transients in 'timestep too
* small' (start-ups at ff_cold 125 C, x_ff_hot, x_ss_bcs, x_ss_cold; a 100 ns clamp at x_ff_hot);
* ramped in over 2 ns as the ring is released, they start clocked (a step of vdig failed too)
Vdig vdig_s 0 pwl(0 0 1 0)
Rdig vdig_s vdig 1
Cdig vdig 0 20p

* bias: running (pd = 0); its vtap is loaded only by its wire here (the preset is open)
Vpd pd 0 0
Xbias vosc 0 pd ifix vtap bias

* v2i: settle = 1 during the start-up, 0 (filtered) for every reading
Vset settle 0 {vdd}
Vvt vts 0 0.7
R3 vts vtune 24k
C3 vtune 0 0.21p
Xv2i vtune ifix itail settle pd vosc 0 v2i
* the pump's mirror unit on itail (one sg13_lv_pmos w=4u l=0.5u) - stand-in load for the pump's
* iref input; its drain current is the unit current that the pump mirrors
XMcp cpd itail vosc vosc sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Vcp cpd 0 0.8
* bench clamp: hold = 0 pulls the tail line to vdd (ring stopped), hold = vdd leaves it off
XMhold itail hold vosc vosc sg13_lv_pmos w=40u l=0.5u ng=8 ad=5.8p as=6.67p pd=46.32u ps=52.9u
Vhold hold 0 0

* band bits: static levels from the logic, each through 1 k (a small driver)
Vb0 b0s 0 0
Rb0 b0s b0 1k
Vb1 b1s 0 0
Rb1 b1s b1 1k
Vb2 b2s 0 0
Rb2 b2s b2 1k
Vb3 b3s 0 0
Rb3 b3s b3 1k
Xring itail b0 b1 b2 b3 op on vosc 0 ring
Xd2s op on clk vd2s 0 d2s

* ---- clk load (begin) ----------------------------------------------------------------------
* The d2s drives the clk inputs of the divider (its clk-rate flops S, FF1 and FF2) and of the
* output stage (its clk buffer, stopped-clock detector and gate). The load here is those gates:
* the widths on clk summed from blocks/div.sp (PMOS 5.8 um, NMOS 4.7 um) and blocks/outbuf.sp
* (PMOS 2.3 um, NMOS 2.3 um), all at L = 0.13 um, on the load's supply vdig, with their routes'
* 3 + 2 fF. The whole cells in this place (benches/osc_loadcheck.sh) cost the bench about 3.7
* times its time for the same frequencies; the check's run is in doc/results/osc-loadcheck-tt.txt.
XMLp vdig clk vdig vdig sg13_lv_pmos w=8.1u l=0.13u ng=9 ad=1.17p as=1.17p pd=10.2u ps=10.2u
XMLn 0 clk 0 0 sg13_lv_nmos w=7u l=0.13u ng=7 ad=1.02p as=1.02p pd=9.1u ps=9.1u
Cwclk clk 0 5f
* ---- clk load (end) ------------------------------------------------------------------------

* temperature probe: an rppd bar across 1 V; its current moves -2.8 % from -40 to 125 C, which
* shows that a rerun really changed the temperature
Vrt rt 0 1
XRt rt 0 0 rppd w=1u l=10u b=0
* the simulator's temperature, read once per transient (no connection to the circuit)
Btp tp 0 V=temper
Rtp tp 0 1meg

* step pacing (no connection to the circuit): 300 MHz through the supply ramp (the first 100 ns),
* off (0 V) while the ring is clamped, then set for each point
Vp1 p1 0 dc 0 sin(0 1 300meg 0 0 0)
Cp1 p1 0 1p
Vp2 p2 0 dc 0 sin(0 1 300meg 0 0 45)
Cp2 p2 0 1p
Vp3 p3 0 dc 0 sin(0 1 300meg 0 0 90)
Cp3 p3 0 1p
Vp4 p4 0 dc 0 sin(0 1 300meg 0 0 135)
Cp4 p4 0 1p
Vp5 p5 0 dc 0 sin(0 1 300meg 0 0 22.5)
Cp5 p5 0 1p
Vp6 p6 0 dc 0 sin(0 1 300meg 0 0 67.5)
Cp6 p6 0 1p
Vp7 p7 0 dc 0 sin(0 1 300meg 0 0 112.5)
Cp7 p7 0 1p
Vp8 p8 0 dc 0 sin(0 1 300meg 0 0 157.5)
Cp8 p8 0 1p

* initial conditions (uic): every node at 0 V with the supplies ramping in, the one state in which
* the kit's OSDI devices (which start uncharged under uic whatever .ic says) and the nodes agree;
* vtune's filter capacitor starts at 0.70 V. The ring is kicked by the clamp's release (its
* outputs load the d2s unequally, so the released ring starts in its differential mode).
.ic v(vtune)=0.7
.csparam vddc={vdd}
* the resistor corner's sheet resistance (rppd: 260 typ, 286 wcs, 234 bcs ohm/sq, set by the header's
* corner library): with the temperature and supply it tells a corner's own condition (see "own")
.csparam rshc={rsh_rppd}

.control
set num_threads=1
setplot const
* ---- plan: 16 bands x 3 window points at the header's temperature; 16 bands at 0.80 V at -40
* and 125 C
let nb = 16
let vwin = vector(3)
let vwin[0] = 0.70
let vwin[1] = 0.80
let vwin[2] = 0.90
let ftab = vector(48) * 0
let okt = vector(48) * 0
let spct = vector(48) * 0
let cyct = vector(48) * 0
let iut = vector(16) * 0
let pwt = vector(16) * 0
let fdr = vector(32) * 0
let okd = vector(32) * 0
let spcd = vector(32) * 0
let irt = vector(3) * 0
let thdr = 0
let own = 1
let every = 0
if $?osc_every_point
  let every = 1
end
let gfoff = 0
let spcmin = 1000
let cycmax = 0
let nfail = 0
let vth = 0.5 * vddc
* settle tolerance among the last three two-period averages (tight at 0.80 V, which drift reads;
* looser at 0.70 and 0.90 V, which only range and overlap read); most rounds a point may take
let tol8 = 4e-4
let tol79 = 1e-3
let tolp = tol8
let maxr = 30
* pacing: sine frequency over ring frequency for about 55 steps a cycle
let kpace = 5.3
* ---- scratch (kept in const so that updates inside the running plot land here)
let tr = 0
let dorun = 0
let njob = 0
let jj = 0
let bnow = 0
let vnow = 0
let kvn = 0
let bprev = 0
let kvprev = 0
let te = 0
let pe = 0
let tnow = 0
let tnext = 0
let rr = 0
let done = 0
let r1 = 0
let r2 = 0
let r3 = 0
let r4 = 0
let r5 = 0
let pa = 0
let pb = 0
let pm = 0
let pd1 = 0
let tolr = 0
let fpt = 0
let spc = 0
let fd = 0
let nst = 0
let tq = 0
let ga = 0
let gb = 0
let na = 0
let bv0 = 0
let bv1 = 0
let bv2 = 0
let bv3 = 0
let idx = 0
let iu = 0
let pw = 0
let gfx = 0
let ifx = 0
let wrel = 0
let dbg1 = 0
let dbg2 = 0

while tr < 3
  let dorun = 1
  if tr > 0 and own = 0
    let dorun = 0
  end
  if tr = 1
    if abs(thdr + 40) < 0.5
      let dorun = 0
    end
  end
  if tr = 2
    if abs(thdr - 125) < 0.5
      let dorun = 0
    end
  end
  if dorun = 1
    reset
    if tr = 1
      option temp = -40
    end
    if tr = 2
      option temp = 125
    end
    * the first point's vtune and band before the start
    if tr = 0
      alter vvt dc = 0.7
    else
      alter vvt dc = 0.8
    end
    save clk ifix xv2i.gf itail tp vrt#branch vcp#branch vosc#branch
    * ---- A: start-up, ring clamped, settle = 1; pacing through the supply ramp only
    stop when time > 100n
    tran 10p 20u 0 2n uic
    delete all
    alter @vp1[sin] = [ 0 0 1e6 0 0 0 ]
    alter @vp2[sin] = [ 0 0 1e6 0 0 45 ]
    alter @vp3[sin] = [ 0 0 1e6 0 0 90 ]
    alter @vp4[sin] = [ 0 0 1e6 0 0 135 ]
    alter @vp5[sin] = [ 0 0 1e6 0 0 22.5 ]
    alter @vp6[sin] = [ 0 0 1e6 0 0 67.5 ]
    alter @vp7[sin] = [ 0 0 1e6 0 0 112.5 ]
    alter @vp8[sin] = [ 0 0 1e6 0 0 157.5 ]
    stop when time > 1u
    resume
    delete all
    let na = 0
    let done = 0
    while done = 0
      let tnow = time[length(time) - 1]
      let tq = tnow - 101n
      meas tran ga find v(xv2i.gf) at=$&tq
      let tq = tnow - 1n
      meas tran gb find v(xv2i.gf) at=$&tq
      if abs(gb - ga) < 20u
        let done = 1
      else
        let na = na + 1
        if na > 4
          let done = 1
          echo "osc: fixed share still moving at the end of the start-up, temperature run $&tr"
        else
          let tnext = tnow + 0.5u
          stop when time > $&tnext
          resume
          delete all
        end
      end
    end
    let tnow = time[length(time) - 1]
    let tq = tnow - 1n
    meas tran ga find v(tp) at=$&tq
    meas tran gb find i(vrt) at=$&tq
    let irt[tr] = -gb
    if tr = 0
      let thdr = ga
      * own: the header is a corner's own process, temperature and supply (tt 27 C 1.20 V, ss_hot
      * 125 C 1.14 V, ff_cold -40 C 1.26 V, each with its resistor corner), where the drift row is
      * read; elsewhere (the temperature and supply ends of the range and overlap rows) only the
      * 0.70 and 0.90 V window points run
      let own = every
      if abs(rshc - 260) < 1 and abs(thdr - 27) < 0.5 and abs(vddc - 1.2) < 0.005
        let own = 1
      end
      if abs(rshc - 286) < 1 and abs(thdr - 125) < 0.5 and abs(vddc - 1.14) < 0.005
        let own = 1
      end
      if abs(rshc - 234) < 1 and abs(thdr + 40) < 0.5 and abs(vddc - 1.26) < 0.005
        let own = 1
      end
      if own = 0
        echo "osc: not a corner's own temperature and supply: window points 0.70 and 0.90 V only, no drift runs"
      end
    end
    * ---- B: freeze the fixed share, release the ring with vtune held through 100 ohm
    alter vset dc = 0
    let tnext = tnow + 2n
    stop when time > $&tnext
    resume
    delete all
    * expected first frequency (band 0): 1.4 GHz, paced high; corrected after the first round
    let pe = 1 / 1.4e9
    let fd = kpace * 1.3 / pe
    alter @vp1[sin] = [ 0 1 $&fd 0 0 0 ]
    alter @vp2[sin] = [ 0 1 $&fd 0 0 45 ]
    alter @vp3[sin] = [ 0 1 $&fd 0 0 90 ]
    alter @vp4[sin] = [ 0 1 $&fd 0 0 135 ]
    alter @vp5[sin] = [ 0 1 $&fd 0 0 22.5 ]
    alter @vp6[sin] = [ 0 1 $&fd 0 0 67.5 ]
    alter @vp7[sin] = [ 0 1 $&fd 0 0 112.5 ]
    alter @vp8[sin] = [ 0 1 $&fd 0 0 157.5 ]
    alter r3 = 100
    let tnow = time[length(time) - 1]
    let tq = tnow + 0.1n
    let tnext = tnow + 2.1n
    alter @vdig[pwl] = [ 0 0 $&tq 0 $&tnext $&vddc ]
    alter vhold dc = $&vddc
    let te = tnow
    let tnext = tnow + 10n
    stop when time > $&tnext
    resume
    delete all
    alter r3 = 24k
    let wrel = 12n
    * ---- C: the points
    if tr = 0
      let njob = 32 + 16 * own
    else
      let njob = 16
    end
    let jj = 0
    let bprev = 0
    let kvprev = 0
    while jj < njob
      if tr = 0
        let bnow = jj - 16 * floor(jj / 16)
        let kvn = floor(jj / 16) * (2 - own)
      else
        let kvn = 1
        let bnow = jj
      end
      let vnow = vwin[kvn]
      if jj > 0
        let bv0 = vddc * (bnow - 2 * floor(bnow / 2))
        let bv1 = vddc * (floor(bnow / 2) - 2 * floor(bnow / 4))
        let bv2 = vddc * (floor(bnow / 4) - 2 * floor(bnow / 8))
        let bv3 = vddc * floor(bnow / 8)
        if kvn = kvprev
          * next band at the same vtune: about 8 % slower
          let pe = pe * 1.09
          let fd = kpace * 1.1 / pe
          alter @vp1[sin] = [ 0 1 $&fd 0 0 0 ]
          alter @vp2[sin] = [ 0 1 $&fd 0 0 45 ]
          alter @vp3[sin] = [ 0 1 $&fd 0 0 90 ]
          alter @vp4[sin] = [ 0 1 $&fd 0 0 135 ]
          alter @vp5[sin] = [ 0 1 $&fd 0 0 22.5 ]
          alter @vp6[sin] = [ 0 1 $&fd 0 0 67.5 ]
          alter @vp7[sin] = [ 0 1 $&fd 0 0 112.5 ]
          alter @vp8[sin] = [ 0 1 $&fd 0 0 157.5 ]
          alter vb0 dc = $&bv0
          alter vb1 dc = $&bv1
          alter vb2 dc = $&bv2
          alter vb3 dc = $&bv3
          let te = time[length(time) - 1]
          let wrel = 0
        else
          * next window point: clamp the ring and ramp the clk load's supply down over 2 ns
          * (5 ns at the point's pacing), move vtune and the band bank with the ring stopped
          * (100 ns at long steps), then ramp vdig up as the ring is released (see vdig).
          alter vhold dc = 0
          let tnow = time[length(time) - 1]
          let tq = tnow + 0.1n
          let tnext = tnow + 2.1n
          alter @vdig[pwl] = [ 0 $&vddc $&tq $&vddc $&tnext 0 ]
          let tnext = tnow + 5n
          stop when time > $&tnext
          resume
          delete all
          alter @vp1[sin] = [ 0 0 1e6 0 0 0 ]
          alter @vp2[sin] = [ 0 0 1e6 0 0 45 ]
          alter @vp3[sin] = [ 0 0 1e6 0 0 90 ]
          alter @vp4[sin] = [ 0 0 1e6 0 0 135 ]
          alter @vp5[sin] = [ 0 0 1e6 0 0 22.5 ]
          alter @vp6[sin] = [ 0 0 1e6 0 0 67.5 ]
          alter @vp7[sin] = [ 0 0 1e6 0 0 112.5 ]
          alter @vp8[sin] = [ 0 0 1e6 0 0 157.5 ]
          alter r3 = 100
          alter vvt dc = $&vnow
          alter vb0 dc = $&bv0
          alter vb1 dc = $&bv1
          alter vb2 dc = $&bv2
          alter vb3 dc = $&bv3
          let tnow = time[length(time) - 1]
          let tnext = tnow + 100n
          stop when time > $&tnext
          resume
          delete all
          let idx = kvprev * 16
          let pe = 1 / 1.4e9
          if okt[idx] = 1
            let pe = 1 / (ftab[idx] * (1 + 1.6 * (vnow - vwin[kvprev])))
          end
          let fd = kpace * 1.2 / pe
          alter @vp1[sin] = [ 0 1 $&fd 0 0 0 ]
          alter @vp2[sin] = [ 0 1 $&fd 0 0 45 ]
          alter @vp3[sin] = [ 0 1 $&fd 0 0 90 ]
          alter @vp4[sin] = [ 0 1 $&fd 0 0 135 ]
          alter @vp5[sin] = [ 0 1 $&fd 0 0 22.5 ]
          alter @vp6[sin] = [ 0 1 $&fd 0 0 67.5 ]
          alter @vp7[sin] = [ 0 1 $&fd 0 0 112.5 ]
          alter @vp8[sin] = [ 0 1 $&fd 0 0 157.5 ]
          let tnow = time[length(time) - 1]
          let tq = tnow + 0.1n
          let tnext = tnow + 2.1n
          alter @vdig[pwl] = [ 0 0 $&tq 0 $&tnext $&vddc ]
          alter vhold dc = $&vddc
          let te = tnow
          let tnext = tnow + 10n
          stop when time > $&tnext
          resume
          delete all
          alter r3 = 24k
          let wrel = 12n
        end
      end
      * ---- measure: run until two successive two-period averages agree
      * after a release at least 12 ns (the tail line's recovery), after a band step 5.8 periods (5 rises)
      let tolp = tol79
      if abs(vnow - 0.8) < 0.01
        let tolp = tol8
      end
      let tnow = time[length(time) - 1]
      let tnext = te + 5.8 * pe
      if tnext < te + wrel
        let tnext = te + wrel
      end
      if tnext < tnow + 2 * pe
        let tnext = tnow + 2 * pe
      end
      stop when time > $&tnext
      resume
      delete all
      let rr = 0
      let done = 0
      while done = 0
        meas tran r5 when v(clk)=$&vth rise=last from=$&te
        let tq = r5 - 0.25 * pe
        meas tran r4 when v(clk)=$&vth rise=last from=$&te to=$&tq
        let pe = r5 - r4
        let tq = r4 - 0.25 * pe
        meas tran r3 when v(clk)=$&vth rise=last from=$&te to=$&tq
        let tq = r3 - 0.25 * pe
        meas tran r2 when v(clk)=$&vth rise=last from=$&te to=$&tq
        let tq = r2 - 0.25 * pe
        meas tran r1 when v(clk)=$&vth rise=last from=$&te to=$&tq
        * three overlapping two-period averages (each holds one period of either parity)
        let pa = r5 - r3
        let pb = r3 - r1
        let pm = r4 - r2
        let pd1 = abs(pa - pm)
        if abs(pm - pb) > pd1
          let pd1 = abs(pm - pb)
        end
        if abs(pa - pb) > pd1
          let pd1 = abs(pa - pb)
        end
        let nst = (time ge r3) * (time lt r5)
        let spc = mean(nst) * length(nst) / 2
        if spc < 50
          * too few steps a cycle: pace faster and start this point's reading again
          let fd = fd * 60 / spc
          alter @vp1[sin] = [ 0 1 $&fd 0 0 0 ]
          alter @vp2[sin] = [ 0 1 $&fd 0 0 45 ]
          alter @vp3[sin] = [ 0 1 $&fd 0 0 90 ]
          alter @vp4[sin] = [ 0 1 $&fd 0 0 135 ]
          alter @vp5[sin] = [ 0 1 $&fd 0 0 22.5 ]
          alter @vp6[sin] = [ 0 1 $&fd 0 0 67.5 ]
          alter @vp7[sin] = [ 0 1 $&fd 0 0 112.5 ]
          alter @vp8[sin] = [ 0 1 $&fd 0 0 157.5 ]
          let te = time[length(time) - 1]
          let tnext = te + 5.8 * pe
        else
          * the divider's 20-cycle pattern leaves about 0.03 % on a two-period average: after
          * four rounds the tolerance widens by a quarter a round (0.1 % at 0.80 V after 10)
          let tolr = tolp
          if rr > 4
            let tolr = tolp * (1 + (rr - 4) / 4)
          end
          if pd1 < tolr * pa
            let done = 1
          else
            let tnow = time[length(time) - 1]
            let tnext = tnow + 2 * pe
          end
        end
        if done = 0
          let rr = rr + 1
          if rr > maxr
            let done = 2
          else
            stop when time > $&tnext
            resume
            delete all
          end
        end
      end
      let fpt = 4 / (r5 - r1)
      let pe = pa / 2
      let dbg1 = (r5 - te) / pe
      let dbg2 = fpt / 1e6
      echo "osc: temperature run $&tr, band $&bnow, vtune $&vnow V: $&dbg2 MHz, $&dbg1 cycles after its step, $&spc steps a cycle"
      * pace the next point from this one, the pacing ratio corrected toward 56 steps a cycle
      if done = 1
        let kpace = fd * pe * 56 / spc
        if kpace > 12
          let kpace = 12
        end
        if kpace < 3
          let kpace = 3
        end
      end
      let fd = kpace / pe
      if done = 1
        if spc < spcmin
          let spcmin = spc
        end
        if (r5 - te) / pe > cycmax
          let cycmax = (r5 - te) / pe
        end
        meas tran gfx avg v(xv2i.gf) from=$&r3 to=$&r5
        meas tran ifx avg v(ifix) from=$&r3 to=$&r5
        if abs(gfx - ifx) > abs(gfoff)
          let gfoff = gfx - ifx
        end
        if tr = 0
          let idx = bnow + 16 * kvn
          let ftab[idx] = fpt
          let okt[idx] = 1
          let spct[idx] = spc
          let cyct[idx] = (r5 - te) / pe
          if kvn = 1
            meas tran iu avg vcp#branch from=$&r3 to=$&r5
            meas tran pw avg vosc#branch from=$&r3 to=$&r5
            let iut[bnow] = iu
            let pwt[bnow] = -pw * vddc
          end
        else
          let idx = bnow + 16 * (tr - 1)
          let fdr[idx] = fpt
          let okd[idx] = 1
          let spcd[idx] = spc
        end
      else
        let nfail = nfail + 1
        echo "osc: band $&bnow at vtune $&vnow did not settle in $&maxr rounds (temperature run $&tr)"
      end
      let bprev = bnow
      let kvprev = kvn
      let jj = jj + 1
    end
  end
  let tr = tr + 1
end

setplot const
* a run whose header sits at a drift end takes that end's 0.80 V points from its own table
if abs(thdr + 40) < 0.5 and own = 1
  let b = 0
  while b < nb
    let fdr[b] = ftab[16 + b]
    let okd[b] = okt[16 + b]
    let b = b + 1
  end
  let irt[1] = irt[0]
end
if abs(thdr - 125) < 0.5 and own = 1
  let b = 0
  while b < nb
    let fdr[16 + b] = ftab[16 + b]
    let okd[16 + b] = okt[16 + b]
    let b = b + 1
  end
  let irt[2] = irt[0]
end

* ---- the table (MHz); a point that failed prints a note, never a number
let b = 0
while b < nb
  if b < 10
    set bs = "0{$&b}"
  else
    set bs = "{$&b}"
  end
  let k = 0
  while k < 3
    let mv = floor(vwin[k] * 1000 + 0.5)
    let idx = b + 16 * k
    if okt[idx] = 1
      let fm = ftab[idx] / 1e6
      echo "f_b{$bs}_v0{$&mv} = $&fm"
    else
      if own = 1 or k <> 1
        echo "osc: no frequency at band $&b, vtune $&mv mV"
      end
    end
    let k = k + 1
  end
  if okt[b] = 1 and okt[b + 16] = 1 and okt[b + 32] = 1
    let kf = (ftab[b + 32] - ftab[b]) / 0.2 / ftab[b + 16]
    echo "kvco_f_b{$bs} = $&kf"
    let iuu = iut[b] * 1e6
    echo "i_unit_ua_b{$bs} = $&iuu"
    let pmw = pwt[b] * 1e3
    echo "p_osc_mw_b{$bs} = $&pmw"
  end
  let b = b + 1
end

* ---- judged figures; a figure with a failed point is not printed
if okt[15] = 1
  let fmin = ftab[15] / 1e6
  echo "fmin_mhz = $&fmin"
end
if okt[32] = 1
  let fmax = ftab[32] / 1e6
  echo "fmax_mhz = $&fmax"
end
let okov = 1
let ovmin = 1e9
let b = 0
while b < nb - 1
  if okt[b] = 1 and okt[b + 32] = 1 and okt[b + 1] = 1 and okt[b + 33] = 1
    let span = ftab[b + 32] - ftab[b]
    let spann = ftab[b + 33] - ftab[b + 1]
    if spann < span
      let span = spann
    end
    let ov = (ftab[b + 33] - ftab[b]) / span * 100
    if ov < ovmin
      let ovmin = ov
    end
  else
    let okov = 0
  end
  let b = b + 1
end
if okov = 1
  echo "overlap_min_pct = $&ovmin"
end
* temperature check: the probe's current must differ by more than 1 % between the two ends
* (a run at no corner's own condition has no drift runs and prints neither)
let okdr = own
if own = 1
let tchk = 0
if irt[1] > 0 and irt[2] > 0
  let tchk = (irt[1] - irt[2]) / irt[2] * 100
end
echo "temp_probe_change_pct = $&tchk"
if tchk < 1
  let okdr = 0
  echo "osc: the drift runs did not change the temperature; no drift_pct"
end
let drmax = 0
let b = 0
while b < nb
  if okd[b] = 1 and okd[16 + b] = 1
    let fc = fdr[b]
    let fh = fdr[16 + b]
    let fl = fc
    if fh < fc
      let fl = fh
    end
    let dsg = (fh - fc) / fl * 100
    if b < 10
      set bs = "0{$&b}"
    else
      set bs = "{$&b}"
    end
    echo "drift_signed_pct_b{$bs} = $&dsg"
    if abs(dsg) > drmax
      let drmax = abs(dsg)
    end
  else
    let okdr = 0
  end
  let b = b + 1
end
if okdr = 1
  echo "drift_pct = $&drmax"
end
end
* ---- the bench's own checks
echo "header_temp_c = $&thdr"
echo "steps_per_cycle_min = $&spcmin"
echo "settle_cycles_max = $&cycmax"
let gfmv = gfoff * 1e3
echo "fixed_share_gate_offset_mv = $&gfmv"
echo "osc_failed_points = $&nfail"
.endc
.end
