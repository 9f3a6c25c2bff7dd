# surf-clock start-up timing and modes

How the PLL starts from reset, and what each of its modes does, with the run that measured each
figure. Most figures come from the loop model with the Verilated logic (the C++ model of
model/ around rtl/*.sv, on the parameter set that the model bench measures on the schematic at
tt: tests/cases/logic/tt.params) and say "model"; the current drawn in power-down and the
wake-up come from the transistors (every analog block's schematic, benches/pd.sh) and say
"schematic". The registers and the programming sequences are in the [register map](registers.md).

## From reset to lock (N = 20, tt)

From `make startup` (model with the Verilated logic, tests/cases/logic/tt.params, N = 20; its
table is doc/results/startup-tt.txt, written by model/startup.py from the model's trace). Edge k
is the k-th reference edge after reset (20 ns each); the band search counts fb (the divided ring)
on each trial band for 64 reference cycles and looks for 64 counts (N fref).

| step | edge | t (us) | band | what happens |
|---|---|---|---|---|
| supply up, rst_n low | before 0 | - | - | the supply ramped from 0 V in 10 ns, 1 us, 10 us, 100 us or 1 ms (bias_ramp bench, `make bias-ramp`, schematic, design runs of 2026-12-25 at the three corners and five crossings): the bias starts by itself and the preset tap reads 0.7946 to 0.8074 V 1.5 us after the supply is up, the earliest the band search reads it after a release then (the 75-cycle wait below); so rst_n needs no delay once the supply is within 1.14 to 1.26 V |
| rst_n released | 2 | 0.04 | 8 | preset_en 1 (vctrl and C1 at the 0.80 V tap), pfd_en 0, out_en 0, div_rst 1 |
| reference domain out of reset | 4 | 0.08 | 8 | two synchroniser flops |
| div_rst falls | 5 | 0.10 | 8 | the divider runs through the wait; the preset holds vtune at 0.80 V |
| end of the wait | 79 | 1.58 | 8 | 75 cycles for the bias and the preset to settle; the search starts |
| window 1 (SAR bit 3) | 80 to 148 | 1.60 to 2.96 | 8 | 4 cycles settling, 64 counting: 37 counts (< 64: too slow) |
| window 2 (bit 2) | 148 to 216 | 2.96 to 4.32 | 4 | 52 counts (< 64) |
| window 3 (bit 1) | 216 to 284 | 4.32 to 5.68 | 2 | 66 counts (>= 64: bit kept) |
| window 4 (bit 0) | 284 to 352 | 5.68 to 7.04 | 3 | 59 counts (< 64) |
| window 5 (the neighbour check) | 352 to 420 | 7.04 to 8.40 | 2 | band 2 read again: 66 against band 3's 59; band 2 is nearer 64 and kept |
| cal_done, div_rst rises | 421 | 8.42 | 2 | the band is set |
| the loop closes | 423 | 8.46 | 2 | div_rst falls, pfd_en rises, preset_en falls on one reference edge (the divider's aligned release) |
| lock | 535 | 10.70 | 2 | 64 clean cycles after 3 of qualification: 112 cycles from the closing |
| out_en | 536 | 10.72 | 2 | the PLL's 1000.0 MHz at clk_out |

![start-up](plots/startup_tt.png)

The plot (doc/plots/startup_tt.png, `make startup`, model) shows the output frequency with each
search window's band and count, vtune, the band and the logic's pins. The model's lock time from
reset over N = 10 to 20 and the three corners is the specification's lock row: 10.84 to 11.4 us
(bench model in the CI run of a06c648, model: 10.84 us the least, 11.4 us at ss_hot; limit 15 us);
the 10.70 us of the table is this trace's (N = 20, tt set, `make startup`). The model starts with the bias already running
and the ring at its band's frequency; on the transistors the bias comes back within 0.35 to 0.71 us
of the pd pin's fall (the pd bench, below, and its runs at ss_hot and ff_cold), inside the 75-cycle
(1.5 us) wait.

## Modes

Each mode is a case of the logic bench (`make logic`, tb/logic.sh: the Verilated RTL in the loop
model on tests/cases/logic/tt.params, the -40 C and 125 C sets for the drift cases; model). The
figures below are what each case saw, recorded in doc/results/modes-tt.txt (`make modes`, one run
of the bench, 26 cases, 525 checks, 0 failed); each case's checks (lock held, output within 0.1 %
of N fref, vtune in the window, the output stage's rules) are in the bench itself. Power-down's
current and the wake-up are the pd bench's (`make pd CORNER=tt`, doc/results/pd-tt.txt,
schematic).

| mode | how it is entered | what was measured | run | from |
|---|---|---|---|---|
| normal lock, N = 20 | reset | lock 10.70 us after reset, band 2, vtune 0.779 V, clk_out 1000.0 MHz | logic bench, start_n20 | model |
| normal lock, N = 15 | NDIV = 15 written 3 cycles after reset | lock 10.32 us after the write, band 5, vtune 0.811 V, 750.0 MHz | logic bench, start_n15 | model |
| normal lock, N = 10 | NDIV = 10 written 3 cycles after reset | lock 9.80 us after the write, band 10, vtune 0.800 V, 500.0 MHz | logic bench, start_n10 | model |
| band override | BAND = 2, then CTRL.band_ovr_en | the loop closed 81 reference cycles after the CTRL write (no search); lock 3.86 us after it at band 2; BAND = 3 written with the override held: lock 4.20 us after, vtune 0.856 V; the override cleared: a search and lock 10.68 us after | logic bench, band_override | model |
| band override out of reach | BAND = 15 with the override, N = 20 | closed on band 15, lol 513 reference cycles later (vtune 1.075 V, ring 550.8 MHz); with auto_restart it tries again every 589 cycles; the override cleared: lock 10.72 us after at band 2 | logic bench, band_ovr_unreachable | model |
| reference bypass, set in lock | CTRL.bypass | the bypass pin rose 80 ns after the write's start, the ring's clock left clk_out at 82 ns, the reference reached it at 110 ns; clk_out 50.0 MHz | logic bench, bypass | model |
| bypass through a restart | CTRL.bypass held, NDIV = 16 | clk_out 50.0 MHz until lock at 10.50 us | logic bench, bypass | model |
| bypass cleared in lock | CTRL.bypass = 0 | the reference left clk_out 110 ns after the write's start, the ring's clock reached it at 112 ns; 800.0 MHz | logic bench, bypass | model |
| power-down | CTRL.pd | the loop opens and out_en falls, then the pd pin 4 reference cycles later | logic bench, pd | model |
| current drawn while down | the pd pin high | 5.07 uA from the supply 0.6 to 1.0 us after the pd pin rose, the reference running (7.50 uA at 125 C; the architecture's budget 10 uA at tt); 0.047 uA at the settled operating point; 14.2 uA with bypass; clk_out held low (no edge) | pd bench, tt (2026-12-25) | schematic |
| power-down and back | CTRL.pd = 0 | the pd pin fell 80 ns after the write's start; lock 10.64 us after it (10.72 us after the write), band 2, 1000.0 MHz | logic bench, pd | model |
| wake-up of the analog blocks | the pd pin falls | the ring's first clock 157 ns after the pd pin fell; the bias back 495 ns, the preset tap 411 ns, the v2i's fixed share 542 ns, the ring within 1 % 500 ns after it (592 / 261 / 610 / 490 ns at 125 C): inside the 75-cycle (1.5 us) wait before the search | pd bench, tt (2026-12-25) | schematic |
| power-down with bypass | CTRL.pd and bypass | clk_out 50.0 MHz (the reference) throughout | logic bench, pd | model |
| N changed while locked | NDIV = 12 written in lock at N = 20 | within two reference edges the loop opens, the preset closes, lock and out_en fall; lock 10.58 us after the write at band 7, 600.0 MHz; no lol | logic bench, n_write_mid_lock | model |
| a reference too slow (cal_fail) | reference 13.4 MHz, N = 20 | the search ends on band 15 with 90 counts (above 73): cal_fail with cal_done 31.38 us after reset (421 reference cycles); the loop stays open | logic bench, cal_fail_slow_ref | model |
| a reference too fast (cal_fail) | reference 87.5 MHz, N = 20 | band 0 with 50 counts (below 56): cal_fail 4.81 us after reset | logic bench, cal_fail_fast_ref | model |
| a reference far too slow | reference 1 MHz | band 15 saturated at 255 counts: cal_fail 517.00 us after reset (one window repeated) | logic bench, ref_1mhz | model |
| the reference lost (lol) | the reference stopped in lock | lol 0.11 us later (the fb-clocked watchdog: out_of_window on two consecutive fb edges in lock, design review F14); lock 4.22 us after the reference's return (auto_restart: a band check keeps band 2) | logic bench, ref_loss (2026-12-24) | model |
| the reference lost, no auto_restart | as above, CTRL.auto_restart = 0 | lol 0.11 us later; the loop parks open; lock 10.70 us after CTRL.restart | logic bench, ref_loss_no_auto (2026-12-24) | model |
| reference gaps of 1, 5 and 25 cycles, a stop | in lock, tt, -40 C, 125 C and ss_hot sets | lock and out_en fall 82 to 90 ns after the output leaves 1 % of N fref; relock on the band in use 4.3 to 5.0 us after the gap's start; the register map's "Loss of the reference" | logic bench, f14_* (2026-12-24) | model |
| the reference lost during the search | 2 us gaps in windows 1 to 3 | the window is counted again (six windows); band 2 kept, as from a clean start | logic bench, ref_gap_search_* | model |
| temperature drift in lock | -40 C tables, then 125 C | band 2 held at N = 20: vtune 0.779 V to 0.770 V, no lol; band 10 at N = 10: 0.801 to 0.782 V | logic bench, r4_drift_n20, r4_drift_n10 | model |

## Power by block

The analog blocks' supply current block by block (the pd bench at tt) and the logic's estimate are
in the datasheet, section Power.

Power-down (pd bench, tt, schematic, 2026-12-25): 5.07 uA from the supply 0.6 to 1.0 us after the pd pin
rises with the reference still running (7.50 uA at 125 C; the architecture's budget 10 uA at tt), mostly the PFD, the
pump and the output stage on the reference's edges; 0.047 uA at the settled operating point in pd
(2.01 uA at 125 C); 14.2 uA with bypass set (the output stage drives the reference into 100 fF).
These are the analog blocks' figures. The logic's reference domain runs on two clock gates that
pd shuts (the register file's opens for an APB access), and its fb domain stops with the divider:
24.0 uW in pd at typ (flow bench, logic_power_pd_typ_uw, an estimate; pending logic_pd_power).
