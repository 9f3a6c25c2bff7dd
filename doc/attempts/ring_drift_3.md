# Ring drift, attempt 3: the band spread through the ring's inverters

Row: ring drift, -40 to 125 °C at 0.80 V, at most 4 % (specification, binding rows).

## What was tried
Attempt 2 left band 0 and band 7 drifting in opposite directions (band 0 -3.3 %, band 7 +3.0 % at
tt), a spread of 6.1 %. To bring band 0's coefficient toward the others', band 0 was starved more:
the ring's main inverters 24u to 32u (blocks/ring.sp) with band 0's fixed MIM 6.4u to 4.8u.

## Figures
- tt: band 0 -4.08 %, band 7 +3.02 %, a spread of 7.1 % against 6.1 %; every band about 10 %
  faster (osc bench's drift points, schematic). Not run at ss_hot or ff_cold: the spread at tt
  already grew.

## Runs
osc bench design run of 2026-12-22 at tt (benches/osc.sp through benches/run_deck.sh, schematic),
as recorded in the design failure note "ring drift: attempt 3 (band spread, ring inverters), not
kept".

## Outcome
Not kept: stronger inverters lower the swing, which raises the starved bands' own coefficient more
than band 0's. Analysis after the three attempts: the ring alone rises 14 to 24 % from -40 to
125 °C, and a drift within 4 % at every corner needs a reference for the ring's current whose
coefficient does not follow the MOS threshold across process (for instance Vbe/R from the kit's
PNP, with an amplifier, in the bias), with band 0 made current-limited like the others. Best
figure of the row: 6.48 % at ss_hot (the present design, attempt 2 kept halfway; CI run,
schematic).
