# The pump: schematic against its drawing

The drawn pump (layout/cp.py) against its schematic (blocks/cp.sp). "Schematic" figures are from
the CI run on a fresh clone of d8aad3e (the pump's schematic with its estimated wire loads, before
it was drawn) and, for the pulsed run, from `make pump-pulse` (design runs,
doc/results/pump-pulse-CORNER.txt). "Extracted" figures are design runs of the drawing now
committed, with the pump simulated from build/extracted/cp_pex.spice (`make pex`: signoff's
extraction, capacitance only, less the rppd bodies' own capacitance; 1466 fF of wiring) and every
other block from its schematic: `signoff sim signoff/surfclock.toml pump --corner C --samples 0`
(pump bench), `make pump-pulse-extracted CORNER=C` (doc/results/pump-pulse-extracted-C.txt) and
`make loop CORNER=C` (doc/results/loop-C.txt, run (a) with gear integration).

Drawn cell: 63664 um2 (signoff run signoff/cp.toml, the cell's area), zero DRC errors in the kit's
KLayout deck, LVS match of 110 devices and 8 ports, row pump_mismatch_drawn 0.0058 % worst
(ss_hot; limit 5 %) (the same run, extracted).

| figure | corner | schematic | extracted |
|---|---|---|---|
| UP/DN mismatch, worst over 0.70 to 0.90 V (pump bench) | tt | 0.0013 % | 0.0017 % |
| | ss_hot | 0.0063 % | 0.0058 % |
| | ff_cold | 0.0003 % | 0.0004 % |
| mismatch at 1.14 V, -40 and 125 °C, worst | tt | 0.0081 % | 0.0074 % |
| | ss_hot | 0.0063 % | 0.0058 % |
| | ff_cold | 0.0091 % | 0.0089 % |
| servo gain at 1.14 V, least | tt | 28.40 dB | 28.68 dB |
| | ss_hot | 28.30 dB | 28.83 dB |
| | ff_cold | 28.25 dB | 28.36 dB |
| net charge a cycle in lock, 0.70 to 0.90 V (pulsed run; budget 0.3 fC) | tt | -0.180 to -0.139 fC | +0.034 to +0.042 fC |
| | ss_hot | +0.154 to +0.231 fC | +0.060 to +0.061 fC |
| | ff_cold | -0.038 to -0.037 fC | +0.008 to +0.023 fC |
| servo vbp and node x after 2 us of pulses, most (budget 10 mV) | tt | 0.39 / 0.12 mV | 0.32 / 0.37 mV |
| | ss_hot | 2.90 / 0.58 mV | 2.93 / 0.91 mV |
| | ff_cold | 0.10 / 0.02 mV | 0.09 / 0.37 mV |
| pump's supply in lock (pulsed run; budget 50 uW at tt) | tt | 49.4 uW | 52.6 uW |
| static phase error, loop bench (a) (limit 80 ps) | tt | 6.6 ps | 15.4 ps |
| | ss_hot | 19.7 ps | 50.1 ps |
| | ff_cold | 0.4 ps | 0.9 ps |
| reference spur at 1.0 GHz (limit -32 dBc) | tt | -62.8 dBc | -67.7 dBc |
| | ss_hot | -71.7 dBc | -70.2 dBc |
| | ff_cold | -62.7 dBc | -65.7 dBc |
| lock (loop bench (a) and (b)) | all three | 1 | 1 |
| run (b): offset over ten cycles from a 0.2 ns step | tt | 203.2 to -5.1 ps | 187.8 to -28.1 ps |
| | ss_hot | 199.8 to -33.3 ps | 149.9 to -45.3 ps |
| | ff_cold | 201.6 to 5.5 ps | 199.6 to 2.1 ps |
| model against run (b) (limit 20 %) | tt | 14.6 % | 11.2 % |
| | ss_hot | 16.9 % | 11.8 % |
| | ff_cold | 11.1 % | 10.7 % |

Every row holds on the drawing. The pump's supply in lock is over its budget (a budget of the
architecture, not a row; pending cp_power). At ss_hot run (a) stops, as at every corner, once the
offset moves less than 5 ps over 20 reference cycles: it stopped after 75 cycles with 50.1 ps of
mean offset, while the pulsed run's net charge at zero phase error, +0.06 fC, is 7 ps at that
corner's 8.9 uA; what makes up the rest was not found by a run. The bench model at ss_hot with the
drawn pump (make model CORNER=ss_hot, design run; doc/results/model-ss_hot.txt): bandwidth 1.727
to 2.342 MHz, phase margin 59.9 deg, jitter 14.86 ps (an estimate), lock in 11.36 us. The bench
model at tt and ff_cold and the mismatch run with the drawing are CI's (not design runs here).

History of the drawing (doc/failures.md): the first drawing's 5.6 pF of wiring, and the second's
2.08 pF with the switch paths spread over three rows, which read 130 to 285 ps of static phase
error and lost lock at every corner.
