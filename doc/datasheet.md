# surf-clock datasheet

500 to 1000 MHz integer-N charge-pump PLL for IHP SG13G2 (1.2 V, sg13_lv devices), with its
start-up logic and APB registers (SystemVerilog) and a C++ loop model. The general clock generator
of an SoC: a 50 MHz reference times N = 10 to 20, in 50 MHz steps.

Every figure here names the run that made it and says whether it comes from the model, the
schematic (kit transistors and passives, junction areas, estimated wire loads) or an extracted
layout. "CI run" is `.ci/run` on a fresh clone (signoff at tt, ss_hot and ff_cold, with the
temperature and supply ends where a row asks for them); "design run" is a make target run outside
signoff, its figures in doc/results/. Random jitter and phase noise are estimates from simulated
sensitivities and device noise (ngspice has no periodic noise analysis), and say so.

## What it is

```
 ref --> PFD --UP/DN--> charge pump --> 3rd-order --> V-to-I --> 3-stage differential --> D2S --+--> output --> clk_out
          ^   (tristate,  (current steering,  filter       (resistor-   ring, 16 bands            |    stage     (100 fF)
          |    reset      one servo amplifier  R1 C1 C2     degenerated  (4-bit MIM bank)          |    (bypass mux,
          |    delay)     holds UP = DN)       R3 C3        NMOS)                                  |     gate)
          +---- fb <---------------------------- TSPC divider /N (10 to 20) <--------------------+
 logic (ref_clk): APB registers, start-up sequencer (preset, band search), lock detector, watchdog
 bias: beta multiplier with start-up; bandgap tap for the 0.8 V preset
```

| block | file | what |
|---|---|---|
| bias | blocks/bias.sp | beta-multiplier current reference with start-up; a current-mode bandgap gives the 0.80 V preset tap |
| preset | blocks/preset.sp | transistor switches: vtap to vctrl and to C1's top plate (start-up, pd) |
| pfd | blocks/pfd.sp | tristate NAND PFD with a reset delay (about 200 ps) against the dead zone; enable |
| pwin | blocks/pwin.sp | phase window: out_of_window when UP or DN is longer than the window (lock detector's input) |
| cp | blocks/cp.sp, layout/cp.py | current-steering charge pump, its UP source trimmed against DN by one servo amplifier (NMOS input pair) that holds a replica node at vctrl; drawn |
| lf | blocks/lf.sp | passive filter of rppd and cap_cmim: R1 12 k, C1 44 pF, C2 1.3 pF, R3 24 k, C3 0.27 pF (with the v2i's input) |
| v2i | blocks/v2i.sp | resistor-degenerated NMOS V-to-I over the 0.70 to 0.90 V window, plus a fixed share from the bias |
| ring | blocks/ring.sp | three-stage differential ring, 4-bit cap_cmim band bank (16 bands, band 0 fastest) |
| d2s | blocks/d2s.sp | differential to CMOS |
| div | blocks/div.sp | TSPC loadable divider, N = 10 to 20, reset and aligned release |
| outbuf | blocks/outbuf.sp | glitch-free bypass mux, enable gate, CMOS driver into 100 fF |
| logic | rtl/*.sv (top surfclock_logic) | registers, sequencer, band search, lock detector, reference watchdog |

## Ports

The analog macro (blocks/pll.sp, subcircuit `pll`) and the logic (rtl/surfclock_logic.sv) are
wired together inside the IP by the signals marked "internal"; the SoC sees the rest.

| port | dir | width | domain | description |
|---|---|---|---|---|
| vdd, vss | supply | | | 1.2 V +-5 % core supply and ground (analog and logic) |
| ref | in | 1 | | 50 MHz reference clock (analog: PFD, output mux; logic: ref_clk) |
| clk_out | out | 1 | | output clock, N x 50 MHz when locked; the reference with bypass; low otherwise; drives 100 fF |
| rst_n | in | 1 | async | logic reset, active low; asserted asynchronously, released on each clock |
| psel, penable, pwrite | in | 1 each | ref_clk | APB slave |
| paddr | in | 4 | ref_clk | byte address: 0x0 CTRL, 0x4 NDIV, 0x8 BAND, 0xC STATUS |
| pwdata / prdata | in / out | 32 | ref_clk | APB data |
| pready, pslverr | out | 1 each | ref_clk | no wait states; pslverr for an address that is not one of the four words |
| lock | out | 1 | ref_clk | locked (also STATUS.lock) |
| lol | out | 1 | ref_clk (fb while the reference is lost) | sticky loss of lock (also STATUS.lol, W1C) |
| cal_done, cal_fail | out | 1 each | ref_clk | band set; band search failed (also in STATUS) |
| pd | internal | 1 | ref_clk | power-down to the bias, v2i and ring |
| pfd_en | internal | 1 | ref_clk | PFD enable |
| preset_en | internal | 1 | ref_clk | preset switches closed |
| band / b0..b3 | internal | 4 | ref_clk | band in use |
| ndiv / n0..n4 | internal | 5 | ref_clk | divide ratio N |
| div_rst | internal | 1 | ref_clk | divider reset; its fall on a reference edge aligns the first fb |
| out_en, bypass | internal | 1 each | ref_clk | output gate; reference bypass |
| fb | internal | 1 | fb | divided clock to the PFD and the logic |
| out_of_window | internal | 1 | async | phase-window flag to the logic (synchronised there) |

Registers, their fields, reset values and access, and the programming sequence for a change of N:
[register map](registers.md).

## Operating conditions

| quantity | value | how it was simulated |
|---|---|---|
| supply | 1.14 to 1.26 V (1.2 V +-5 %) | every bench through a real source impedance; corners below |
| temperature | -40 to 125 C | rows at both ends where the specification asks |
| process corners | tt (tt, 1.20 V, 27 C); ss_hot (ss, 1.14 V, 125 C, res/cap/hbt wcs); ff_cold (ff, 1.26 V, -40 C, bcs) | the kit's models |
| reference | 50 MHz, full swing | through 50 ohm with 100 ps edges; the PFD at 30 to 70 % duty (make pfd-sweep, design runs) |
| divide ratio | N = 10 to 20 | NDIV; writes outside are ignored (n_err) |
| output | 500 to 1000 MHz, 50 MHz steps | into 100 fF |
| logic clocks | ref_clk 50 MHz; fb constrained at 4 ns | the flow's SDC (flow/constraint.sdc) |

## Results

The table is the CI run's (the run on a fresh clone of 461fdf1, 2026-12-25, 27 min 5 s; signoff's
build/signoff/surfclock/spec/table.md). "Worst" is the figure nearest the limit and where it fell.
What a figure comes from: "schematic" is every block from its SPICE schematic; "extracted pump"
means the drawn pump's extracted netlist with the other blocks schematic (every bench that holds
the pump simulates its extraction); "model" is the C++ loop model on parameters that the bench
model measures on the schematic (and extracted pump) at the same corner in the same run.

| row | limit | worst (where) | run | from | status |
|---|---|---|---|---|---|
| output range, low: lowest band at 0.70 V | <= 500 MHz | 436.97 MHz (ff_cold) | osc bench | schematic | met |
| output range, high: highest band at 0.90 V | >= 1000 MHz | 1216.2 MHz (ss_hot) | osc bench | schematic | met |
| adjacent-band overlap | >= 10 % | 43.81 % (ss_hot) | osc bench | schematic | met |
| range low end at the temperature and supply ends | <= 500 MHz | 461.68 MHz (ff_cold, 125 C, 1.26 V) | osc bench | schematic | met |
| range high end at the temperature and supply ends | >= 1000 MHz | 1216.2 MHz (ss_hot, 125 C, 1.14 V) | osc bench | schematic | met |
| overlap at the temperature and supply ends | >= 10 % | 41.18 % (ss_hot, 125 C, 1.26 V) | osc bench | schematic | met |
| ring drift, -40 to 125 C at 0.80 V | <= 4 % | 6.55 % (ss_hot) | osc bench | schematic | missed after three recorded attempts (pending) |
| UP/DN mismatch, 0.70 to 0.90 V | <= 5 % | 0.0058 % (ss_hot) | pump bench | extracted pump | met |
| UP/DN mismatch at 1.14 V, -40 and 125 C | <= 5 % | 0.0086 % (ff_cold, 125 C, 1.14 V) | pump bench | extracted pump | met |
| UP/DN mismatch, fixed-seed mismatch run, every sample | <= 5 % | 2.63 % (tt, sample 27 of 30) | pump bench | extracted pump | met |
| servo amplifier gain at the low supply | >= 20 dB | 28.36 dB (ff_cold, 125 C, 1.14 V) | pump bench | extracted pump | met |
| closed-loop bandwidth, least over bands, N 10 to 20, window | >= 1.5 MHz | 1.726 MHz (ss_hot) | bench model | model | met |
| closed-loop bandwidth, most | <= 5 MHz | 4.675 MHz (ff_cold) | bench model | model | met |
| phase margin with the sampling delay | >= 50 deg | 54.61 deg (ff_cold) | bench model | model | met |
| integrated jitter, 10 kHz to 25 MHz, 1.0 GHz (an estimate) | <= 15 ps rms | 14.85 ps (ss_hot) | bench model: ring ISF and .noise through the loop | model | met (stretch 12 ps missed) |
| vtune at lock, least (the searched band, N 10 to 20) | >= 0.70 V | 0.740 V (ss_hot) | bench model with the Verilated logic | model | met |
| vtune at lock, most | <= 0.90 V | 0.839 V (ss_hot) | bench model with the Verilated logic | model | met |
| lock from reset, band search included, worst over N | <= 15 us | 11.4 us (ss_hot) | bench model with the Verilated logic | model | met |
| whole loop locks at tt (1 GHz, N = 20) | 1 | 1 | loop bench (a) and (b) | extracted pump, schematic | met |
| whole loop locks at every corner | 1 | 1 at tt, ss_hot, ff_cold | loop bench (a) and (b) | extracted pump, schematic | met |
| static phase error | <= 80 ps | 15.38 ps (ss_hot) | loop bench (a), oscillator and divider behavioural (fitted to the ring at the corner) | extracted pump, schematic | met at tt, ss_hot and ff_cold; missed at ss, -40 C: about 81 ps from the drawn pump's -0.90 fC a cycle in lock at ss, 1.26 V, -40 C (design run; pending); at ss, 1.14 V, -40 C the whole loop on transistors fails the row, by more than that estimate |
| reference spur at 1.0 GHz | <= -32 dBc (-35 stretch) | -70.08 dBc (ff_cold) | loop bench (a) | extracted pump, schematic | met |
| power at 1.0 GHz, every analog block | <= 9 mW | 3.487 mW (tt) | loop bench (b), its last ten reference cycles | extracted pump, schematic | met |
| model against transistors on a 1 ns step | <= 20 % | 9.90 % (tt) | loop bench (b) against the model | model and transistors | met |
| preset tap 1.5 us after a supply ramp of 10 ns to 1 ms from 0 V, at 1.14 V and -40 C | 0.75 to 0.85 V | 0.8064 V (ff_cold's process) | bias_ramp bench | schematic | met |
| largest terminal voltage of any MOS device, whole loop in lock at 1.0 GHz, ff_cold at -40 and 125 C | <= 1.6 V (the kit's sg13_lv limit) | 1.7163 V (ff_cold, -40 C): the band bank's off plates | stress bench | extracted pump, schematic | missed after three recorded attempts (pending) |
| logic bench failures | 0 | 0 (46 cases, 897 checks) | logic bench: RTL Verilated around the model; directed check in Icarus (design run of 2026-12-24) | RTL | met |
| unknown outputs after reset | 0 | 0 | Icarus reset test | RTL | met |
| logic: setup slack, slow corner (1.08 V, 125 C), 5 % derate | >= 0 ns | 2.1397 ns | flow bench (flow/flow.sh) | routed layout, the flow's extraction | met |
| logic: hold slack, slow corner | >= 0 ns | 0.2091 ns | flow bench | routed layout | met |
| logic: setup slack, fast corner (1.32 V, -40 C), 5 % derate | >= 0 ns | 3.192 ns | flow bench | routed layout | met |
| logic: hold slack, fast corner | >= 0 ns | 0.059 ns | flow bench | routed layout | met |
| logic: violations after detailed routing | 0 | 0 | flow bench | routed layout | met |

Stretch rows gate nothing: the reference spur is met (-70.1 dBc against -35), the jitter stretch
(12 ps) is missed (14.85 ps at ss_hot). The ring's drift over temperature is missed after three
recorded attempts and stays pending with its best figure (doc/attempts/ring_drift_1.md to _3.md):
a band chosen at one temperature may leave the window at the other end of the range. The logic's
acquisition limit counts only while lock is low, so nothing flags a locked loop whose vtune has
drifted out of the window (design review F17; pending vtune_monitor). A lost or missed reference
edge, or a slip, drops lock and out_en within 100 ns of the output leaving 1 % of N fref, and the
loop relocks on the band in use after a band check, 4.3 to 5.0 us from the loss (logic bench,
model with the Verilated logic; the register map's "Loss of the reference").

Other measured figures (design runs, not rows):

| quantity | figure | run | from |
|---|---|---|---|
| charge pump current Icp | 9.9 / 12.1 / 14.5 uA at vtune 0.70 / 0.80 / 0.90 V, N = 10, tt | bench model, CI run | extracted pump |
| PFD reset pulse (UP / DN width, zero phase error) | 195.3/200.0 tt, 246.4/239.8 ss_hot, 154.5/161.9 ff_cold; crossings 239.6/232.4 x_ss_bcs, 160.6/161.4 x_ff_hot, 214.5/221.5 x_ff_wcs (schematic pump as load); driving the drawn pump 264.9/255.8 ss_hot (the worst), 261.1/252.9 x_ss_bcs | PFD bench (benches/pfd.sp), design runs of 2026-12-24 | schematic PFD; schematic or extracted pump |
| UP and DN both high (what the pump sees) | 241.2 / 253.0 ps at ss_hot (schematic / drawn pump) | the model bench's pulse step, design runs of 2026-12-24 | schematic PFD |
| pump net charge, UP and DN together 150 to 290 ps (the worst pulse plus 25 ps) | -0.176 to +0.059 fC schematic, -0.070 to +0.206 fC drawn, tt / ss_hot / ff_cold, 0.80 V (budget 0.3 fC) | make pump-overlap[-extracted] OVERLAP=150p to 290p, design runs of 2026-12-23 and 2026-12-24 | schematic and extracted pump |
| pump net charge a cycle in lock | -0.06 to +0.22 fC (budget 0.3 fC) | make pump-pulse-extracted, three corners | extracted pump |
| servo amplifier gain | 28.4 dB least, at the low supply | pump bench, CI run | extracted pump |
| jitter by source at ss_hot, band 0 | ring 9.3, R3 5.7, fixed share 4.3, R1 3.8, v2i 3.0, bias 2.5, pump 1.2 ps (13.0 ps in all) | make noise CORNER=ss_hot (2026-12-22, the pump's earlier drivers; the CI run's 14.85 ps is the present design's) | model on schematic parameters (estimate) |
| preset tap | 0.795 to 0.809 V over corners, supply and temperature | make bias, design runs of 2026-12-25 (three corners, five crossings) | schematic |
| preset tap 1.5 us after the supply is up, ramps of 10 ns, 1 us, 10 us, 100 us and 1 ms from 0 V | 0.7946 to 0.8074 V | make bias-ramp, design runs of 2026-12-25 (three corners, five crossings) | schematic |
| divider | counts right at 1.25 x the ring's highest frequency | make divcount, three corners | schematic |

## Plots

| plot | what | run |
|---|---|---|
| ![tuning](plots/tuning_tt.png) | tuning curves: the 16 bands over vtune at tt | osc bench design run (make plots; doc/results/osc-tt.txt), schematic |
| ![lock](plots/lock_tt.png) | lock transient from reset, N = 20, tt | make model-plots PARAMS=tests/cases/logic/tt.params (2026-12-23), model with the Verilated logic |
| ![startup](plots/startup_tt.png) | start-up sequence: vtune, output frequency, band and the logic's pins | make startup, model with the Verilated logic (doc/startup.md) |
| ![phase noise](plots/phase_noise_ss_hot.png) | output phase noise by source at ss_hot, closed loop | make noise CORNER=ss_hot (2026-12-22, the pump's earlier drivers), model (an estimate from the ring's ISF and .noise) |
| ![pump layout](plots/cp_layout.png) | the drawn charge pump | make layout-png |
| ![logic layout](plots/logic_layout.png) | the logic after the OpenROAD flow (212 x 212 um) | make flow, then make flow-png; routed layout |

## Start-up timing and modes

Out of reset the PLL starts by itself at N = 20: 75 reference cycles of wait with the preset
closed, the band search (five windows of 4 + 64 reference cycles), the divider's aligned release
with the PFD, then lock after 64 clean cycles. rst_n needs no delay once the supply is within
1.14 to 1.26 V: after supply ramps from 0 V of 10 ns, 1 us, 10 us, 100 us and 1 ms the preset tap
reads 0.7946 to 0.8074 V 1.5 us after the supply is up, the earliest the band search reads it
after a release then (bias_ramp bench,
make bias-ramp, design runs at the three corners and five crossings, schematic). At tt with N = 20 (`make startup`, model with the Verilated logic, doc/results/startup-tt.txt): the search ends 8.40 us after reset, the loop closes at 8.46 us, lock rises at 10.70 us and the output gate opens at 10.72 us; the lock row's worst over N = 10 to 20 and the three corners is 11.4 us (ss_hot, bench model in the CI run, model). The sequence, its timing table and each
mode measured (normal lock at N = 10, 15, 20; band override; reference bypass; power-down and back;
N changed while locked; a reference too slow; the reference lost) are in
[start-up timing and modes](startup.md), each with its run.

## Charge pump: its local loops

The pump (blocks/cp.sp, drawn by layout/cp.py) holds four loops of its own beside the PLL's. Phase
margins from `make pump-loops` (design runs, schematic, the ring's own current; each loop broken at
its amplifier's input): the least over tt, ss_hot and ff_cold, over vtune 0.70 to 0.90 V and at
vtune = 0 (vctrl at the rail). All three corners run on 2026-12-24 with the pump's present
drivers; the crossings too (least 60.5 deg, servo, x_ss_bcs, vtune = 0; x_ss_cold with a .nodeset
start, pending cp_crossings).

| loop | node | what it holds | margin, 0.70 to 0.90 V | margin at vtune = 0 |
|---|---|---|---|---|
| servo amplifier | vbp (the UP sources' gate), replica node x | x at vctrl, so that UP equals DN | 93.4 deg (ss_hot) | 66.0 deg (ss_hot) |
| dump-node amplifier (class AB) | vdm, where both dump switches meet | vdm at vctrl: the sources see one drain voltage whichever switch is on | 67.2 deg (ss_hot) | 63.5 deg (ss_hot) |
| shunt regulator, UP rail | vlp | the UP switch gates' low level, from a switch copy | 69.6 deg (ff_cold) | 70.5 deg (ss_hot) |
| shunt regulator, DN rail | vhn | the DN switch gates' high level, from a switch copy | 72.6 deg (ff_cold) | 62.0 deg (ss_hot) |

Out of saturation (vctrl driven to 0.05 V and back), the servo is back within 1 % in 0.96 / 1.42 /
0.67 us at tt / ss_hot / ff_cold (make pump-recovery, design runs of 2026-12-24, schematic, the
pump's present drivers): the 1 us target is missed at ss_hot (pending cp_review).

## Power

The analog blocks' supply current, block by block, from the pd bench's run before power-down
(`make pd CORNER=tt`, doc/results/pd-tt.txt, 2026-12-25; schematic, every analog block of
blocks/pll.sp at tt, 1.20 V, 27 C, the loop at 1.0 GHz on band 2 140 to 240 ns after its release
from the preset, near lock; each block's own supply meter, averaged over five reference cycles).
The blocks' sum is the supply current (2.896 mA both ways). The power row itself is the loop
bench's run (b) at 1.0 GHz in lock with the drawn pump's extraction: 3.487 mW at tt (CI run on 461fdf1).

| block | current (uA) | power (mW) | share |
|---|---|---|---|
| ring (its tail current, which the v2i and the fixed share set) | 2109 | 2.531 | 72.8 % |
| output stage (clk_out into 100 fF) | 235.4 | 0.282 | 8.1 % |
| bias (beta multiplier, bandgap, preset tap) | 205.2 | 0.246 | 7.1 % |
| d2s | 138.3 | 0.166 | 4.8 % |
| divider | 118.8 | 0.143 | 4.1 % |
| pfd | 46.1 | 0.055 | 1.6 % |
| charge pump with its servo (schematic) | 36.5 | 0.044 | 1.3 % |
| pwin | 6.9 | 0.008 | 0.2 % |
| v2i, preset switches (the v2i's current is drawn through the ring's tail and counted there) | 0.001 | 0.000 | 0 % |
| all analog blocks | 2896 | 3.475 | |
| logic (an estimate) | | 0.911 | |

The logic's figure is the OpenROAD flow's report_power on the routed layout at typ (1.20 V, 25 C)
with fb at 50 MHz, as in lock, and OpenSTA's default input activity (flow bench, flow/flow.sh,
logic_power_typ_uw; 58 % the 187 flops, 35 % the clock trees; leakage 0.26 uW): an estimate, not a
simulation. At 125 C the analog blocks draw 2.713 mA (the same run at 125 C).

Power-down (pd bench, schematic, design runs of 2026-12-25): supply current 0.6 to 1.0 us after
the pd pin rises with the reference running: 5.07 uA at tt (7.50 uA at 125 C), 5.85 uA at ss_hot,
8.01 uA at ff_cold, against the architecture's 10 uA at tt. The PFD, pump and output stage on the
reference's edges draw 4.6 to 5.2 uA of it at every corner; the d2s draws 0.33 uA at tt and
3.38 uA at ff_cold (8.22 uA in the run of 2026-12-24) when the ring stops with one output left
high, until that node leaks down within about 0.1 ms (pending pd_ff_cold). Settled in pd:
0.047 uA at tt (2.01 uA at 125 C), 0.61 uA at ss_hot, 0.029 uA at ff_cold. With bypass set:
14.2 / 14.2 / 17.8 uA (the output stage drives the reference into 100 fF). Wake-up: bias settled
in 495 / 714 / 348 ns, first clock 157 / 191 / 126 ns, ring settled 500 / 580 / 379 ns (tt /
ss_hot / ff_cold).
These are the analog blocks' figures. The logic's reference domain stops in pd: its flops run on
two clock gates of the kit's cell, and in pd no reference edge reaches them but the register
file's during an APB access (logic bench, pd case); the fb domain stops with the divider. Its
power in pd is not yet estimated (pending logic_pd_power), so the whole IP's current in pd is not
given; in lock the flow's estimate is 0.911 mW with both clocks (before the clock gates; flow
bench of the CI run of a06c648, 0.26 uW of it leakage).

## Area

Only the charge pump and the logic are drawn; the other blocks' areas are estimates from their
devices (`make area`, layout/area_estimate.py: the kit's PCells at each schematic's sizes, their
bounding boxes summed, MIM capacitors x 1.1, then the device area times the drawn pump's ratio of
cell to device area, 10.8, for wiring, guard rings and spacing; doc/results/area-estimate.txt).
They are not layouts, and a drawn block may come out smaller: the pump's ratio is a loose first
drawing's.

| block | area (um2) | from |
|---|---|---|
| charge pump with its servo amplifier (cp) | 63,473 | drawn: layout/cp.py's cell (make layout) |
| logic (surfclock_logic) | 44,936 (212 x 212 um die; 30,714 um2 core, 1322 cells, 67.8 % used) | drawn: the OpenROAD flow's routed layout (flow bench, CI run of a06c648), the core inside the power ring's 17.5 um margin |
| loop filter (lf) | 35,614 | estimate: 31,725 um2 of MIM (C1 44 pF) |
| ring with its band bank | 24,504 | estimate |
| bias and preset tap | 19,736 | estimate |
| v2i | 5,714 | estimate |
| pfd | 4,119 | estimate |
| divider | 3,861 | estimate |
| output stage | 2,780 | estimate |
| phase window (pwin) | 1,171 | estimate |
| preset switches | 333 | estimate |
| d2s | 293 | estimate |
| whole IP | about 207,000 (0.21 mm2) | the pump and logic drawn, the rest estimated; wiring between the blocks not counted |

## Open items

What is not met stands in signoff/pending, which CI prints, with its best figure and reason: the
ring's drift over temperature (three attempts; out of reach for this ring), the band bank's off
plates at up to 1.72 V at the high supply against the kit's 1.6 V (three attempts), the pump's own budgets
(its supply in lock 55.9 uW drawn against 50 uW; its schematic's net charge in lock), the
oscillator gain's spread against the plan, the PFD's monotone range (+-18 ns against +-19 ns), the
pump's recovery after a long one-sided stretch, the static phase error at ss, -40 C (missed; the
whole loop fails the row at 1.14 V, and the drawn pump's charge in lock alone gives about 81 ps at
1.26 V), the model's self-test at a loop gain of x1.3 (a listed miss) and the osc bench's own
accuracy. The jitter row has little margin at ss_hot (14.85 ps against 15 ps), and the logic's
hold slack at the fast corner is 0.059 ns (the flow repairs hold to 0.05 ns).

## Deliverables

SPICE subcircuits of kit devices (blocks/), the pump's layout script (layout/cp.py; its GDS is
built, never shipped in the repository), the logic's RTL (rtl/) and its OpenROAD configuration
(flow/), the C++ loop model (model/), the benches (benches/, tb/) and the sign-off configuration
(signoff/). The GDS of the pump and of the logic are built (make layout, make flow), never
committed. `make test` builds and checks everything; only SIGNOFF PASS from `signoff` is signed
off. The CI run of 461fdf1 ended SIGNOFF PASS for the drawn pump (signoff/cp.toml) and SIGNOFF
OPEN for the PLL (signoff/surfclock.toml: 31 of 33 rows met, the ring's drift and the device
voltage pending): the PLL is not signed off.
