Design review table
===================

Each finding of the plan's review (the design review of the plan, findings R1 to R11), of its
second review (cases S1 to S3) and of the review of the first loop on transistors (findings F1 to
F7), with the test or run that covers it in this project and its status now. "Open" names the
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
     - band plan held at the 0.80 V preset (osc bench: fmax 1568 MHz at tt, 1207 MHz at ss_hot, band 0 at 0.90 V); model lock time at ss_hot N = 18 to 20 and ff_cold N = 10, and a logic-bench case with a band-0 count of 57 to 63
     - open: search and model not built (pending: logic, model)
   * - R2 bandwidth is the closed-loop -3 dB, not the crossover
     - benches/behav/loop_ac.sp prints both: fc 1.76 MHz, -3 dB 2.69 MHz, PM 59.3 deg (behavioural, plan values); the model's sweep and its second-order measurement test come with the model
     - run for the plan; open for the design (pending: model)
   * - R3 ring frequency follows temperature through the bias
     - rows range_low_edges, range_high_edges, band_overlap_edges, ring_drift (osc bench, signoff); Icp mirrored from the ring's tail line (blocks/cp.sp, iref)
     - run: edges rows met where run; ring_drift 2.7% at tt, 5.3% at ss_hot: missed (pending: surfclock:spec:ring_drift)
   * - R4 no room in the window for drift after calibration
     - model run that locks at -40 C and moves the ring table to 125 C
     - open (pending: model); ring_drift as R3
   * - R5 false lock while the PFD is off
     - logic-bench assertions and a logic fault
     - open (pending: logic, fault_logic)
   * - R6 clk_out never gated
     - outbuf glitch bench (make outbuf-glitch): bypass and en toggled at 20 phases, stop cases; logic/model bench of clk_out over reset, N writes, pd and bypass
     - run: shortest pulse 0.474 ns at ss_hot, 0.481 ns at tt, 0.489 ns at ff_cold (outbuf design runs, schematic); logic/model part open (pending: logic, model)
   * - R7 large excursions
     - divider reset aligns the first fb (loop bench: first fb 0.5 ns after its reference edge); divider counts at 1.25 x the ring's highest frequency (make divcount); pump recovery after 5 us at 0.05 V (make pump-recovery); model/logic case with the reference removed
     - run: divider counts to 2.75 GHz at ss_hot and >= 4.55 GHz at ff_cold (div design runs); pump back within 1% in 0.52 us at tt, mismatch 0.011% 1 us after (make pump-recovery, tt, after the pump's driver change; 0.84 us at ss_hot in the design runs before it); divider counts right at 2.62 GHz at tt and 1.85 GHz at ss_hot, 1.25 x the osc bench's highest frequency (make divcount); reference-loss case open (pending: logic, model)
   * - R8 model comparison on frequency offsets
     - the loop bench settles first, then a 1 ns reference step; step_response.txt holds the transistors' response for the comparison
     - transistor side run; comparison open (pending: surfclock:spec:model_agreement, model)
   * - R9 jitter budget understated the bias
     - v2i's fixed share RC-filtered (rppd 400 k-class with a 58 um MIM, settle switch for start-up); the model's noise by source and .noise of the tail current
     - filter built; noise open (pending: surfclock:spec:jitter, model)
   * - R10 pump headroom at 125 C
     - pump_mismatch_low_supply (pump bench at 1.14 V, -40 and 125 C); a whole-loop run with vtune at 0.88 to 0.90 V at ss_hot
     - run: mismatch 0.017% at tt 125 C 1.14 V, UP source + switch 0.24 V at ss_hot 0.90 V (pump bench); the whole-loop run near 0.90 V is not run yet (pending: model)
   * - R11 preset settles through R1
     - preset bench with the real filter from 0 V (make preset-settle)
     - run: vc1 within 0.09% at tt, 0.48% at ss_hot, 0.01% at ff_cold 0.5 us after closing (preset design runs, schematic)
   * - S1 band search against an unsettled fixed share
     - v2i `settle` input driven by preset_en (blocks/pll.sp); fixed share within 1% 0.53 us after bias start with settle = 1, 12.3 us without (v2i design run, tt)
     - circuit part run; model start-up and the lock-inside-the-window check open (pending: model)
   * - S2 power-down with bypass leaves no clock
     - d2s settles low when the ring stops; outbuf clears its clk enable on a clk stopped low; stop cases of the outbuf glitch bench
     - circuit part run at three corners; the logic's pd order open (pending: logic)
   * - S3 very slow reference restarts the search for ever
     - logic-bench case at a 1 MHz reference
     - open (pending: logic)
   * - F1 the servo rails in lock (switch-gate charge into vlp)
     - the pump's pulsed run (benches/pump_pulse.sp: the PFD driving the pump at zero phase error, 2 us at vctrl 0.70, 0.80, 0.90 V; make pump-pulse; a step of the loop bench at every corner): qnet_fc, dvbp_mv, dx_mv
     - fixed in the circuit: the drivers' rails vlp and vhn held by shunt regulators with 4.8 and 2.4 pF of MIM, the dump node held at vctrl from both sides; vbp within 1.2 mV and x within 0.5 mV of their DC values after 2 us at tt, ss_hot and ff_cold (pulsed runs of the loop bench, schematic); the new circuit's review: P2 to P4 met, P1 (its rest) and P5 open (below)
   * - F2 the DN switch's on level sags; net charge a sum of 1 to 2 fC transients
     - the same pulsed run; its worst qnet over the window
     - met: qnet -0.026 to +0.050 fC at tt, -0.055 to +0.048 fC at ss_hot, +0.106 to +0.141 fC at ff_cold over 0.70 to 0.90 V (budget 0.3 fC; the pulsed step of the loop bench, make loop, pump with its class-AB dump hold and the PFD whose clear waits for both outputs, schematic); figures in doc/results/pump-pulse-CORNER.txt; at the crossings x_ss_cold misses (-0.47 fC, pending cp_crossings)
   * - F3 the pump bench cannot see F1 or F2
     - the 200 ns transient removed from the DC pump deck (signoff repeats it for 30 samples); the pulsed run above replaces it, once a corner, in the loop bench
     - done
   * - F4 the PFD bench's load is not the pump
     - benches/pfd.sp with the pump itself (blocks/cp.sp, filter, tail stand-in) and pwin as its load; reset width and skews at tt, ss_hot, ff_cold (doc/results/pfd-CORNER.txt)
     - run, budgets met: reset pulse 194.9/199.6 ps at tt, 247.1/239.7 ps at ss_hot, 153.9/161.7 ps at ff_cold (UP/DN; budget 150 to 250), rise skew -3.7, +8.2, -6.8 ps and fall skew +1.1, +0.7, +1.0 ps (budget 10), with the PFD whose clear also waits for both outputs (no dead zone: full swing at x_ss_bcs, 240.8/233.8 ps there); pfd design runs, schematic, doc/results/pfd-CORNER.txt
   * - F5 the proof cannot grow (CI 95 minutes, osc voided, loop 29 to 60 minutes a corner)
     - the loop bench in the two-run form (12 to 18 minutes a corner on one core); the osc bench from a power-up with no operating point (no ngspice error at any corner in its design runs); CI prints its time and core-minutes
     - met: osc runs unvoided (the d2s loaded by the clk gates of the divider and output stage: five osc runs in 270 s wall on 4 cores at tt); a .ci/run on a fresh clone took 16 min 56 s on 8 cores and 101.1 core-minutes (budget 30 minutes, 150 core-minutes; the loop bench's pulsed step beside its other steps), SIGNOFF OPEN with every miss in signoff/pending
   * - F6 lock not held at ss_hot and ff_cold
     - rows lock and static_phase_error through the two-run loop bench at every corner
     - met in the loop bench (make loop at each corner, the final pump and PFD): 11.4 ps tt, 30.1 ps ss_hot, 2.3 ps ff_cold, locked at all three (benches/loop.sh: settling run with the oscillator behavioural, then the transistor run)
   * - F7 the review table is not where the specification puts it
     - this table, doc/design_review.rst; the project's documents under doc/
     - done
   * - P1 the dump node vdm is held from one side only: with DN alone it runs to vdd (UP source left with 9 mV), and on the return the pump gives +4.3, +2.6, +1.8 ... fC for about 13 cycles (18 fC in all)
     - review run of the pump after 300 ns of DN alone (tt, vctrl 0.80 V, schematic); to be repeated by the pump's pulsed run with a DN-leading start
     - partly fixed in the circuit: vdm held from both sides by a floating class-AB control (Monticelli's: the PMOS and NMOS shunts' gates tied by a floating pair biased from a diode stack at each rail, crossover current set by ratio). vdm - vctrl over idle, UP alone, DN alone and both at 0.70 to 0.90 V: -3.3 to +2.8 mV at tt, within 5.6 mV at ss_hot and x_ss_bcs, 2.5 mV at ff_cold, x_ss_cold and x_ff_wcs, 8.1 mV at x_ff_hot (operating-point design runs, schematic). make pump-recovery now runs 300 ns of DN alone and then UP and DN pulsing: first cycle -0.91 / -0.99 / -1.03 fC, sum over 20 cycles -2.3 / -2.5 / -1.7 fC at tt / ss_hot / ff_cold (was +9.2 fC and +37.9 fC at tt in the same bench). Open (pending cp_review): the first cycle against 0.3 fC (it couples through the hold amplifier's input gate)
   * - P2 the pump's supply in lock 58.6 uW against its 0.05 mW budget (36.6 uW idle)
     - review run, tt, pump on its own supply
     - met at tt: the buffers' second stages, the UP pull-downs, the DN neutralizer and the standing currents cut, one delayed-copy inverter a signal: 49.5 to 49.7 uW in lock at tt (pump_uw, pulsed bench, schematic; 43.7 uW at ss_hot, 56.3 uW at ff_cold); idle 30.7 uW at tt
   * - P3 vdm not held with UP alone at 0.90 V: 86 mV low at tt, 216 mV at ss_hot (the shunt cannot source 13.5 uA); ndn moves 17.6 mV
     - review operating points at tt, ss_hot and the crossings
     - met: PMOS shunt 48u in 8u fingers with P1's class-AB hold: UP alone at 0.90 V -3.0 mV at tt, -5.7 mV at ss_hot (operating-point design runs, schematic)
   * - P4 the three added loops (vdm, vlp, vhn) have 38 to 56 deg of phase margin over corners (39 deg at ff_cold)
     - review loop-gain runs by injection at each amplifier's feedback gate, five corners
     - met: nulling resistors in series with each Miller MIM; make pump-loops (benches/pump_loops.sp, each loop broken at its amplifier's feedback gate, PFD idle, UP alone and DN alone, 0.70 to 0.90 V) at the seven corners: least phase margin servo 63.4, vdm 65.4, vlp 65.7, vhn 66.4 deg, all at x_ss_bcs (schematic)
   * - P5 vdm back within 5 mV only 1.58 us after vctrl returns from 0.05 V (the servo in 0.46 us)
     - review run, tt; make pump-recovery reads DC currents only and does not print vdm
     - open (pending cp_review): make pump-recovery prints vdm - vctrl and trec_vdm_us: 1.5 us at tt, over 2 us at ss_hot, 1.1 us at ff_cold with the class-AB hold (schematic); a hold amplifier with 3x its tail reached 0.90 / 1.36 / 0.65 us but raised P1's first cycle to -2.1 fC (trial, not kept; doc/failures.md)
   * - P6 the architecture's pump section does not name the dump node and the rail regulators
     - reading of the pump against the specification's "The IP" and the architecture's "Charge pump and servo": one servo amplifier still sets UP against DN (the vdm offset moves about 0.03 fC a cycle, hand estimate)
     - open: the plan's text is the project's lead's; the datasheet will name the loops

Second review of the plan (cases S1 to S3)
------------------------------------------

- **S1. Band search against an unsettled fixed share.** The v2i's fixed share is RC-filtered
  (<= 100 kHz, R9); started from the bias, its time constant of microseconds would leave the
  share short through the first search windows, so the search would read every band slow and stop
  at too slow a band. The v2i has a `settle` input that shorts the filter's resistor; the top
  (blocks/pll.sp) drives it with preset_en, which the sequencer holds closed through the wait and
  the band search, so the share settles with the bias. The model's start-up of the fixed share and
  the check that the chosen band locks in the window come with the model (pending: model).
- **S2. Power-down with bypass can leave the output without a clock.** With pd the ring stops;
  if clk stopped high, a mux that hands over only in clk's low phase never lets the reference
  through. The d2s settles low when the ring stops, and the output stage's clk-side enable is
  cleared by a detector of a clk stopped low, so the reference reaches the output (outbuf glitch
  bench, stop cases, three corners). The logic's order on pd (mux or gate first, the bias cut a
  few reference cycles later) is a rule of the logic, not built yet (pending: logic).
- **S3. A very slow reference restarts the search for ever.** The watchdog (no reference for 32
  fb cycles) may restart the sequence only after the search has ended, and the search's fb counter
  saturates, so that a reference too slow for any band ends in cal_fail; the logic's bench must
  hold a 1 MHz reference case. Logic not built yet (pending: logic).
