Design review table
===================

Each finding of the plan's review (the design review of the plan, findings R1 to R11), of its
second review (cases S1 to S3), of the review of the first loop on transistors (findings F1 to
F7), of the review of the corners (findings F8 to F11) and of the review of the logic, the model and
the drawn pump (findings F12 and F13, and its note on the static phase error) and of the review of
the flow and the integration package (findings F14 to F17), with the test or run that covers it in this project and its status now. "Open" names the
part that will carry the test and its key in signoff/pending. Findings P1 to P6 are those of the
review of the redesigned pump (a fresh reviewer with the requirements and the new circuit, working
concrete cases by hand and by short runs of its own).

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - finding
     - test or run
     - status
   * - R1 band search gives up at the ends of the range
     - band plan held at the 0.80 V preset (osc bench); the model wrapping the logic: lock time and vtune at lock over N = 10 to 20 at every corner (bench model); logic-bench cases with band-0 counts of 58 and 62 at the preset (make logic)
     - run: the search ends in cal_fail only past the end band's reach (thresholds 56 and 73 counts from kappa 1.35 /V over 0.10 V, rtl/sc_band_search.sv); the logic bench's band-0 counts 58 and 62 pick band 0 and lock at 0.869 and 0.822 V (model); the bench model: lock 10.8 to 11.36 us and vtune at lock 0.740 to 0.839 V at tt, ss_hot and ff_cold (the CI run, model on the schematic's parameters)
   * - R2 bandwidth is the closed-loop -3 dB, not the crossover
     - the model's sweep prints the crossover (fc_min_mhz, fc_max_mhz) and the closed-loop -3 dB bandwidth (bw_min_mhz, bw_max_mhz) apart; model test on a second-order loop (zeta 0.707: f3dB = 2.058 fn) that fails if the crossover is returned
     - run: the test passes (2.0582 fn; the crossover 1.554 fn is rejected); bandwidth 1.722 (ss_hot) to 4.681 MHz (ff_cold), phase margin 55.02 deg least (ff_cold) (the CI run on d8aad3e, bench model, model), with each window point's Kvco taken at lock (kappa N fref; model test "window point"); the earlier sweep, with the band table's slope off N fref, read 1.497 to 5.91 MHz
   * - R3 ring frequency follows temperature through the bias
     - rows range_low_edges, range_high_edges, band_overlap_edges, ring_drift (osc bench, signoff); Icp mirrored from the ring's tail line (blocks/cp.sp, iref)
     - run: edges rows met; ring_drift 3.27 % at tt, 6.55 % at ss_hot, 6.37 % at ff_cold (the CI run on 1363a13, osc bench, schematic; 6.48 and 6.45 % on d8aad3e, within the bench's spread: pending osc_spread): missed after three recorded attempts (pending: surfclock:spec:ring_drift)
   * - R4 no room in the window for drift after calibration
     - logic-bench cases r4_drift_n20 and r4_drift_n10: calibrated on the model bench's parameter set at tt, -40 C, then the ring table moved to the set at 125 C (tests/cases/logic/)
     - run: both cases pass (make logic, model); ring_drift as R3
   * - R5 false lock while the PFD is off
     - logic-bench checks at every reference edge of every case (lock never with the PFD off or the preset closed, nor before 64 closed-loop cycles; lol only from closed loop); the logic fault lock_closed_from_pd (the lock counter counting while the PFD is off)
     - run: 0 failures on the design (make logic); the fault reads 96 failures on a patched copy (signoff's fault run in CI)
   * - R6 clk_out never gated
     - outbuf glitch bench (make outbuf-glitch): bypass and en toggled at 20 phases, stop cases; logic bench: out_en only with lock or bypass, the output stage's rules (tb/outstage.hpp) on the model's ring clock and reference in every case
     - run: shortest pulse 0.474 ns at ss_hot, 0.481 ns at tt, 0.489 ns at ff_cold (outbuf design runs, schematic); logic bench: shortest clk_out pulse 0.499 ns, shortest period 0.9986 ns, the ring at the output only in lock (model)
   * - R7 large excursions
     - divider reset aligns the first fb (loop bench); divider counts at 1.25 x the ring's highest frequency (make divcount); pump recovery after 5 us at 0.05 V (make pump-recovery); the model's pump and ring tables over 0 V to vdd; logic-bench case with the reference removed for 10 us
     - run: divider and pump as before (pump-recovery at the ring's own current: pending cp_review); the model bench's tables span 0 V to vdd; reference removed: lol 0.85 us after it stops, relock 10.66 us after it returns with auto_restart (logic bench, model)
   * - R8 model comparison on frequency offsets
     - the loop bench settles, takes a 1 ns reference step, and compares the model (parameters measured in the same run, the ring's table in the band in use alone, its window points taken at the loop deck's step) on the response relative to each one's settled offset (model_error_pct); model tests: ring table x1.001 and loop gain x1.3 against the model itself
     - run: model_error_pct 14.64 % at tt, 16.90 % at ss_hot, 11.12 % at ff_cold (limit 20 %; the CI run, loop bench against the model), 15.72 % at N = 10, tt (make loop N=10); x1.001 reads 0.055 %; x1.3 reads 14.05 %, under the 20 % expected (listed miss in signoff/pending: the limit is reached near x1.45 on this loop)
   * - R9 jitter budget understated the bias
     - benches/loop/noise.sh (make noise; called by the bench model at every corner): the ring's impulse sensitivity function from 32 kicks, .noise at 12 held points of the cycle and of the tail line's sources (v2i, fixed share, bias, tail diode), the pump in lock; the model takes each through the loop and integrates 10 kHz to 25 MHz
     - run (an estimate): 10.84 ps at tt, 13.00 ps at ss_hot (ring 9.31, R3 5.71, fixed share 4.35, R1 3.81), 8.28 ps at ff_cold (noise design runs); the fixed share's filter takes the bias's L(1 MHz) from -82.6 to -106.0 dBc/Hz at ss_hot; doc/plots/phase_noise_ss_hot.png
   * - R10 pump headroom at 125 C
     - pump_mismatch_low_supply (pump bench at 1.14 V, -40 and 125 C); a whole-loop run with vtune at 0.88 to 0.90 V at ss_hot
     - run: mismatch 0.017% at tt 125 C 1.14 V, UP source + switch 0.24 V at ss_hot 0.90 V (pump bench); the whole loop at ss_hot with band 2 by override at N = 18 settles at vtune 0.882 V and locks: static phase error 22.1 ps, spur -68.1 dBc, the servo's vbp moves 0.49 mV and x 0.29 mV over the last 20 reference cycles, run (b) counts 18 clk cycles per fb and corrects the 0.2 ns offset (198 to -47 ps in ten cycles), model agreement 17.1 % (make r10-loop, loop bench design run, schematic; doc/results/loop-n18-b2-ss_hot.txt)
   * - R11 preset settles through R1
     - preset bench with the real filter from 0 V (make preset-settle)
     - run: vc1 within 0.09% at tt, 0.48% at ss_hot, 0.01% at ff_cold 0.5 us after closing (preset design runs, schematic)
   * - S1 band search against an unsettled fixed share
     - v2i `settle` driven by preset_en; the sequencer holds the preset closed through the wait and the search (rtl/sc_sequencer.sv); the model's preset and the logic bench's starts
     - run: the search runs with the preset closed; every logic-bench start locks inside the window (model)
   * - S2 power-down with bypass leaves no clock
     - d2s settles low when the ring stops; outbuf clears its clk enable on a clk stopped low; the logic's pd order (preset closed, pfd_en, out_en cleared and div_rst raised, pd four reference cycles later); make pd
     - run: the logic bench's pd cases and the pd bench at tt, ss_hot, ff_cold: clk_out low in pd, the reference at clk_out with bypass (0.18 to 0.33 ns delay)
   * - S3 very slow reference restarts the search for ever
     - logic-bench case at a 1 MHz reference (and tb/seq_check.sv at 1 MHz and 100 kHz)
     - run: ends in cal_fail at band 15 with the count saturated at 255; no restart, lol or lock over 1000 more reference cycles (logic bench, model)
   * - F1 the servo rails in lock (switch-gate charge into vlp)
     - the pump's pulsed run (benches/pump_pulse.sp: the PFD driving the pump at zero phase error, 2 us at vctrl 0.70, 0.80, 0.90 V; make pump-pulse, design runs): qnet_fc, dvbp_mv, dx_mv; in CI, the loop bench's run (a) at every corner (the pump pulsing in the loop until lock): the servo's vbp and the replica node x, their span over the run and their change over its last 20 cycles (servo_vbp_span_mv_a, servo_vbp_drift20_mv_a, servo_x_span_mv_a, servo_x_drift20_mv_a)
     - fixed in the circuit: the drivers' rails vlp and vhn held by shunt regulators with 4.8 and 2.4 pF of MIM, the dump node held at vctrl from both sides; vbp within 2.9 mV and x within 0.6 mV of their DC values after 2 us at tt, ss_hot and ff_cold (make pump-pulse design runs, schematic); in the loop, vbp moves 0.05 / 0.37 / 0.01 mV over run (a)'s last 20 reference cycles (the CI run on d8aad3e); on the drawn pump vbp within 2.93 mV and x within 0.91 mV after 2 us (make pump-pulse-extracted, design runs, extracted) and vbp 0.06 / 0.35 / 0.01 mV over run (a)'s last 20 cycles (make loop, design runs, extracted pump; doc/results/cp-extracted.md); the new circuit's review: P2 to P4 met, P1 (its rest) and P5 open (below)
   * - F2 the DN switch's on level sags; net charge a sum of 1 to 2 fC transients
     - the same pulsed run at the ring's own current (benches/tailfeed.sp); its worst qnet over the window
     - met at the ring's own current: qnet -0.180 to -0.139 fC at tt, +0.154 to +0.231 fC at ss_hot, -0.038 to -0.037 fC at ff_cold over 0.70 to 0.90 V (budget 0.3 fC; make pump-pulse design runs, schematic, with the UP source's drain drop lengthened, Ra 338u to 440u); at 12 uA a unit before: -0.026 to +0.141 fC; on the drawn pump +0.034 to +0.042 / +0.060 to +0.061 / +0.008 to +0.023 fC at tt / ss_hot / ff_cold (make pump-pulse-extracted, design runs, extracted); crossings not rerun (pending cp_crossings)
   * - F3 the pump bench cannot see F1 or F2
     - the 200 ns transient removed from the DC pump deck (signoff repeats it for 30 samples); the pulsed run above replaced it, once a corner, in the loop bench, and was then taken out of the loop bench for CI's budget (about 12 core-minutes a corner): in CI the pump is seen switching in run (a) (the servo figures above, static phase error and spur) and in the bench model's pulsed step (net charge a cycle over the last five of 20 cycles at zero phase error, vctrl 0.80 V, pump_qnet_fc: -0.127 fC at tt in the CI run on d8aad3e)
     - done; the 2 us run at three vctrl points is a design run (make pump-pulse), not a CI run
   * - F4 the PFD bench's load is not the pump
     - benches/pfd.sp with the pump (blocks/cp.sp, fed from the ring's tail line, benches/tailfeed.sp), filter and pwin as its load; reset width and skews at tt, ss_hot, ff_cold (doc/results/pfd-CORNER.txt)
     - run, budgets met with the PFD that clears from its latched states: reset pulse 195.0/199.8 ps at tt, 247.3/240.5 ps at ss_hot, 154.3/161.7 ps at ff_cold (UP/DN; budget 150 to 250), rise skew -3.7, +7.7, -6.4 ps, fall skew +1.1, +0.8, +1.0 ps (budget 10) (pfd design runs, schematic); x_ss_cold 249.6/253.4 ps (pending cp_crossings)
   * - F5 the proof cannot grow (CI 95 minutes, osc voided, loop 29 to 60 minutes a corner)
     - the loop bench in the two-run form (12 to 18 minutes a corner on one core); the osc bench from a power-up with no operating point (no ngspice error at any corner in its design runs); CI prints its time and core-minutes
     - met before the model and logic benches (16 min 56 s, 101.1 core-minutes); with them a .ci/run on a fresh clone took 37 min 25 s on 8 cores and 185.6 core-minutes (the loop bench then cut to one transistor run); met with every bench, the flow's included: .ci/run on fresh clones of a06c648 and 7adbaa3 took 18 min 50 s / 111.9 core-minutes and 16 min 44 s / 103.6 core-minutes; earlier runs of the same benches without the flow took up to 26 min 9 s and 149.4 core-minutes, so the margin moves from run to run
   * - F6 lock not held at ss_hot and ff_cold
     - rows lock and static_phase_error through the two-run loop bench at every corner
     - met in the loop bench (make loop at each corner, the final pump and PFD): 11.4 ps tt, 30.1 ps ss_hot, 2.3 ps ff_cold, locked at all three (benches/loop.sh: settling run with the oscillator behavioural, then the transistor run)
   * - F7 the review table is not where the specification puts it
     - this table, doc/design_review.rst; the project's documents under doc/
     - done
   * - F8 power-down stops only the bias
     - make pd (benches/pd.sh): the whole PLL from a power-up, the loop at 1.0 GHz from the preset, the logic's pd order, pd, bypass 0 and 1, wake-up; tt at 27 and 125 C, ss_hot, ff_cold; the v2i cuts both shares and clamps the ring's tail line in pd (blocks/v2i.sp)
     - fixed in the circuit: supply in pd over 0.6 to 1.0 us after pd 5.07 / 5.85 / 8.01 uA at tt / ss_hot / ff_cold and 7.50 uA at tt 125 C (make pd, runs of 2026-12-25 with the present bias; ff_cold over the 10 uA set at tt in the run of 2026-12-24, 12.96 uA: pending pd_ff_cold), and at the settled operating point in pd (div_rst raised, the limit of a long power-down) 0.047 / 0.61 / 0.029 / 2.01 uA, with the divider's reset holding its TSPC flops' gate-driving nodes at a rail (20.95 uA settled at tt and 152.6 at ff_cold before the holds) (budget 10 uA at tt); clk_out low with bypass = 0, every reference edge at clk_out with bypass = 1; after pd falls the bias is back in 348 to 714 ns, the fixed share in 383 to 719 ns and the ring within 1 % in 379 to 580 ns (make pd design runs, schematic); divcount still passes at 1.25 x the ring's highest frequency at the three corners (make divcount design runs, schematic); pd at the crossings and ff_cold at 125 C not run
   * - F9 the pump proven at a current the loop never gives it
     - benches/tailfeed.sp (bias, v2i at vtune 0.80 V or 0, the ring's tail diode with the stage tails' gates) feeds the pump, pulsed, loop-stability, recovery and PFD benches, the signoff bench pump (cells cp, lf, bias, v2i: its mismatch run samples them too) and the model bench's pump tables; the model scales Icp by the ring's tail current at the present vtune
     - run: unit current 12.05 / 9.33 / 15.44 uA at tt / ss_hot / ff_cold; the unchanged pump gave +0.37 to +0.44 fC a cycle at ss_hot and 45 deg at vtune = 0: mended (F2, P4 rows); pump rows met (mismatch 0.0063 % worst, mismatch run 1.569 % worst at tt, servo gain 28.25 dB least; signoff sim design runs); recovery open (P5). The note's loop-gain spread: the v2i's transconductance runs 0.36 mS (ss_hot, 0.70 V) to 0.91 mS (ff_cold, 0.90 V) (make v2i-gm, design runs, schematic; doc/results/v2i-gm-CORNER.txt); bandwidth 1.722 to 4.681 MHz at the three corners (the CI run on d8aad3e, bench model, model); the model was not run at the crossings
   * - F10 the PFD holds both outputs high when the inputs' high phases do not overlap
     - make pfd-sweep (benches/pfd_sweep.sh): phase error 0 to +-19 ns in 1 ns steps, reference duty 30, 50, 70 %, fb high 8 and 10 ns (N = 10 and 20), the pump as load; the pfd bench at three corners; the model's PFD clears from its latched states (model tests)
     - fixed in the circuit: the clear's timer starts from both flip-flops' latched states and re-arms from the clear; the longest time both outputs are high equals the zero-error pulse at every step (196.4 / 241.1 / 157.3 ps at tt / ss_hot / ff_cold; the earlier block held both high 19.95 ns of every cycle at -14 to -8 ns, 30 %, N = 10). Open (pending pfd_blind): UP less DN is monotone over +-18 ns (tt, ff_cold) and +-17 ns (ss_hot), not +-19 ns (pfd sweep design runs, schematic)
   * - F11 the divider held in reset through the search that counts it
     - the sequencer runs the divider through the wait and the search and resets it, then releases it on one reference edge with pfd_en rising and the preset opening (rtl/sc_sequencer.sv); tb/seq_check.sv and the logic bench
     - run: the directed check (81 checks) and the logic bench's 26 cases pass (bash tb/logic.sh, model with the Verilated logic, tt sets)
   * - F12 a loop that never acquires stays closed for good, with no flag
     - logic bench (tb/logic_bench.cpp, model with the Verilated logic, tt set): the reference removed during the search's first, second (2 us and 0.4 us) and third windows, and a band override that cannot reach N fref (band 15 at N = 20), each with auto_restart on and off; the directed check's sections 8 (the limit) and 9 (the search's repeat) in Icarus
     - fixed in the logic: 512 closed-loop reference cycles without lock is a loss of lock (lol, a restart with auto_restart, parked in HOLD without it; rtl/sc_sequencer.sv), and the band search counts a window again when the reference left it (the watchdog's starved flag, or more than 7 fb edges in one reference cycle; rtl/sc_band_search.sv). On the RTL before the fix the first-window gap kept band 8 with vtune at 1.200 V and no flag, and the second-window gap locked at 0.929 V with no flag; now every gap case locks on the clean start's band (2) inside the window on the first closing, and the unreachable override sets lol after 513 cycles and restarts (or parks until CTRL.restart), then locks 10.7 us after the override's clear (bash tb/logic.sh: 26 cases, 525 checks, 0 failures; directed check 81 passed). A normal start is unchanged (surfclock_model sweep on tests/cases/logic/tt.params identical before and after, model). Not run: the gap cases on the ss_hot and ff_cold parameter sets; a second gap inside a repeated window
   * - F13 the drawn pump's balance holds only for short overlaps of UP and DN
     - make pump-overlap and pump-overlap-extracted (benches/pump_overlap.sh: UP and DN together for 150, 200, 250 ps every 20 ns for 2 us, vctrl 0.80 V, iref from the ring's tail line) at tt, ss_hot and ff_cold, schematic and drawn
     - fixed in the circuit and the drawing: each switch gate is one inverter on the PFD output or its complement (the series pair and delayed copy removed), the input buffers tapered 1u/2u then 3u/6u, the steering pairs drawn next to the trunk (blocks/cp.sp, layout/cp.py). Net charge a cycle for 150 / 200 / 250 ps at vctrl 0.80 V: schematic -0.024 / -0.122 / -0.157 fC at tt, +0.059 / -0.012 / -0.125 at ss_hot, +0.015 / -0.033 / -0.048 at ff_cold; drawn +0.051 / +0.029 / -0.059, +0.014 / +0.190 / +0.206, +0.083 / -0.016 / +0.013 (budget 0.3 fC; the earlier drawing +1.58 at ff_cold, 250 ps); at 0.70 / 0.90 V, ff_cold, 250 ps: -0.045 / -0.053 schematic, -0.004 / +0.034 drawn. Near lock (UP 15 and 30 ps longer at 200 ps) the net charge moves 1.06 to 1.13 x Icp a ps on the schematic and 1.06 to 1.46 x Icp drawn (was 0.17 to 0.27 drawn at ss_hot) (design runs; doc/results/cp-extracted.md). signoff run signoff/cp.toml: SIGNOFF PASS (DRC, LVS, pump_mismatch_drawn 0.0058 %). Left open: the schematic's net charge in lock -0.31 to -0.45 fC, drawn -0.08 to +0.22 fC (pending cp_pulsed_sch), and the drawn pump's 55.9 uW at tt (pending cp_power)
   * - F14 after the reference stops, lock and the output gate stay up for up to 1 us while the output falls 19 to 44 %
     - logic bench (tb/logic_bench.cpp, model with the Verilated logic): gaps of 1, 5 and 25 reference cycles and a stopped reference in lock at N = 20 on the tt, tt -40 C and tt 125 C sets, gaps of 1 and 5 and a stop on the ss_hot set, a 25-cycle gap with the ring 12 % slower on return; in every case of the bench, lock never high with the output more than 1 % off N fref for longer than 100 ns; the directed check's section 2 (Icarus)
     - fixed in the logic: in lock, out_of_window on two consecutive fb edges trips the fb-clocked watchdog (rtl/sc_ref_watchdog.sv), so lock, out_en and the PFD fall and the preset closes without the reference; lock fell 84 to 90 ns after the output left 1 % on the tt sets and 82 ns on ss_hot (was 0.85 us, and 0.12 us for a one-cycle gap by the window rule alone). After a loss from lock the sequence checks the band in use (one window after 25 cycles at the preset) and closes on it when it counts within half a band step of 64: outage 4.3 to 5.0 us (was about 11 us); the case whose ring moved runs the whole search (11.7 us). bash tb/logic.sh: 46 cases, 897 checks, 0 failures; directed check 87 passed (run of 2026-12-24)
   * - F15 power-down leaves the logic clocked
     - logic bench's pd case: no reference edge reaches the gated clocks in 2 us of pd, the register file's clock runs only for accesses (two NDIV writes and four reads in pd), the flops hold still, the wake-up and the lock after it as from reset; the flow bench's power in pd
     - fixed in the logic: the reference domain on two clock gates of the kit's cell (sg13g2_lgcp_1, rtl/sc_clock_gate.sv), gclk_core stopped in pd, gclk_regs only with psel in pd; the flow timed them (flow bench). The logic's power in pd and the whole IP's current in pd: see the datasheet and signoff/pending (logic_pd_power)
   * - F16 the band search's end thresholds assume a gain that the ring no longer has at ss_hot
     - benches/band_thresholds.py on the osc bench's design runs (three corners, four crossings); logic bench cases on the ss_hot set (model bench's set, tests/cases/logic/ss_hot.params) with band 0 counting 56, 57 and 58, and band 0 flat above the preset counting 60
     - fixed in the logic: BAND0_MIN 58 and BAND15_MAX 72 from the least measured ratios (1.1079 at x_ss_bcs, 0.8816 at x_ff_hot); 56 and 57 end in cal_fail, 58 locks at vtune 0.876 V; a searched end band that reaches the acquisition limit ends in cal_fail, not in a lol every pass. Open: the temperature and supply ends, which the osc bench runs at 0.70 and 0.90 V alone, are not in the derivation (pending band_thresholds_ends)
   * - F17 a locked loop that drifts out of the window stays locked, with no flag
     - the vtune window monitor and drift cases at -40 C and 125 C at ss and ff (the oscillator's second cut)
     - open (pending vtune_monitor)
   * - note: a slow supply ramp leaves the bandgap's PNPs off
     - bias_ramp bench: ramps of 10 ns to 1 ms (row preset_after_ramp)
     - fixed: the start-up holds until R2's PTAT drop shows the PNPs conducting; met at three corners, five crossings
   * - note: band-bank plates and the divider's mr over 1.6 V
     - stress bench (row device_voltage): every device's terminals, whole loop in lock, ff_cold and 125 C
     - divider fixed (mr on the NOR's vdd-side PMOS); plates 1.72 V after three attempts (pending)
   * - note: the PFD's reset pulse over the 150 to 250 ps that the pump's overlap runs covered (251.3 ps in the model bench, 253.0 ps in CI, 253 / 257 ps at x_ss_cold)
     - the PFD bench at the three corners and four crossings on the present PFD and pump (the drawn pump as load at ss_hot and x_ss_bcs); the model bench's pulse step; make pump-overlap and pump-overlap-extracted OVERLAP=290p at tt, ss_hot and ff_cold (design runs of 2026-12-24)
     - met by the overlap runs: the worst pulse 264.9 ps (UP, ss_hot, driving the drawn pump); at 290 ps the net charge is -0.168 / -0.176 / -0.048 fC schematic and -0.070 / +0.135 / +0.048 fC drawn (budget 0.3 fC). Open: the UP/DN rise skew 14.6 ps at ss_hot with the drawn pump (budget 10 ps; pending pfd_skew_drawn); the PFD bench at x_ss_cold needs a shunt option to converge (its result file is still of the earlier PFD)
   * - note: static phase error called met everywhere
     - make pump-pulse-extracted, x_ss_cold (design run); loop bench reads tt, ss_hot, ff_cold
     - missed at ss, -40 C: -80.9 ps from -0.90 fC a cycle, 1.26 V (pending); whole loop fails at 1.14 V
   * - note: static phase error at ss_hot, 50.1 ps against about 7 ps from the pump's net charge
     - benches/loop/spe.sh (design runs at ss_hot, tt and ff_cold, extracted pump, behavioural oscillator and divider): run (a) carried to 600 cycles; the pump pulsed at 0, 15, 29, 45 ps of offset; DC leakage on the filter's nodes; the ref and fb paths to the PFD's flip-flops; doc/results/spe-ss_hot.md
     - run: settled 32.1 ps at ss_hot (5.05 at tt, +5.05 at ff_cold) with the earlier drivers; the 5 ps stop rule stopped 18.0 ps short (10.3 at tt, 6.0 at ff_cold). Split at ss_hot (earlier drivers): paths -5.7 ps, the pump's +0.047 fC at zero offset -23.7 ps (its charge followed the offset at 17 to 27 % of Icp within 30 ps of lock), the preset's leakage -3.0 ps, +0.2 ps left. Fixed in the bench: run (a) now runs on past the lock rule to a settling rule (the mean of the last 20 edges within 1.25 ps of the 20 before, up to 300 cycles) beside run (b), which forks from it at the lock rule, so the row's figure is the settled one (benches/loop.sh). With F13's drivers the loop bench at ss_hot reads 14.7 ps settled (-29.1 ps at the fork), spur -74.9 dBc, model 8.1 % (signoff sim, design run, extracted pump; doc/results/loop-ss_hot.txt); the split by source was not rerun with these drivers
   * - P1 the dump node vdm is held from one side only: with DN alone it runs to vdd (UP source left with 9 mV), and on the return the pump gives +4.3, +2.6, +1.8 ... fC for about 13 cycles (18 fC in all)
     - review run of the pump after 300 ns of DN alone (tt, vctrl 0.80 V, schematic); to be repeated by the pump's pulsed run with a DN-leading start
     - partly fixed in the circuit: vdm held from both sides by a floating class-AB control (Monticelli's: the PMOS and NMOS shunts' gates tied by a floating pair biased from a diode stack at each rail, crossover current set by ratio). vdm - vctrl over idle, UP alone, DN alone and both at 0.70 to 0.90 V: -3.3 to +2.8 mV at tt, within 5.6 mV at ss_hot and x_ss_bcs, 2.5 mV at ff_cold, x_ss_cold and x_ff_wcs, 8.1 mV at x_ff_hot (operating-point design runs, schematic). make pump-recovery now runs 300 ns of DN alone and then UP and DN pulsing: first cycle -0.91 / -0.99 / -1.03 fC, sum over 20 cycles -2.3 / -2.5 / -1.7 fC at tt / ss_hot / ff_cold (was +9.2 fC and +37.9 fC at tt in the same bench). Open (pending cp_review): the first cycle against 0.3 fC (it couples through the hold amplifier's input gate)
   * - P2 the pump's supply in lock 58.6 uW against its 0.05 mW budget (36.6 uW idle)
     - review run, tt, pump on its own supply; the pulsed run at the ring's own current
     - met at tt: 49.37 uW in lock at tt (37.4 uW at ss_hot, 65.3 uW at ff_cold; pump_uw, pulsed design runs at the ring's own current, schematic)
   * - P3 vdm not held with UP alone at 0.90 V: 86 mV low at tt, 216 mV at ss_hot (the shunt cannot source 13.5 uA); ndn moves 17.6 mV
     - review operating points at tt, ss_hot and the crossings
     - met: PMOS shunt 48u in 8u fingers with P1's class-AB hold: UP alone at 0.90 V -3.0 mV at tt, -5.7 mV at ss_hot (operating-point design runs, schematic)
   * - P4 the three added loops (vdm, vlp, vhn) have 38 to 56 deg of phase margin over corners (39 deg at ff_cold)
     - make pump-loops at vtune 0.80 V and 0 (the ring's own current from benches/tailfeed.sp: 12.05 / 9.33 / 15.44 uA a unit at 0.80 V, 4.3 to 4.9 uA at 0)
     - met: at the ring's current at vtune = 0 the unchanged pump read 45.2 deg (vlp), 45.6 (vhn), 53.3 (servo); with the servo's nulling resistor 96 k, vlp's Miller MIM 2.6 pF with 562 k and vhn's 1.0 pF, the least margin is 61.7 deg (vhn, ss_hot, vtune = 0) and 66.9 deg at vtune 0.80 V (pump-loops design runs, schematic); crossings not rerun; ss_hot rerun with the pump's present drivers (design review F13): least 62.0 deg (vhn, vtune = 0), 67.2 deg in the window (vdm) (make pump-loops CORNER=ss_hot, design run, 2026-12-24)
   * - P5 vdm back within 5 mV only 1.58 us after vctrl returns from 0.05 V (the servo in 0.46 us)
     - make pump-recovery at the ring's own current, vtune 0.80 V and 0
     - open (pending cp_review): the servo back within 1 % 0.96 / 1.42 / 0.67 us at tt / ss_hot / ff_cold (0.90 us at ss_hot with the servo's earlier 32 k nulling resistor, which left 53 deg at vtune = 0); vdm 166 / 228 mV off vctrl 1 us after the return at ss_hot (UP / DN alone) (pump-recovery design runs, schematic)
   * - P6 the architecture's pump section does not name the dump node and the rail regulators
     - reading of the pump against the specification's "The IP" and the architecture's "Charge pump and servo": one servo amplifier still sets UP against DN (the vdm offset moves about 0.03 fC a cycle, hand estimate)
     - the datasheet names the four loops with their margins and runs (doc/datasheet.md, "Charge pump: its local loops"); the architecture's text is the project's lead's and still does not name them (open there)

Second review of the plan (cases S1 to S3)
------------------------------------------

- **S1. Band search against an unsettled fixed share.** The v2i's fixed share is RC-filtered
  (<= 100 kHz, R9); started from the bias, its time constant of microseconds would leave the
  share short through the first search windows, so the search would read every band slow and stop
  at too slow a band. The v2i has a `settle` input that shorts the filter's resistor; the top
  (blocks/pll.sp) drives it with preset_en, which the sequencer holds closed through the wait and
  the band search, so the share settles with the bias. The model's start-up of the fixed share and
  the check that the chosen band locks in the window run in the model bench and the logic bench (table above).
- **S2. Power-down with bypass can leave the output without a clock.** With pd the ring stops;
  if clk stopped high, a mux that hands over only in clk's low phase never lets the reference
  through. The d2s settles low when the ring stops, and the output stage's clk-side enable is
  cleared by a detector of a clk stopped low, so the reference reaches the output (outbuf glitch
  bench, stop cases, three corners). The logic's order on pd (mux or gate first, the bias cut a
  few reference cycles later) is a rule of the logic (rtl/sc_sequencer.sv), run in the logic bench.
- **S3. A very slow reference restarts the search for ever.** The watchdog (no reference for 32
  fb cycles) may restart the sequence only after the search has ended, and the search's fb counter
  saturates, so that a reference too slow for any band ends in cal_fail; the logic's bench must
  hold a 1 MHz reference case (run: table above).
