# Static phase error at ss_hot: settled, and split by source

Design review, the note after F13: at ss_hot the drawn pump read 50.1 ps of static phase error in
the loop bench's run (a), against about 7 ps that its net charge in lock implies. This file settles
that figure and names its sources, each by the run that gives it.

**Circuit.** Every run here simulates the cells of one loop bench run at ss_hot (ss, 1.14 V,
125 C, res/cap/hbt wcs): the pump from its extraction as drawn now (build/extracted/cp_pex.spice
of commit 22c89f3, md5 7bc7f09e; the pump's drawing is being changed, and the final figure is to
be run again on the final pump), every other block from its schematic. Run (a) is the loop bench's
settling run: PFD, pump, filter, preset, bias and pwin as transistors, the oscillator and divider
behavioural (benches/loop/osc_fit.sp, fitted at the corner: band 1, vtune 0.858 V). "Extracted"
below means that view; "schematic" a run of schematic cells alone; "behavioural" the stand-ins.

**Runs** (design runs; benches/loop/spe.sh, one ngspice process each; L0 is the bench itself):

| run | what | command |
|---|---|---|
| L0 | the loop bench as signoff runs it (run (b) left out) | `LOOP_SKIP=b signoff sim signoff/surfclock.toml loop --corner ss_hot --samples 0 -j 1 --out build/loop/so_spe_ss_hot` |
| L1 | L0's run (a) carried on to 600 cycles (12 us): the same deck with a zero-volt ammeter at the pump's output and the PFD's clock pins, up and dn recorded | `bash benches/loop/spe.sh long build/loop/so_spe_ss_hot/spec/loop/ss_hot build/spe/ss_hot_600 600 0.5e-12 999` (41 min) |
| L2 | the same to the tightened rule (0.5 ps over 20 cycles at 8 checks in a row): stopped at cycle 270 | `... long ... build/spe/ss_hot 600 0.5e-12 8` (15 min) |
| P0, P15, P29, P45 | benches/pump_pulse.sp (the PFD driving the pump for 2 us from its DC point, vctrl held with the filter on it, iref from the ring's tail line) at vtune = vctrl = 0.858213 V, the reference 0, 15, 29, 45 ps behind fb | `bash benches/loop/spe.sh pulse RUN OUT 0.858213 OFFSET` (about 10 min each) |
| D | DC currents on the filter's nodes at 0.80 V and 0.858213 V | `bash benches/loop/spe.sh leak RUN OUT 0.80 0.858213` |
| T | ref and fb into the PFD: run (a)'s fb stand-in against the divider itself, 10 cycles | `bash benches/loop/spe.sh paths RUN OUT` (8 min) |

L1's first 75 cycles read as L0's: the mean of cycles 56 to 75 is -49.84 ps against L0's -50.09
(the ammeter's node and the extra probes move the time steps; single edges differ by up to 2.8 ps).
D and P45 ran through the script (P45's run ended cleanly, but the script then wanted an end
marker that benches/pump_pulse.sp does not print; its figures are from its log, and the mode now
adds the marker); P0, P15, P29 and T ran from decks written by hand before the script's modes,
which the script now writes identically (diff: the include paths, comments and P's end marker;
the circuits and commands are the same).

## 1. The long run: the offset every 5 cycles

Mean offset t_fb - t_ref at vdd/2 on ref and fb (ps) of each 5 compared cycles, L1 (run (a),
extracted pump, behavioural oscillator and divider); cycle 1 is the first compared edge, cycle 50
ends at 1.0 us after it.

| cycles | +5 | +10 | +15 | +20 | +25 | +30 | +35 | +40 | +45 | +50 |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 to 50 | 349.9 | -4.0 | -108.8 | -115.7 | -101.8 | -89.7 | -79.6 | -71.8 | -66.2 | -60.7 |
| 51 to 100 | -57.2 | -52.5 | -50.6 | -49.5 | -46.7 | -46.4 | -44.3 | -42.4 | -41.3 | -40.6 |
| 101 to 150 | -38.7 | -38.9 | -37.5 | -37.1 | -36.9 | -35.3 | -34.6 | -34.8 | -34.9 | -33.9 |
| 151 to 200 | -34.0 | -33.0 | -32.4 | -33.4 | -32.4 | -32.8 | -32.7 | -32.6 | -32.0 | -31.6 |
| 201 to 250 | -32.1 | -32.8 | -32.8 | -32.5 | -32.2 | -31.9 | -32.6 | -31.6 | -32.0 | -32.4 |
| 251 to 300 | -32.1 | -31.8 | -32.4 | -31.4 | -32.0 | -31.9 | -32.6 | -32.4 | -32.2 | -32.4 |
| 301 to 350 | -32.0 | -31.9 | -32.8 | -31.8 | -31.3 | -31.7 | -32.5 | -33.0 | -32.4 | -32.1 |
| 351 to 400 | -31.5 | -32.5 | -32.0 | -31.6 | -32.4 | -32.7 | -32.6 | -32.2 | -31.5 | -32.6 |
| 401 to 450 | -32.3 | -31.4 | -32.1 | -33.1 | -32.0 | -32.2 | -32.0 | -32.0 | -32.5 | -31.5 |
| 451 to 500 | -32.7 | -31.5 | -32.9 | -32.6 | -32.1 | -31.5 | -31.4 | -32.2 | -32.1 | -31.0 |

(Cycles 501 to 600 are left out: at 10 us the deck's reference edges, written with 7 digits as the
bench writes them, step by 4.6 ps, and the offset moved by +5 ps and back over 20 cycles.)

- **Settled: -32.1 ps** (static phase error 32.1 ps): the mean of cycles 181 to 500 is -32.14 ps;
  its six 50-cycle means from cycle 201 lie between -32.28 and -32.00; the 5-cycle means wander by
  about +-0.5 ps. L2, stopped by the 0.5 ps rule at cycle 270, read -31.9 ps (last 20 cycles).
- **Tail**: an exponential fitted to the 5-cycle means from cycle 60 (100) to 500 gives
  e_inf = -32.0 (-32.1) ps, tau = 0.80 (0.65) us, 40 (33) cycles; R1 C1 at ss_hot is 0.652 us
  (13.45 kohm, 48.4 pF: the bench model's filter at the corner, L0). The tail is not one
  exponential: fitted up to cycle 75 it reads tau = 0.46 us and e_inf = -40 ps, and the fitted
  tau grows as the window moves out (section 3 says why).
- **The 5 ps rule's stop**: cycle 75, -50.09 ps: 18.0 ps from the settled figure (the review's
  estimate, 13 ps, was not run).

## 2. The settled offset by source (ss_hot)

The offset at ref and fb is the flip-flops' offset less the two paths' difference:
e = e_ff - (d_f - d_r), with d_r from ref to the UP flip-flop's clock pin (clku) and d_f from fb
to the DN flip-flop's (clkd), each at vdd/2, in the loop with its loads. The flip-flops' offset is
where the pump's net charge a cycle cancels the charge that leaks into the filter:
Q_cp(e_ff) + Q_leak = 0.

| source | figure | run, view | ps |
|---|---|---|---|
| settled offset at ref and fb | cycles 181 to 500 | L1, run (a) (extracted pump, behavioural oscillator and divider) | **-32.1** |
| (b) paths to the flip-flops, d_r - d_f | ref to clku 66.21 ps, fb to clkd 71.90 ps | L1, same | -5.7 |
| flip-flops' offset e_ff | | L1, same | -26.5 |
| (a) pump's net charge at zero offset, read at Icp | Q0 = +0.0474 fC a cycle, Icp 9.756 uA (UP 254 ps, DN 251 ps) | P0, extracted pump, schematic PFD, pwin, filter, bias, v2i | -4.9 |
| (a) the same charge at the pump's own gain near lock | Q(e) crosses zero at -23.7 ps, not -4.9 (below) | P0, P15, P29, same | -18.8 |
| (c) leakage into the filter: the preset's open switches | +0.057 nA on vctrl, +0.342 nA on vc1 at 0.858 V, 125 C: +0.0080 fC a cycle, at the pump's local 2.64 fC/ns | D (schematic), P15 and P29 | -3.0 |
| (c) pwin | no terminal on vctrl, vc1 or vtune (blocks/pll.sp) | | 0 |
| (c) the filter's own rppd and MIM | -0.00003 nA | D (schematic) | 0.0 |
| predicted e_ff, (a) + (c) | Q_cp(e) = -0.0080 fC at -26.7 ps | | -26.7 |
| left (e_ff measured less predicted) | | | +0.2 |

Sum: -5.7 - 4.9 - 18.8 - 3.0 + 0.2 = -32.2 ps against -32.1. The pump's share, -23.7 ps, is
the +0.047 fC that it leaves at zero offset divided by the charge it moves per picosecond of
offset near lock, 17 to 27 % of Icp (the zero crossing by linear interpolation between P15 and
P29; the local gain 2.64 fC/ns is the slope between them):

| ref behind fb | UP / DN width | net charge a cycle | slope from the row above |
|---|---|---|---|
| 0 ps (P0) | 254 / 251 ps | +0.0474 fC | |
| 15 ps (P15) | 246 / 263 ps | +0.0228 fC | 1.64 fC/ns (17 % of Icp) |
| 29 ps (P29) | 239 / 279 ps | -0.0140 fC | 2.64 fC/ns (27 %) |
| 45 ps (P45) | 236 / 296 ps | -0.1604 fC | 9.14 fC/ns (94 %) |

In the settled loop (L1, cycles 181 to 500) UP is 241.4 ps and DN 274.8 ps wide, between P15's
and P29's; the ammeter there reads -0.014 fC a cycle (an integral of the simulator's points, good
to about 0.02 fC: at tt the same integral reads +0.021 fC with no leakage of that size). Within
about 30 ps of zero offset the drawn pump's charge follows the offset at 1.6 to 2.6 fC/ns and
beyond it at Icp, so near lock the loop runs at a fraction of its designed gain: its last
picoseconds settle slowly, which is the long tail of section 1 (the fitted tau grows as the
window moves into the region of lower gain). This is the pump's behaviour, not the bench's; its
cause inside the drawing (design review F13: the overlap of UP and DN) was not looked for here.

Not in run (a), for the real loop (not run as a loop):

| difference | figure | run, view | ps |
|---|---|---|---|
| the divider's own fb edge against run (a)'s stand-in | fb to clkd 80.69 ps from the divider (fb 10 to 90 % rise 143 ps) against 71.19 ps from the stand-in (98 ps); the stand-in flop inverter makes fb's edge sharper than the divider's TSPC output stage | T, schematic divider and PFD, behavioural stand-in | -9.5 |
| the output stage on ref | ref to clku 67.04 ps with and without it | T, schematic | 0.0 |
| the v2i's input on vtune | -0.551 nA at 0.858 V (-0.476 nA at 0.80 V): with the preset the filter loses 0.15 nA, +1.1 ps at the pump's local gain instead of the preset's -3.0 | D, schematic | +4.1 |

The real loop at ss_hot would then read about -37.5 ps (an estimate from these runs, not a run).

## 3. tt and ff_cold: the same long run

| corner | 5 ps rule (loop bench run (a)) | settled (spe.sh long) | tail fits from cycle 60 / 100 | d_r - d_f | e_ff |
|---|---|---|---|---|---|
| tt | -15.38 ps at cycle 75 | -5.05 ps (last 20 at cycle 195, rule met) | -4.87 / -4.91 ps, tau 0.54 / 0.50 us (R1 C1 0.528 us) | +1.9 ps | -6.95 ps |
| ss_hot | -50.09 ps at cycle 75 | -32.1 ps (cycles 181 to 500) | -32.0 / -32.1 ps, tau 0.80 / 0.65 us | -5.7 ps | -26.5 ps |
| ff_cold | -0.95 ps at cycle 65 | +5.05 ps (last 20 at cycle 145, rule met) | +5.09 / +5.19 ps, tau 0.36 / 0.69 us | +5.6 ps | -0.58 ps |

Runs: `LOOP_SKIP=b signoff sim ... loop --corner C` into build/loop/so_spe_C, then `bash
benches/loop/spe.sh long build/loop/so_spe_C/spec/loop/C build/spe/C 600 0.5e-12 8` (tt: the
run's own operating-point recipe missed with the ammeter's node, recipe C converged; 16 min;
ff_cold 9 min). The 5 ps rule's figure is off the settled one by 18.0, 10.3 and 6.0 ps at
ss_hot, tt and ff_cold.

## 4. The stop rule of run (a)

Each rule replayed on the long runs' own per-cycle offsets (pllmeas), figure = mean of the last 20
cycles at the stop, against the settled figure:

| rule | ss_hot | tt | ff_cold |
|---|---|---|---|
| earlier: last 20, halves of ten within 5 ps | cycle 70, -20.4 ps off | 75, -10.3 | 65, -6.0 |
| halves of ten within 0.5 ps, once (a first long run, `spe.sh long ... 400 0.5e-12` before NHOLD, stopped there at -34.9 ps) | 145, -2.8 | | |
| exponential fitted to the 5-cycle means up to the earlier stop, from cycle 25, 40 or 50 | 75, -7.6 to -9.3 | | |
| exponential fitted to cycles 40 to 150 / 60 to 150 (ff_cold: to 145) | 150, -0.8 / +2.4 | 150, -0.5 / +0.2 | 145, -0.1 / 0.0 |
| **last 20 against the 20 before, within 1.25 ps (the settling rule)** | **180, -0.6** | **140, -0.8** | **110, -0.3** |
| the same within 2.5 ps | 150, -2.4 | 120, -1.9 | 95, -1.1 |

A fit of the tail cannot give the settled figure from the cycles the earlier rule runs: the tail
slows as the offset nears lock (section 2), and fits ending before cycle 150 at ss_hot move by
several picoseconds with their first cycle. The settling rule tried here stops run (a) when every
fb of the last 40 edges lies within 0.3 ns and the mean offset of the last 20 is within 1.25 ps of
the 20 before (up to 300 cycles); the row's figure stays the mean of the last 20, and a run that
does not settle prints none. Its deck counts each edge's offset as one trig/targ difference:
ngspice's meas keeps a result to 7 digits, so two crossing times read apart lost up to 0.5 ps each
at 3 us; a first run of the rule stopped by the deck's count at cycle 170 where pllmeas then read
1.29 ps of drift, and printed no figure (the run was stopped; the deck's count and pllmeas then
agreed: 1.29146 ps at cycle 170 in the run below). At first the rule was not taken into
benches/loop.sh, as its cost (below) did not fit CI's budget. It now is: run (b) forks from run (a)
at the lock rule and runs beside it, and run (a) goes on to this rule, so the row reads the settled
figure. Everything on this page is of the pump's earlier drivers (before design review F13's
change); with the present ones the loop bench at ss_hot reads 14.7 ps (signoff sim, design run,
extracted pump; doc/results/loop-ss_hot.txt), and the split by source was not rerun.

The loop bench at ss_hot with the rule (benches/loop.sh with the rule in a working copy, not kept; `LOOP_N=20 signoff sim signoff/surfclock.toml loop --corner
ss_hot --samples 0 -j 1 --out build/loop/so_rule2_ss_hot`, the command of `make loop
CORNER=ss_hot` without its `pex` prerequisite, which would have extracted the pump again, and
without writing doc/results/loop-ss_hot.txt; design run, extracted pump):

| figure | earlier rule (L0 and doc/results/loop-ss_hot.txt) | settling rule |
|---|---|---|
| run (a) cycles | 75 | 180 |
| static_phase_error_ps | 50.09 | 32.82 (the settled 32.1 less 0.7) |
| ref_spur_dbc | -70.21 | -74.35 |
| locked (a and b) | 1 | 1 |
| power_mw (run b) | 2.919 | 2.920 |
| run (b): offset over ten cycles from 0.2 ns off the settled offset | 149.9 to -45.3 ps | 167.5 to -40.7 ps (deviation 200.3 to -7.9 ps) |
| model_error_pct | 11.79 | 11.30 |
| run (a), minutes of ngspice | 3.78 (doc/results/loop-ss_hot.txt), 5.28 (L0, this machine now) | 10.92 (this machine now) |
| run (b), minutes | 9.42 (doc/results/loop-ss_hot.txt) | 12.05 (this machine now) |
| the whole bench | 13.5 min (doc/results/loop-ss_hot.txt); 11.4 min in the CI run on d8aad3e | 23.3 min (this machine, shared with other runs) |

Cost in run (a) minutes, scaled by cycles from the drawn pump's make loop design runs
(doc/results/loop-C.txt: 4.02 / 3.78 / 3.58 minutes at tt / ss_hot / ff_cold for 75 / 75 / 65
cycles): ss_hot
about 7.8 (+4.0; this machine +5.6 measured), tt about 7.5 (+3.5), ff_cold about 6.1 (+2.5); tt
and ff_cold were not run with the rule. That is about 10 more core-minutes and about 4 more
minutes of the loop bench at each corner: on the last CI run (27 min 34 s, 133.3 core-minutes)
over the 26 minutes and 140 core-minutes that CI must keep. Cheaper ends, none taken here: the
same rule within 2.5 ps (ss_hot 150, tt 120, ff_cold 95 cycles: 1.1 to 2.4 ps short of the
settled figure); a start nearer lock than 0.5 ns (not a stop rule; not run); a pump whose charge
follows the offset at Icp near lock, which would shorten the tail itself.

## 5. Not run

The pump's charge against offset at tt and ff_cold and on the schematic pump; the real loop's
figure with the divider and v2i (section 2's estimate); run (a) with the new rule at tt and
ff_cold (their stops are the replay's); the offset's behaviour after 10 us with more digits in
the reference's edges.
