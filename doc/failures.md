# Design failures

Each failure met while designing: what was seen (with the run), its cause, the fix.

## 2026-12-21 behavioural ring silent after the first run of a sweep
Seen: the loop bench's band sweep on behavioural cells found no edge in bands 1 to 15 (make behav,
tt, behavioural cells); band 0 ran at 1000 MHz.
Cause: the XSPICE oscillator (d_osc) keeps its state across `tran` runs in one ngspice session and
did not restart after `destroy all`.
Fix: `reset` after each run of the sweep in benches/loop.sh; all 16 bands then read 1000 MHz.

## 2026-12-21 pump delivered no UP charge on PFD pulses
Seen: whole loop from 0.5 ns off lock: the phase error grew by about 1 ps a reference cycle and
vctrl stayed within 0.5 mV (loop bench with every block but the pump behavioural, tt); on a
pulse bench the pump's charge per cycle was 1.15 fC whatever the UP width from 0.2 to 2 ns
(cp alone, tt, schematic), while its DC currents matched within 0.01% (pump bench).
Cause: the UP switch gates' pull-down to vlp (~0.66 V) was an NMOS with its source at vlp: body
effect left it about 0 V of overdrive, so gsu fell 0.4 V in 2 ns and the UP switch never turned
on within a pulse; DC analyses settle it and could not show it.
Fix: the pull-down is a PMOS driven by the complement (10u, Vsg 0.66 to 1.2 V) and vlp has 2.4 pF
of decoupling: 11.2 uA of effective current on 1 and 2 ns UP pulses against DN's 12 uA (cp pulse
bench, tt, schematic).

## 2026-12-21 loop preset 2.7% fast: the ring was measured before its tail line settled
Seen: in the whole deck the first fb edges came 0.56, -0.04, -0.63, -1.15 ns from their reference
edges, fb period 19.47 ns (whole loop, 160 ns, tt, schematic), though the ring measured 1.0 GHz at
the preset vtune (10 to 20 ns after its kick).
Cause: after the kick the ring's tail line recovers over several ns, so the early periods read
slow; the preset vtune was therefore too high.
Fix: the loop bench measures the ring from 20 to 40 ns, then runs the whole deck open loop and
corrects the preset from the ring's frequency in place (kappa from the band's own points).

## 2026-12-21 behavioural v2i passed a voltage, not a current, to the pump's mirror
Seen: loop with the transistor pump and behavioural other blocks: static phase error 1.6 ns,
not locked (make behav, swap cp, tt).
Cause: the behavioural v2i put vtune on the ring's tail line, so the pump mirrored its Icp from a
0.8 V gate voltage instead of the ring's tail diode.
Fix: the behavioural v2i sinks a current and the behavioural ring carries a real tail diode of 27
mirror units and runs at a frequency proportional to its current.

## 2026-12-21 ring at twice the minimum length too slow for band 0
Seen: with inverters 3u/6u at L = 0.26u and no band MIM, the ring ran at only 1.37 GHz unstarved
(vs at 1.15 V, rail-to-rail swing); the same ring at L = 0.13u ran at 2.73 GHz (ring alone with an
ideal 300 uA sink as a stand-in for the v2i, tt, schematic).
Cause: at 1.2 V the PSP lv device at 0.26u gives about half the current per gate capacitance;
the tail cannot starve a ring that is already at its own speed limit.
Fix: main and latch inverters at Lmin (0.13u); flicker kept down by the long tails (L = 0.5u,
the current sets the frequency) and the v2i at L = 1u/2u. Noted as a deviation from "2 x Lmin".

## 2026-12-21 first ring sizing was not current-starved
Seen: inverters 6u/12u with 150 fF fixed MIM per node: vs at 1.08 V, swing 0 to 1.15 V, f only
507 to 574 MHz for 300 to 450 uA of sink (ring alone, tt, schematic); band 15 did not oscillate
inside the window of the design run.
Cause: node capacitance (~300 fF) too large for the inverters: the tails went into triode and the
devices, not the tail current, set the frequency.
Fix: inverters 24u/24u (NMOS as wide as PMOS) with ~170 fF per node (fixed MIM 6.4u x 6.4u),
Cu 4.35u x 4.35u: vs 0.82 to 0.90 V, f follows I^0.82.

## 2026-12-21 drift runs at -40 and 125 C returned the 27 C figures
Seen: ring frequency identical to 6 digits at -40, 27 and 125 C (ring design run, tt).
Cause: `option temp=..` was issued before `reset`; reset re-reads the header's `.temp`.
Fix: `option temp=..` after `reset`; the osc bench also checks an rppd probe's current
(temp_probe_change_pct, 2.5 % between -40 and 125 C) and withholds drift_pct if it did not move.

## 2026-12-21 ring frequency at a fixed current rises 17 to 25 % from -40 to 125 C
Seen: 320 uA sink (ideal stand-in): band 0 1259 -> 1475 MHz, band 15 373 -> 460 MHz
(ring alone, tt, schematic). A degenerated v2i adds a few % more (its share rises with T).
Cause: the virtual supply (swing) follows the thresholds down as T rises: the same current swings
less charge per cycle.
Fix: the v2i's tuning NMOS runs at a high current density (w=5.4u l=1u, Vgs ~0.74 V, 0.3 k of
rppd), above its zero-TC point, so its share falls ~34 % from -40 to 125 C: drift at 0.80 V
-1.4 to +3.3 % over bands 0/8/15 at tt (v2i + ring design run, ideal 20 uA stand-in for the bias).
Open: at ss_hot and ff_cold the balance moves (see the osc bench figures); Kvco/f now depends on
the device's overdrive rather than on a resistor (1.24 to 2.1 /V at ss_hot in the design run).

## 2026-12-21 osc bench operating point took 15 s a run
Seen: "dynamic gmin stepping failed", "true gmin stepping failed", then source stepping: 5400
iterations and 14 to 23 s per operating point (osc bench, tt, schematic with the real div).
Cause: the divider's dynamic (TSPC) nodes; without the divider the point converges in 170
iterations.
Fix: `.options noopiter gminsteps=-1` (source stepping first): 93 iterations, 0.4 s; the bias comes
up to its running point (vtap 0.798 V).

## 2026-12-21 period still moving 7 ns after the kick
Seen: with `.ic v(op)=0.9 v(on)=0` the period went 544, 650, 691 ... 752 ps over 10 cycles
(band 0, vtune 0.80 V, osc bench, tt, schematic), itail dipping 27 mV and recovering over ~7 ns.
Cause: the virtual supplies start from the balanced operating point and fall ~0.1 V as the ring
starts; the tails' gate-drain capacitance pulls the tail line (~3 pF, ~1.2 mS) down with them.
Fix: the kick also sets the virtual supplies to the previous point's running value (vsic): the
third period is within 0.03 % of the settled one.

## 2026-12-21 servo gain short at the top of the window
Seen: servo differential gain 24 dB at tt 0.80 V and 21.8 dB at ss 125 C 0.90 V (loop broken at the
servo's x input, first cut: NMOS pair 4u/1u and then 2u/2u in weak inversion, degenerated by a
resistor between split tails for gm ~10 uS; schematic, design run).
Cause: with vbp at 0.64 to 0.77 V (the UP source's gate) and vctrl at 0.90 V the pair's output
device kept only 0.18 V of Vds, at the edge of saturation at 125 C; degeneration does not raise
gm x ro, the product that sets this gain.
Fix: input pair 1u/8u in strong inversion (its own gm ~11 uS, no resistor; Vgs ~0.5 V gives the
output device 0.29 to 0.39 V), one 3 uA tail, mirror load 12u/3u. Gain 27.3 to 32.6 dB over the
window at tt, ss_hot, ff_cold and at 1.14 V, -40 and 125 C for every process (pump bench).

## 2026-12-21 servo gain read by driving vctrl mixes in the common mode
Seen: servo_gain_db 52 dB at 0.70 V and 27.7 dB at 0.90 V at tt, while the broken-loop
differential gain was 31 to 32 dB (pump bench, tt, schematic).
Cause: with vctrl driven and x following it, v(x) - v(vctrl) is tiny and the pair's common-mode
response dominates the ratio v(vbp)/(v(x) - v(vctrl)).
Fix: the bench drives a 1 nA AC current into x with vctrl held (differential input alone); the
reading agrees with the broken-loop gain within 0.1 dB and is flat from DC to 1 kHz.

## 2026-12-21 servo loop broken at the replica gate read a 10 MHz crossover
Seen: loop gain crossing at 10.6 MHz, 80 deg, for a servo designed for ~1.3 MHz (design run, tt).
Cause: breaking at the replica UP source's gate also broke the Miller capacitor's local loop
around that stage, so the measured loop was not the circuit's.
Fix: break at the servo's x input (series AC source between x and the pair's gate): 1.2 MHz,
68 deg at tt, as expected from gm/cc.

## 2026-12-21 UP/DN mismatch sigma 1.6% in the mismatch run
Seen: worst mismatch over the window up to 3.3% (30 seeds, rms 1.64%), tt mismatch models
(pump bench's DC part, schematic).
Cause: the UP source runs with a short Vds (0.10 V, headroom), so its gds/I is ~4 /V and the Vt
mismatch of the 2u/0.13u UP switches (main against replica) moves nup and the current (0.85% rms
alone); UP and DN sources 18 and 32 um2 a unit added 0.6% each.
Fix: UP switch unit 4u/0.26u (1 um2), UP unit 16u/2u, DN unit 6u/12u: rms 0.89%, worst 1.87% of
30 seeds at tt (2.1% at ff_cold, 1.6% at ss_hot).

## 2026-12-21 recovery bench read the filter's charging current
Seen: Idn 21.9 uA and mismatch 162% 1 us after vctrl returned to 0.80 V (pump_recovery, tt).
Cause: the forcing source was also the ammeter, so it carried the loop filter's C1 recharge
through R1 (tau 0.5 us) along with the pump's current.
Fix: a separate zero-volt ammeter between the pump's pin and the filter node (both benches).

## 2026-12-21 trapezoidal ringing on the recovery reading
Seen: Idn 1 us after the return 1.8% off (ff_cold) and Iup 2.1% off (tt, -40 C, 1.14 V), while the
1% settling time read 0.5 us (pump_recovery, schematic).
Cause: trap integration alternated the pump current by +-2% from one step to the next after
the 0.75 V step, and the reading took a single point.
Fix: trap with xmu = 0.45 (slight damping) in both decks; the same runs read 0.006% and 0.008%.

## 2026-12-21 phase margin 62 deg at ff, 125 C
Seen: servo loop 0.99 MHz, 61.7 deg at vctrl 0.90 V, ff, 1.14 V, 125 C (broken-loop run).
Cause: the nulling resistor (21 k, 1/gm of the replica UP source at tt) fell short of 1/gm when
hot, leaving a right-half-plane zero near 10 MHz.
Fix: rz 32 k (~1.5/gm): 66 deg there, 72 to 75 deg at tt, ss_hot, ff_cold.

## 2026-12-21 PFD reset pulse 0.67 ns, spread 1.78 over corners
Seen: UP/DN both high for 667 ps at tt, 894 ps at ss_hot, 501 ps at ff_cold with e = 0.3 ns
(benches/pfd.sp one-point run, tt/ss_hot/ff_cold, schematic; first cut: reset
NAND -> inverter -> rppd 9.4 k -> cap_cmim 13.5 fF -> NOR(r, enb) -> six NAND3 clear inputs).
Cause: the clear loop held seven gate delays (FO4 is ~47 ps at tt on sg13_lv, not the 25 ps
assumed) and the NOR read the RC ramp slowly; gates set most of the pulse, so the pulse
spread like the gates (ss_hot / ff_cold = 1.78 against 1.67 allowed by 150 to 250 ps).
Fix: the "both set" signal taken from n2 (one gate after the clock) by an OAI21 that also
takes en; one NMOS-heavy inverter reads the RC node and drives the clear; the set path
into qb given two inverters, so set-path gates subtract from the pulse while RC adds.

## 2026-12-21 PFD runt pulses on the later output (dead zone)
Seen: at e = 0 the later output (dn) never crossed vdd/2; qb went down to only 0.27 V and
rose again (benches/pfd.sp one-point run, tt, schematic, rppd 0.5u x 10u to 14u).
Cause: clrb was the RC ramp itself, read by the NAND3 PMOS at ~0.7 vdd, and qb fell
through three series 0.8u NMOS in ~150 ps: the clear began before the set had finished,
and the output chain swallowed the triangle.
Fix: a detector inverter between the RC node and clrb (sharp clear) and 2u series NMOS in
the qb NAND3 (sharp set); both outputs now swing fully at e = 0 at all three corners.

## 2026-12-21 PFD later output's fall skewed 35 ps (history in the output chain)
Seen: with e = 50 ps the later output fell 17 to 35 ps before the earlier one; the side
with the longer pulse always fell last (benches/pfd.sp one-point runs at e = +-1 ns, tt and
ss_hot, schematic).
Cause: nodes set ~200 ps before the clear had not settled: qb fell through three 0.8u
to 2u series NMOS, and the first output inverter was 0.7u/1.4u into ~15 fF.
Fix: qb NAND3 NMOS 3u, output chain 1.5u/3u first and middle stages; fall skew now 9 ps
at tt and 3 ps at ff_cold, but still 31 ps at ss_hot (open, see the report).

## 2026-12-21 pwin delay line never clocked
Seen: out_of_window stayed 0 at e = 2 ns; the latch L sat at 1 (benches/pfd.sp, tt, schematic).
Cause: five inversions from L to clk, so clk was L inverted and the latch held itself.
Fix: clk taken after four inversions and clkb after it; the line runs once a cycle.

## 2026-12-21 pwin flagged an island inside the window at ss_hot
Seen: window edges +0.38 / -0.71 ns at ss_hot against +-0.53 ns at tt (pwin bisection
deck, ss_hot, schematic, sampling up XOR dn).
Cause: the sample fell on the XOR's glitch from the UP/DN fall skew at the end of the
reset pulse (e near Tw less the reset pulse), so the flag was not monotonic in e.
Fix: sample first = up OR dn (one falling edge), with Tw lengthened by the reset pulse
(rppd 0.5u x 36u, cap_cmim 4u x 4u); edges +0.50/-0.47 (tt), +0.66/-0.64 (ss_hot),
+0.37/-0.33 ns (ff_cold) with rppd 32u, before the final 36u run.

## 2026-12-21 PFD rise skew 17 ps when UP was the later input
Seen: (t_dn - t_fb) - (t_up - t_ref) = -17 ps for every e < 0 and +1 ps for e > 0
(benches/pfd.sp sweep, tt, schematic).
Cause: the reset gate's series PMOS put n2u on the top device and n2d on the bottom; the
two set nodes saw different loads (Miller on the inner node).
Fix: the series stack split in two half-width stacks of opposite order.

## 2026-12-21 PFD gain near zero ~2 at ss_hot; reset pulse 270 to 279 ps at e = 0 (OPEN)
Seen: (wup - wdn) - e = -48 ps for e < 0 and +57 to +62 ps for e > 0 (+-15 to -25 ps at
tt); at e = 0 at the pins the pulses are 279 / 270 ps at ss_hot, 229 / 235 ps at tt
(benches/pfd.sp full sweep, ss_hot and tt, schematic, rppd 0.5u x 18u, cap_cmim 3u x 3u).
Cause: the later side's rise is slowed by the reset starting on its own n2 (Miller into
the OAI21's PMOS), and its fall leads because its chain has not settled ~200 ps after
the set; at ss_hot nodes settle slower and both effects double. The set delay that
narrows the pulse spread also shortens qb's low time, which feeds this.
Fix: not found in this cut. Candidates: buffer n2u/n2d before the reset gate; a reset
pulse taken from q (no set delay) with the spread held by a supply-independent delay
(a replica-biased starved stage) instead; cross-coupled output inverters.

## 2026-12-21 divider: reset synchroniser too weak to release in one clk period
Seen: at 3.0 GHz the first fb after rst fell came 1 to 2 clk periods late (N = 10 and 20) while
the steady counts were right (divcount, tt, schematic, first cut).
Cause: the minimum TSPC synchroniser S drove the whole rs net (about 14 fF) through its
dynamic output stage; rs fell only to 0.57 V in one clk-high phase and finished a period later.
Fix: S drives one inverter (rsb), and a 1.0u/2.0u inverter drives rs; rs now falls within
about 170 ps of the clk edge (divcount, tt, 3.0 GHz: first count 10 and 20).

## 2026-12-21 divider: terminal count too slow for a 3 GHz clk
Seen: at 3.0 GHz, N = 10 loaded 7 instead of 2 at the terminal count (tc rose 108 ps before
the ck2 edge; debug run of divcount, tt, schematic).
Cause: tc came through five gates after the counter flops (c0 inverter, XOR, NAND3 into about
13 fF, inverter) with minimum devices: 430 ps of the 667 ps ck2 cycle.
Fix: tc registered one ck2 cycle ahead (tc <- tcb . c2b . xor(c1,c0) . xnor(c0,ext), one NAND4
into a TSPC flop), counter flops giving the complements straight to the logic; counts right
at 3.0 GHz (divcount, tt).

## 2026-12-21 outbuf passed clk with the enable off
Seen: out kept toggling at 1 GHz with 0.40 ns high pulses after bypass rose and the clk enable
ec had fallen (benches/outbuf_glitch.sp, case bypass_0, tt, schematic).
Cause: each gating NAND had its clock NMOS drawn twice, once in the series stack and once
straight to vss, so n1 = ~clk whatever ec was (and n2 = ~ref whatever er was).
Fix: one series NMOS per input (clk over ec, ref over er); the same case then shows ec off
2.0 ns and er on 37.5 ns after bypass, shortest pulse 0.48 ns (tt, schematic).

## 2026-12-21 preset too slow at ss, 1.14 V
Seen: vc1 reached 1% of vtap 574 ns after closing at ss_hot (688 ns at ss, 1.14 V, -40 C);
vctrl 534 ns; tt 430 ns (preset bench, ss_hot and tt, schematic; gate B PMOS 8u, gate A 4u).
Cause: at vtap = 0.76 V the PMOS of gate B has only 0.76 V of Vsg against an ss threshold
raised by body effect (well at vdd), so its Ron (1 to 1.3 kohm at ss, -40 C, from the waveform) adds to the tap's
1.65 kohm (rppd wcs) in series with 48 pF; the NMOS has 0.38 V of gate drive there and helps
only below 0.5 V. The switch cannot simply be widened: the open PMOS leaks 0.05 to 0.065 nA
per um of W at 125 C into the filter (it scales with W alone, not with L, drain area or gate
voltage: the drain-well junction along the gate edge, by inference), so W is capped near
15 um for the 1 nA budget.
Fix: gate B's PMOS 12u (4 fingers) with its well switched to vtap while
closed and to vdd while open (no body effect when on, junction reverse-biased when off); gate A
cut to 2u/1u since vctrl follows vc1 through R1 (15 ns); tap Thevenin 1.5 -> 1.25 kohm. vc1 at
1% in 431 ns at ss_hot, 476 ns at ss, 1.14 V, -40 C, 330 ns at tt; leakage 0.61 to 0.91 nA at
125 C (preset bench, tt/ss_hot/ff_cold, schematic). Cost: the tap draws 213 uA, bias power
0.306 mW at tt (budget 0.3).

## 2026-12-21 start-up device left on after a cut of the sense device
Seen: ib_fix 22.25 uA at -40 C against 20.37 before, TC -713 ppm/K (bias bench, tt, schematic),
after the start-up sense Mx was cut from w=4u to w=1u to save 4 uA.
Cause: the pull-up Mw (w=0.3u l=8u) gives about 1 uA at Vsg = 1.2 V, more than the quarter-size
Mx (1.2 uA at -40 C barely): x stayed at 0.7 to 0.85 V and Msu kept injecting into the core.
Fix: Mw l=8u -> 24u (~0.3 uA); x back to tens of mV, ib_fix 20.37/20.30/19.83 uA at
-40/27/125 C (tune run, tt, schematic).

## 2026-12-21 vtap misses its +-15 mV budget at the supply ends (open)
Seen: vtap 0.7593 V at 1.14 V and 0.8406 V at 1.26 V (-40 and 125 C; tt, ss_hot and ff_cold
processes), 0.7993 V at tt; over process and temperature at one supply it moves under 2 mV
(bias bench, all three corners, schematic).
Cause: the tap is 2/3 of vdd. The other sources of a fixed 0.8 V on this kit move more: a
beta-multiplier current into a resistor (I R ~ 1/(mu R)) moves +-10% with the rppd corner and
rises about 50% from 27 to 125 C; a Vgs-plus-PTAT reference moves with Vth (Vgs of the 2u/2u
NMOS at 10 uA: 0.429 ff, 0.472 tt, 0.517 V ss) times about 1.9, i.e. +-70 mV (hand estimate); a pnpMPA bandgap
needs an amplifier (Vbe 0.84 V at -40 C, 2 uA, leaves no room for a stacked self-biased core
at 1.14 V). A current-fed tap of 1.25 kohm would also cost 0.6 mA.
Fix: none in this cut. Either the window budget takes the preset as ratiometric (+-5% of 0.80 V
= +-40 mV at the supply ends), or a later bias gets a Banba-type pnpMPA reference with its own
amplifier and a buffered tap.

## 2026-12-21 bench: settling and start-up times read 10x too short
Seen: start-up 106 ns, preset settling 45 ns with 0.2% error left at 0.5 us (bias and preset
benches, tt, schematic), inconsistent with a 75 ns time constant.
Cause: in an ngspice control block `let e = abs(x) > 0.01` is an output redirection to a file
named 0.01, not a comparison: e was abs(x) and the 'when e=0.5' crossing was at 50% error.
Also a pwl supply with a dc value starts the transient from that dc operating point, not 0 V.
Fix: the benches measure 'when e=0.01 fall=last' on the error itself and give the supplies
dc 0 (the operating points alter it); start-up then reads 146 to 205 ns and settling 330 ns at tt (final schematic).

## 2026-12-21 bench: leakage of 48 nA at -40 C was the operating point's residue
Seen: open-gate leakage 48 nA at ss, 1.14 V, -40 C, against 0.0002 nA in a deck of its own
(preset bench, ss_hot, schematic).
Cause: the settling deck in the same file made the operating point fail gmin and source stepping;
ngspice's transient operating point then left displacement currents in the meters.
Fix: the settling deck's supply is 0 V in DC, so each leakage operating point converges directly.

## 2026-12-21 reference spur read 0.15% low on a known 1 ps PM
Seen: `spur` gave pm_amplitude_ps = 0.9985 for a 1 ps, 50 MHz timing sinusoid on 400 edges at
1 GHz (20 reference periods), and 1.0034 on 200 edges; the test wanted 1 ps +- 1 fs (meas_tests,
no simulator).
Cause: the least-squares line t_k = a + k T, taken before the Fourier sum, takes up a part of the
sinusoid itself (of order 3%/M over M reference periods, depending on its phase); the definition
does this, not the code.
Fix: tolerance 0.5% (20 periods) and 1% (10 periods), still 6 dB away from a factor of 2; the
bias is stated in spur.cpp and meas/README.md. 43 passed, 0 failed.

## 2026-12-21 pump leaves about 116 ps of static phase offset and a wandering phase (closed)
Seen: with the transistor pump and behavioural other blocks the loop holds fb about 116 ps ahead
of ref, wandering by +-40 ps from cycle to cycle, reference spur -36 dBc (make behav, swap cp, tt,
schematic); the whole transistor loop sat near -150 ps for 0.3 us before moving on (loop bench
design run, 0.8 us of settling, tt).
Cause: not found yet. Candidates: the UP path still delivers less charge than DN on short pulses
(11.2 against 12 uA effective, cp pulse bench) and charge moves between vlp and the UP switch
gates at each edge; the servo's loop (about 1 MHz) may interact with the PFD loop.
Fix: none yet; static_phase_error stays pending with its figure.
Closed later: the cause was the servo railing in lock (the UP drivers' switch-gate charge into
vlp, design review F1; note "the servo rails in lock" and the pump's redesign notes below). With
the regulated driver rails and the held dump node the loop bench's settling run read 6.8, 18.0 and
0.35 ps of static phase error at tt, ss_hot and ff_cold, and the whole-transistor settle 7.0 ps
at tt (loop and loop-full design runs, schematic; doc/results/loop-full-tt.txt).

## 2026-12-22 loop bench: behavioural fb edge placed to +-0.2 ns by the time step
Seen: a B-source fb (an ideal 50 ps edge computed from an integrated phase) driving the divider's
output gates came 20.05, 20.07, 20.19, 19.64 ns apart at a constant control voltage (run (a) of
the loop bench, behavioural oscillator alone, tt, 0.5 ns maximum step); chgtol down to 1e-17 and a
1 kohm/1 pF load on the edge did not change it.
Cause: the solver stepped over the edge: nothing tells it the edge is coming, and the truncation
error of the step that jumps it was accepted.
Fix: fb from an XSPICE d_osc at f(vtune)/20 (it puts a time point at each edge) and a 50 ps
dac_bridge: edges 20.0000 ns apart, 0.03 ps a cycle from the analog integral of the same
frequency under a 2 mV, 50 MHz ripple (d_osc test deck, no transistors).

## 2026-12-22 loop bench: operating point failed with pd and bypass through 200 ohm
Seen: "Transient op failed, timestep too small", singular matrix at the output stage's resistor
node, band 8 at 0.80 V (loop bench ring run, tt, schematic); band 2 converged.
Cause: not found; pd and bypass were driven through 200 ohm, where the earlier bench drove them
directly.
Fix: pd and bypass driven directly (static levels); the other controls keep their 200 ohm. All
SAR bands then converge (loop bench, tt).

## 2026-12-22 loop bench: ring fit from one staircase run did not settle
Seen: vtune stepped 0.70, 0.75, 0.80, 0.85, 0.90 V, 8 ns each, in one run read 0.3% (0.70 V),
0.08% (0.80 V) and 0.16% (0.90 V) off separate 16 to 20 ns runs from a kick, still moving 5 ns
after each step (ring in place, band 2, tt, schematic).
Cause: the tail line and the ring take several ns to follow a step of the v2i's current.
Fix: one run from a kick per fit point, measured from 8 ns (four points, 16 ns each).

## 2026-12-22 loop bench (two-run form): static phase error 88 ps at ff_cold, 178 ps at ss_hot (closed)
Seen: run (a) (PFD, pump, filter, preset, bias, pwin schematic; oscillator and divider
behavioural, fitted at the corner) locks at every corner with static_phase_error_ps 68.0 (tt),
177.8 (ss_hot), 88.4 (ff_cold); limit 80. Run (b) (all schematic, 10 cycles from run (a)'s
voltages) drifts on to about -137 ps at tt and -208 ps at ss_hot. In run (a) the pump's replica
node x fell from 0.776 V to 0.16 V and nz from 0.773 to 0.08 V over 55 cycles at tt while vlp rose
from 0.665 to 0.78 V; the pump's pulsed run gives qnet 1.27 to 1.55 fC a cycle and dvbp -200 to
-730 mV after 2 us (pump_pulse, ff_cold, ss_hot; at tt it aborts at 0.97 us, timestep too small).
Cause: the pump's servo does not hold while pulsing (design review F1, F2), so the static offset
follows its drift; not the bench's (run (b) matches its count and correction at every corner).
Fix: none in the bench; the pump's redesign. With the pump, PFD, bias and v2i of later the same
day (servo held: x within 0.2 mV of vctrl in run (a), tt) the same bench gives 6.8 ps at tt
(signoff sim, with the pump's pulsed run), 18.0 ps at ss_hot and 0.3 ps at ff_cold (design runs);
run (b) ends within 10 ps of run (a)'s offset at every corner.

## 2026-12-22 loop bench: whole-deck operating point fails at some bands and corners
Seen: "Transient op failed, timestep too small" (singular matrix at an output-stage resistor or a
divider node) on the ring runs at band 4, 2 and 3 (tt) and band 5 at 0.75 V (ff_cold), and on
run (b) at ff_cold once the pump's capacitor nodes were held too (loop bench, schematic, blocks of
this day); the same decks converged before small changes to bias, pump or PFD, and converge when
any one of them is reverted: the operating point is marginal, not wrong.
Cause: source stepping from zero through the divider's dynamic nodes and the kit's resistor
models; no single solver recipe converged everywhere.
Fix: each deck tries recipes in turn and says which (ring.txt, stderr): A source stepping, B
Newton from an earlier run's operating point, D as A with 10 Gohm instead of 1 Tohm to ground,
C ngspice's default order; run (b) starts from the operating point with the filter's voltages
alone (B). Every run at tt and ff_cold then converged (band 3 at tt on D only).

## 2026-12-22 loop bench: ring frequency lost the edges at the ends of its window
Seen: "pllmeas: freq: fewer than 2 rising edges in [T0, T1]" on band 8 at ss_hot (441 MHz, three
clk edges from 8 to 16 ns; loop bench ring run, schematic).
Cause: the bench passed the first and last edge times as T0 and T1; an edge exactly at T0 is not
armed and one exactly at T1 is not completed inside the window, so two of three were dropped (at
1 GHz enough remained and the figure was right).
Fix: frequency over the fixed window 8 to 16 ns (band 8 at ss_hot: 440.94 MHz; band 2 at tt:
1036.46 MHz, unchanged).

## 2026-12-22 pump in lock: the servo rails within 1 us of pulsing (review F1 reproduced)
Seen: with the PFD driving the pump at zero phase error, vbp fell from 0.769 to 0.041 V and x by
369 mV within 2 us; net charge +1.27 fC a reference cycle at vctrl 0.70 V (pulsed bench, tt,
schematic, pump before this change); the DC bench read 0.002 % mismatch.
Cause: each UP edge moves ~20 fC of switch-gate charge (plus driver crowbar) into vlp, about 2 to
3 uA on average, against a 1.5 uA copy branch that can only source; vlp climbs until the UP
source leaves saturation. The DN rail vhn (0.22 pF, 1.6 uA refill through a ~70 k diode stack)
sagged 130 mV with 4u pull-ups.
Fix: vlp and vhn held by shunt regulators (amplifier against the switch-copy references vlr, vhr)
with 4.8 and 2.4 pF; see the notes below for the rest (pulsed bench).

## 2026-12-22 attempt: a stronger copy branch for vlp
Seen: sink 6 uA instead of 1.5 uA on vlp: vbp held within 1 mV, but vlp sat at 0.17 V instead of
0.65 V (pulsed bench, tt, schematic, trial copy).
Cause: the 80 k Ra that sets nup's 0.1 V drop then carries 6 uA; any passive copy branch moves by
(Ra + 1/gm) x the switching current (tens of mV for 2 uA).
Fix: a regulator (amplifier and shunt) instead; not a bigger branch.

## 2026-12-22 pulsed bench: net charge misread with default step control
Seen: per-cycle net charge alternating -0.20 and -1.33 fC from one cycle to the next with 1 ns
longest step and default tolerances (64 points a cycle); 10 ps and 5 ps uniform steps read -0.613
and -0.600 fC (pulsed bench, tt, schematic, a trial pump). Later, with coarse steps up to 1.78 us
and fine steps after, vlp moved 25 mV within 10 cycles of the change (ss_hot): the coarse part had
misread the gate charge into the rails, and the last ten cycles were read during the move.
Cause: chgtol (10 fC) and trtol 7 let the steps across the 200 ps pulses grow far too long.
Fix: gear with trtol=1 and 250 ps longest step for the whole run (continuous across the change:
vlp 0.6170 to 0.6156 V), plus a breakpoint guide every 12.5 ps over 5.3 to 8.3 ns of the last 11
cycles (12.5 ps guide against a guide over the whole cycle: 1.258 against 1.255 fC, ss_hot).

## 2026-12-22 pulsed bench: timestep too small at node vdd
Seen: "timestep too small ... trouble with node vdd" at 0.13 to 0.97 us, about 1 ns after a reset
pulse, with trap (200 ps and 1 ns steps) and gear (1 ns); runs that passed at another setting
(pulsed bench, tt and ff_cold, schematic).
Cause: not found; Newton loses the PFD's settling nodes after a long step (all PFD flip-flop nodes
move in the failing step). Without pwin the operating point failed the same way.
Fix: gear, 250 ps longest step, 10 pF supply-grid estimate on vdd; a run that stops short is
repeated with 50 ps steps (run_deck.sh still fails on the message, so the first run must pass).

## 2026-12-22 attempt: UP dump into vlp, DN dump from vhn (charge sharing with vctrl)
Seen: with the regulated rails and the dumps into them, net charge +0.06, -0.16, -0.38 fC at
vctrl 0.70, 0.80, 0.90 V: a slope of about -0.22 fC per 0.1 V (pulsed bench, 200 ns, tt,
schematic, trial).
Cause: the dump switch's drain (vlp 0.65 V, vhn 0.9 V) differs from the main switch's (vctrl), so
with DIBL nup and ndn sit at other levels when the main switch is on; C(nup) x that difference is
lost every pulse and grows with vctrl.
Fix: both dumps go to one node vdm held at vctrl by an amplifier (UP current in, DN current out,
so it carries only their difference in idle): the slope vanished (-0.54, -0.50, -0.46 fC). First
cut had an NMOS shunt on vdm that the amplifier could not turn off (its output cannot fall below
the pair's tail): vdm sat at 0.53 V; a PMOS shunt with a 1.5 uA standing sink holds it at vctrl.

## 2026-12-22 attempt: make-before-break by weak or delayed let-go
Seen: net charge -0.5 to -1.45 fC with weak let-go devices, -0.2 to +0.1 fC at tt with a let-go
delayed by two inverters, but at ss_hot the delay ate into the 230 ps pulse (the dump gate
peaked at 0.83 V) and UP and DN lost 30 % of their charge each (pulsed bench, tt and ss_hot,
schematic, trials). With ideal 20 ps gate ramps (a test deck only) UP lost 0.18 fC crossing at
mid-swing and 0.06 fC with 18 ps of overlap; DN lost 0.04 fC.
Cause: the UP source has ~0.1 V of Vds (headroom at 0.90 V): whenever both UP switches are off,
or the on gate sits a few mV from the idle level, nup moves and C(nup) x that move is lost; the
DN source (0.4 V) is indifferent. Delays a sizable part of the PFD pulse change each side's
window by a different amount at each corner.
Fix: open; see the pump's report figures for the variant kept.

## 2026-12-22 DN switch gates kicked past their rail by the PFD's edges
Seen: at each dn edge the dump switch's gate went ~0.25 V above vhn and ndn ~0.2 V up; -0.36 to
-0.45 fC a cycle at tt, ss_hot and ff_cold (pulsed bench, schematic).
Cause: every driver device on the ~12 fF DN gate nodes was gated by the same PFD output, so their
gate overlaps added instead of cancelling (the UP drivers have one PMOS and one NMOS on
complementary inputs).
Fix: a 6u NMOS from vhn on the complementary input of each DN gate node: tt +0.02, +0.06,
+0.10 fC at 0.70, 0.80, 0.90 V (pulsed bench, tt, schematic, before the step-control fix above).

## 2026-12-22 PFD's later output is a runt at zero phase error with the pump as load (ss_hot)
Seen: dnb fell only to 0.19 V and the DN pump delivered 0.24 fC instead of ~2.7 fC when DN was
the later side by ~10 ps; +1.26 fC a cycle; in another run of the same circuit DN was earlier and
the figure was +0.15 fC (pulsed bench, ss_hot, schematic).
Cause: the pump hung 13 to 25 um of gate on each PFD output (drivers), more than the PFD was
sized for (design review, F4); the later output's transition does not finish before the reset.
Fix: two-inverter input buffers in the pump (~1.5 um of gate on each PFD output): outputs swing
fully; the buffered drivers changed the balance (see the report figures).

## 2026-12-22 osc bench: initial conditions do not hold on the kit's MOS devices under uic
Seen: with uic, a node held only by MOS capacitance left its .ic value within the first step (the
bias's pg, .ic 0.52 V, read 0.11 V at 0.1 fs; an NMOS gate fed through 1 Mohm, .ic 1.0 V, read
0.23 V, while a plain capacitor kept its 1.0 V), the bias restarted from off, and a start at vdd
with the devices uncharged ended in 'timestep too small' (osc bench, tt 125 C, schematic).
Cause: the PSP devices (OSDI) start with their charges at 0 V whatever .ic says, so a uic start
is a start from uncharged devices.
Fix: each transient starts from 0 V everywhere with the supplies ramped in over 50 ns (a
power-up); a bench clamp on the tail line holds the ring while the bias starts and the fixed
share's filter settles (1 us at long steps), then releases it (osc bench, every corner below).

## 2026-12-22 osc bench: divider's dynamic nodes ended start-ups in 'timestep too small'
Seen: start-ups with clk stopped ended in 'timestep too small' 35 to 280 ns in (trouble at vd2s or
vosc) at ff_cold 125 C, x_ff_hot, x_ss_bcs, x_ss_cold and ss_hot -40 C, with the divider's
ck2-domain nodes drifting and one alternating in sign from step to step; a step of vdig at the
ring's release failed the same way at tt and ff_cold, and so did a 100 ns clamp with the divider
left powered at x_ff_hot and x_ss_bcs (osc bench start-up and full runs, schematic).
Cause: with clk stopped from power-up the TSPC nodes float on leakage through the logic's
thresholds at 2 ns steps, and trapezoidal integration rings on them.
Fix: the divider's and output stage's supply ramps in over 2 ns only as the ring is released (and
down over 2 ns while it is clamped), so they only ever run clocked: 21 start-ups (7 corners x -40,
27, 125 C) clean (start-up runs), and no ngspice error in the final osc bench runs at tt, ss_hot,
ff_cold, the four crossings and signoff's five ss_hot runs.

## 2026-12-22 osc bench: 9 to 14 minutes a run against a budget of 2 (closed)
Seen: 873 s at tt in the bench's first uic form; 600 to 860 s a run in its final form (osc bench,
every corner and crossing, one core each, two runs at once on a shared machine); signoff's osc run
at ss_hot 548 s and its four at points 700 to 800 s each, 3881 s for the five on one core.
Cause: each ring cycle costs about 0.5 s: about 375 PSP devices, the divider and output stage 77 %
of the load time (1.8 ms an iteration quiet, 2.6 to 3 ms with the machine loaded), about 4
Newton iterations a step, 50 or more steps a cycle; each of the 64 to 80 points needs about 6
cycles to settle and be read (the tail line's recovery; a switched-off bit's plate recharged by
its keeper, up to 11 ns), and each release of the ring about 20.
Fix (partial): no operating point or re-parse per point; one transient per temperature; the
ring clamped (long steps) while the bias settles; steps paced at about 56 a cycle by isolated sine
sources rather than one tmax for all bands; a point ends when two successive two-period averages
agree; a run at -40 or 125 C reuses its own 0.80 V row. Still 4 to 6 times the budget: open.
Fix: the d2s is loaded by the gates that clk drives in the divider and the output stage (PMOS
8.1 um, NMOS 7.0 um at L = 0.13 um, summed from the two cells, and their routes' 5 fF) instead of
the whole cells, whose 300 devices were evaluated at every step. Design runs of the 48 window
points at tt, the same deck otherwise (make osc-loadcheck, doc/results/osc-loadcheck-tt.txt,
schematic): 100 s against 392 s on one core; frequencies 0.022 % apart on average, worst 0.49 %
(band 8 at 0.90 V; band 4 at 0.90 V 0.26 %: the points right after the largest band steps, where
the settle rule at the window's ends, 0.1 % widening after four rounds, decides; an earlier pair
of runs, 10 fF of capacitance against the whole cells, put band 4 at 0.90 V 0.29 % apart and band
8 0.14 %, mean 0.004 %). signoff sim
osc at tt: the five runs (80 and 4 x 64 points) in 270 s wall on four cores, every row met,
ring drift 3.20 %.

## 2026-12-22 v2i settle switch off at ss, -40 C, 1.14 V
Seen: with settle = 1 the fixed share's gate gf was still 21 mV short of ifix 1 us and 6.6 mV short
2 us after the supply came up (bias + v2i from 0 V, ss, -40 C, 1.14 V, schematic); the osc bench's
-40 C run at ss_hot read its points with gf 2.9 mV short (frequency -1.1 %, drift +1.1 %).
Cause: the NMOS switch (gate at vdd) passes ifix at about 0.6 V: with body effect its overdrive
is about zero at ss, -40 C.
Fix: a transmission gate whose PMOS sits in its own n-well tied to ifix: gf within 0.01 mV 1.0 us
after the supply came up at tt, ss and ff processes, -40 and 125 C (same runs).

## 2026-12-22 ring drift: attempt 2 (fixed share's temperature coefficient), still missed
Seen: with the bench above, attempt 1's design drifts 4.41 % at tt (band 0 -4.4 %, band 7 +1.7 %),
7.63 % at ff_cold (band 0 -7.6 %), 5.30 % at ss_hot (band 7 +5.3 %) (osc bench's drift points,
bands 0, 3, 7, 15, schematic); a settled operating-point run of 45 ns gave band 0 -4.33 % and band
7 +1.72 % at tt, so the 2.71 % once read at tt was not reproduced.
Cause: two parts. (1) The ring alone at a fixed current rises 14 to 17 % (band 0) and 21 to 24 %
(bands 3 to 15) from -40 to 125 C: band 0 is partly limited by its inverters (f ~ I^0.71 against
I^0.82 elsewhere), so no current TC holds every band better than about +-3 % at one corner.
(2) The v2i's current TC moves with process the wrong way: -23.0 % at ff_cold, -20.7 % at tt,
-18.2 % at ss_hot (operating points of bias + v2i at 0.80 V), because at a fixed vtune the tuning
NMOS carries more of the current, and falls faster, at ff; the ring alone would need about -17.5 %
at ff and -20.5 % at ss.
Fix tried: the fixed share's TC raised, Rc 20.4u -> 23.4u and Rs 19.6u -> 18.6u (ib_fix from -2.7 %
to +1.7 % over -40 to 125 C): 6.14 % at ff_cold, 7.04 % at ss_hot (same drift points). Kept
halfway (Rc 21.9u, Rs 18.6u: ib_fix +70 ppm/K at tt): 3.27 % at tt (band 0 -3.3 %, band 7
+3.0 %), 6.18 % at ff_cold (band 0), 6.53 % at ss_hot (band 7; also signoff's run), 7.05 % at
x_ss_cold, 5.94 % at x_ff_hot, 6.86 % at x_ss_bcs, 6.47 % at x_ff_wcs (osc bench, all bands).
Operating-point search over the listed knobs (tuning NMOS W 5.4u to 16u, rppd or rsil (+3100
ppm/K) degeneration 0.3 to 1.6 k, fixed share 2x to 6x, ib_fix from all PTAT to all CTAT), each
scored against the ring's measured TC: none below 6.3 % worst, as the ss-to-ff slope of the
current TC stays +4 to +8 %.

## 2026-12-22 ring drift: attempt 3 (band spread, ring inverters), not kept
Seen: main inverters 24u -> 32u with the fixed MIM 6.4u -> 4.8u (band 0 more starved): band 0
-4.08 %, band 7 +3.02 % at tt, a spread of 7.1 % against 6.1 %, every band about 10 % faster (osc
bench's drift points, tt, schematic).
Cause: stronger inverters lower the swing, which raises the starved bands' own TC more than band
0's.
Fix: none kept. Open: drift <= 4 % needs a reference for the ring current whose TC does not follow
the MOS threshold across process (for instance Vbe/R from the kit's pnpMPA, with an amplifier, in
the bias), and band 0 made current-limited like the others (more C0 and more current: power).

## 2026-12-22 Kvco/f outside 1.35 to 1.9 /V at the corners' ends (open)
Seen: Kvco/f at 0.80 V 1.24 (band 0), 1.28, 1.32 (bands 1, 2), 1.38 to 1.39 (bands 8 to 15) at
ss_hot, where 1 GHz lies in band 0 or 1; 1.09 to 1.20 at x_ff_hot and 1.09 to 1.24 at x_ss_bcs
(both 125 C, 1.14 V); 1.89 to 2.14 at x_ss_cold (-40 C, 1.26 V); 1.48 to 1.70 at tt, 1.57 to 1.78
at ff_cold (osc bench, schematic).
Cause: band 0's lower exponent (f ~ I^0.71) and the tuning share's process spread; the corners'
spread of Kvco/f (about 1.7x) is wider than the window's 1.41x.
Fix: none in this cut (the wider tuning NMOS that lifts ss_hot to 1.46 takes ff_cold to 1.98 and the
ring current at 1 GHz up 36 %, operating-point search above).

## 2026-12-22 band plan: band 15 at 0.80 V 529 MHz at ff_cold (open)
Seen: band 15 at 0.80 V 529 MHz at ff_cold (-40 C) and 524 MHz at 125 C, against the band plan's
475 MHz at the fastest corner; band 0 at 0.80 V 1080 MHz at ss_hot (125 C) and 1081 MHz at -40 C,
above 1050 (osc bench, schematic).
Cause: the ring's frequency spreads 1.9x over process at band 15 (284 MHz ss_hot to 529 MHz
ff_cold at 0.80 V), more than the plan's +-20 %: the v2i's current alone moves +-15 % (309 to 415 uA
at -40 C, 0.80 V).
Fix: none in this cut; needs more capacitance on band 15 (a larger Cu) with the overlap kept, or a
ring current less dependent on process.

## 2026-12-22 osc bench accepted a point 0.3 % short of its settled value
Seen: band 7 at 0.80 V read 444.49 MHz 5.4 cycles after its step in one run and 445.93 MHz 9.6
cycles after it in another; drift 6.83 % against 6.48 % (osc bench, ss, -40 C, 1.14 V, schematic).
Cause: the settle test compared two successive two-period averages; a ring settling with an
overshoot passed it once on the way.
Fix: the test takes the three overlapping two-period averages of the last four periods (each holds
one period of either parity of the divider's alternation) and a tighter 0.04 % at 0.80 V (the
final runs below).

## 2026-12-22 buffered pump inputs: UP short of DN by ~0.4 fC at every corner
Seen: with two-inverter input buffers the net charge was -0.41 fC at tt and -0.46 fC at ss_hot
(0.80 V); a DN let-go delay two inverters longer moved it to +0.02 and +0.34 fC, i.e. by an
amount that grows at ss_hot (pulsed bench, 2 us, gear/trtol=1 numerics, schematic, trials).
Cause: the UP source's charge lost around each make-before-break overlap is larger than the DN
side's; a longer DN delay trims it with gate delays, which spread over corners.
Fix: the DN gate nodes' complementary-input NMOS from vhn widened 6u -> 12u -> 20u instead (a
charge, not a delay: the shift is about the same at every corner): -0.08 fC at tt, +0.11 fC at
ss_hot (0.80 V). Full pulsed bench with that pump: tt -0.088 / -0.045 / +0.005, ss_hot +0.119 /
+0.165 / +0.223, ff_cold -0.091 / -0.071 / -0.043 fC at 0.70 / 0.80 / 0.90 V; vbp and x within
0.5 mV of the DC point after 2 us (pulsed bench, schematic, PFD before its 2026-12-22 resizing).

## 2026-12-22 pump mismatch margin in the mismatch run halved
Seen: worst UP/DN mismatch 3.55 % of 30 samples (was 1.87 %) (signoff pump bench, tt, 30
mismatch samples, schematic).
Cause: the UP switch unit went from 4u/0.26u to 4u/0.13u (half the gate charge the drivers and
vlp carry); its area sets the main/replica nup difference that the short-Vds UP source turns into
current.
Fix: none yet; met (limit 5 %). A 4u/0.26u switch gives the margin back but moves the balance
(about +0.3 fC at tt in a trial) and needs the drivers retrimmed.

## 2026-12-22 pump balance moves with temperature: crossings miss the 0.3 fC budget
Seen: net charge -0.573 / -0.563 / -0.545 fC at x_ss_cold and +0.520 / +0.552 / +0.593 fC at
x_ff_hot and -0.361 / -0.363 / -0.364 fC at x_ff_wcs (0.70 / 0.80 / 0.90 V), while tt, ss_hot and ff_cold read -0.19 to +0.07 fC (pulsed
bench, 2 us, schematic, PFD as resized on 2026-12-22).
Cause: the UP/DN balance rises by roughly +0.9 fC from -40 to 125 C and +0.45 fC from ss to ff;
the specification's corners pair slow with hot and fast with cold, so they cancel there and add
at the crossings. Not traced to one device yet (candidates: the UP source's short Vds, whose
Vdsat grows hot; the DN neutralizer's kick, a fixed charge against a pulse that shrinks).
Fix: open.

## 2026-12-22 no pump pulses at zero phase error at x_ss_bcs
Seen: at zero phase error the PFD's up and upb reached only 0.88 and 0.36 V (1.14 V supply); the
pump's input buffers did not switch, so the pump carried no pulses: net charge +0.015 fC and vbp
within 0.003 mV read as a pass but mean a dead zone (pulsed bench and a 100 ns probe run,
x_ss_bcs, schematic). 5 ns of phase error gives full pulses (Icp 11.67 uA).
Cause: ss gates with bcs rppd/cap_cmim shorten the PFD's reset pulse below what its output chain
can swing; the pump's buffers (threshold near mid-rail) need a full-swing pulse.
Fix: the PFD's clear now also waits for both outputs (note "PFD reset: the timer and both outputs
into one clear gate"): full swing at x_ss_bcs, and the pulsed bench there reads +0.20 / +0.24 /
+0.29 fC at 0.70 / 0.80 / 0.90 V with pump_uw 43.3 uW (pulses present; pulsed design run, schematic).

## 2026-12-22 PFD with the pump as its load: reset pulse 278 ps at ss_hot, UP/DN skew to 17 ps
Seen: with blocks/cp.sp (its drivers then hung about 11 um of PMOS gate on up and upb, 2 um on dn
and dnb) and the loop filter as the load, in place of 6 um of gate on each output: reset pulse
229/236 ps (UP/DN) at tt, 278/271 at ss_hot, 178/192 at ff_cold; rise skew -12.5, -4.2, -17.2 ps;
fall skew -4.9, -10.7, -3.4 ps (pfd bench, zero phase error, schematic; design review F4).
Cause: the lighter dn and dnb switched earlier on both edges (about 0.75 ps a fF at tt); the reset
delay had been set with the lighter load.
Fix: while the pump's drivers sat on the outputs, matching dummy gates on dn and dnb (6u PMOS, then
with a 4u NMOS as the pump's drivers changed) held the skews within -6 to +7 ps; once the pump took
its inputs through its own buffers (about 2 um of gate on each output, all alike) the dummies were
removed. The reset delay was re-set with a sharper qb (notes below). Final: 203/207 ps at tt,
242/236 at ss_hot, 162/169 at ff_cold; skews -3.0/+0.4, +4.4/-1.4, -6.3/+0.5 ps (pfd bench,
schematic, pump with input buffers).

## 2026-12-22 attempt: PFD load balance with a MIM, and a reset resistor of 13u
Seen: 12 fF of cap_cmim on dn and dnb with rppd 16u: rise skew -3.2 / +11.5 / -11.5 ps at tt /
ss_hot / ff_cold; with rppd 13u the pulse fell to 144/158 ps at tt and the later output was a runt
at ss_hot (pfd bench quick points, schematic).
Cause: a MIM does not follow the pump's MOS gates over corners; the pulse moves about 16 ps per um
of the reset resistor at tt, and under about 200 ps at ss_hot the output chain swallowed it.
Fix: MOS dummies instead (above); the resistor kept at 16 to 18.5u.

## 2026-12-22 attempt: PFD output chain upsized
Seen: middle inverter and gate 2.5u/5u, last stage 4u/8u or 5u/10u: UP/DN at zero error 138/107 ps
at tt, and no later output at ss_hot for e = +-0.1 to 1 ns; the first inverter's output reached only
0.83 V (pfd bench quick points and node probes, ss_hot, schematic).
Cause: the first inverter (1.5u/3u) cannot drive twice the load within the ~230 ps that qb is low
at ss_hot.
Fix: none kept; qb itself was made sharper (below).

## 2026-12-22 fb from the divider's output stage: fb 25 ps late at the PFD's flip-flops at ss_hot
Seen: with the pfd bench's fb driven through the divider's own output NOR2 (2.4u series PMOS)
instead of a 1u/2u inverter: rise skew +13.2 / +38.8 / -0.9 ps and UP less DN +18.7 / +67.6 /
-0.8 ps at zero error, tt / ss_hot / ff_cold (pfd bench quick points, schematic).
Cause: the PFD's first input inverter adds about a quarter of any extra rise time of its input; the
NOR2's edge (10-90 % 97 ps at tt, 132 ps at ss_hot, against ref's 80 ps) reached the flip-flops
10.6 / 25.5 / -0.9 ps late (input-edge design run: the PFD's input buffer after each source), and
the PFD's gain near zero (about 2.5 at ss_hot then) multiplied it.
Fix: divider: fbn buffered by two inverters, the NOR2's PMOS 4.8u (rise 61 / 82 ps); PFD: first input
inverters NMOS-heavy 2u/0.4u (switching near 0.4 V): fb late by -2.6 / 3.6 / -5.8 ps (same run).
The pfd bench now drives fb through the divider's NOR2 (4.8u) from 50 ohm and 100 ps; the divider
still counts at every corner where it did (divcount, schematic).

## 2026-12-22 PFD's later output shrank to 126 ps at ss_hot; its complement did not switch
Seen: at ss_hot the later output's pulse fell from 221 ps at e = 0 to 126 to 137 ps for e = 0.1 to
0.3 ns, dnb did not cross mid-rail there (7 sweep points' measures failed) and UP less DN less e
ran -125 to +132 ps; the later qb reached only 0.13 V (pfd bench, ss_hot, schematic, rppd 16u,
pump drivers on the outputs).
Cause: qb fell slowly through the three-stack (its set-delay inverter 0.5u/1u) and rose 120 to
130 ps after clrb (a 1.5u PMOS fighting the stack until clrb fell below Vtn): qb's edges were
about half its low time, and the output chain turned a slightly shorter qb pulse into a runt.
Fix: the clear input's PMOS of the qb gate 3u, the second set-delay inverter's PMOS 2u, rppd 18.5u:
at ss_hot the later pulse stays 200 to 213 ps from e = 0.1 to 2 ns and UP less DN less e within
-33 to +41 ps; at tt -18 to +13 ps (pfd bench sweep, schematic, pump with input buffers). Still
open: the gain near zero (UP less DN less e moves about 40 ps between e = -0.1 and +0.05 ns at
ss_hot).

## 2026-12-22 PFD reset pulse outside 150 to 250 ps at the crossings (open)
Seen: UP/DN reset pulse at zero error 260/262 ps at x_ss_cold, 134/139 ps at x_ff_hot (the later
output's pulse 88 to 102 ps for |e| >= 0.1 ns, UP less DN less e -56 to +51 ps), 110/85 ps at
x_ss_bcs with skew +11.3/-13.7 ps, where the later output does not cross mid-rail at all for
|e| >= 0.05 ns (a dead zone; the sweep's measures fail, so no result file), against 162 to 242 ps
at tt, ss_hot, ff_cold (pfd bench, schematic).
Cause: the clear detector trips near Vtn, which falls with temperature; it was chosen to cancel
the specification's corners, where slow devices come with wcs resistors and heat and fast ones
with bcs and cold. At the crossings the pairings reverse and the two add.
Fix: none kept. Tried: a balanced detector (0.5u/1.2u) with two sharpening inverters and two more
set-delay inverters: 178 to 297 ps over the seven corners with rppd 18.5u (ss_hot the longest,
ff_cold the shortest), 134 to 233 ps with 14u: the spread stays 1.67 to 1.73 against the 1.67
that 150 to 250 allows, since the pulse's sensitivity to R hardly changes with the resistor corner
(pfd bench zero-error points, schematic). Needs a reset delay whose spread is the RC's alone
(about 1.49), for instance a current-starved delay referenced to the bias, not gates.

## 2026-12-22 PFD bench at x_ss_bcs: no reset pulse to measure (open)
Seen: the pfd bench at x_ss_bcs (ss devices, res/cap bcs, 125 C, 1.14 V) ended with its
zero-error measures "out of interval" (uu, ud, ubd, ubu) and an ngspice error, so it printed no
figure; the same bench at x_ff_wcs gave reset pulses of 221 and 227 ps and skews of -6.3 and
0.07 ps (pfd design runs, schematic). The divider counts right at x_ss_bcs at 1.77 GHz, 1.25 x
the osc bench's highest frequency there (divcount design run, count_ok = 1).
Cause: the dead zone of note "no pump pulses at zero phase error at x_ss_bcs": at zero phase error
the reset pulse ends before the PFD's outputs finish their swing.
Fix: the clear gate that waits for both outputs (note "PFD reset: the timer and both outputs into
one clear gate"): 240.8/233.8 ps at x_ss_bcs, every measure of the bench read (pfd design run,
schematic).

## 2026-12-22 pulsed bench: the phase window's slow nodes set a third of its steps
Seen: with the PFD loading the full phase window, 300 ns of the pulsed run took 26.9 s (gear,
trtol=1, 250 ps) and 3836 steps; with the window replaced by its input stage (two input
inverters, the OR gate and its next inverter, with their wire loads) 14.4 s and 3395 steps, per-cycle
net charge within 0.015 fC (pulsed bench, 300 ns at 0.80 V, tt, schematic, pump before the
push-pull vdm stage). The window's RC delay stage ramps through a squaring inverter ~0.7 ns after
each pulse and holds the steps short there.
Cause: the bench carried all of pwin where the PFD only sees its input gates.
Fix: not applied to the bench (trial only). A full trial deck (the input stage as load, gear,
trtol=7, 1 ns longest step, the 12.5 ps breakpoint guide widened to 4.95 to 8.3 ns of the last
11 cycles) ran in 243 s on one idle core at tt and read qnet -0.1949 / -0.1522 / -0.1021 fC
against -0.1948 / -0.1535 / -0.1021 fC with the then-current numerics (0.70 / 0.80 / 0.90 V),
vbp within 0.09 mV and x within 0.01 mV of those figures (same pump; not run at other corners).

## 2026-12-22 attempt: vdm push-pull by an NMOS follower and NMOS shunt (not kept)
Seen: md driving an 8u/0.5u PMOS shunt and, through a 0.5u/8u NMOS follower, a 4u/0.5u NMOS
shunt held vdm within 3 mV with DN alone at tt, but the two shunts' crossover current set the idle
supply at 49 to 57 uW at ff_cold and x_ff_hot (37 to 41 uW before), and vdm still sat 28 to 62 mV
low at 0.90 V at x_ff_hot (idle and UP alone) and 17 to 40 mV high with DN alone at ss_hot
(operating points, schematic, trial).
Cause: the crossover is set by vdd less three gate-source drops (follower, both shunts), not by a
translinear loop, so it grows at fast, hot or high-supply corners; a 1 uA amplifier tail also
left the input pair's diode side short of Vds at 0.90 V.
Fix: not kept; a floating class-AB control (the shunts' gates tied by a floating device pair
biased from diode stacks at each rail) would fix the crossover by ratio.

## 2026-12-22 attempt: PFD reset taken from its outputs through the whole output chain (not kept)
Seen: with the reset gate fed by upb and dnb (x = oai21(upb, dnb, en)) instead of n2u and n2d, so
that the output chain sits inside the reset loop, the reset pulse at zero phase error was 355/357
ps (UP/DN) at tt, 496/492 at ss_hot and 256/262 at ff_cold with a 4u rppd (three-stage output
chains); with two-stage chains and the qb clear on its own detector, 253/256, 352/348 and 183/189
ps with 2u (pfd bench, zero-error point, schematic, design copies in build/pfd/dev).
Cause: the loop is almost all gates (seven stages, about 45 ps each at tt), whose spread between
ss_hot and ff_cold is about 1.9 against the 1.67 that 150 to 250 ps allows; the RC is too small a
share to narrow it.
Fix: none kept; the timer from n2 is kept and the outputs are made a condition of the clear
instead (note below).

## 2026-12-22 attempt: PFD clear at qb held back until the last stage before upb/dnb has switched (not kept)
Seen: with the clear gate ya = not(r.(qui.qdi + enb + yb)) (timer and outputs' drivers both
required, held by yb) driving qb's clear, directly or through two inverters: 263/266 ps at tt with
a 16u rppd, and 292 to 296 ps with 8u to 12u (pfd bench, zero-error point, tt, schematic).
Cause: the path from the outputs' rise through the clear gate, qb and the output chain back to the
outputs' fall was about 290 ps at tt: the clear gate's stack and its 18 um fanout gave clear edges
of 100 ps and more, and qb then rose 75 to 95 ps after them.
Fix: none kept; the clear gate now acts on the output chain itself (note below).

## 2026-12-22 attempt: PFD clear gate reading the timer's ramp directly (not kept)
Seen: with ya = not(r.(up.dn + enb + yb)) gating the output chains (quj = nand(qui, ya)) and r on
the gate's bottom NMOS: 208/210 ps at tt, 280/275 at ss_hot and 159/165 at ff_cold (18.5u, no set
delay); after sizing 180/182, 242/237 and 138/144; with 22u to 26u (with or without the set delay)
253/248 to 254/249 ps at ss_hot (pfd bench, zero-error point, schematic).
Cause: while r was still mid-ramp the gate's r device was only partly on and its r PMOS partly on
too, so ya waited until up was near the rail; the slow ramp set the pulse at ss_hot on top of the
outputs' path.
Fix: r read by the NMOS-heavy detector and a second inverter (rd, rh), so the clear gate sees a
full-swing edge (note below).

## 2026-12-22 PFD with the output-qualified clear: first fb edge lost after en rises (ph = -2 ns)
Seen: in the pfd bench's sweep the point ph = -2 ns (tt) and the points -2 and -1.5 ns (ss_hot)
read an UP pulse of -19.8 ns and a rise skew of -20 ns: fb's first edge, 1.1 ns after en rose,
was not counted and UP stayed high for a reference cycle (pfd bench, tt and ss_hot, schematic,
design copy with rppd 28u; a single-point run of ph = -2 ns with waveforms).
Cause: after en rose, r discharged through the 28u rppd and x's 0.5u NMOS, and the clear gate's
0.4u re-arm PMOS lifted ya 0.45 ns after rh fell: the flip-flops were released 1.2 ns after en at
tt, after fb's edge. The earlier block released them at 0.9 ns and took that edge 0.5 ns late.
Fix: r discharged directly by a copy of the oai21's NMOS network ((n2u || n2d) in series with en,
1u each), ya's re-arm PMOS 1.5u and x's NMOS 1u: the edge is counted at ss_hot (fb at 1.14 ns,
dn rises at 1.9 ns; same single-point run). An inverter from x gating the discharge instead held r
for a gate and lengthened the pulse by 45 ps at ff_cold. The discharge devices add about 2 fF to
r: rppd 28u -> 22.6u.

## 2026-12-22 dump node held from one side: runs to vdd with DN alone (review P1, P3)
Seen: with DN alone vdm - vctrl was +290 to +490 mV (UP source left with 6 mV); with UP alone at
0.90 V -87 mV at tt; after 300 ns of DN alone the pulsing pump gave +9.2, +4.3, +2.7 fC in its
first cycles and +37.9 fC over 20 cycles less its steady balance (operating points and recovery
bench, tt, schematic, pump before this change).
Cause: the PMOS shunt can only source; the 1.5 uA standing sink cannot take the UP dump's 12 uA,
and the 2u/0.5u shunt ran out of gate drive at 0.90 V (its amplifier's output cannot fall below
the pair's tail node).
Fix: a class-AB hold: floating PMOS/NMOS pair in the mirror's output branch tying the PMOS shunt's
gate md to a new NMOS shunt's gate mn, biased by diode stacks at each rail (standing current set
by ratios, 0.6 to 1.1 uA), PMOS shunt 48u in 8u fingers. vdm - vctrl -3.3 to +2.8 mV at tt,
within 5.6 mV at ss_hot, ff_cold and four crossings but -8.1 to +7.7 mV at x_ff_hot (operating
points, seven corners, 0.70 to 0.90 V). Return after DN alone: -0.9, -0.3, -0.2 fC, -2.3 fC over
20 cycles at tt (recovery bench, tt, ss_hot, ff_cold, schematic).

## 2026-12-22 attempt: floating class-AB pair with the vctrl input's drain on mn (not kept)
Seen: vdm 145 to 640 mV under vctrl at every corner, mn pinned at the pair's tail node
(operating points, seven corners, schematic, trial).
Cause: mn sits a shunt Vgs above vss (~0.3 V) and the input's source ~0.3 V, so the input device
had no Vds. A separate current source into md (from the ring's gate line) against a sink from vbn
left a 3 to 7 mV offset from their mismatch. Kept: the mirror's output is 1:2 and the pair's sink
is one of the tail's two series strips, so the pair's current is set by ratio.

## 2026-12-22 single PMOS finger of 32u models far weaker than 16u
Seen: at ss_hot, Vsg 0.45 V, Vsd 0.25 V: 16u/0.5u ng=1 14.6 uA, 16u ng=2 15.7 uA, 32u ng=1 3.4 uA
(a three-device test deck, schematic); a 32u ng=1 shunt held vdm 44 mV low with UP alone.
Cause: the kit's model outside its finger-width range (not traced further).
Fix: wide devices in fingers of 8u or less (the vdm shunt 48u ng=6, its stack diode 32u ng=4).

## 2026-12-22 attempt: class-AB dump node with one Miller MIM (md to vdm) rang with DN alone (not kept)
Seen: 300 ns of DN alone: vdm swung +-150 mV at ~8 MHz and did not settle; the small-signal loop
with the PFD idle had 71 deg (recovery bench run 3 and pump_loops, tt, schematic, trial).
Cause: with DN alone md is held by XMfp's source (a follower on its fixed gate), so md's MIM no
longer compensates; the loop runs through mn, which had no compensation, and slews between the
pair's two modes.
Fix: a second MIM with nulling resistor from mn to vdm (0.22 pF, 312 k), and pump_loops now also
breaks the loops with UP alone and DN alone (>= 82 deg, seven corners).

## 2026-12-22 dump node slow after large steps (review P5, open)
Seen: after vctrl's return from 0.05 V vdm is within 5 mV after 1.5 us at tt, over 2 us at
ss_hot (-53 mV and -62 mV 1 us after the return), 1.1 us at ff_cold; after 300 ns of DN alone it
ends 18 / 54 / 5 mV high at tt / ss_hot / ff_cold (recovery bench, schematic). The review read
1.58 us for the one-sided hold at tt.
Cause: large steps move the Miller MIMs' charge (C x the swing of vdm) through the amplifier's
0.37 uA tail and, on mn, through the pair's 0.19 uA sink; a 0.49 pF MIM on mn left vdm 100 mV off
1 us after the return at ss_hot, 0.22 pF 62 mV. More bias buys speed but not within the power.
Fix: open; candidates: slew boost of the hold's amplifier (adaptive tail), or a clamp of mn.

## 2026-12-22 return charge after DN alone came through the hold amplifier's input gate
Seen: the first cycle after 300 ns of DN alone gave -3.3 fC at tt while vdm was within 17 mV, and
-2.9 fC at ff_cold with vdm within 5 mV; without the DN-alone stretch the first cycle gave -0.09 fC
(recovery bench run 3, tt, ff_cold, schematic; charge in 1.5 to 2.5 ns sub-windows: a steady
-0.24 uA out of vctrl for about 20 ns).
Cause: the hold amplifier's vctrl input (then 4u/8u, 32 um2) couples vctrl to its tail node, which
moves while vdm recovers.
Fix: input pair 2u/4u: -0.9 fC (1u/2u: -0.3 fC, but ~3 mV sigma offset on vdm).

## 2026-12-22 recovery bench: the DN-alone current counted in the first cycle
Seen: cycle 1 read -6 to -7 fC for every trial hold, also with vdm within 2 mV (recovery bench
run 3, tt, schematic).
Cause: the window started at the end of the 300 ns (1.3 us); DN's current runs on for the buffers'
and drivers' delay.
Fix: cycles start 2.5 ns before each pulse (1.3025 us + k 20 ns).

## 2026-12-22 pump supply in lock 58.6 uW against 50 uW (review P2)
Seen: 59.8 uW in lock at tt, 0.80 V (36.6 uW idle); by supply branch the input buffers drew
12.3 uA, the delayed copies 3.2 uA, the UP pull-ups 2.0 uA, and the vlp and vhn shunts 2.2 and
1.85 uA more than idle (pulsed trial, 300 ns, tt, schematic, pump with the class-AB hold).
Cause: mostly capacitive: the buffers charge ~25 um of driver gate on each of upi, upbi, dni,
dnbi every cycle; the standing currents of the servo, the regulators and the reference branches
were sized with margin.
Fix: UP buffers' second stage 1.5u/3u, UP pull-downs 8u, DN neutralizer 14u, delayed copies one
L = 0.4u inverter on the complementary buffer output (4 inverters, not 8), servo tail 2.25 uA,
vlp standing 0.25 uA and vhn standing 0.5 uA with larger nulling resistors, vlr and vhr branches
at about half. The switch gates reach 25 mV of their on level no later than before (pulsed
trials, tt, ss_hot, ff_cold); pump_uw in the pulsed bench below. Side effects met on the way:
halving DN's buffers moved the balance +0.25 fC at ss_hot (kept at 2u/4u); a servo tail of
1.5 uA took 1.04 us to recover at ss_hot (2.25 uA: 0.89 us); a 0.16u vhr switch copy raised ndn
by 30 to 60 mV (its diode XMndc resized to 1.5u to put ndn back within -10 to +15 mV).

## 2026-12-22 pump balance at the crossings after the class-AB hold and the power cuts (open)
Seen: net charge -0.470 / -0.462 / -0.446 fC at x_ss_cold (was -0.573 / -0.563 / -0.545),
+0.180 / +0.205 / +0.241 fC at x_ff_hot (was +0.52 to +0.59), -0.188 / -0.195 / -0.202 fC at
x_ff_wcs (was -0.36) at 0.70 / 0.80 / 0.90 V, against -0.12 to +0.05 fC at tt, ss_hot and
ff_cold; x_ss_bcs still reads +0.01 fC with no pulses (pump_uw 29 uW, the idle level: the dead
zone noted above) (pulsed bench, schematic, the pump as of this note).
Cause: as in "pump balance moves with temperature"; x_ss_cold alone is still outside 0.3 fC.
Fix: open.

## 2026-12-22 PFD reset: the timer and both outputs into one clear gate (design copy, kept)
Seen: at x_ss_bcs the reset pulse at zero phase error ended before the outputs had swung: 110/85
ps (UP/DN), up 1.130 V and dn 0.985 V at most, upb 0.157 V and dnb 0.300 V at least, and the
sweep's measures failed for |e| >= 0.05 ns (pfd bench, quick points, x_ss_bcs, schematic,
blocks/pfd.sp as found; notes "no pump pulses at zero phase error at x_ss_bcs" and "PFD bench at
x_ss_bcs: no reset pulse to measure").
Cause: the clear came from the rppd/cap_cmim timer alone, started at n2; at ss devices with bcs
passives the timer ends before the output chain has swung.
Fix: the timer (x = oai21(n2u, n2d, en), rppd 22.6u, cap_cmim 3u x 3u, read by an NMOS-heavy
inverter and a second inverter) and the outputs up and dn themselves feed one clear gate,
ya = not(rh.(up.dn + enb + yb)), held by yb until the timer resets; ya gates the output chains
(quj = nand(qui, ya), outputs two stages later) while clrb (from yb) clears the flip-flops; upb and
dnb carry dummy gates matching the clear gate's load on up and dn; r is discharged directly by a
copy of the oai21's NMOS network. No clear begins before both outputs are up, so no pulse is
shorter than the outputs' own path (about 120 ps at ff_cold). Now blocks/pfd.sp;
pfd bench full runs, schematic: UP/DN at zero error tt 194.9/199.6 ps, ss_hot 247.1/239.7,
ff_cold 153.9/161.7, x_ss_bcs 240.8/233.8 (up 1.140 V, upb -0.049 V, dn 1.150 V, dnb -0.049 V,
every sweep point measured), x_ff_hot 160.8/161.9, x_ss_cold 253.3/257.2, x_ff_wcs 216.9/224.2; rise
and fall skews -6.8 to +8.2 ps; UP less DN less e over the sweep -15.6..+8.6 ps at tt,
-20.9..+24.4 at ss_hot, -14.8..+2.0 at ff_cold, -24.3..+15.3 at x_ff_hot (was -56..+51); PFD
power 0.052 mW at tt (was 0.036). tt and ss_hot read the same with the pump before and after its
second buffer stages changed (the first stages, on the PFD's outputs, are the same). Still open: x_ss_cold 3 to
7 ps over 250 ps; margins of 4 ps (ff_cold) and 3 ps (ss_hot); the later output's pulse for
|e| >= 0.1 ns is 138 to 143 ps at ff_cold and 145 to 157 ps at x_ff_hot (shorter than at e = 0,
as in the earlier block); en falling inside an UP pulse clears it in 0.58 to 1.05 ns.

## 2026-12-22 dump-node hold: the slew comes from vdm's floor while vctrl is low (P5, diagnosis)
Seen: while vctrl sits at 0.05 V vdm rests at 0.17 V (ss_hot; the level where XMmb alone just
conducts), so on vctrl's return vdm slews 0.6 V at ~0.6 V/us, and is -53 / -62 mV off 1 us later
(recovery bench runs 1 and 2 with node dumps, ss_hot, schematic, blocks/cp.sp as it is).
Cause: the 0.37 uA tail charging md's 0.73 pF Miller MIM (0.37 uA / 0.73 pF = 0.5 V/us).
Fix: see the attempts below.

## 2026-12-22 attempt: hold tail 3x with a 1u/8u pair and a 3:4 mirror (kept trial, with Cmn 0.15 pF; not kept)
Seen: vdm within 5 mV of vctrl 0.95 / 1.44 / 0.69 us after the return (tt / ss_hot / ff_cold; was
1.51 / >2 / 1.10); but the first cycle after 300 ns of DN alone gives -2.11 / -2.10 / -2.26 fC (was
-0.91 / -0.99 / -1.03) (recovery bench, three corners, schematic, trial copy).
Cause: slew: 1.11 uA into the same Miller MIM is 3x faster; the remaining tail at ss_hot is mn,
kicked up 0.1 to 0.2 V through Cmn by vdm's rise and taken back only by XMfk's 0.19 uA, and the DC
offset with DN alone (4.7 mV at ss_hot, 0.80 V) that leaves almost nothing of the 5 mV window.
The return charge grows with the strong-inversion pair (more gate charge under vctrl for the same
8 um2; with the 2u/4u pair at the same tail it read -1.46 fC at tt, and that pair's gm takes the
hold's phase margin to 54 deg at x_ss_bcs).
Fix: open; P1 regressed, so not for blocks/cp.sp as it stands.

## 2026-12-22 attempt: vdm floor device on md's side (gate vbfn) (not kept)
Seen: vdm held at ~0.47 V (ss_hot) while vctrl is low; UP alone -9.8 mV 1 us after the return at
ss_hot (-16.4 without); but +6.6 mV idle and +8.2 mV with DN alone at tt, 0.70 V (dbg and
operating points, ss_hot and tt, schematic, trial copy). A 0.5u/16u floor kept tt
within 4.7 mV and gained only -12.8 -> -10.7 mV at ss_hot.
Cause: vbfn (0.53 V at tt, 0.55 V at ff_cold) is only ~0.17 V under the lowest vctrl, where the
strong-inversion floor device still takes part of the tail.
Fix: none kept; a floor needs a gate level ~0.25 V under 0.70 V at every corner.

## 2026-12-22 attempt: faster mn recovery (XMfk 2x, 0.22 pF mn to vss, smaller Cmn) (not kept)
Seen: XMfk 2 units (mirror 3:5, floating pair m=2): UP alone -11 mV 1 us after the return at
ss_hot, but DN alone's offset 5.6 to 6.3 mV at ss_hot and the hold's margin 61.5 deg at x_ss_bcs
(57.4 with the mn capacitor, 33.9 with that and a 2u/4u pair at ss_hot); Cmn 2u x 2u removed the UP
tail (0.98 us) but DN alone rang to 28 mV (dbg and pump_loops, ss_hot and x_ss_bcs, schematic).
Cause: mn's Miller MIM is what keeps DN alone stable; more sink current moves the floating pair's
balance and with it the DN-alone offset.
Fix: none kept; Cmn 12u -> 10u (0.15 pF) was in the 3x-tail trial.

## 2026-12-22 attempt: the 3x hold tail's nulling resistor let the loop cross twice at x_ff_wcs (trial)
Seen: with UP alone at x_ff_wcs the hold's loop gain crossed 0 dB again at ~12 MHz with 44.8 deg
(pump_loops, x_ff_wcs, schematic, trial copy; 1u/4u pair: 33.1 deg).
Cause: above the Miller zero the gain flattens at about gm_pair x Rmz; the 1u/8u pair at 1.11 uA
and -40 C has enough gm for that to pass 1 with 156 k.
Fix: Rmz 260u (135 k): 85.1 deg at x_ff_wcs, 61.1 at x_ss_bcs (220u: 58.8 at x_ss_bcs); least
vdm margin over the seven corners 61.1 deg (pump_loops, seven corners, trial copy).

## 2026-12-22 crossings with the PFD whose clear waits for both outputs (x_ss_cold open)
Seen: pump's net charge in lock -0.470 / -0.462 / -0.446 fC at x_ss_cold, +0.199 / +0.230 /
+0.273 fC at x_ff_hot, -0.122 / -0.126 / -0.132 fC at x_ff_wcs, +0.197 / +0.238 / +0.288 fC at
x_ss_bcs (0.70 / 0.80 / 0.90 V; pulsed design runs, schematic); PFD reset pulse 253.3/257.2 ps at
x_ss_cold, 160.8/161.9 at x_ff_hot, 216.9/224.2 at x_ff_wcs, 240.8/233.8 at x_ss_bcs (pfd design
runs, schematic). At the specification's corners the loop bench's pulsed step reads -0.026 to
+0.050 fC at tt, -0.055 to +0.048 at ss_hot, +0.106 to +0.141 at ff_cold.
Cause: as in "pump balance moves with temperature" and "PFD reset pulse outside 150 to 250 ps at
the crossings": the pairing of device, resistor and temperature corners reverses at x_ss_cold.
Fix: open at x_ss_cold (pending cp_crossings); the x_ss_bcs dead zone and x_ff_hot's short pulse
are closed by the new clear gate.
