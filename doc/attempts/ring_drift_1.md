# Ring drift, attempt 1: the v2i's tuning NMOS above its zero-TC point

Row: ring drift, -40 to 125 °C at 0.80 V, at most 4 % (specification, binding rows; the
oscillator bench's drift_pct, the largest change of any band at 0.80 V between -40 and 125 °C at
each corner's own process and supply).

## What was tried
The ring alone at a fixed current rises 17 to 25 % from -40 to 125 °C (320 uA sink, band 0
1259 to 1475 MHz, band 15 373 to 460 MHz; ring design run, tt, schematic): its virtual supply
follows the thresholds down as the temperature rises, so the same current swings less charge a
cycle. Against that, the v2i's tuning NMOS (blocks/v2i.sp) was set to a high current density,
w = 5.4u l = 1u at Vgs about 0.74 V with 0.3 k of rppd degeneration, above its zero-TC point, so
that its share of the ring's current falls about 34 % from -40 to 125 °C.

## Figures
- v2i and ring with an ideal 20 uA stand-in for the bias, tt: drift at 0.80 V -1.4 to +3.3 % over
  bands 0, 8 and 15 (design run, schematic).
- With the IP's bias and the osc bench's drift points (bands 0, 3, 7, 15, schematic): 4.41 % at tt
  (band 0 -4.4 %, band 7 +1.7 %), 7.63 % at ff_cold (band 0 -7.6 %), 5.30 % at ss_hot (band 7
  +5.3 %).

## Runs
osc bench design runs of 2026-12-21 and 2026-12-22 (benches/osc.sp through benches/run_deck.sh,
schematic), as recorded in the design failure notes under "ring frequency at a fixed current
rises 17 to 25 % from -40 to 125 C" and "ring drift: attempt 2".

## Outcome
Met at no corner's worst with the IP's bias; the balance moves with process (at ss_hot and
ff_cold the current's coefficient and the ring's no longer cancel). Kept as the starting point of
attempt 2.
