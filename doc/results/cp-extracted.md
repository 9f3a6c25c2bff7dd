# The pump: schematic against its drawing

The drawn pump (layout/cp.py) against its schematic (blocks/cp.sp), with the switch drivers of
design review F13 (each switch gate one inverter on the PFD output or its complement; no series
pair, no delayed copy). "Schematic" is blocks/cp.sp; "extracted" is build/extracted/cp_pex.spice
(`make layout pex`: signoff's extraction, capacitance only, less the rppd bodies' own capacitance),
with every other block from its schematic. Runs (design runs, 2026-12-24): the overlap bench
(`make pump-overlap[-extracted] OVERLAP=O CORNER=C [SKEW=S]`, doc/results/pump-overlap[-extracted]-O[-sS]-C.txt),
the pulsed bench (`make pump-pulse[-extracted] CORNER=C`, doc/results/pump-pulse[-extracted]-C.txt)
and the pump bench on the drawing (`signoff sim signoff/surfclock.toml pump --corner C --samples 0`;
it simulates the configured extraction, so it has no schematic column here).

Drawn cell: 63473 um2, zero DRC errors in the kit's KLayout deck, LVS match of 98 devices and
8 ports, 1351 fF of wiring in signoff's extraction (1118 fF in the netlist simulated, less the
rppd bodies' 232.5 fF), row pump_mismatch_drawn 0.0058 % worst (ss_hot; limit 5 %) and the layout
fault caught by LVS (signoff run signoff/cp.toml: SIGNOFF PASS, extracted). The switch row holds
the steering pairs next to the trunk column, the drivers and buffers outward from them.

| figure | corner | schematic | extracted |
|---|---|---|---|
| net charge a cycle, UP and DN together 150 / 200 / 250 ps, vctrl 0.80 V (overlap bench; budget 0.3 fC) | tt | -0.024 / -0.122 / -0.157 fC | +0.051 / +0.029 / -0.059 fC |
| | ss_hot | +0.059 / -0.012 / -0.125 fC | +0.014 / +0.190 / +0.206 fC |
| | ff_cold | +0.015 / -0.033 / -0.048 fC | +0.083 / -0.016 / +0.013 fC |
| the same at 250 ps, vctrl 0.70 / 0.90 V (doc/results/pump-overlap[-extracted]-250p-v700_900-ff_cold.txt) | ff_cold | -0.045 / -0.053 fC | -0.004 / +0.034 fC |
| gain near lock, (Q(skew) - Q(0)) / skew / Icp at 200 ps, skew 15 / 30 ps (target >= 0.8) | tt | 1.11 / 1.11 | 1.06 / 1.06 |
| | ss_hot | 1.13 / 1.11 | 1.46 / 1.36 |
| | ff_cold | 1.06 / 1.07 | 1.18 / 1.20 |
| net charge a cycle in lock, 0.70 to 0.90 V (pulsed bench; budget 0.3 fC) | tt | -0.453 to -0.434 fC | -0.059 to -0.025 fC |
| | ss_hot | -0.359 to -0.345 fC | +0.200 to +0.222 fC |
| | ff_cold | -0.309 to -0.306 fC | -0.075 to -0.039 fC |
| servo vbp and node x after 2 us of pulses, most (budget 10 mV) | tt | 0.45 / 0.26 mV | 0.63 / 0.34 mV |
| | ss_hot | 3.53 / 0.83 mV | 4.97 / 1.14 mV |
| | ff_cold | 0.12 / 0.12 mV | 0.15 / 0.29 mV |
| pump's supply in lock, most over 0.70 to 0.90 V (pulsed bench; budget 50 uW) | tt | 49.5 uW | 55.9 uW |
| | ss_hot | 38.3 uW | 44.3 uW |
| | ff_cold | 64.9 uW | 71.5 uW |
| PFD reset pulse UP / DN with the pump as its load (pulsed bench, 0.80 V) | tt | 196 / 198 ps | 200 / 201 ps |
| | ss_hot | 244 / 242 ps | 262 / 257 ps |
| | ff_cold | 156 / 158 ps | 157 / 157 ps |
| UP/DN mismatch, worst over 0.70 to 0.90 V (pump bench) | tt / ss_hot / ff_cold | not run | 0.0017 / 0.0058 / 0.0004 % |
| mismatch at 1.14 V, -40 and 125 °C, worst | tt / ss_hot / ff_cold | not run | 0.0073 / 0.0058 / 0.0086 % |
| servo gain at 1.14 V, least (limit 20 dB) | tt / ss_hot / ff_cold | not run | 28.68 / 28.83 / 28.36 dB |

Over 150 to 250 ps the drawing's charge a cycle stays within 0.21 fC at every corner (the earlier
drivers' drawing: +1.58 fC at ff_cold, 250 ps). The schematic's pulsed net charge misses its
budget at every corner (-0.31 to -0.45 fC) while the drawing's holds (-0.08 to +0.22 fC): the two
differ by +0.25 to +0.56 fC, the drawing's wiring on the buffer, driver, nup and ndn nets; a DN
driver NMOS of 30u (from 14u) centres the schematic's pulsed figure (-0.19 / -0.07 / -0.10 fC at
0.80 V) but puts its 150 ps overlap at +0.31 / +0.39 fC at tt / ss_hot (trials, schematic), so it
was not taken. The drawing's near-lock gain exceeds Icp at ss_hot (1.46 at 15 ps): the gates'
pulse there grows faster than the PFD's (the nup and ndn nodes, about 50 fF of wiring each, settle
over ~200 ps at ss_hot's current). The pump's supply in lock rose with the wider buffers and
their wiring: 55.9 uW at tt drawn (was 52.6), over the architecture's 50 uW (pending cp_power).
With the present drivers the loop bench (extracted pump, `make loop CORNER=C`, design runs;
doc/results/loop-C.txt) locks at every corner: static phase error 1.02 / 14.68 / 8.60 ps settled at
tt / ss_hot / ff_cold, spur -72.64 / -74.91 / -71.87 dBc, power 3.487 / 2.921 / 4.696 mW over
run (b)'s last ten cycles (3.490 / 2.925 / 4.699 mW over the ten cycles of the earlier separate
run b1), the model within 7.14 / 8.06 / 8.51 % of run (b); the CI runs on fresh clones of 553dd81
and a06c648 read the same rows. The
loop rows in the table below are the earlier drivers'.

## The earlier drivers (series pair and delayed copy), as drawn before design review F13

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
