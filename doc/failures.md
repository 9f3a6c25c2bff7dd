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

## 2026-12-22 lock pin high for one cycle after the loop opened
Seen: the directed check's R5 monitor counted 6 reference edges with lock = 1 while pfd_en = 0
or preset_en = 1 (tb/seq_check.sv, Icarus, RTL): at power-down, at each restart by a register
write and at loss of lock, lock fell one cycle after pfd_en.
Cause: the lock detector clears lock on the edge after it sees the loop open (its closed input is
the sequencer's pfd_en flop), so lock trailed pfd_en by one reference cycle.
Fix: the lock pin and STATUS.lock are lock AND the sequencer's pfd_en flop (and not the
watchdog's trip); the R5 monitor reads 0 and the check passes 62 of 62 (seq_check, Icarus and
Verilator, RTL).

## 2026-12-22 model's phase step one reference edge early
Seen: the model's step response held 10 edges before the step where 11 were asked (--step-edge 11:
offset -1000.6 ps at index 10; model_step_response on tests/cases/model/design_tt.params, model).
Cause: the model advanced to edge K-1 plus 0.75 of a period before moving the reference, counting
the recorded edges from 1 instead of 0.
Fix: advance to edge K plus 0.75 of a period (model/compare.cpp); the step now falls on index K
(-1000.6 ps at index 11) and model_tests passes its step and R8 cases as before.

## 2026-12-22 loop gain x1.3 reads under 20 % on the model comparison
Seen: model_tests, case "R8: loop gain x1.3 reads over 20 %": the model against itself with the
pump's currents x1.3 reads 14.05 % (band 2, N = 20, 11 edges before a 1 ns step and 20 after, as the
loop bench records; tests/cases/model/design_tt.params, model). x1/1.3 reads 13.38 %, x1.2 9.74 %,
x1.5 22.0 %, x2 38.6 %; a record of 100 edges after the step reads the same.
Cause: the design review's "over 20 %" at x1.3 (R8) was a paper estimate. In this loop (fc 1.84 MHz,
-3 dB 3.31 MHz, PM 58.8 deg at vtune 0.80 V in band 2 of the test input) a 30 % change of loop gain moves the
phase-step response by at most 14 % of the step; the 20 % row catches loop-gain errors of about
x1.45 and more, not x1.3. The model's own step matches the closed form of a second-order loop
(overshoot 0.210 ns against 0.208 ns, model_tests).
Fix: none in the model; the case stays in as a listed miss (model_tests' one failed case), and
the row's reach (x1.45) is reported with the model's figures.

## 2026-12-22 preset tap's regulator did not regulate at 125 C
Seen: vtap 0.661 to 0.839 V and 66 mV between the amplifier's inputs at tt, 1.14 V, 125 C (first
cut of the supply-independent tap: bandgap, amplifier A2 with an NMOS pair at 0.80 V and 2u/2u
PMOS loads; bias operating points at 1.14 to 1.26 V, -40 to 125 C, schematic).
Cause: the loads' diode sat at vdd - 0.62 V = 0.52 V while the pair's sources sat at 0.48 V (low
Vgs at 125 C): the input device ran in triode with 43 mV across it, so the amplifier had no gain;
the bandgap's amplifier A1 was in triode at -40 C the same way.
Fix: see the next note (the loads' density matched to the driven PMOS).

## 2026-12-22 preset tap 80 to 200 mV high from the amplifiers' systematic offset
Seen: vref 0.876 to 1.001 V and 5 to 16 mV between A1's inputs (second cut: PMOS pairs at Vbe/2
and vref/2, NMOS mirror loads; bias operating points at tt, schematic); an open-loop run of A1
read 6.6 mV of offset with its output 0.2 V above its load's diode.
Cause: the short devices' Early voltage is about 2 V here, so a 0.2 V difference between the
load's diode and the output leaves ~10 % of the branch current as offset, and the mid-taps double
it at a and b (against 53 mV of delta-Vbe).
Fix: NMOS pairs at the full level (a, b and vref at 0.58 to 0.86 V) with PMOS mirror loads at the
current density of the PMOS that each output drives (the bandgap's copies, the header Mh), so the
output sits at its load's level at every supply and temperature: vtap within 2 mV of vref, and
0.793 to 0.808 V over tt, ss_hot, ff_cold, 1.14 to 1.26 V, -40 to 125 C once R2 and R3 were set
(operating points, schematic); the 4u/2u copies first left 12 mV between 1.14 and 1.26 V at -40 C
(copies and A1 near triode), fixed with 8u/2u copies, 2u/2u inputs and Q1, Q2 doubled.

## 2026-12-22 preset tap restarted in 469 ns (limit 500)
Seen: restart_ns 469 at 1.14 V, -40 C (bias bench, tt process, schematic); vtap rose linearly
from 0 to 0.80 V over 350 ns after pd fell.
Cause: A2 slewed the header's gate through its 1 pF Miller capacitor (3.5 uA / 1 pF).
Fix: Miller capacitor 0.25 pF (12.9u square): restart 191 to 246 ns at tt, 152 to 291 ns over the
three corners, start-up 232 to 365 ns (bias design runs, schematic); preset settling unchanged
(vc1 1 % in 329 ns at tt).

## 2026-12-22 ISF kicks read a 1 ps bias at every phase
Seen: the ring's kicks at tt (band 2, vtune 0.80 V, 48 kicks, 200 steps a cycle; first ISF transient
of benches/loop/noise.sh, schematic) read about +1 ps of crossing shift wherever the node is flat,
where the phase should not move.
Cause: each kick's shift was read against a period measured before the first kick; the ring's period
still drifts by about 3e-4 over the run, which adds up over the cycles between the two windows.
Fix: a least-squares line with one common period through the two crossings before each kick and
the two from one cycle after it, the kick's step as a third unknown; flat regions then read within
0.1 ps of zero, and one or two cycles of settling give the same h within 2 % (same run, reread).

## 2026-12-22 ISF kicks placed by golden-ratio phases left gaps at the ISF's peak
Seen: with kicks spaced 4 cycles plus a golden-ratio fraction of the assumed 1.0 ns, the self-test's
synthetic oscillator at 1.013 GHz read the ISF's rms 9 % low and its mean 6 % low (noise.sh
--selftest); at tt the s1p kicks left a 0.11-cycle gap at the peak (0.88 to 0.98).
Cause: a 1 % error in the assumed period adds a drift of 0.05 cycle a kick that bunches the phases.
Fix: the period is measured in the same transient (cycles 12 to 22) and the kicks are placed from
it, each kind's phases stepping by 2/nk of a cycle; the self-test reads mean and rms within 2 %.

## 2026-12-22 a PULSE kick of zero width stayed on
Seen: the ISF run at tt with kicks from the measured period read h_dc(vs) = -1.33 rad/pC against
+2.63 from the measured df/dI, and 22 and -16 rad/pC on two single kicks (noise.sh --design tt).
Cause: ngspice's PULSE takes a zero pulse width as its default (the stop time): each 2.5 fC triangle
became a 0.25 mA step that stayed on.
Fix: pulse width tw/100 with the peak lowered by 1 %, so that each kick carries 2.5 fC; the ISF then
gives df/dI = 2.51 MHz/uA against the measured 2.63 (5 %), and L_ring(1 MHz) within 0.1 dB of the
golden-ratio run (noise.sh --design tt).

## 2026-12-22 logic bench: a case hung on its own time step
Seen: the logic bench (tb/logic_bench.cpp, design run on the model's design test inputs) ran past
ten minutes in its drift case while every other case took under 2 s.
Cause: the bench's stepping stopped 1e-15 s short of a step's end while the case's loop waited for
the end itself: it called the stepper for ever without advancing time.
Fix: the stepper runs to the end exactly (the model's advance_to lands on it); the whole bench takes
about 2 s (same inputs).

## 2026-12-22 logic bench: checks after a write read the state before the restart
Seen: first run of the bench (design test inputs): band_override read "lock 1.46 us before the
write" and the loop closed 3 cycles after it; bypass read 0 MHz at the output through the search.
Cause: a register write completes on its access edge, and the sequencer acts one reference edge
later; the checks looked at once and saw the old lock.
Fix: each write that restarts from closed loop waits for the restart itself (cal_done or pfd_en
falling within four reference edges) before its next check; the override closes 81 cycles after
the write, as the register map says (same inputs, every case passed).

## 2026-12-22 model bench: a ring-table run sat in ngspice's transient operating point
Seen: the model bench at tt (make model, schematic) stood still in band 1: its run below the window
(44 ns of ring) had used over 6 minutes of CPU; its log ended "source stepping failed, Transient
op started". Under signoff's header (the kit's bondpad library and seed line) the first solver
recipe (source stepping alone) fails there, where the same deck under benches/corner.sh's header
converges.
Cause: ngspice's last resort, an operating point by a transient from zero, runs 10 us by default;
of a ring, that is minutes. Bounded to 2 ns it ends, but from a state that is not the circuit's:
the fixed share's 2 ms filter is still empty, and band 1 read 368 MHz at vtune 0 against 520.
Fix: every model-bench deck bounds it (optran ... 100p 2n) and a run that needed it counts as
failed, so the next recipe (10 Gohm shunts) runs: band 1 converged on it in seconds (make model at
tt: 5.0 min for the whole bench).

## 2026-12-22 model bench: the ring table cost 16 core-minutes
Seen: the first ring table (16 bands, 10 vtune points each, schematic, tt) took 327,000 time points,
235 steps a cycle, 9 minutes on two cores (benches/loop/params.sh design run).
Cause: a breakpoint guide (a PWL source with a corner every 1/50 of a cycle) meant to give 50 steps
a cycle: ngspice cuts its step after every breakpoint, so each guide point cost about four steps.
Fix: no guide; each band in two runs, below the window (30 steps a cycle at 0.60 V) and from 0.70 V
up (50 steps a cycle at 0.90 V, checked: least 50.8), the holds from the band two below it, 8 grid
points: 57,800 time points, 2.1 minutes on two cores at tt (make model at tt), frequencies within
0.2 % of the first table's.

## 2026-12-22 the pump's noise in lock counted its mirrors' slow noise as white
Seen: noise_cp_a2hz 4.7e-25 A^2/Hz at 1 MHz at tt, 2.35 ps of the closed-loop jitter from the pump
against the plan's 0.7 ps (benches/loop/noise.sh, schematic; model on design_tt.params).
Cause: the lock's duty d (pfd_reset_s x fref, 1 %) was applied as d to all but the flicker
generators; the reference mirror's thermal noise reaches vctrl through the mirror's slow gate node,
so it is slower than fref and keeps only d^2, as flicker does.
Fix: the on-state spectrum seen through the window, sum_n d^2 sinc^2(pi n d) S_on(f - n fref):
4.7 -> 1.2e-25 A^2/Hz at 1 MHz, 1.20 ps from the pump at tt (noise.sh --design tt; model).

## 2026-12-22 no model parameter set at tt and -40 C for the logic bench's drift cases
Seen: `signoff sim signoff/surfclock.toml model --corner tt --at temp=-40 --samples 0 -j 1` exited 1
twice (23:19 and 23:32): "ngspice failed on ring_anchor.sp"; its log holds "source stepping failed"
and "Transient op started" (model bench, schematic). The same bench at tt and at tt, 125 C wrote
its sets (tests/cases/logic/).
Cause: at -40 C the ring anchor's deck (band 15 at 0.80 V) finds no operating point by source
stepping; ngspice falls back to a transient op, which benches/loop/params.sh counts as a failed
run, and the anchor, unlike the sixteen band runs, has no second recipe.
Fix: none yet (the model bench's script); the logic bench's drift cases r4_drift_n20 and
r4_drift_n10 fail saying that the -40 C set is missing (logic bench, make logic) until that bench
writes it.

## 2026-12-22 pd bench: no operating point for the whole PLL at tt, 27 C
Seen: source stepping failed (singular matrix at the PFD's clkd), then ngspice's transient
operating point ran for over 18 minutes at tt, 27 C; recipes D (10 Gohm) and C (ngspice's order)
failed in 1.8 and 0.4 minutes, and so did a node set from the 125 C operating point (pd bench's
first form, started from the preset voltages by .ic; schematic). The blocks as they were before
the tap and the v2i's switches converged; either change alone did not.
Cause: the whole deck's source stepping from zero is marginal at 27 C (the divider's and
flip-flops' dynamic nodes and the bandgap's second state at low supply), and small changes of
the circuit tip it.
Fix: the pd bench takes no operating point: one transient from uic with the supply and the
logic's levels ramped in over 50 ns, the preset closed through the start-up as the logic runs it
(benches/pd.sh; make pd at tt ran through, 27 C and 125 C).

## 2026-12-22 divider draws 21 uA in power-down once its nodes settle
Seen: the pd bench's operating point in pd (pd = 1, preset closed, reference at 0 V, div_rst = 0)
reads 20.95 uA at tt, 27 C, of which the divider 20.91 uA (every other block 42 nA in all; 2.98 uA
in all at 125 C, the divider 1.13 uA); the transient read 4.6 uA 0.6 to 1.0 us after pd (make pd
CORNER=tt, schematic).
Cause: with clk stopped and rst low the TSPC stages' dynamic nodes float; on leakage they settle
mid-rail and their next stages conduct (the operating point is the state the nodes drift to).
Fix: not made here (the divider and the logic are other blocks): the divider's rst holds its
flops statically (blocks/div.sp), so the logic's pd order should also raise div_rst while clk
still runs (with preset_en, a few reference cycles before pd); to be checked by the pd bench
with that order.

## 2026-12-22 pump's net charge in lock +0.44 fC at ss_hot at the ring's own current
Seen: with iref from the ring's tail line (benches/tailfeed.sp, vtune 0.80 V: 9.33 uA a unit at
ss_hot, 12.05 at tt, 15.44 at ff_cold) the pulsed run gave +0.369 / +0.402 / +0.442 fC a cycle at
ss_hot, 0.70 / 0.80 / 0.90 V (budget 0.3 fC; -0.055 to +0.048 fC at 12 uA a unit), -0.011 to
+0.064 at tt, -0.013 to -0.003 at ff_cold (make pump-pulse at each corner, schematic).
Cause: Ra sets nup by an IR drop that follows the ring's current, while the UP source's Vdsat hardly
falls with it: 0.086 V of Vds at ss_hot's 9.3 uA (0.115 V at 12.5 uA; operating points, ss_hot,
schematic). Near its triode edge the source's current follows nup's dip at each make-before-break
overlap.
Fix: Ra 676 -> 880 squares (l = 338u -> 440u). Trials, 1 us at 0.80 V: 400u +0.27 fC at ss_hot,
440u +0.17 at ss_hot and -0.17 at tt, 480u -0.21 at tt, 540u -0.06 at ss_hot (schematic, trial
copies). Ra moves tt and ss_hot alike (about -0.2 fC for 440u), so it only centres the ~0.35 fC
between them. With the compensation below: -0.180 to -0.139 fC at tt, +0.154 to +0.231 at ss_hot,
-0.038 to -0.037 at ff_cold over 0.70 to 0.90 V (make pump-pulse, three corners, schematic).

## 2026-12-22 pump's local loops at 45 to 53 deg with vtune = 0
Seen: make pump-loops at vtune = 0 (4.58 / 4.26 / 4.89 uA a unit at tt / ss_hot / ff_cold):
servo 53.4 / 53.3 / 56.6 deg, vlp regulator 51.6 / 45.2 / 63.7, vhn regulator 49.5 / 45.6 / 55.4
(budget 60); at vtune 0.80 V every loop >= 65.8 deg (design runs, schematic).
Cause: each loop's nulling resistor is fixed while every gm follows the ring's current. At 40 % of
it the servo's 32 k is below 1/gm of the replica UP source (the zero returns to the right half
plane) and the regulators' zeros stay where the shunts' poles were at 12 uA.
Fix: servo Rz 32 k -> 96 k; vlp Miller MIM 1.0 -> 2.6 pF with Rz 468 k -> 562 k; vhn Miller MIM
0.49 -> 1.0 pF. Twice the regulators' resistors alone gave a second crossing at vtune 0.80 V
(vlp 56.7 deg at tt, vhn 45.6 deg at tt, 58.1 at ss_hot with 2.5x; trial copies). Least margin
now 61.7 deg (vhn, ss_hot, vtune = 0), >= 66.9 deg at vtune 0.80 V at tt, ss_hot, ff_cold; 60.3 deg
at x_ss_bcs (make pump-loops, schematic; x_ss_bcs on a trial copy of the same netlist).

## 2026-12-22 pump's recovery from a rail slower at the ring's own current (open)
Seen: make pump-recovery, vtune 0.80 V: at ss_hot (9.3 uA a unit) vdm is still 166 / 228 mV off
vctrl 1 us after its return from 0.05 V (UP alone / DN alone) and the UP current 4.7 % off;
trec_up 1.42 us against 1 us (0.96 us at tt, 0.67 us at ff_cold). At vtune = 0 vdm stays 300 to
460 mV off at every corner and the UP current 2 to 40 % off 1 us after the return (schematic).
Cause: the dump node's hold slews on currents that follow the ring's (the pump before this change
gives the same vdm figures at ss_hot: 166 / 231 mV, trec_up 0.90 us; trial copy). The servo's
slower return comes from this change: servo Rz 32 k -> 96 k and the slower vlp regulator (trec_up
1.03 us with 32 k, 1.25 us with 64 k, 1.42 us with 96 k; ss_hot, trial copies).
Fix: open. The servo's phase margin at vtune = 0 (>= 60 deg) and its return within 1 us at ss_hot
conflict with one fixed nulling resistor; a resistor that follows the bias current (a MOS in
triode biased from iref) is the next attempt. The hold's slew at 40 % of the current is open
with design review P5.

## 2026-12-22 loop bench: the ring's runs had no operating point at band 4
Seen: make loop at tt (schematic) stopped in step 1: "ring_b4: no operating point with any
recipe"; the whole blocks/pll.sp with vtune held (PFD, pwin and output stage included) failed
source stepping on singular matrices at the PFD's and pwin's nodes, and with a nodeset (recipe B)
sat over 5 minutes in ngspice's transient operating point. The same cells from the last commit
failed alike; band 8 converged.
Cause: the ring runs carried the PFD, pwin, preset, pump and output stage, none of them a load of
the ring; their dynamic nodes defeat the solver since the v2i got its power-down switches.
Fix: step 1 runs the oscillator with its loads as the osc bench does (bias, v2i, ring, d2s into the
clk gates of the divider and output stage, the pump's mirror unit, the wire loads), a recipe E
(ngspice's own solver in place of KLU), the transient operating point bounded to 2 ns and refused:
step 1 in 0.4 minutes, band 2 at 0.778 V, 1036 MHz at 0.80 V against 1035 in the model bench's
table (make loop at tt: every row met, 21.0 minutes).

## 2026-12-23 model bench: the pump's table stopped short of vdd at ss_hot
Seen: make model at ss_hot: the model refused the parameter file, "pump_v: grid 0 to 1.1 does
not span 0 to 1.14".
Cause: the pump's DC sweep stepped 50 mV from 0 V, so at vdd = 1.14 V its last point was 1.10 V,
below the contract's vdd - 20 mV; the ring anchor run had no solver recipes of its own and failed
at ff_cold.
Fix: 25 mV steps (last point 1.125 V at 1.14 V); the anchor tries the ring's recipes (A, D, C, E);
run: make model at ss_hot and ff_cold.

## 2026-12-22 bias restart reads 641 ns at x_ff_wcs
Seen: restart_ns 641 at x_ff_wcs (ff, res/cap wcs, -40 C, 1.26 V; bias design run, schematic),
against 500 ns; 152 to 291 ns at tt, ss_hot and ff_cold. It was 86 ns with the ratio tap.
Cause: not the circuit's settling: after pd falls the bench's ib_fix meter alternates between
16.29 and 16.68 uA from one time point to the next (trapezoidal ringing of the current into the
diode load) for over 0.9 us; its mean is within 0.3 % of the value before pd, and vtap is within
1 % about 200 ns after pd falls (after a 65 mV overshoot at 150 ns).
Fix: open; the bench's 1 % test on the raw meter current catches the ringing (an average over a
few time points, or a gear-integrated rerun, would read the settling); not changed here.

## 2026-12-22 PFD held UP and DN high for whole cycles where the inputs' high phases did not overlap (design review F10)
Seen: both outputs high 19.95 ns of every 20 ns cycle at e = -14 to -8 and +6 to +12 ns with a
30 % reference duty and fb high 8 ns (N = 10); -14 to -10 and +6 to +10 ns with fb high 10 ns
(N = 20); -10 to -8 and +10 to +12 ns at 50 %, N = 10; -10 and +10 ns at 50 %, N = 20; none at
70 % (pfd sweep, benches/pfd_sweep.sh, tt, schematic, the block before this change, e stepped
from -19 to +19 ns).
Cause: the clear's timer started from n2 = nand(n1, clk, clrb), low only while its own clk is
high: a clear needed ref and fb high at the same time.
Fix: the timer starts from the flip-flops' latched states, x = oai21(qu1, qd1, en) with
q1 = not(q), held while set whatever clk does, and is re-armed from the clear (the re-arm NMOS on
qu1/qd1); two set-delay inverters (q2, q3) take the place of the two gates (n2 -> q -> q1) that
the timer no longer counts; rppd 22.6u -> 20.8u (with 22.6u the pulse was 212.0/216.3 ps at tt,
256.4/254.4 at ss_hot, 168.7/175.8 at ff_cold, pfd bench zero-error points). Now the longest
both-high time over the sweep is the reset pulse at e = 0: 196.4 ps at tt, 241.1 ps at ss_hot, 157.3 ps at ff_cold (five of the
six runs; note below), each the e = 0 pulse of its run (limit: that pulse plus 20 ps) (pfd sweep, schematic);
pfd bench (full runs, schematic, the pump fed from the ring's tail line):
UP/DN reset pulse 195.0/199.8 ps at tt, 247.3/240.5 at ss_hot, 154.3/161.7 at ff_cold (the block
before: 194.9/199.6, 247.1/239.7, 153.9/161.7), rise skew -3.7 / +7.7 / -6.4 ps, fall skew
+1.1 / +0.8 / +1.0 ps; UP less DN less e over +-2 ns -10.3..+3.2 ps at tt, -14.8..+19.1 at ss_hot,
-11.0..-1.5 at ff_cold (was -15.6..+8.6, -20.9..+24.4, -14.8..+2.0); x_ss_cold 249.6/253.4 ps
(zero-error point of the same bench; was 253.3/257.2, still over 250).

## 2026-12-22 PFD slips a cycle at |e| = 19 ns: an edge 1 ns after the clearing edge is lost (open)
Seen: UP less DN is monotone from -18 to +18 ns at tt but not at +-19 ns: at e = +19 ns the PFD
reads DN 2.4 % (a slip to e = -1 ns), at e = -19 ns UP 5.9 % (pfd sweep, tt, schematic, the block
with the timer from the latched states; the earlier block slipped the same way, reading
e = -19 ns as UP 1 ns). At ss_hot it is monotone over +-17 ns only (slips at
+-18 and +-19 ns); at ff_cold over +-18 ns (pfd sweep design runs, every duty and N alike).
Cause: the clear is released (clrb high) 1.68 ns after the later input edge at tt and 2.32 ns at
ss_hot (zero-error point with node crossings, schematic): outputs up 0.56 / 0.78 ns after the
edge, clrb low at 0.76 / 1.04 ns, then the release through q1's rise (0.24 ns after clrb at tt),
x and r, rd's 0.3u PMOS (0.15 ns), rh, ya's re-arm PMOS (0.14 ns), yb and clrb (0.12 ns each). An
edge that arrives while clrb is low is consumed (n3), so for |e| > T - 1.7 ns (tt) the next
cycle's first edge is lost and the characteristic wraps.
Fix: open. Needs the release about 0.8 ns sooner at ss_hot: candidates are a re-arm from qb
(it rises 52 ps after clrb, q1 237 ps), a pull-up on rd that is off during the ramp, stronger
yb and clrb pull-ups (about 0.1 ns at tt), and fewer stages between the inputs and the outputs.

## 2026-12-22 pfd sweep read the PFD's pulses 60 ps short
Seen: the sweep's first form (50 ps longest step, default trtol) read the reset pulse at e = 0 as
137 ps and the later output's pulse at e < 0 as 118 ps at tt, against 195 and 176 ps in the pfd
bench (the block before the F10 change, schematic).
Cause: the step control took 50 ps steps straight across the outputs' 50 ps edges, and the
crossings interpolated between those points were off by tens of ps.
Fix: trtol = 1 with a 1 ns longest step: duties and both-high times within 1.5 ps of a run with
10 ps steps (e = -2 to +2 ns, tt, design run), at an eighth of the steps. Three reference cycles
a step, stepping from 0 outward: with two, a window on the way down to -19 ns caught the next
step's first DN edge (checked on a synthetic record of the measurement).

## 2026-12-22 pfd sweep at ff_cold: one run stopped in the bias's start-up PNP
Seen: the run with a 30 % reference duty and fb high 10 ns stopped at 2.065 us of 2.406 us,
"timestep too small" on xtf.xbias.xq1 (the bias's PNP inside the tail-line feed), so the sweep at
ff_cold wrote no result file; its five other runs read a longest both-high time of 157.3 ps and UP
less DN monotone over +-18 ns (pfd sweep, ff_cold, schematic, 1 ns longest step, trtol = 1).
Cause: not traced; the step control at 1 ns steps with trtol = 1 in the bias's PNP at -40 C.
Fix: open; that run repeated by hand with a 500 ps longest step (build folder only, not the
committed deck): it ran to the end, longest both-high 156.4 ps (the
e = 0 pulse 156.1 ps), UP less DN monotone over +-18 ns as in the other five runs.

## 2026-12-23 loop bench exited 1 after printing every figure
Seen: make loop N=10 at tt printed locked = 1, static_phase_error_ps = 6.64 and model_error_pct =
15.72 and then exited 1, so signoff recorded no row of the run; the same in a .ci/run at tt and
ss_hot (loop bench, schematic).
Cause: the bench's exit trap killed the pump's pulsed job, which had already ended; `kill` failed
inside the trap under set -e and turned the clean exit into exit 1 (it had not shown while only
one background job ran and was waited for and cleared).
Fix: the trap keeps the bench's own exit status and ignores a failed kill (benches/loop.sh); a
replica script exits 0 where it exited 1.

## 2026-12-23 run (b)'s operating point sat over 20 minutes at ff_cold
Seen: in a .ci/run the loop bench at ff_cold stayed 22 minutes in run_b_op after recipes A and D
found no operating point (loop bench, schematic, with the v2i's power-down switches and the
bandgap tap).
Cause: recipe C (ngspice's default order) fell back to its transient operating point, which runs
10 us of the whole PLL by default, and which the bench refuses anyway.
Fix: run (b) tries recipe E (ngspice's own sparse solver, no KLU) before C, and C's transient
start is bounded to 2 ns; the same deck with E converged by source stepping in 41 s.

## 2026-12-23 no model parameter set at tt, -40 C: the divider's run
Seen: the model bench at tt, -40 C stopped at the divider's latency run: "source stepping failed"
on a singular matrix at a device's noise node, then ngspice's transient start, which the bench
refuses (signoff sim model --at temp=-40).
Cause: the divider's deck had one solver recipe.
Fix: it tries 10 Gohm on every node, then ngspice's default order; the second converged, and the
set at -40 C was written (tests/cases/logic/tt_m40.params); the logic bench's two drift cases then
pass (make logic).

## 2026-12-23 bandwidth read 1.5 to 5.9 MHz: the window points off lock
Seen: bandwidth_min 1.497 MHz at ss_hot and bandwidth_max 5.91 MHz at ff_cold, and at tt alone
2.43 to 4.35 MHz across the window at N = 10 (model bench, CI run on the schematic's parameters).
Cause: the model's sweep took Kvco at each window point (0.70, 0.80, 0.90 V) as the band table's
slope there, where the table runs at f_band(vtune), 13 % below or above N fref; a loop locked at
that vtune runs at N fref, so its Kvco is kappa(vtune) N fref (architecture, Loop: Kvco/N = kappa
fref). Icp x Kvco then carried the table's own frequency ratio across the window (1.36 at tt) on
top of the v2i's gm (1.21 at tt: 0.549 to 0.667 mS from 0.70 to 0.90 V, make v2i-gm
at tt, design run).
Fix: the sweep takes Kvco = kappa N fref with kappa = (df/dv)/f of the band's table at the window
point (model/sweep.cpp; model test "window point"). On the same parameter files: 1.718 to 2.350 MHz
at ss_hot, 3.860 to 4.680 MHz at ff_cold (sweep of the CI run's parameter sets, model), 2.733 to
3.666 MHz at tt (make model, model); phase margin 60.2, 55.0 and 56.9 deg. The v2i is unchanged:
its gm still spreads 0.36 mS (ss_hot, 0.70 V) to 0.91 mS (ff_cold, 0.90 V), which leaves
bandwidth_max 6 % of margin at ff_cold.

## 2026-12-23 run (a) ran 150 cycles from a wrong start before its recipe was refused
Seen: at ff_cold run (a)'s first recipe found no operating point, fell back to ngspice's
transient start, and the run went on for all 150 reference cycles (6.6 minutes) with fb 15 ns off
its reference edge, before the bench refused the run for that start and the next recipe locked in
45 cycles (1.7 minutes) (make loop CORNER=ff_cold, design run, schematic).
Cause: the run's lock checks only looked for lock; nothing ended a run that never came near it.
Fix: run (a) ends at its first check (25 compared edges) when fb is still over 5 ns off (it starts
0.5 ns off), so a wrong start costs 25 cycles; the refusal and the next recipe are as before
(benches/loop.sh).

## 2026-12-23 CI over its budget: 37 min 25 s and 185.6 core-minutes
Seen: a .ci/run on a fresh clone took 37 min 25 s on 8 cores and 185.6 core-minutes (budget 30
minutes and 150); signoff ran the osc and pump runs first (5.3 minutes), then the loop bench at
ff_cold 23.2 minutes, then the fault runs 8.8 minutes.
Cause: the loop bench ran the pump's 2 us pulsed run at three vctrl points (about 12 minutes a
corner on its own core) and the bench model's whole 16-band ring table beside its own steps,
although its comparison reads one band; run (a) at ff_cold ran 150 cycles from a refused start
(above); the bench model's ring chains retried refused solver recipes band after band (24 runs at
ff_cold, each a whole run), on two processes.
Fix: the loop bench's parameters hold the band in use alone (ring_bands), the pulsed run is a
design run (make pump-pulse), run (a) ends early from a far-off start and takes its calibration
run's recipe first, the ring chains take the last converged recipe first and run on four
processes, and the bench model's runs and the loop bench's background job yield the CPU to the
loop bench's own steps (nice). A .ci/run on a fresh clone of d8aad3e: 27 min 14 s and 134.9
core-minutes, ci: PASS; the loop bench 11.5 / 11.4 / 12.4 minutes at tt / ss_hot / ff_cold, the
bench model's ring table at ff_cold 3.9 minutes before and 1.1 after (make model, design runs).

## 2026-12-23 the divider in pd: its reset does not settle its dynamic nodes
Seen: with div_rst raised by the pd order (and held in the pd bench's operating-point deck), the
divider's settled operating point in pd still draws 20.91 uA at tt and 152.58 uA at ff_cold
(1.13 uA at tt, 125 C), while the transient 0.6 to 1.0 us into pd reads 0.004 / 0.005 uA; the
same transient at tt, 125 C fell from 62.9 to 7.73 uA for the whole PLL with the reset raised (make
pd at tt and ff_cold, design runs, schematic).
Cause (confirmed: the divider alone in reset, N = 20, clk held at 0 and at vdd, operating points
at tt, ss_hot, ff_cold and tt 125 C, design runs, schematic): the clk-rate flops S, FF1 and FF2 are
TSPC, and with clk stopped each has a node that drives gates and floats. With clk low (as in pd),
S's output rsb leaked to 0.77 / 0.90 / 1.14 V (ff_cold / tt / tt 125 C) and turned rs low: the
reset itself was lost, the ck2 flops' forced outputs went to about 0.75 V, and their gates
conducted (152.66 uA at ff_cold, 20.91 at tt); FF1's x1 (0.75 to 1.0 V) and FF2's q2b (0.79 to
1.11 V) added the q1 inverter and FF1's stage 1. With clk high, S's n2 (0.71 to 0.84 V), FF1's
f1n1 and FF2's f2n2 (0.80 to 1.11 V) floated (9.82 uA at ff_cold).
Fix: six minimum hold devices on rst / rstb (none on clk) keep rsb and q2b low and S's n2, x1,
f1n1 and f2n2 high while rst = 1 (blocks/div.sp; rs now asserts at once and is released on clk as
before). The divider alone in reset now draws 0.0035 / 0.020 / 0.0047 / 0.12 uA at tt / ss_hot /
ff_cold / tt 125 C at either clk level; make pd's settled operating point is 0.046 / 0.61 / 0.029 /
1.99 uA for the whole PLL (divider 0.0035 / 0.020 / 0.0047 / 0.12); divcount passes at FCLK at
the three corners (clk-to-fb +0.6 to +1.4 ps; at ss_hot both versions count to 2.8 GHz and miss
at 2.9 GHz) (design runs, schematic).

## 2026-12-23 drawn pump: the kit's DRC found a poly notch at the narrow switch copy
Seen: the first layout/cp.py gave two DRC errors, Gat.e (GatPoly area under 0.09 um2) and Gat.b
(GatPoly notch under 0.18 um), at XMnsc (w 0.2u, l 0.13u) (signoff run signoff/cp.toml --only
drc, extracted view of the first drawing).
Cause: under 0.30 um of width the PCell draws the diffusion wider at its contacts and the gate's
end 0.18 um above the diffusion's top edge, not above the widened part; the script's gate bar
started above the widened part and left a gap and a small poly island.
Fix: each finger's poly is drawn on from its own end up into the gate bar. The kit's DRC then
reads no violation (same run).

## 2026-12-23 drawn pump: the serpentine resistors 4.5 % long in LVS
Seen: LVS read XRa at l = 459.98 um against 440 um, and the five others 4.3 to 4.7 % long
(signoff run signoff/cp.toml --only lvs).
Cause: the rppd PCell's l is one stripe's length, and every bend adds 2 w + ps = 1.18 um to the
length that the extraction reads (a 17-bend XRa: 20 um).
Fix: each stripe is (l - 1.18 (stripes - 1)) / stripes long; LVS matches every resistor (same run).
The kit's rppd model takes 0.73 um a bend (2 weff / kappa + ps), so the netlist that signoff
simulates (the PCell's stripe and bends) reads 1.7 to 2.9 % under the schematic's resistance,
inside the resistor corners' +-10 %; not changed.

## 2026-12-23 drawn pump: 5.6 pF of wiring, 62 to 180 fF on the switch gates
Seen: the first drawing's extraction held 5.6 pF of wiring capacitance: gsu 182 fF and gsud 186 fF
on the UP switch gates (the schematic's estimate was 2 fF a gate node, next to its ~45 fF of
gate), x 152 fF, nup 142 fF, upi 302 fF (signoff run signoff/cp.toml --only pex).
Cause: every track ran to one trunk column right of the widest row (the 12u-long mirror row, 166
um), so a net's tracks ran up to 180 um, at 0.6 um pitch beside other tracks; the switch rows,
their drivers and the sources sat four rows apart.
Fix: the rows are split in halves about a central trunk column, trunks ordered by their
terminals' mean x, tracks at 0.8 um pitch, and the sources, switches and drivers in neighbouring
rows: 2.31 pF in all, gsu 62 fF, gsud 63 fF, x 83 fF, nup 74 fF, upi 58 fF (same check, the
drawing now committed). Figures of the loop with this drawing: doc/results/cp-extracted.md.

## 2026-12-23 drawn pump: static phase error 130 to 285 ps, lock lost
Seen: with the second drawing (2.08 pF of wiring in the simulated netlist) the loop bench read a
static phase error of 198 ps at tt, 285 ps at ss_hot and 130 ps at ff_cold (limit 80 ps; 6.6 /
19.7 / 0.4 ps on the schematic in the CI run on d8aad3e), spurs of -56 / -60 / -51 dBc, and run
(b) did not correct its 0.2 ns offset (correction_ok 0), so the lock rows failed (make loop at the
three corners, design runs, extracted pump). The pulsed bench at zero phase error read a net charge
of -0.0003 / +0.017 / -0.0025 fC a cycle (make pump-pulse-extracted, design runs, that drawing),
against -0.18 / +0.23 / -0.04 fC on the schematic, and 39 uW against 49 uW at tt: at the PFD's
200 ps reset pulse the switches hardly turned at all.
Cause: the UP and DN paths (input buffers, delayed copies, drivers, switch gates) were spread over
three rows and both halves, so each of their nets ran tracks in two or three channels and a trunk:
upi 58 fF, upx1 34 fF, gsu 62 fF, gsn 45 fF against the schematic's estimates of 1 to 3 fF, on
buffers of 0.5u/1u and 1.5u/3u. The switches then opened a time after the PFD's edges that differed
between UP and DN, a dead zone whose two sides the loop balanced at that offset.
Fix: every terminal of a row drops into the channel below it (gates on Metal4), the UP and DN paths
each sit in one row with their PMOS in n-well islands, and nets whose runs do not overlap share a
track: upi 18 fF, upx1 10 fF, gsu 25 fF, gsn 19 fF, 1.47 pF of wiring in the simulated netlist
(signoff run signoff/cp.toml, pex). The loop bench then reads the figures in
doc/results/cp-extracted.md.

## 2026-12-23 floating resistor bodies stopped the operating point
Seen: with the extracted pump in the loop's configuration the pump bench's operating point failed
at tt, -40 C, 1.14 V ("timestep too small", rows pump_mismatch_low_supply and servo_gain not
measured; signoff sim signoff/surfclock.toml pump --corner tt, design run); with a 1 Tohm shunt
on every node (rshunt) that run passed but the model bench's PFD-and-pump run at ff_cold lost its
operating point (gmin and source stepping failed; make loop CORNER=ff_cold, design run, stopped).
Cause: the extraction gives each rppd's body a node of its own that holds only capacitance (232
fF on six nodes, 70 fF of it on XRrz's body to the substrate), tied to ground by signoff through
1e15 ohm: nodes with no DC path. The kit's rppd model already carries its body's capacitance
(r3_cmc areas and perimeters to its bn terminal), so those capacitors count it twice.
Fix: the netlist that signoff simulates is the extraction less the rppd bodies' capacitance
(layout/pex.sh, `make pex`, `extracted = ...` in both configurations; 2.08 of Magic's 2.31 pF
kept then, 1.47 of 1.70 pF with the drawing now committed); no shunt. The pump bench then passed
at tt, -40 C, 1.14 V (signoff sim signoff/surfclock.toml pump --corner tt), and the model's
parameters at ff_cold ran cleanly, the PFD-and-pump run included (make loop CORNER=ff_cold,
design run, extracted pump).

## 2026-12-23 loop bench at ff_cold: run (a) stopped on its time step
Seen: with the drawn pump, run (a) at ff_cold stopped at 1.005 us, "timestep too small" in the
bias's start-up PNP (q.xpll.xbias.xq1), and the loop rows were not measured (make loop
CORNER=ff_cold, design run, trap integration).
Cause: not found; the PNP's step failure came with the drawn pump's netlist, and the same deck on
the schematic had run through (the CI run on d8aad3e).
Fix: run (a) uses gear integration (benches/loop.sh, recipes G<X>), and a trap run of it that stops
on its time step would be run once more with gear. With gear, run (a) read 15.4 / 50.1 / 0.9 ps
of static phase error at tt / ss_hot / ff_cold against 14.9 / 56.3 / (stopped) ps with trap, in
4.0 / 3.8 / 3.6 minutes against 3.2 / 2.6 minutes (make loop at the three corners, design runs,
extracted pump).

## 2026-12-23 a loop that never acquires stays closed with no flag (design review F12)
Seen: reference removed 2.0 to 4.0 us after reset (the search's first window, band 8): the search
kept band 8 (count 37; a clean start keeps band 2, count 66), the loop closed at 10.48 us, vtune
went to 1.200 V with the ring at 944.2 MHz, and lock, lol and cal_fail stayed 0 with out_en low
to the end of the run. The same with band 15 by override at N = 20 (vtune 1.200 V, ring 616.1 MHz).
Cause: the watchdog's starved flag saturates the window's count, so the trial reads as fast enough;
the band kept is not an end band, so no cal_fail; lol needs lock first and the watchdog trips only
on a reference missing now, so nothing left the closed-loop state.
Fix: an acquisition limit in the sequencer: 512 reference cycles (10.24 us) closed without lock is
a loss of lock: lol, a restart with auto_restart, parked without it (rtl/sc_sequencer.sv). With it
alone, the first-window gap gave lol 513 cycles after the closing and lock 27.34 us after the
reference's return; with the search's repeat below it locks on the first closing.
Run: logic bench (model with the Verilated logic, tt set), cases ref_gap_search_w1 and
band_ovr_unreachable with their no_auto versions, on the RTL before and after the fix.

## 2026-12-23 band search kept a slow band after a reference gap and locked outside the window
Seen: model with the Verilated logic, tt set, N = 20 (logic bench, ref_gap_search_w2): the
reference removed 3.3 to 5.3 us after reset, in the search's second window; the search kept band 4
(a clean start keeps 2) and the loop locked at vtune 0.929 V, outside 0.70 to 0.90 V and at the
pump's 0.93 V edge, with no flag (the acquisition limit cannot see a loop that locks). A 0.4 us
gap there did the same; gaps in windows 4 or 5 kept band 3 (0.856 V).
Cause: the reference domain stops with the reference, so the window resumes when it returns with
the gap's fb edges in it, and the watchdog's starved flag (meant for a reference too slow for every
band, second review S3) saturates it: a one-off gap reads as "band fast enough".
Fix: rtl/sc_band_search.sv counts such a window again (starved flag seen, or more than 7 fb edges
in one reference cycle), on the same band after 32 cycles of settling; a repeat hit again means
too slow (S3 kept: cal_fail at band 15, no loop). Normal starts unchanged (model sweep identical).
Run: bash tb/logic.sh (26 cases, 525 checks, 0 failures; directed check 81 passed, 0 failed); make
model-build model-test; surfclock_model sweep on tests/cases/logic/tt.params before and after:
identical output. A gap sweep (gap starts every 20 ns from 1.56 to 8.38 us, 0.05 to 10 us long, N
= 20, 15, 10, tt set, a design run) locked inside the window on the first closing at every start.

## 2026-12-23 run (a)'s stop rule reads an unsettled static phase error
Seen: loop bench run (a), drawn pump: 50.09 ps at ss_hot after 75 cycles, where the offset
settles to 32.1 ps (run (a) carried on to 600 cycles, benches/loop/spe.sh long); 15.38 against
5.05 ps at tt, -0.95 against +5.05 ps at ff_cold (design runs, extracted pump, behavioural
oscillator and divider; doc/results/spe-ss_hot.md).
Cause: the rule (last 20 edges, halves of ten within 5 ps) stops in the tail; near lock the drawn
pump moves 17 to 27 % of Icp per ps of offset (pulsed runs at 0 to -45 ps, ss_hot, extracted), so
the last picoseconds settle over 100 cycles and more, and no exponential fitted to the cycles that
the rule runs gives the end (7.6 to 9.3 ps off at ss_hot).
Fix tried, not kept: a settling rule (every fb of the last 40 edges within 0.3 ns, the mean of the
last 20 within 1.25 ps of the 20 before, up to 300 cycles; edges read by one trig/targ meas, since
meas keeps 7 digits) stops within 0.8 ps of the settled figure at cycles 180 / 140 / 110 (ss_hot /
tt / ff_cold, replayed on the long runs); the loop bench at ss_hot with it read 32.82 ps with run
(a) at 180 cycles, 10.9 minutes against 5.3 on the same machine (design run). That is about 4
more minutes of the loop bench at each corner and 10 core-minutes, which CI's budget does not
hold, so benches/loop.sh keeps the earlier rule (pending spe_settled). The cure for both the
figure and the time is the pump's gain near lock (pending cp_gain_near_lock).
Fix kept: the loop bench reshaped so that the settling rule costs little wall time: run (b) forks
from run (a) at the lock rule as two parts side by side (b1 ten cycles, b2 the step), and run (a)
goes on to the settling rule beside them (benches/loop.sh); 13.3 / 11.6 / 11.5 minutes at tt /
ss_hot / ff_cold (design runs). The pump's gain near lock was mended with design review F13's
drivers: 14.7 ps settled at ss_hot (loop bench design run, extracted pump).

## 2026-12-24 drawn pump: net charge grows with the overlap of UP and DN (design review F13)
Seen: UP and DN driven together every 20 ns for 2 us, vctrl 0.80 V, the ring's own current: the
drawn pump gave +0.05 / +0.76 / +1.58 fC a cycle at ff_cold for 150 / 200 / 250 ps of overlap
(+0.32 at tt with 250 ps), its schematic -0.07 to +0.26 fC; near lock the drawing moved only 17 to
27 % of Icp a ps of skew at ss_hot (make pump-overlap[-extracted], benches/loop/spe.sh pulse).
Cause: the drivers let the switch that turns off go through a series pair gated by a delayed copy
(make before break): about 215 ps an edge at ss_hot, as long as the PFD's reset pulse, so the charge
window was a nonlinear function of the pulse's width, and the drawing's wiring on the delayed
copies and the switch gates moved that function further; the input buffers (0.5u/1u, 1.5u/3u)
turned a 150 ps overlap at ss_hot into a 74 ps runt at the drivers.
Fix: each switch gate one inverter on the PFD output or its complement (no series pair, no
delayed copy), the input buffers tapered 1u/2u then 3u/6u; the switch row redrawn with the steering
pairs next to the trunk (blocks/cp.sp, layout/cp.py). Now within 0.21 fC at 150 to 250 ps at tt,
ss_hot and ff_cold, schematic and drawn, and 1.06 to 1.46 x Icp a ps near lock (drawn); the static
phase error at ss_hot settles at 14.7 ps (was 32.8). Left: the schematic's net charge in lock
-0.31 to -0.45 fC (drawn -0.08 to +0.22) and 55.9 uW at tt drawn (pending cp_pulsed_sch, cp_power).
Run: make pump-overlap[-extracted] OVERLAP=150p,200p,250p (SKEW=15p, 30p) CORNER=tt, ss_hot,
ff_cold; make pump-pulse[-extracted]; signoff run signoff/cp.toml (SIGNOFF PASS); loop bench at
ss_hot (signoff sim, design runs; doc/results/cp-extracted.md, doc/results/loop-ss_hot.txt).

## 2026-12-24 params.sh rewritten under running benches
Seen: a loop bench run and a model bench run stopped with a bash syntax error in
benches/loop/params.sh at 00:25, while that script was being edited.
Cause: bash reads a script as it runs it; a file rewritten in place under a running bench gives
that bench the new text from the old offset.
Fix: a script that a bench may be running is replaced by writing a new file and renaming it over
the old one (mv), never edited in place.
Run: the two design runs (loop bench at tt, bench model), rerun.

## 2026-12-24 bench model: a run cache against the rule that benches share no results
Seen: an attempt to shorten the bench model kept its ngspice results between runs in build/cache
(benches/loop/runcache.sh), so that a rerun (the phase-margin fault's three corners) read them.
Cause: the aim was CI time; the notes' rule is that benches share no results and write no cache: a
fault's rerun must simulate its own patched copy.
Fix: the cache removed; the time is won inside one run instead: params.sh runs its steps on
PARAMS_J slots (benches/loop/slots.sh), the ring table's chains first and the noise lines' runs
beside the short steps, in the bench run's own folder.
Run: signoff sim signoff/surfclock.toml model --corner tt --samples 0 with LOOP_PARAMS_J=2
(design run, 3 min 40 s on a machine loaded with eight other ngspice runs; every row met).

## 2026-12-24 osc bench figures spread beyond 0.05 %
Seen: against a reference read to 0.004 % agreement the osc bench's frequencies lie within 0.26 %
at tt (drift_pct 3.273 against 3.162 %), and a 1 % change of the pacing's start moved 18 of 48
frequencies by more than 0.05 % (tt, design runs, schematic).
Cause: meas keeps 7 digits, so each edge time read at 1 to 3 us is rounded to 1 ps, and the point
where the three-average settling test passes moves with it.
Fix: none yet (pending osc_spread); the drift row's misses are larger than this spread.
Run: osc bench design runs at tt with the reference settings (benches/osc.sp, its header).

## 2026-12-24 CI at 153.9 core-minutes, over its 150 and the 140 that leave the flow room
Seen: .ci/run on a fresh clone of 553dd81: 24 min 35 s (inside 26) but 153.9 core-minutes.
Cause: the loop bench ran about 24 minutes of ngspice a corner: run (a) to its settling rule, and
from its fork two transistor runs side by side, b1 (ten cycles from the 0.2 ns start: count,
correction, power; 5.2 to 5.6 minutes) and b2 (the 1 ns step one cycle after the same start,
0.4 us); b2 alone was the bench's longest path, so b1 cost core-minutes and no wall time.
Fix: one transistor run (the former b2): the count over every fb cycle, the correction's sign on
the first compare and on the first stepped one with the step's deviation halved in ten edges, the
power over its last ten cycles (benches/loop.sh). At ss_hot the same static phase error, spur and
model figures, power 2.9211 against 2.9249 mW (design run).
Run: .ci/run on a fresh clone of 280988a: 23 min 2 s and 135.0 core-minutes, ci: PASS.
Then: a second run on a fresh clone of 13ddd52 (the same benches, the same table) took 26 min 9 s
and 149.4 core-minutes, every step 5 to 15 % slower: the 26 and 140 are not held from run to run
(pending ci_budget then).
Later: with the flow's bench, .ci/run on fresh clones of a06c648 and 7adbaa3 took 18 min 50 s /
111.9 core-minutes and 16 min 44 s / 103.6 core-minutes (the same table): within the budget;
ci_budget removed from pending.

## 2026-12-24 the layout fault's patch applied only with fuzz after the switch row changed
Seen: tests/faults/cp_replica_drain_on_nup.patch still named the removed delayed-copy devices in
its context lines once the switch row of layout/cp.py was redrawn; patch -p1 found its place by
fuzz (signoff run signoff/cp.toml: the fault still caught by LVS).
Cause: the patch's context is the list S beside the line it changes.
Fix: the patch made again against the present layout/cp.py; patch --dry-run applies it with no
fuzz or offset.
Run: patch -p1 --dry-run on a copy of the tree; signoff run signoff/cp.toml in CI (faults 1 of 1).

## 2026-12-24 the flow's CPU time read 0.00 minutes
Seen: flow/flow.sh printed flow_cpu_min = 0.00 after a flow of 2.3 minutes on 4 cores (the shell's
own `time` around it: 3 min 41 s user, 18 s system).
Cause: the script read `times` inside a command substitution; that subshell's children are none,
so both readings were its own and equal.
Fix: `times` is read in the script's own shell (cpu_now), whose waited-for children include the
flow's make and every tool below it.
Run: signoff sim signoff/surfclock.toml flow (design run): flow_wall_min 2.98, flow_cpu_min 3.03
on one core.

## 2026-12-24 the start-up trace's flops made public in a Verilator configuration file
Seen: with the sequencer's and the band search's flops marked public in a Verilator configuration
file for the start-up trace, the logic bench stopped with an exception thrown from
VerilatedMutex::lock when one model was destroyed while a second was alive (Verilator 5.046).
Cause: the public flops gave each Verilated model scopes of its own, registered and removed in
Verilator's shared tables.
Fix: the trace reads those flops from Verilator's root class under their hierarchical names
(Logic::probe, model/logic.cpp), with no configuration file; a renamed or removed flop fails the
model's build there.
Run: make model-test (61 passed, 1 failed: the listed miss R8) and make logic (26 cases, 525
checks, 0 failed), design runs.

## 2026-12-24 lock and out_en up for 0.85 us after the reference stopped (design review F14)
Seen: N = 20 in lock, tt set: the reference stops; DN holds from the next fb edge, the ring falls
19 to 44 %, and lock stayed high 0.85 us (the fb watchdog's 32 cycles); a one-cycle gap kept lock
118 to 132 ns after the ring left 1 % of N fref by the reference domain's window rule (4 cycles
after two flops) (logic bench, model with the Verilated logic, tt, -40 C and 125 C sets).
Cause: the reference domain stops with the reference, and the fb domain had only the 32-cycle
echo watchdog. A first fix, a 2-bit Gray count of reference edges read in the fb domain (two fb
cycles without a change), caught multi-cycle gaps in 66 ns but not a one-cycle gap (118 ns).
Fix: in lock, out_of_window on two consecutive fb edges trips the watchdog (rtl/sc_ref_watchdog.sv):
lock fell 82 to 90 ns after the ring left 1 % on every gap and stop case; after the return a band
check of the band in use relocks in 4.3 to 5.0 us. Run: bash tb/logic.sh (46 cases, 897 checks,
0 failures; directed check 87 passed), 2026-12-24.

## 2026-12-24 power-down at ff_cold over the 10 uA set at tt
Seen: 12.96 uA in the pd window at ff_cold, 8.22 uA of it the d2s (5.47 uA at tt, 0.74 uA the
d2s) (make pd CORNER=ff_cold, schematic).
Cause: the stopped ring leaves one output at its last stage's virtual supply (about 0.45 V at
ff_cold), which biases the d2s's input device through its diode load and mirror into the keeper,
and lifts the internal node near the first inverter's threshold; which output is left high
depends on the ring's phase at pd, and it leaks down within about 0.1 ms.
Fix: not made (pending pd_ff_cold); proposed a minimum NMOS on the d2s's input gated by pd.
Run: make pd CORNER=ff_cold and CORNER=tt with the d2s's nodes saved, 2026-12-24.

## 2026-12-24 x_ss_cold: the pump benches' operating point fails from zero
Seen: make pump-pulse and pump-pulse-extracted stop at vctrl 0.70 V, and make pump-loops loses 2 of
75 points (trouble in the bias's pnpMPA at -40 C); the 2 us runs stop on a time step there too.
Cause: numerical; the same bias converges at 0.80 and 0.90 V.
Fix (the runs only): .nodeset from the deck's own 0.80 V operating point, in copies outside the
tree; points that converge both ways read the same. The drawn pump then gives -0.90 fC a cycle in
lock at x_ss_cold (-80.9 ps at its Icp; pending cp_crossings). The benches themselves are not
changed yet. Run: design runs at x_ss_cold, 2026-12-24 (doc/results/pump-*-x_ss_cold.txt).

## 2026-12-24 PFD rise skew over 10 ps when it drives the drawn pump
Seen: UP/DN rise skew +14.64 ps at ss_hot and +13.74 ps at x_ss_bcs, UP 264.88 / DN 255.80 ps
(PFD bench with the drawn pump as load, design runs; +7.45 / +7.97 ps with the schematic pump).
Cause: the drawn pump's dn and dnb inputs couple by 3.70 fF (up to upb 0.77 fF), and dn carries
10.68 fF of wiring against up's 9.67 fF (build/extracted/cp_pex.spice); DN rises later, and at
ss_hot the clear waits for the later output, so the pulse also grows by 18 ps.
Fix: not made (pending pfd_skew_drawn); dn and dnb routed apart or shielded in the pump's drawing.
The pump's overlap bench at the worst pulse plus 25 ps (290 ps) stays within 0.18 fC.
Run: bash benches/run_deck.sh pfd CORNER and copies with the extracted pump, 2026-12-24.

## 2026-12-24 PFD bench: no operating point at x_ss_cold
Seen: every point empty, run_deck.sh fails (PFD bench, x_ss_cold, schematic).
Cause: from a zero start gmin and source stepping fail in the bias's pnpMPA (the tail line).
Fix: not in the bench yet; a copy with .options rshunt=1e12 (as the model bench's pulse step)
reads 249.71 / 253.49 ps (schematic pump) and 249.09 / 252.93 ps (drawn).
Run: design runs at x_ss_cold, 2026-12-24; rerun on 2026-12-25 with the bias's present start-up
(bash benches/run_deck.sh pfd x_ss_cold): still no operating point (Q1 of the bias), the result
file left as it was.

## 2026-12-25 the bias stays in its zero-current state after a slow supply ramp
Seen: the preset tap at 0.240 V 1.5 us after the supply came up in 100 us or 1 ms at ss, 1.14 V,
-40 C (res/cap/hbt wcs), and at x_ss_cold 0.387 / 0.242 V after 100 us / 1 ms; the preset holds
vtune there through the band search. Ramps of 10 ns to 10 us started, as did the other corners
and crossings; at ff_cold the 1 ms run (steps up to a two-hundredth of the ramp) stopped on a
time step in the bandgap's PNP as the core snapped out of that state 0.68 ms into the ramp (bias_ramp bench: signoff sim at ss_hot with
temp -40 and vdd 1.14; make bias-ramp design runs at x_ss_lo, x_ss_cold and ff_cold; schematic).
Cause: the bandgap core also rests with both pnpMPA off: a = b = I x R1 for any small I, and A1's
pair, below its common-mode range, sees no error. At the end of the 100 us ramp a = b = 0.352 V
and the start-up's node s sat at 0.25 V with Mst off: Msn, its gate on a, outweighed Msp's trickle
well before the PNPs conduct (about 0.8 V at -40 C).
The bias bench ramps its supply in 100 ns, and the pd bench and the start-up trace start the bias
from the pd pin's fall, so no run had powered it up slowly.
Fix: the start-up now senses the PNPs' own current: an NMOS pair sized 1:2 compares b with bq, the
PTAT drop across R2 (42 to 75 mV running, zero with the PNPs off), and holds Mst on until the
drop passes n VT ln2; a weak pull-down from the core holds the start-up on while the pair has no
input (on leaving pd), and pd pulls the comparator's output to vdd. The tap 1.5 us after the
supply reads 0.7946 to 0.8074 V for every ramp of 10 ns to 1 ms at the three corners and five
crossings; the tap over supply and temperature, ib_fix and its temperature coefficient are those
of the earlier start-up to within 0.8 mV and 0.03 ppm/K; the bias is back 200 to 387 ns after pd
falls (bias bench) and the whole PLL's bias 495 / 714 / 348 ns (pd bench, tt / ss_hot / ff_cold),
inside the 75-cycle wait; the supply in pd 5.07 / 5.85 / 8.01 uA. The bench's first maximum step, a
two-hundredth of the ramp, stopped the new start-up on a time step in Q1 45 us into the 100 us
ramp at x_ss_lo; it is now a thousandth.
Run: make bias-ramp and make bias at tt, ss_hot, ff_cold and the crossings (x_ss_lo added to
benches/corner.sh); signoff sim signoff/surfclock.toml bias_ramp at the three corners; make pd at
the three corners; 2026-12-25.

## 2026-12-25 the band bank's off bits and the divider's mr over the kit's 1.6 V
Seen: in the whole loop in lock at 1.0 GHz, N = 20, band 5 (the searched band), the largest
terminal voltage of any MOS device read 1.7163 V at ff_cold and 1.6813 V at ff, 1.26 V, 125 C
(stress bench, schematic, extracted pump): the off bits' switches XMs1* and XMs3* and keepers
XMk1* and XMk3* at all six nodes at 1.7163 / 1.6487 V for 9 to 18 % of the time, the keepers'
drains forward-biased by 0.46 / 0.39 V at each peak; the divider's Xmr and Xfb's XMpb at 1.6505 /
1.6813 V, and Xdtc's XMnc at 1.6082 V at ff_cold. No bench had read terminal voltages.
Cause: an off bit's MIM couples its node's swing of about 1 V onto the plate, and the keeper to
vdd holds only the plate's mean at vdd: the plate swings from about 0.76 to 1.72 V. mr, static
low, drove the gate of the output NOR's PMOS at fb, whose gate-drain capacitance kicked it to
-0.42 / +0.35 V on fb's edges. In Xdtc's NAND4 the stack's middle floated between two off devices
in the terminal cycle and the falls of c2b, xr1 or y drove it to -0.33 to -0.47 V (at every N but
12 and 13, up to 1.72 V at N = 18 and 19).
Fix (divider): mr drives the NOR's vdd-side PMOS (div_nor2's inputs swapped in the cell, Xmcb's
with them so that it is unchanged); Xdtc's inputs run c2b, tcb, y, xr1 from its output. Its
largest figure is then 1.5561 V (Xdmc's XMna) at ff_cold; Xmr, Xfb and Xdtc at most 1.37 V. The
divider counts at all seven corners and crossings, clk-to-fb 20 to 42 ps shorter; fb's 10-90 %
rise 73 / 101 ps at tt / ss_hot from 103 / 143 ps (from the divider's own chain into the PFD's
input).
Attempts on the band bank (osc bench design runs, schematic; the ring drift is a listed miss at
6.48 %, and a change that raises it by over a tenth is left out), none kept:
1. each keeper to its plate's own node: no device over 1.6 V, but drift 8.11 % at ss_hot (6.52 %
   before) and band 0 3.6 % slower. The keeper to vdd also carried each off plate's AC current to
   an AC ground, which had held the drift of the bands with bits off down.
2. equal keepers to the stage's complementary node: drift 6.59 % at ss_hot, 7.56 % at x_ss_cold
   (7.05 % before; band 3).
3. keepers to the complementary node sized with the bit (W/L 0.08, 0.16, 0.32, 0.64): drift 3.29 /
   6.11 / 5.98 % at tt / ss_hot / ff_cold, 6.47 to 6.80 % at the crossings, every osc row met, and
   the stress bench 1.5561 V at ff_cold, 1.5130 V at 125 C. But in CI (fresh clone of 172be3a) the
   loop bench's run (b) failed its correction at tt and ss_hot (offset 207 to 272 ps and 195 to
   733 ps over the run; lock 0, model agreement 42.1 / 86.9 %; ff_cold locked). The keepers see
   only the nodes' levels, so an off plate takes about 90 ns to reach its level after the ring
   starts from rest, and every bench starts it from rest: the ring in place ran 1032.4 MHz 8 to
   16 ns after its start (when the loop bench's step 1 reads it) and 1026.3 MHz 150 ns on (band 2,
   tt, 0.80 V; the keeper to vdd 1036.2 and 1036.1). Keepers four times as strong settle sooner
   but run band 2 3 % faster (1064.1 then 1068.0 MHz): not pursued.
The band bank stays as it was and the row device_voltage in signoff/pending. Next: start the
benches' ring with its plates at their running level, or a keeper whose level is the node's
mean without a slow approach.
Run: signoff sim signoff/surfclock.toml stress --corner ff_cold before and after (both ends);
ring and divider block decks read with benches/loop/stress.py; bash benches/run_deck.sh osc at
the three corners and four crossings; make divcount at the same seven; signoff sim model at
ss_hot and logic; CI on a fresh clone of 172be3a; 2026-12-25.

## 2026-12-25 the static phase error row called met everywhere
Seen: the README's and the datasheet's results tables gave the row as met (15.38 ps, ss_hot),
while the drawn pump's -0.90 fC a cycle in lock at ss, 1.26 V, -40 C (x_ss_cold) is -80.9 ps at
its Icp against 80 ps, and the specification's row holds at every corner.
Cause: the tables carry signoff's loop bench, which runs tt, ss_hot and ff_cold alone; the
crossing's figure stood in pending as "open" only.
Fix: the tables and pending now call the row missed at ss, -40 C with that figure; the whole loop
was not run at ss, -40 C (at 1.26 or 1.14 V).
Run: make pump-pulse-extracted at x_ss_cold with a .nodeset start, design run of 2026-12-24.

## 2026-12-25 the static phase error at ss, 1.14 V, -40 C written as not run
Seen: the tables, the datasheet's open items and pending cp_crossings gave the row at ss, -40 C as
about 81 ps against 80 ps (the drawn pump's charge in lock at 1.26 V) and the low supply as not
run, which reads as a 1 % miss; the whole loop on transistors fails the row at ss, 1.14 V, -40 C by
more than that estimate.
Cause: the entry above took the pump's charge at 1.26 V as the row's figure at ss, -40 C and wrote
the low supply as not run.
Fix: the tables, the open items and pending now say that the whole loop on transistors fails the
row at ss, 1.14 V, -40 C, by more than the estimate, with no figure; the estimate stays as the
1.26 V figure; the loop was not run at 1.26 V.
Run: none in this change (documents only); the whole-loop run at ss, 1.14 V, -40 C is not among the
project's result files, so its figure is not quoted.
