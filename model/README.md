# surf-clock loop model

An event-driven C++17 simulator of the surf-clock loop that wraps the Verilated logic
(rtl/*.sv, top `surfclock_logic`), and the loop's small-signal and noise analysis. Its equations
follow F. M. Gardner, "Charge-Pump Phase-Lock Loops", IEEE Trans. Commun., 1980: the PFD's pulse
of length (theta_e / 2 pi) T, the pump's current held for that pulse (average Ip theta_e / 2 pi),
the filter, the VCO integrating its frequency, and the linear loop gain
G(s) = Icp/(2 pi) Z(s) Kvco/(N s) exp(-s T/2) with the pump's sampling delay. Every value comes
from the parameter file (model/params.md), which the model bench writes from the block benches at
each corner; the model holds no circuit value of its own.

## Blocks (one a file, each with its equation and the source of its parameters in its head)

| file | block |
|---|---|
| params.hpp/.cpp | the parameter file: reading, checks that fail loudly with file, line and key |
| table.hpp/.cpp | bench tables: linear, and the monotone cubic for the ring's f(vtune) (Kvco is its slope) |
| pfd.hpp | tristate PFD with its reset pulse; clears from both latched states (design review F10) |
| pwin.hpp | phase window: out_of_window when \|phase error\| > pwin_tw_s, held for the cycle |
| pump.hpp | Iup(vctrl), Idn(vctrl) scaled by the ring's tail current; the net charge a cycle in lock |
| filter.hpp/.cpp | R1 C1, C2, R3 C3 and the preset, advanced exactly between events (modal exponential) |
| vco.hpp | f(vtune, band) of 16 bands, Kvco, the tail current; moved or scaled while running |
| divider.hpp | /N on the output phase, latency, reset and its aligned release (blocks/div.sp header) |
| logic.hpp/.cpp | the Verilated surfclock_logic (generated into build/model/vlogic/, never committed); its pins, and a few flops read for the start-up trace |
| loop.hpp/.cpp | the event loop and the API below |
| lock.hpp/.cpp | a start-up from reset and its lock time |
| smallsignal.hpp/.cpp | G(s): crossover, phase margin, closed-loop -3 dB bandwidth (not the crossover, R2) |
| noise.hpp/.cpp | output phase noise by source through the loop, integrated jitter (an estimate) |
| compare.hpp/.cpp | model against transistors on a 1 ns reference phase step (design review R8) |
| sweep.hpp/.cpp | the rows: N = 10 to 20, the window, worst picks |
| main.cpp | the command line |
| tests.cpp | model_tests |
| plot_model.py | the lock-transient, phase-noise and start-up plots (ImageMagick's convert) |
| startup.py | the start-up from reset as a timed sequence, from a `run --trace` file (make startup) |

## Build and test

    make model-build   # build/model/surfclock_model, build/model/model_tests, build/model/libsurfclock_model.a
    make model-test    # build/model/model_tests tests/cases/model: "N passed, N failed", non-zero on a failure

g++ -O2 -std=c++17 (no -march); Verilator 5 Verilates rtl/*.sv with `--top-module surfclock_logic`
into build/model/vlogic/ and builds it with its own make. `MODEL_RTL=...` names other sources of
the same top (an empty list fails: the model does not run without the logic).

## Command line

    surfclock_model sweep PARAMS [--until-us T]
    surfclock_model compare PARAMS RESPONSE --band B --n 20 --step-edge K [--step-ns 1] [--start-offset-ns 0]
    surfclock_model noise PARAMS [--band B --vtune V]
    surfclock_model run PARAMS --n N [--until-us T] [--trace FILE] [--ring-from PARAMS2 --ring-at-us T2]

- `sweep` prints, one `name = number` a line: fc_min_mhz fc_max_mhz bw_min_mhz bw_max_mhz
  pm_min_deg lock_us vtune_lock_min_v vtune_lock_max_v jitter_ps (and jitter_ps_<src>), and per N
  (n10 ... n20) band_nNN, lock_us_nNN, vtune_lock_v_nNN, bw_mhz_nNN and pm_deg_nNN (least over the
  window) and each window point's bw, pm, fc, Icp, Kvco and kappa (`_v0700`, `_v0800`, `_v0900`). For each
  N, a start-up from reset with the Verilated logic (30 us; N written to NDIV after the reset when
  N != 20) gives the band the logic's search picks on the model, the lock time and vtune at lock;
  the small-signal figures are taken in that band at vtune 0.70, 0.80 and 0.90 V with Icp there and
  the loop locked there: the output at N fref, so Kvco = kappa N fref with kappa = (df/dv)/f of the
  band's table at that vtune (architecture, Loop: Kvco/N = kappa fref), not the table's own slope
  where the table runs off N fref (that slope read the loop gain 1.5 to 1.8 times apart across the
  window); the jitter at N = 20 in its band at its vtune at lock. A loop that does not lock prints
  lock_us = 1e3 and a `#` line saying why; the exit status is then still 0 (the figure fails its
  row). The exit status is 1 when a figure cannot be computed (a bad parameter file, no crossover).
- `lock_us`: the last rise of lock, with the output (fb's period over each count of N) within
  0.1 % of N fref from then on and lock held to the end of the run; worst over N. vtune at lock:
  its mean over the run's last microsecond. Time 0 is the reset (rst_n low through the first two
  reference edges, the first at 1/fref).
- `compare`: RESPONSE holds `t_ref offset` lines (seconds; pllmeas phase --list), one a reference
  edge, from the first compared edge; lines from index K (0-based) on follow the step, in which
  the reference moves later by the step. The model starts at band B and N with the filter at the
  vtune where f = N fref (PFD on, preset open, no logic), settles 400 reference cycles, records K
  edges, moves the reference and records the rest. Each response is taken relative to the mean
  offset of its own edges before the step; model_error_pct is the largest deviation over the edges
  from K on, in % of the step. `--start-offset-ns X` starts the model's record as the loop bench's
  transistor run starts its own (the PFD enabled with fb X ns behind the settled offset: 0.2 ns):
  the reference moves X ns earlier just before the first recorded edge, so that both records carry
  the same start transient before the step. Without it, a perfect model reads 9.5 % against a
  record that starts 0.2 ns off (its pre-step mean and its unfinished start both differ;
  design_tt.params, model_tests).
- `noise`: the output phase noise table (`# f_hz total <src>...`, dBc/Hz at the output, closed
  loop, ten points a decade from 10 kHz to 25 MHz) and jitter_ps, jitter_ps_<src>; the sources
  are the file's noise_vco_<src>, then cp (the pump), r1 and r3 (4kTR at the corner's temperature).
  Without --band/--vtune it takes N = 20's band and vtune from a start-up run.
- `run`: one start-up from reset; prints lock_us, band, vtune_lock_v, cal_fail, lol; `--ring-from`
  takes the ring's and tail's tables from another parameter file from T2 on (a drift after
  calibration, design review R4: lock at one temperature's tables, then the other's); `--trace` writes
  one line a reference edge, after the logic has taken it: `t_s vtune_v vctrl_v f_out_hz lock band`,
  then every pin of the logic (`pd pfd_en preset_en div_rst out_en bypass lol cal_done cal_fail
  ndiv`), the reset input and a few of its flops (`rst_n rst_ref_n seq_state search_phase
  search_step search_count search_rpt`: the sequencer's state, the band search's phase, step,
  window count and repeat flag; the RTL's enumerations, model/logic.hpp). The header line names the
  columns. The lock-transient plot: `python3 model/plot_model.py lock TRACE OUT.png LABEL`; the
  start-up's plot and its timed sequence: `make startup` (below).

## Start-up timing (make startup)

`make startup` runs `surfclock_model run tests/cases/logic/tt.params --n 20 --trace ...` (the logic
bench's tt set) and writes doc/results/startup-tt.txt (model/startup.py: each step of the sequence
at its reference edge, in us and in reference cycles, with the search's windows, bands and counts,
and the run's figures checked against the trace) and doc/plots/startup_tt.png (output frequency,
vtune, the band and the logic's pins against time; `plot_model.py startup`).

## API (model/loop.hpp, namespace sc) for benches that close their loops around the model

    sc::Params p = sc::load_params("corner.params");   // throws sc::ParamError
    sc::Loop loop(p, true);          // with the Verilated logic, from reset (t = 0)
    loop.advance_to(20e-6);          // seconds
    loop.apb_write(0x4, 12);         // queued; carried out on the next reference edges (setup, access)
    uint32_t s = loop.apb_read(0xC); // advances time until the read completes (throws without a reference)
    sc::LogicOut o = loop.logic_out();   // pd pfd_en preset_en div_rst out_en bypass lock lol cal_done cal_fail band ndiv
    sc::LogicProbe q = loop.logic_probe(); // rst_n rst_ref_n and the sequencer's and search's flops (not pins)
    sc::LoopState st = loop.state();     // t vc1 vctrl vtune f_out phi up dn out_of_window fb, and the controls
    loop.set_reference(false);       // remove the reference (edges stop on their grid); true restores it
    loop.set_fref(49.9e6);           // the reference's period from the next edge
    loop.step_reference(1e-9);       // a phase step: every later edge 1 ns later
    loop.set_ring(p_hot);            // the ring and tail tables of another parameter set (e.g. 125 C)
    loop.set_ring_scale(0.97);       // every band's frequency x 0.97
    loop.set_pump_gain(1.3);         // both pump currents x 1.3
    loop.set_rst_n(false);           // drive the reset by hand (ends the automatic release)
    loop.ref_edges(); loop.fb_edges();   // rising edges as delivered to the PFD
    loop.last_lock_rise(); loop.last_freq_miss();   // the lock monitor
    loop.set_trace(&vector_of_TracePoint);          // one point a reference edge (with the pins and the probe)

Without the logic (`sc::Loop loop(p, false)`), `set_controls(sc::Controls{...})` holds pd, pfd_en,
preset_en, div_rst, band and N by hand, and `set_filter(vc1, vctrl, vtune)` sets a start. Link
with build/model/libsurfclock_model.a, build/model/vlogic/libVsurfclock_logic.a,
build/model/vlogic/libverilated.a and -pthread; include model/ and, for logic.cpp only, Verilator's
include directory.

Events: the reference's rising and falling edges (the logic's ref_clk), fb's rising and falling
edges (the logic's fb clock; fb rises div_latency_s after the count of N completes and falls
floor(N/2) cycles into the next count), the PFD's clear, pwin's sample, and the divider's
thresholds found on the output phase. Between events the pump's current is constant (re-read from
its table every 0.25 ns while one output is on); the filter is advanced exactly; the output phase
is integrated by 5-point Gauss-Legendre on panels of at most 2 ns on vtune's exact trajectory. A
run with panels of 0.25 ns, 20 ps pump steps and a 1e-13-cycle threshold gives the same step
response within 0.04 ps and the same lock times (tests/cases/model/design_tt.params).

Power-down: pd stops the ring (f = 0, no tail current, so no pump current) and takes the tap to
0 V; the bias's start-up after pd is not modelled (the logic waits 75 reference cycles with the
preset closed).

## What the model leaves out

The servo's and the rails' dynamics (the pump is its DC tables plus the net charge a cycle from
the pulsed run), leakage, the v2i's own response to vtune (the ring follows vtune at once; C3
counts the v2i's input), the reference's and the PFD, divider, d2s and output stage's noise (no
key in the parameter file carries them; the jitter figure is the oscillator's sources, the pump
and R1, R3), and the bias's start-up. The noise figures are estimates from simulated
sensitivities (the ring's impulse sensitivity function) and device noise (.noise), never a
measured random jitter.

## Tests (tests/cases/model)

design_tt.params, design_ss_hot.params and design_ff_cold.params (test inputs generated by
make_design_params.py from each corner's design runs in doc/results/, the ring's tables extended
beyond the window by a fit, the plan's filter, the noise typed in: not the model bench's parameter
sets; the tests use design_tt.params), second_order.params (a second-order loop with zeta 0.707, fn 0.25 MHz),
and two broken response files. The cases: the second-order loop's f3dB against its closed form
(2.058 fn at zeta 0.707; the crossover 1.554 fn is caught if returned in its place), crossover and
phase margin with and without the sampling delay; a phase step's overshoot and a frequency step's
peak and settling on the event-driven loop against the closed forms; the exact filter step against
its closed form, charge conservation and the preset; the noise integral (flat -100 dBc/Hz
gives 11.25 ps), the pump's in-band noise S_i/2 (2 pi N/Icp)^2 and the oscillator's noise passing far
out; the divider's release; the PFD's clear and
F10; worst picked in both orders; missing, duplicated, unknown and garbled keys, tables of the
wrong length and short grids, missing and garbled response files; R8: the model against itself
with the ring table x1.001 (0.055 %) and with loop gain x1.3 (14.05 %: under the expected 20 %, a
listed miss, doc/failures.md); the same response through a file; a record started 0.2 ns off
against the model started alike (0.063 %) and started settled (9.50 %).
