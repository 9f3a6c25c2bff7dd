# Ring drift, attempt 2: the fixed share's temperature coefficient

Row: ring drift, -40 to 125 °C at 0.80 V, at most 4 % (specification, binding rows).

## What was tried
On attempt 1's v2i, the temperature coefficient of the ring's fixed share ib_fix (from the bias,
blocks/bias.sp) was raised to offset the drift that remained: Rc 20.4u to 23.4u and Rs 19.6u to
18.6u (ib_fix from -2.7 % to +1.7 % over -40 to 125 °C), then kept halfway (Rc 21.9u, Rs 18.6u:
ib_fix +70 ppm/K at tt). An operating-point search followed over the tuning NMOS's width (5.4u to
16u), its degeneration (rppd or rsil, +3100 ppm/K, 0.3 to 1.6 k), the fixed share (2x to 6x) and
ib_fix's mix (all PTAT to all CTAT), each scored against the ring's measured coefficient.

## Figures
- Coefficient raised fully: 6.14 % at ff_cold, 7.04 % at ss_hot (osc bench's drift points,
  schematic).
- Kept halfway: 3.27 % at tt (band 0 -3.3 %, band 7 +3.0 %), 6.18 % at ff_cold (band 0), 6.53 %
  at ss_hot (band 7; also in signoff's run), 7.05 % at x_ss_cold, 5.94 % at x_ff_hot, 6.86 % at
  x_ss_bcs, 6.47 % at x_ff_wcs (osc bench, every band, schematic).
- The operating-point search: none below 6.3 % at the worst corner.

## Runs
osc bench design runs of 2026-12-22 at the three corners and the four crossings (benches/osc.sp
through benches/run_deck.sh, schematic) and operating points of bias and v2i at 0.80 V, as recorded
in the design failure note "ring drift: attempt 2 (fixed share's temperature coefficient), still
missed". The present design's figures in CI (osc bench, schematic): 3.27 % at tt, 6.48 % at
ss_hot, 6.45 % at ff_cold.

## Outcome
Missed. Two causes: the ring alone at a fixed current rises 14 to 17 % (band 0, partly limited by
its inverters: f ~ I^0.71 against I^0.82 elsewhere) and 21 to 24 % (bands 3 to 15), so no one
current coefficient holds every band within about +-3 % at a corner; and the v2i's current
coefficient moves with process the wrong way (-23.0 % at ff_cold, -20.7 % at tt, -18.2 % at
ss_hot, where the ring alone would need about -17.5 % at ff and -20.5 % at ss): the ss-to-ff slope
stays +4 to +8 %. Kept halfway (the present design).
