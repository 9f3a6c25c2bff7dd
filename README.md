# surf-clock

surf-clock is a 500 to 1000 MHz integer-N charge-pump PLL for IHP SG13G2 (1.2 V, sg13_lv
devices), the general clock generator of an SoC. It multiplies a 50 MHz reference by N = 10 to 20
(50 MHz steps) through a tristate PFD, a current-steering charge pump whose UP and DN currents are
held equal by one servo amplifier, a third-order passive filter, a resistor-degenerated V-to-I
stage and a three-stage differential ring with a 4-bit capacitor band bank, and a TSPC divider.
It ships as SPICE blocks of kit devices, SystemVerilog start-up logic and registers, and a C++ loop
model; supply 1.14 to 1.26 V, -40 to 125 °C. The logic (rtl/, register map in doc/registers.md)
is hardened through the kit's stock OpenROAD flow (flow/), the model (model/) is built, and the
charge pump with its servo amplifier is drawn (layout/cp.py) and simulated from its extraction in
every bench that holds it. The datasheet is doc/datasheet.md; the start-up timing and each mode,
with their runs, are in doc/startup.md.

```
                       pd  pfd_en  preset_en   band[3:0]   N, div_rst   bypass, out_en
                        |     |        |           |           |             |
            +--> bias --+---- | ---- vtap          |           |             |
            |   (ib_fix)      |        |           |           |             |
 ref --50ohm+--> PFD --UP/DN--> pump --vctrl--> filter --vtune--> V2I --itail--> ring x3 --> D2S --+--> output --> clk_out
            |    ^  |        (servo;  ^  ^    R1 C1 C2 R3 C3       (fixed share)   (16 bands)  clk |    stage (mux, gate)
            |    |  +--> pwin ------  |  +-- preset (vtap to vctrl and C1)                       |      ^ ref
            |    |   out_of_window    +---- iref = the ring's tail line (Icp = I_ring / k)       |
            |    +------------- fb <------------- TSPC divider /N <------------------------------+
            +--> logic clock (logic: rtl/surfclock_logic.sv, APB registers on ref)
```

## Results

Every figure below is from the schematic (transistors and kit passives, junction areas, estimated
wire loads) unless it says behavioural or extracted; the pump is drawn, and every bench that holds
it simulates its extraction (the drawn pump, below). Each names its run: "design run" is the bench run outside
signoff at that corner (`bash benches/run_deck.sh NAME CORNER`, its figures in doc/results/), "loop
bench" is benches/loop.sh run as signoff runs it at that corner, with (a) its settling run (PFD,
pump, filter, preset, bias and pwin as transistors; oscillator and divider behavioural, fitted to
the ring that the same script measures at the corner) and (b) its transistor run (every block as
transistors, started in lock). The CI run's own figures are in build/signoff/surfclock/spec/table.md
after `make test`; unmet and unbuilt rows stand in signoff/pending with their reasons.

The table is from the CI run on a fresh clone of 461fdf1, which printed ci: PASS in 27 min 5 s and 169.2
core-minutes (budgets 30 minutes and 150: over, pending ci_budget; the stress bench's two runs
are new in it; the later run on e8f1e96, with the same benches and the same figures, took 32 min
17 s and 202.4 core-minutes), signoff/cp.toml SIGNOFF PASS and signoff/surfclock.toml SIGNOFF OPEN with spec 31
of 33 (ring_drift, recorded out of reach, and device_voltage, pending) and faults 3 of 3; the flow
bench there printed the logic's power in pd, 24.0 uW at typ (.ci/run,
the pump extracted, `make test`: signoff at tt, ss_hot and ff_cold, with the temperature and
supply ends where a row asks for them; from
build/signoff/surfclock/spec/table.md). Worst is the figure nearest the limit, with where it fell;
the range is over every corner and point of that row. "Model" rows are the C++ loop model on
parameters that the bench model measures on the schematic at that corner.

| row | limit | worst (where) | range | run | status |
|---|---|---|---|---|---|
| output range, low (lowest band at 0.70 V) | <= 500 MHz | 436.97 (ff_cold) | 245.87 to 436.97 | osc bench, schematic | met |
| output range, high (highest band at 0.90 V) | >= 1000 MHz | 1216.2 (ss_hot) | 1216.2 to 2049.2 | osc bench, schematic | met |
| adjacent-band overlap | >= 10 % | 43.814 (ss_hot) | 43.814 to 62.464 | osc bench, schematic | met |
| range low end at the temperature and supply ends | <= 500 MHz | 461.68 (ff_cold, 125 °C, 1.26 V) | 214.74 to 461.68 | osc bench, schematic | met |
| range high end at the temperature and supply ends | >= 1000 MHz | 1216.2 (ss_hot, 125 °C, 1.14 V) | 1216.2 to 2049.2 | osc bench, schematic | met |
| overlap at the temperature and supply ends | >= 10 % | 41.18 (ss_hot, 125 °C, 1.26 V) | 41.18 to 64.166 | osc bench, schematic (the ends off a corner's own condition run the 0.70 and 0.90 V points alone) | met |
| ring drift, -40 to 125 °C at 0.80 V | <= 4 % | 6.5535 (ss_hot) | 3.273 to 6.5535 | osc bench, schematic | missed after three attempts (pending) |
| UP/DN mismatch, 0.70 to 0.90 V | <= 5 % | 0.0058 (ss_hot) | 0.0003 to 0.0058 | pump bench (tail fed from the ring's line), extracted pump | met |
| mismatch at 1.14 V, -40 and 125 °C | <= 5 % | 0.0086 (ff_cold, 125 °C, 1.14 V) | 0.0001 to 0.0086 | pump bench, extracted pump | met |
| mismatch run, every sample | <= 5 % | 2.6337 (tt, sample 27) | 0.0063 to 2.6337 | pump bench, extracted pump, fixed seed (bias and v2i sampled too) | met |
| servo gain at the low supply | >= 20 dB | 28.358 (ff_cold, 125 °C, 1.14 V) | 28.358 to 32.919 | pump bench, extracted pump | met |
| bandwidth, least (-3 dB, bands, N 10 to 20, window) | >= 1.5 MHz | 1.7257 (ss_hot) | 1.7257 to 3.8643 | bench model, model | met |
| bandwidth, most | <= 5 MHz | 4.6751 (ff_cold) | 2.3409 to 4.6751 | bench model, model | met |
| phase margin with the sampling delay | >= 50° | 54.608 (ff_cold) | 54.608 to 59.961 | bench model, model | met |
| integrated jitter, 10 kHz to 25 MHz, 1.0 GHz | <= 15 ps (12 stretch) | 14.851 (ss_hot) | 8.1057 to 14.851 | bench model: ring ISF and .noise of the schematic through the model (an estimate) | met; stretch missed |
| vtune at lock, least (searched band, N 10 to 20) | >= 0.70 V | 0.74025 (ss_hot) | 0.74025 to 0.77005 | bench model, model with the Verilated logic | met |
| vtune at lock, most | <= 0.90 V | 0.83922 (ss_hot) | 0.8196 to 0.83922 | bench model, model with the Verilated logic | met |
| lock from reset, band search included, worst over N | <= 15 us | 11.4 (ss_hot) | 10.82 to 11.4 | bench model, model with the Verilated logic | met |
| whole loop locks at tt (1 GHz, N = 20) | 1 | 1 (tt) | 1 | loop bench, (a) and (b) | met |
| whole loop locks at every corner | 1 | 1 | 1 at tt, ss_hot, ff_cold | loop bench, (a) and (b) | met |
| static phase error | <= 80 ps | 15.377 (ss_hot) | 0.32852 to 15.377 | loop bench (a) at its settling rule, behavioural oscillator, extracted pump | met at tt, ss_hot and ff_cold; missed at ss, -40 C: about 81 ps from the drawn pump's -0.90 fC a cycle in lock at ss, 1.26 V, -40 C (design run; pending); at ss, 1.14 V, -40 C the whole loop on transistors fails the row, by more than that estimate |
| reference spur at 1.0 GHz | <= -32 dBc (-35 stretch) | -70.078 (ff_cold) | -76.548 to -70.078 | loop bench (a), behavioural oscillator | met |
| power at 1.0 GHz | <= 9 mW | 3.4874 (tt) | tt only | loop bench (b), its last ten reference cycles, extracted pump | met |
| model against transistors on a 1 ns step | <= 20 % | 9.9015 (tt) | 9.0159 to 9.9015 | loop bench (b) against the model | met |
| preset tap 1.5 us after a supply ramp of 10 ns to 1 ms from 0 V, at 1.14 V and -40 °C | 0.75 to 0.85 V | 0.80639 (ff_cold, -40 °C, 1.14 V) | 0.79946 to 0.80639 | bias_ramp bench, schematic | met |
| largest terminal voltage of any MOS device, whole loop in lock at 1.0 GHz (N = 20, searched band), ff_cold at -40 and 125 °C | <= 1.6 V (the kit's) | 1.7163 (ff_cold, -40 °C) | 1.6487 to 1.7163 | stress bench, schematic, extracted pump | missed after three recorded attempts on the band bank's off plates (pending) |
| logic bench failures | 0 | 0 | 0 (46 cases, 897 checks; directed check 87) | logic bench, model with the Verilated logic | met |
| unknown outputs after reset | 0 | 0 | 0 (108 check points) | Icarus reset test, RTL | met |
| setup slack, slow corner (1.08 V, 125 °C), 5 % derate | >= 0 ns | 2.1397 | the flow's one run | flow bench: OpenROAD flow, routed, the flow's extraction | met |
| hold slack, slow corner | >= 0 ns | 0.2091 | the flow's one run | flow bench | met |
| setup slack, fast corner (1.32 V, -40 °C), 5 % derate | >= 0 ns | 3.192 | the flow's one run | flow bench | met |
| hold slack, fast corner | >= 0 ns | 0.059 | the flow's one run | flow bench | met |
| violations after detailed routing | 0 | 0 | the flow's one run | flow bench | met |

In the same CI run signoff/cp.toml (the drawn pump alone) gave SIGNOFF PASS: DRC, LVS, row
pump_mismatch_drawn (0.0058 % at ss_hot) and the layout fault caught by LVS. The whole run took
18 min 50 s on 8 cores and 111.9 core-minutes (ci: PASS, signoff/surfclock.toml SIGNOFF OPEN, spec
30 of 31 with ring_drift pending, faults 3 of 3), the flow's bench included: 4.69 minutes on one
core and 4.04 core-minutes (its own flow_wall_min and flow_cpu_min), beside the loop benches. A
second run on a fresh clone of 7adbaa3 (documents, the pd bench's deck written by one function
with the same lines, and the start-up table's columns changed) printed the same figures in every
row and took 16 min 44 s and 103.6 core-minutes (the flow 3.97 minutes, 3.48 core-minutes):
within the budget of 30 minutes and 150 core-minutes. The same benches without the flow had taken
23 min 2 s and 135.0 core-minutes on 280988a and 26 min 9 s and 149.4 on 13ddd52, so the time
moves by a third from run to run on this machine; a run at 13ddd52's pace would come near 150 with
the flow (no pending row: both runs with the flow met the budget). Where the time went in a06c648's run: spec 14.5 minutes (870 s), faults 3.9 minutes
(235 s), the loop bench 11.0 / 10.8 / 11.0 minutes at tt / ss_hot / ff_cold (run (b) 6.2 to 6.5
minutes of ngspice), the bench model 6.1 / 5.8 / 6.3 minutes. In 280988a's run: spec 17.2 minutes
(1034 s), faults 5.4 minutes (321 s), the build and the unit, model and
pump-drawing checks the rest. In the spec the osc bench's 15 runs take 63 to 174 s each (about 24
core-minutes: the three corners' runs and the two ends that are a corner's own condition, ss_hot
at 125 °C and 1.14 V and ff_cold at -40 °C and 1.26 V, with every point; the other ten ends with
the 0.70 and 0.90 V points alone); the loop bench 12.9 / 13.2 / 13.3 minutes at tt / ss_hot /
ff_cold (the ring 0.55 / 0.42 / 0.68, run (a) 8.0 / 8.9 / 7.3 with its fork at 3.8 to 4.5 minutes,
run (b) 8.1 / 8.2 / 8.5 minutes from the fork, beside the model's parameters in the background),
the bench model 5.7 / 5.3 / 5.9 minutes (its steps on four slots); in the faults the bench model
again at three corners under the filter fault (the second run: spec 1141 s, faults 394 s, the
loop bench 14.3 / 13.7 / 14.6 minutes). Earlier CI runs on fresh clones: 553dd81, with a
ten-cycle run b1 beside run (b), 24 min 35 s and 153.9 core-minutes; 2fe6793 36 min 35 s and
171.0.

The logic through the stock OpenROAD flow (flow bench in the same CI run; flow/config.mk with
CORNERS = slow fast and their Liberty, flow/constraint.sdc with its 5 % derate, ref_clk at 20 ns
and fb at 4 ns): 1322 cells on a 212 x 212 um die (core 30,714 um2, 67.8 % used), no violation
after detailed routing; each corner timed again in an OpenROAD session of its own on the routed
layout with the flow's extraction and only that corner's Liberty. Its power in lock at typ with fb
at 50 MHz is 0.911 mW (report_power with OpenSTA's default activity, an estimate). The picture is
doc/plots/logic_layout.png (`make flow-png`).

The faults, each a patch applied to a copy in the same CI run, are caught (signoff faults, 3 of 3):
the servo's inputs swapped (tests/faults/servo_inputs_swapped.patch) by the mismatch row, R1 drawn
2 um wide (tests/faults/lf_r1_drawn_wide.patch) by the phase-margin row (the model bench), and the
lock counter counting while the PFD is off (tests/faults/lock_closed_from_pd.patch) by the logic
bench.

The loop bench's transistor run (b) counts 20 clk cycles in every fb cycle at every corner and
corrects with the right sign: from the 0.2 ns start (203.7 / 200.0 / 200.9 ps off the fork's
offset at tt / ss_hot / ff_cold) vctrl moves the right way on the first compare, and the 1 ns
step's deviation (-816.0 / -815.5 / -827.5 ps on the first stepped edge) is 114.2 / 35.1 /
124.4 ps ten edges later (the CI run). Its settling run (a) prints the pump's servo as it pulses
in the loop: the servo's output vbp moves 0.07 / 0.34 / 0.01 mV and the replica node x 0.02 /
0.11 / 0.004 mV over the last 20 reference cycles at tt / ss_hot / ff_cold (budget 10 mV; over the
whole run from a 0.5 ns offset vbp spans 6.5 / 18.7 / 3.3 mV as vctrl moves) (the CI run, loop
bench (a)).

The bandwidth rows are the model's closed-loop -3 dB bandwidth at each window point (0.70, 0.80,
0.90 V) of the band that the search picks for each N, with the loop locked there: the output at N
fref, so Kvco = kappa N fref with kappa = (df/dv)/f of the band's table at that vtune (architecture,
Loop). An earlier sweep took the table's own slope there, 13 % off N fref at the window's ends, and
read 1.497 to 5.91 MHz (doc/failures.md). The v2i's transconductance still spreads 0.36 mS (ss_hot,
0.70 V) to 0.91 mS (ff_cold, 0.90 V) (make v2i-gm, design runs, schematic; doc/results/v2i-gm-CORNER.txt), which is what
leaves 6 % of margin to bandwidth_max at ff_cold. At N = 10 (500 MHz, band 10) at tt the loop locks with 6.6 ps of static phase error,
-68.3 dBc of spur, 3.32 mW and 15.7 % against the model (make loop N=10, design run;
doc/results/loop-n10-tt.txt). With vtune near the pump's headroom limit at ss_hot (band 2 by
override at N = 18, vtune settled at 0.882 V; design review R10) it locks with 22.1 ps of static
phase error and -68.1 dBc of spur, and agrees with the model within 17.1 % (make r10-loop, design
run; doc/results/loop-n18-b2-ss_hot.txt). The whole transistor settle (make loop-full,
design run of 2026-12-24 on the blocks of d5f794c, 43 minutes of one core; doc/results/loop-full-tt.txt)
locks with 13.8 ps of static phase error (still rising 0.2 ps a cycle at its step), -90.8 dBc of
spur and 3.477 mW; ten edges after the 1 ns step it reads +118.5 ps against the loop bench's
+114.2.

The pump in lock, fed from the ring's own tail line (benches/tailfeed.sp: the bias, the v2i at
vtune 0.80 V and the ring's tail diode; 12.05 / 9.33 / 15.44 uA a mirror unit at tt / ss_hot /
ff_cold), the PFD driving it at zero phase error, 2 us at vctrl 0.70, 0.80 and 0.90 V
(benches/pump_pulse.sp, make pump-pulse and pump-pulse-extracted, design runs;
doc/results/pump-pulse[-extracted]-CORNER.txt): net charge a reference cycle on the drawn pump
-0.059 to -0.025 fC at tt, +0.200 to +0.222 fC at ss_hot, -0.075 to -0.039 fC at ff_cold (budget
|Q| <= 0.3 fC: met, extracted); on its schematic -0.453 to -0.434, -0.359 to -0.345 and -0.309 to
-0.306 fC (missed, pending cp_pulsed_sch); the servo's output vbp and the replica node x within 5.0
and 1.2 mV of their DC values after 2 us (budget 10 mV, extracted); the pump's supply in lock 55.9
/ 44.3 / 71.5 uW drawn (49.5 / 38.3 / 64.9 uW schematic) against its 50 uW budget at tt (pending
cp_power). Its local loops keep at least 61.7 deg of phase margin at vtune 0.80 V and 0 (make
pump-loops at the three corners, design runs, schematic, the drivers before the change below).
Still open (pending cp_review): the servo's return within 1 us after vctrl comes back from a rail
(0.96 / 1.42 / 0.67 us), the dump node's recovery and the first cycle after a long DN-alone stretch
(about -1 fC).

UP and DN together for the PFD's whole reset budget (design review F13; make pump-overlap and
pump-overlap-extracted OVERLAP=150p|200p|250p, benches/pump_overlap.sp: both pulsed every 20 ns for
2 us, vctrl 0.80 V, the ring's own current; design runs): the drawn pump's net charge a cycle stays
within 0.21 fC at 150, 200 and 250 ps at tt, ss_hot and ff_cold, its schematic within 0.16 fC
(budget 0.3 fC); the earlier drivers' drawing gave +1.58 fC at ff_cold, 250 ps. Each switch gate is
now one inverter on the PFD output or its complement, so each charge window is the pulse's own
width; near lock (UP 15 or 30 ps longer, SKEW=15p) the drawn pump's net charge moves 1.06 to 1.46 x
Icp a picosecond (0.17 to 0.27 before) (doc/results/cp-extracted.md).

The drawn pump (layout/cp.py, doc/plots/cp_layout.png): the kit's PCells placed in rows inside
guard rings, the matched groups (the UP and DN sources about their replicas, the servo's input
pair and mirror as ABBA halves) with dummies at their ends, and the UP and DN paths (buffers,
drivers, steering pairs) each in one row, the steering pairs next to the trunk; 63473 um2, zero DRC
errors in the kit's KLayout deck, an LVS match of 98 devices and 8 ports, 1118 fF of wiring
capacitance in the netlist that signoff simulates (Magic's extraction, capacitance only, less the
rppd bodies' own; 1351 fF with them) and UP/DN mismatch 0.0058 % worst (row pump_mismatch_drawn)
(signoff run signoff/cp.toml, SIGNOFF PASS, extracted). The layout fault, the UP replica's drain
drawn to nup (tests/faults/cp_replica_drain_on_nup.patch), is caught by LVS in the same run.
Schematic against extracted at each corner: doc/results/cp-extracted.md (design runs).

The PFD clears from both flip-flops' latched states (design review F10): over +-19 ns of phase
error, 30 to 70 % reference duty and fb's high time at N = 10 and 20, no step holds both outputs
high longer than the zero-error reset pulse (196.4 / 241.1 / 157.3 ps at tt / ss_hot / ff_cold;
make pfd-sweep, design runs, schematic); UP less DN is monotone over +-18 ns (+-17 ns at ss_hot),
not the +-19 ns asked (pending pfd_blind). Reset pulse 195.0/199.8, 247.3/240.5, 154.3/161.7 ps
(UP/DN) and skews within 7.7 ps with the pump as its load (pfd bench, design runs).

Power-down (make pd, every analog block of blocks/pll.sp, the loop running at 1.0 GHz, then the
logic's pd order, div_rst raised with its first step; design runs, schematic;
doc/results/pd-CORNER.txt, runs of 2026-12-25): supply current 0.6 to 1.0 us into pd 5.07 / 5.85 /
8.01 uA at tt / ss_hot / ff_cold and 7.50 uA at tt, 125 C (budget 10 uA at tt), mostly the PFD,
pump and output stage with the reference still running, and the d2s 0.33 uA of it at tt and
3.38 uA at ff_cold (pending pd_ff_cold); at the settled operating point in pd (div_rst raised, the
limit of a long power-down) 0.047 / 0.61 / 0.029 / 2.01 uA, the divider's reset holding its TSPC
flops' gate-driving nodes at a rail (20.95 uA at tt and 152.6 uA at ff_cold before those holds);
clk_out held low, and the reference at clk_out with bypass set; after pd falls the bias is back in
348 to 714 ns, the fixed share in 383 to 719 ns and the ring within 1 % in 379 to 580 ns. The
divider still counts right at 1.25 x the ring's highest frequency at the three corners (make
divcount, design runs, schematic). The preset tap comes from a bandgap in the bias:
0.795 to 0.809 V over the corners, 1.14 to 1.26 V and -40 to 125 C (bias design runs).

Start-up from reset (the model with the Verilated logic, `make startup`, the model bench's tt
parameter set, N = 20; model; each step at its reference edge in doc/results/startup-tt.txt, and
every mode with its run in doc/startup.md):

| from reset | what | time |
|---|---|---|
| 0 to 1.5 us | wait 75 reference cycles: bias up, preset closed (vctrl, C1 and vtune at vtap), the v2i's fixed share settled | 1.5 us |
| 1.5 to about 8.4 us | band search, preset closed: five windows of 4 + 64 reference cycles (bands 8, 4, 2, 3, then 2 kept; the trace's band changes at 2.96, 4.32, 5.68 and 7.04 us) | 6.8 us |
| about 8.4 us | divider reset, then released on one reference edge with pfd_en rising and the preset opening | 2 cycles |
| to 10.70 us | acquisition and 64 closed-loop cycles inside the phase window: lock rises at 10.70 us, then out_en | about 2.3 us |

A loop that has not locked 512 reference cycles (10.24 us) after it closed is a loss of lock: lol
is set and the sequence restarts with auto_restart, or parks until CTRL.restart without it
(design review F12; doc/registers.md). The band search counts again a window that the reference
left (the watchdog's starved flag, or more than 7 fb edges in one reference cycle), so a reference
gap during the search no longer leaves a band that locks outside the window or never locks; a
normal start takes the same windows and lock time as before (the model's sweep on the tt set,
identical output). The logic bench's gap cases (first, second and third windows) lock on the clean
start's band on the first closing, and a band override that cannot reach N fref sets lol and
restarts or parks (bash tb/logic.sh, model with the Verilated logic, tt set).

The static phase error that the loop bench prints is the settled one: run (a) forks run (b) at
the lock rule (the last 20 reference edges, halves of ten within 5 ps) and runs on beside it until
the settling rule holds (every fb of the last 40 edges within 0.3 ns and the mean offset of the
last 20 within 1.25 ps of the 20 before, up to 300 cycles), and the row reads the mean of the last
20. With the pump's present drivers: 1.02 / 14.68 / 8.60 ps at tt / ss_hot / ff_cold, run (a)
stopping at 125 / 145 / 105 cycles (-9.4 / -29.1 / +2.2 ps at the fork) (loop bench design runs,
extracted pump; doc/results/loop-CORNER.txt). The earlier rule had stopped in the tail of the
filter's zero: with the earlier drivers 50.1 ps at ss_hot against 32.1 settled, which split into
the ref and fb paths to the PFD's flip-flops (-5.7 ps), the pump's +0.047 fC a cycle at zero offset
(-23.7 ps: near lock that pump moved only 17 to 27 % of Icp per picosecond of offset), the preset's
leakage into the filter (-3.0 ps) and +0.2 ps left (doc/results/spe-ss_hot.md, benches/loop/spe.sh
design runs; not rerun with the present drivers, whose gain near lock is 1.06 to 1.46 x Icp).

The lock transient is doc/plots/lock_tt.png; lock times and bandwidths for each N at each corner are
in doc/results/model-CORNER.txt (make model).

Plots: doc/plots/lock_tt.png (lock transient from reset, model), doc/plots/phase_noise_ss_hot.png
(phase noise by source at the output at the worst corner, closed loop: an estimate from the ring's
impulse sensitivity function and .noise, make noise CORNER=ss_hot), doc/plots/tuning_tt.png (tuning curves of the 16 bands over the window at tt, drawn by
`make plots` (benches/plot_tuning.py) from the osc bench's design run, doc/results/osc-tt.txt).

## Commands

    make loop        # main job: the loop bench at CORNER (default tt) and N (default 20), with
                     # its progress, printing its figures (make loop N=10 CORNER=ss_hot)
    make test        # the tests: measurement unit tests, the model's tests, then signoff run on
                     # each configuration
    make flow        # the logic through the kit's stock OpenROAD flow (flow/flow.sh), then its
                     # routed slack at the slow and fast corners and the router's violations

The loop bench takes 11.4 / 12.2 / 11.4 minutes at tt / ss_hot / ff_cold alone on the machine
(make loop, design runs, with b1) and 12.9 / 13.2 / 13.3 in CI beside the other benches: the ring's band
search and fit (half a minute), the settling run (a) up to the lock rule (about 4 minutes), then
two ngspice runs side by side: run (a) on to the settling rule, and run (b) from run (a)'s fork
(every block on transistors, from a 0.2 ns offset, the 1 ns step one cycle after the start and
0.4 us of its response, about 7 to 9 minutes, the bench's longest path: the count in every fb
cycle, the correction's sign on the first compare and on the first stepped one and the step's
deviation halved within ten edges, the power over its last ten cycles); then the model's
comparison (seconds). The count, correction and power had a ten-cycle run of their own beside
it (b1), 5.2 to 5.6 minutes of ngspice a corner in CI (the CI run on 553dd81). Beside them one ngspice process at a lower CPU priority measures the
model's parameters with the ring table in the band in use alone (about 3 minutes). It prints each
step as it starts and ends with its minutes, and exits 0 when every row it judges printed. The
pump's 2 us pulsed run is a design run (`make pump-pulse`), not a step of the bench. The bench
model runs its parameter steps on four slots (benches/loop/slots.sh: the ring table's chains first,
then the short steps and the noise lines' runs beside each other, in the bench run's own folder):
2 min 8 s at ss_hot alone (design run), 5.3 to 5.9 minutes in CI beside the loop benches; the
logic bench under a minute. `make loop-full CORNER=tt` settles the whole loop on transistors alone
(43 minutes of one core at tt in its design run of 2026-12-24).
The osc bench loads the d2s with the gates that clk drives in the divider and the output stage;
`make osc-loadcheck` runs its window points against the whole cells in their place
(doc/results/osc-loadcheck-tt.txt). CI prints its time and its core-minutes (the CPU time of
everything `make test` ran, the flow's included); its budget is 30 minutes on 8 cores and 150
core-minutes (the split above). The flow (`make flow`, flow/flow.sh: the stock flow from synthesis
to the routed GDS, then one OpenROAD session a corner) takes 2.4 minutes on 4 cores alone and 4.7
minutes on the one core that signoff gives it in CI.

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, g++, make,
KLayout, Magic, netgen, Yosys, OpenROAD, the stock OpenROAD flow under $FLOW_HOME and the IHP
SG13G2 kit under $PDK_ROOT). The last line that `signoff run` prints is its verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. CI (`.ci/run`) installs what it uses, runs `make test` and prints signoff/pending.

Other targets: `make osc`, `make pump` (signoff benches at CORNER=tt|ss_hot|ff_cold),
`make layout` (the pump's GDS, build/layout/cp.gds), `make pex` (its netlist for simulation,
build/extracted/cp_pex.spice), `make layout-png` (doc/plots/cp_layout.png),
`make pump-pulse` (the pump in lock), `make pump-pulse-extracted` (the same on the drawn pump), `make pump-overlap` and `make pump-overlap-extracted` (UP and DN together for OVERLAP, SKEW; also `make pump-pulse[-extracted] OVERLAP=250p`), `make r10-loop` (the loop bench at ss_hot with vtune near
0.88 V), `make v2i-gm` (the v2i's transconductance over the window), `make behav` (behavioural closure and block swaps),
`make bias` (the bias's start-up, pd, supply and temperature), `make bias-ramp` (the bias and the
blocks it drives powered up by supply ramps of 10 ns to 1 ms), `make stress CORNER=ff_cold
[TEMP=125]` (every MOS device's terminal voltages in the whole loop in lock, the row's bench), `make preset-settle`, `make divcount`, `make outbuf-glitch`, `make pump-recovery`, `make pump-loops`
(the phase margins of the pump's four local loops), `make osc-loadcheck`, `make pd` (power-down
and wake-up of the whole PLL), `make pfd-sweep` (the PFD over +-19 ns of phase error and 30 to 70 %
reference duty) (design benches, results in doc/results/), `make model` (the bench model at
CORNER: block runs, noise lines and the model's sweep), `make noise` (the jitter estimate and
its plot), `make logic` (the logic bench around the model, the directed check and the Icarus reset
test), `make lint`, `make reset-test`, `make model-build`, `make model-test`, `make unit`
(measurement tests alone), `make startup` (the start-up from reset as a timed sequence and its
plot, model), `make modes` (the logic bench's record of each mode, doc/results/modes-tt.txt),
`make flow-png` (doc/plots/logic_layout.png from the flow's GDS), `make area` (each block's
area estimated from its devices, doc/results/area-estimate.txt). The design benches also run at the
crossings x_ss_cold, x_ff_hot, x_ss_bcs, x_ff_wcs and x_ss_lo (benches/corner.sh).

## Layout of the repository

    blocks/      one leaf subcircuit a file; pll.sp instantiates them (included by the decks)
    benches/     ngspice decks (osc, pump, pump_pulse, design benches), loop.sh (benches loop and
                 model), loop/ (its fitted stand-ins, params.sh and noise.sh of the bench model),
                 tailfeed.sp (the ring's tail line for the pump and PFD benches), loop_full.sh, behav/
    meas/        C++ measurements, one a file, and their tests
    rtl/         synthesisable SystemVerilog of the logic, one module a file (top surfclock_logic)
    tb/          the logic bench (Verilator, around the model), the directed check and the Icarus
                 reset test
    model/       the C++ loop model (event-driven, with the Verilated logic; small-signal; noise),
                 its parameter file (model/params.md) and tests
    layout/      cp.py (the pump's layout, a klayout.db script on the kit's PCells), pex.sh (its
                 netlist for simulation), png.py (a layout's picture), area_estimate.py (the
                 blocks' areas from their devices)
    flow/        the logic's OpenROAD flow: config.mk, constraint.sdc, flow.sh (bench flow)
    signoff/     surfclock.toml and cp.toml (the drawn pump: DRC, LVS, its row), the locked
                 surfclock.limits.toml and cp.limits.toml, pending
    doc/         datasheet.md, registers.md (the register map), startup.md (start-up timing and
                 modes), failures.md, design_review.rst (review table), results/ (written by the
                 make targets), plots/
    tests/cases/ inputs written here (model/, logic/: the model bench's parameter sets, each naming
                 its run); tests/faults/ the planted bugs of the [[fault]] entries
